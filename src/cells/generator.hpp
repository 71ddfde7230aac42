#pragma once

#include "cells/description.hpp"
#include "layout/layout.hpp"

#include <map>
#include <memory>
#include <string>

namespace aglo::cells {

using Sizing = std::map<std::string, double>;

std::unique_ptr<layout::CellLayout> draw(const kit::Kit& kit, const Description& description,
                                         const Sizing& sizing);

std::unique_ptr<layout::CellLayout> draw_nand(const kit::Kit& kit, const Description& description,
                                              const Sizing& sizing);

std::unique_ptr<layout::CellLayout> draw_nor(const kit::Kit& kit, const Description& description,
                                             const Sizing& sizing);

std::unique_ptr<layout::CellLayout> draw_split21(const kit::Kit& kit, const Description& description,
                                                 const Sizing& sizing);

double parameter(const Description& description, const Sizing& sizing, const std::string& name);

// The sizing with what the generator derives from it (the slice's replica devices).
Sizing complete_sizing(const Description& description, const Sizing& sizing);

}  // namespace aglo::cells
