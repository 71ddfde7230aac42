#pragma once

#include "cells/description.hpp"
#include "gds/writer.hpp"
#include "layout/layout.hpp"
#include "views/liberty.hpp"

#include <map>
#include <string>
#include <vector>

namespace aglo::views {

std::string cdl(const cells::Description& description, const std::map<std::string, double>& sizing,
                geometry::Coord gate_length);
std::string lef(const layout::CellLayout& cell, const std::string& source);
std::string svg(const layout::CellLayout& cell);
std::string dump(const layout::CellLayout& cell);
gds::Library gds_library(const layout::CellLayout& cell);

// With delays, each module the delays hold gets a specify block of its paths' rise and fall
// delays in ns, and an input-to-output path they lack is refused.
std::string verilog(const std::vector<cells::Description>& descriptions, const std::vector<PathDelay>* delays = nullptr);
std::string verilog_expression(const std::string& function, const std::string& where);

std::string micrometres(geometry::Coord value);  // "1.234", trailing zeros kept to 3 places

}  // namespace aglo::views
