#include "cells/banded.hpp"

namespace aglo::cells {

// A21OI with a split pull-up, (B1 over A1) beside (B1 over A2), so that no PMOS node is shared
// between fingers. A shared node needs a third contact band, which leaves gate rows too thin
// for a Via1. The pull-down is two-high A1 over A2 chains beside B1 fingers. Units of four
// gates, (B1, A2, A1, B1) and (B1, A1, A2, B1), leave every chain node without a contact.
std::unique_ptr<layout::CellLayout> draw_aoi21(const kit::Kit& kit, const Description& description,
                                               const Sizing& sizing) {
    const auto& topology = description.topology;
    if (topology.series_network != "pulldown" || topology.series.size() != 2 || topology.shunt.size() != 1 ||
        topology.parallel != topology.series || !topology.split || topology.branches < 2)
        throw DescriptionError(description.file.string() +
                               ": topology: the aoi21 generator draws a two-high pull-down chain and a split pull-up");

    const std::string near = topology.series[0];
    const std::string far = topology.series[1];
    const std::string shunt = topology.shunt[0];
    Banded plan;
    plan.rows = {shunt, far, near};
    for (int unit = 0; unit < topology.branches; ++unit) {
        const bool even = unit % 2 == 0;
        plan.order.insert(plan.order.end(), {shunt, even ? far : near, even ? near : far, shunt});
        if (even) plan.nmos.insert(plan.nmos.end(), {Node::output, Node::rail, Node::chain, Node::output});
        else plan.nmos.insert(plan.nmos.end(), {Node::rail, Node::output, Node::chain, Node::rail});
        plan.pmos.insert(plan.pmos.end(), {Node::output, Node::chain, Node::rail, Node::chain});
    }
    plan.nmos.push_back(topology.branches % 2 == 0 ? Node::output : Node::rail);
    plan.pmos.push_back(Node::output);
    return draw_banded(kit, description, sizing, plan);
}

}  // namespace aglo::cells
