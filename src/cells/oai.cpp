#include "cells/banded.hpp"

namespace aglo::cells {

// O21AI with a split pull-down, (A1 over B1) beside (A2 over B1), so that no NMOS node is shared
// between fingers; a shared node would need three contact bands, more than the NMOS row holds.
// The pull-up is two-high A1 over A2 chains beside B1 fingers. Units of four gates, (B1, A1, A2,
// B1) and its mirror, leave every chain node without a contact.
std::unique_ptr<layout::CellLayout> draw_oai21(const kit::Kit& kit, const Description& description,
                                               const Sizing& sizing) {
    const auto& topology = description.topology;
    if (topology.series_network != "pullup" || topology.series.size() != 2 || topology.shunt.size() != 1 ||
        topology.parallel != topology.series || !topology.split || topology.branches < 2)
        throw DescriptionError(description.file.string() +
                               ": topology: the oai21 generator draws a two-high pull-up chain and a split pull-down");

    const std::string near = topology.series[0];
    const std::string far = topology.series[1];
    const std::string shunt = topology.shunt[0];
    Banded plan;
    plan.rows = {shunt, far, near};
    for (int unit = 0; unit < topology.branches; ++unit) {
        const bool even = unit % 2 == 0;
        plan.order.insert(plan.order.end(), {shunt, even ? near : far, even ? far : near, shunt});
        plan.nmos.insert(plan.nmos.end(), {Node::output, Node::chain, Node::rail, Node::chain});
        if (even) plan.pmos.insert(plan.pmos.end(), {Node::rail, Node::output, Node::chain, Node::rail});
        else plan.pmos.insert(plan.pmos.end(), {Node::output, Node::rail, Node::chain, Node::output});
    }
    plan.nmos.push_back(Node::output);
    plan.pmos.push_back(topology.branches % 2 == 0 ? Node::rail : Node::output);
    return draw_banded(kit, description, sizing, plan);
}

}  // namespace aglo::cells
