#include "cells/generator.hpp"

#include <cmath>

namespace aglo::cells {

namespace {

// The replicas follow their drivers by fixed ratios, so no sizing step can slow a driver
// without slowing its replica too. A replica drives a quarter of its driver's width into a
// load that covers the output's stated maximum at that scale.
constexpr double replica_share = 0.25;
constexpr double replica_small_um = 0.30;
constexpr double p_load_per_driver = 2.0 / 3.0;   // PMOS capacitor width per um of GATE_P pull-up
constexpr double p_load_length_um = 1.0;
constexpr double n_load_per_driver = 2.0 / 3.0;   // NMOS capacitor width per um of GATE_N pull-down
constexpr double n_load_length_um = 0.6;

double on_grid(double um) { return std::round(um * 200.0) / 200.0; }

}  // namespace

Sizing complete_sizing(const Description& description, const Sizing& sizing) {
    if (description.family != "pdslice") return sizing;
    Sizing out = sizing;
    const double pull_up = parameter(description, sizing, "gp_wp");
    const double pull_down = parameter(description, sizing, "gn_wn");
    out["replica_small"] = replica_small_um;
    out["p_replica_wp"] = on_grid(pull_up * replica_share);
    out["n_replica_wn"] = on_grid(pull_down * replica_share);
    out["p_load_w"] = on_grid(pull_up * p_load_per_driver);
    out["p_load_l"] = p_load_length_um;
    out["n_load_w"] = on_grid(pull_down * n_load_per_driver);
    out["n_load_l"] = n_load_length_um;
    return out;
}

}  // namespace aglo::cells
