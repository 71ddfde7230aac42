#pragma once

#include "cells/generator.hpp"

#include <string>
#include <vector>

namespace aglo::cells {

// What a diffusion is in one device row: the output, the row's supply rail, a chain node that
// needs no contact, or a node shared between fingers, which the PMOS row gathers on a bus of its own.
enum class Node { output, rail, chain, shared };

struct Banded {
    std::vector<std::string> order;       // gate inputs from left to right
    std::vector<Node> nmos;               // one per diffusion, gate count plus one
    std::vector<Node> pmos;
    std::vector<std::string> rows;        // inputs from the NMOS side to the PMOS side
    bool thin_rows = false;               // gate rows one cut tall, where a shared band needs the room
};

// Contact bands in each device row (output on the gap side, rail on the far side, and in the PMOS
// row a shared-node band between them where the plan has one), one gate row per input between the
// rows, and one output column at the left edge.
std::unique_ptr<layout::CellLayout> draw_banded(const kit::Kit& kit, const Description& description,
                                                const Sizing& sizing, const Banded& plan);

}  // namespace aglo::cells
