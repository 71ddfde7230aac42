#include "cells/generator.hpp"

#include <cmath>

namespace aglo::cells {

namespace {

// Each replica is a quarter-scale copy of its driver's turn-off, the opposing stack included,
// into a fixed capacitor of a quarter of the output's stated maximum load (60 fF on GATE_P,
// 24 fF on GATE_N, as gate capacitance at tt). Its delay then grows with the driver's, so no
// sizing step can slow a driver without slowing its replica too. GATE_P's capacitor carries
// about 35 % more, which mismatch at ff and 125 C needs.
constexpr double replica_share = 0.25;
constexpr double replica_small_um = 0.30;   // pulls a gated replica to "other side on"
constexpr double p_load_width_um = 2.2;    // PMOS, about 21 fF
constexpr double p_load_length_um = 1.0;
constexpr double n_load_width_um = 1.0;    // NMOS, about 6 fF
constexpr double n_load_length_um = 0.6;

double on_grid(double um) { return std::round(um * 200.0) / 200.0; }

}  // namespace

Sizing complete_sizing(const Description& description, const Sizing& sizing) {
    if (description.family != "pdslice") return sizing;
    Sizing out = sizing;
    out["replica_small"] = replica_small_um;
    for (const auto& [replica, driver] : {std::pair{"p_replica_wp", "gp_wp"}, std::pair{"p_replica_wn", "gp_wn"},
                                          std::pair{"n_replica_wn", "gn_wn"}, std::pair{"n_replica_wp", "gn_wp"}})
        out[replica] = on_grid(parameter(description, sizing, driver) * replica_share);
    out["p_load_w"] = p_load_width_um;
    out["p_load_l"] = p_load_length_um;
    out["n_load_w"] = n_load_width_um;
    out["n_load_l"] = n_load_length_um;
    return out;
}

}  // namespace aglo::cells
