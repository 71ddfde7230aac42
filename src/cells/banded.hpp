#pragma once

#include "cells/generator.hpp"

#include <string>
#include <vector>

namespace aglo::cells {

// What a diffusion is in one device row: the output, the row's supply rail, or a chain node
// that needs no contact.
enum class Node { output, rail, chain };

struct Banded {
    std::vector<std::string> order;       // gate inputs from left to right
    std::vector<Node> nmos;               // one per diffusion, gate count plus one
    std::vector<Node> pmos;
    std::vector<std::string> rows;        // inputs from the NMOS side to the PMOS side
    std::vector<std::string> nmos_width;  // sizing parameter per gate; empty: wn_um for every gate
    std::vector<std::string> pmos_width;  // empty: wp_um for every gate
};

// Two contact bands in each device row (output on the gap side, rail on the far side), one gate
// row per input between them, tall enough for a Via1, and one output column at the left edge.
// A finger narrower than its row keeps its channel on the rail side, under a notch in the
// diffusion on the gap side, and the contacts beside it move to the rail side too.
std::unique_ptr<layout::CellLayout> draw_banded(const kit::Kit& kit, const Description& description,
                                                const Sizing& sizing, const Banded& plan);

}  // namespace aglo::cells
