#pragma once

#include "cells/generator.hpp"

#include <string>
#include <vector>

namespace aglo::cells {

// What a diffusion is in one device row of a leaf.
enum class Stick { output, rail, chain, none };

struct StickColumn {
    std::string gate;
    std::string nmos;    // width parameter of the NMOS finger, empty for none
    std::string pmos;
    std::string length;  // length parameter, empty for the kit's minimum
};

// A group of gate columns drawn in the style of the banded gates: one wired net per device row
// besides the rail, one gate row per input.
struct Leaf {
    std::string name;
    std::string output;             // empty where the leaf drives nothing (capacitors)
    std::vector<StickColumn> columns;
    std::vector<Stick> nmos;        // one per diffusion, column count plus one
    std::vector<Stick> pmos;
};

// The "leaves" list of a description with stage topology, in the order drawn.
std::vector<Leaf> load_leaves(const Description& description);

// Leaves side by side, joined on Metal3 tracks through Metal2 stubs.
std::unique_ptr<layout::CellLayout> draw_leaves(const kit::Kit& kit, const Description& description,
                                                const Sizing& sizing);

}  // namespace aglo::cells
