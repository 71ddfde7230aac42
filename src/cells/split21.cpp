#include "cells/banded.hpp"

namespace aglo::cells {

// A21OI and O21AI with the network that would hold a shared node split into two chains, (B1 over
// A1) beside (B1 over A2), so that no node is shared between fingers. A shared node needs a third
// contact band, which either leaves gate rows too thin for a Via1 (A21OI) or does not fit the NMOS
// row at all (O21AI). The other network is two-high A1 over A2 chains beside B1 fingers. Units of
// four gates, (B1, A, A, B1), leave every chain node without a contact.
std::unique_ptr<layout::CellLayout> draw_split21(const kit::Kit& kit, const Description& description,
                                                 const Sizing& sizing) {
    const auto& topology = description.topology;
    const bool aoi = description.family == "aoi21";
    const std::string network = aoi ? "pulldown" : "pullup";
    if (topology.series_network != network || topology.series.size() != 2 || topology.shunt.size() != 1 ||
        topology.parallel != topology.series || !topology.split || topology.branches < 2)
        throw DescriptionError(description.file.string() + ": topology: the " + description.family +
                               " generator draws a two-high " + network + " chain and splits the other network");

    const std::string near = topology.series[0];
    const std::string far = topology.series[1];
    const std::string shunt = topology.shunt[0];

    // The NMOS row must start at the output for the edge column, so the chain row of an O21AI,
    // which is its PMOS row, starts at the rail.
    const Node first = aoi ? Node::output : Node::rail;
    const Node second = aoi ? Node::rail : Node::output;
    std::vector<Node> chain_row;
    std::vector<Node> split_row;
    Banded plan;
    plan.rows = {shunt, far, near};
    for (int unit = 0; unit < topology.branches; ++unit) {
        const Node start = unit % 2 == 0 ? first : second;
        const Node other = unit % 2 == 0 ? second : first;
        const bool near_first = other == Node::output;
        plan.order.insert(plan.order.end(), {shunt, near_first ? near : far, near_first ? far : near, shunt});
        chain_row.insert(chain_row.end(), {start, other, Node::chain, start});
        split_row.insert(split_row.end(), {Node::output, Node::chain, Node::rail, Node::chain});
    }
    chain_row.push_back(topology.branches % 2 == 0 ? first : second);
    split_row.push_back(Node::output);
    plan.nmos = aoi ? chain_row : split_row;
    plan.pmos = aoi ? split_row : chain_row;

    // The shunt input's fingers carry widths of their own, because the split repeats them
    // only in the chains and the shunt devices alone set that input's drive.
    const std::string shunt_key = shunt_width_key(shunt, "shunt");
    const std::string series_key = shunt_width_key(shunt, "series");
    for (const auto& input : plan.order) {
        const bool is_shunt = input == shunt;
        plan.nmos_width.push_back(is_shunt ? (aoi ? shunt_key : series_key) : "wn_um");
        plan.pmos_width.push_back(is_shunt ? (aoi ? series_key : shunt_key) : "wp_um");
    }
    return draw_banded(kit, description, sizing, plan);
}

}  // namespace aglo::cells
