#pragma once

#include "cells/description.hpp"
#include "layout/layout.hpp"

#include <map>
#include <string>
#include <vector>

namespace aglo::cells {

using geometry::Coord;
using geometry::Rect;

// Gates at the contacted pitch, every diffusion contacted in at least one row.
struct Columns {
    std::vector<Coord> gate_x;
    std::vector<Coord> diffusion_x;
    Coord activ_x0 = 0;
    Coord activ_x1 = 0;
    int sites = 0;
};

// The first gate stands back from the left diffusion far enough for an output column to pass
// the gate rows there.
Columns uniform_columns(const layout::Rules& rules, const layout::Template& row, int gate_count);

// One gate row per input between the device rows, a poly contact on every gate, each row's
// Metal1 from the input's first gate to its last. Gives each row's Metal1 as the input's access.
std::map<std::string, Rect> gate_rows(layout::CellLayout& lay, const std::vector<std::string>& order,
                                      const std::vector<std::string>& inputs_bottom_up,
                                      const std::vector<Coord>& row_y0, Coord row_height,
                                      const std::vector<Coord>& gate_x);

void attach_pins(layout::CellLayout& lay, const Description& description, std::map<std::string, Rect> access);

}  // namespace aglo::cells
