#include "cells/banded.hpp"

#include <set>

namespace aglo::cells {

// The pull-up is drawn as mirrored series branches with contacts only at branch ends, the
// pull-down as parallel fingers.
std::unique_ptr<layout::CellLayout> draw_nor(const kit::Kit& kit, const Description& description,
                                             const Sizing& sizing) {
    const auto& topology = description.topology;
    const std::set<std::string> series(topology.series.begin(), topology.series.end());
    const std::set<std::string> parallel(topology.parallel.begin(), topology.parallel.end());
    if (topology.series_network != "pullup" || topology.series.size() != 3 || series != parallel ||
        !topology.shunt.empty() || topology.branches < 2)
        throw DescriptionError(description.file.string() +
                               ": topology: the nor generator draws three inputs in series pull-up branches");

    const int per_branch = static_cast<int>(topology.series.size());
    Banded plan;
    plan.rows = topology.parallel;
    for (int branch = 0; branch < topology.branches; ++branch)
        for (int i = 0; i < per_branch; ++i)
            plan.order.push_back(branch % 2 == 0 ? topology.series[i] : topology.series[per_branch - 1 - i]);
    for (int d = 0; d <= static_cast<int>(plan.order.size()); ++d) {
        plan.nmos.push_back(d % 2 == 0 ? Node::output : Node::rail);
        if (d % per_branch != 0) plan.pmos.push_back(Node::chain);
        else plan.pmos.push_back((d / per_branch) % 2 == 0 ? Node::output : Node::rail);
    }
    return draw_banded(kit, description, sizing, plan);
}

}  // namespace aglo::cells
