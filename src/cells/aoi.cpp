#include "cells/banded.hpp"

namespace aglo::cells {

// A21OI: the pull-down is two-high chains beside single shunt fingers, the pull-up parallel
// fingers into a shared node that feeds the shunt fingers. Units of three gates alternate in
// order (chain, chain, shunt) and (shunt, chain, chain), so chain nodes need no contact. The
// shared PMOS node takes a contact band of its own between the output bus and VDD.
std::unique_ptr<layout::CellLayout> draw_aoi21(const kit::Kit& kit, const Description& description,
                                               const Sizing& sizing) {
    const auto& topology = description.topology;
    if (topology.series_network != "pulldown" || topology.series.size() != 2 || topology.shunt.size() != 1 ||
        topology.parallel != topology.series || topology.split || topology.branches < 2)
        throw DescriptionError(description.file.string() +
                               ": topology: the aoi21 generator draws a two-high pull-down chain and one shunt input");

    const std::string near = topology.series[0];
    const std::string far = topology.series[1];
    const std::string shunt = topology.shunt[0];
    Banded plan;
    plan.rows = {shunt, far, near};
    plan.thin_rows = true;
    for (int unit = 0; unit < topology.branches; ++unit) {
        if (unit % 2 == 0) {
            plan.order.insert(plan.order.end(), {near, far, shunt});
            plan.nmos.insert(plan.nmos.end(), {Node::output, Node::chain, Node::rail});
            plan.pmos.insert(plan.pmos.end(), {Node::shared, Node::rail, Node::shared});
        } else {
            plan.order.insert(plan.order.end(), {shunt, far, near});
            plan.nmos.insert(plan.nmos.end(), {Node::output, Node::rail, Node::chain});
            plan.pmos.insert(plan.pmos.end(), {Node::output, Node::shared, Node::rail});
        }
    }
    plan.nmos.push_back(Node::output);
    plan.pmos.push_back(topology.branches % 2 == 0 ? Node::shared : Node::output);
    return draw_banded(kit, description, sizing, plan);
}

}  // namespace aglo::cells
