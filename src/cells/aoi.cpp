#include "cells/generator.hpp"
#include "cells/rows.hpp"

namespace aglo::cells {

// A21OI: the pull-down is two-high chains beside single shunt fingers, the pull-up parallel
// fingers into a shared node that feeds the shunt fingers. Units of three gates alternate in
// order (chain, chain, shunt) and (shunt, chain, chain), so chain nodes need no contact. The
// shared PMOS node needs a bus of its own, so the PMOS row carries three contact bands: the
// output bus on the gap side, the shared-node bus in the middle and VDD on the rail side.
std::unique_ptr<layout::CellLayout> draw_aoi21(const kit::Kit& kit, const Description& description,
                                               const Sizing& sizing) {
    const auto& topology = description.topology;
    if (topology.series_network != "pulldown" || topology.series.size() != 2 || topology.shunt.size() != 1 ||
        topology.parallel != topology.series || topology.branches < 2)
        throw DescriptionError(description.file.string() +
                               ": topology: the aoi21 generator draws a two-high pull-down chain and one shunt input");

    const layout::Rules rules = layout::Rules::from(kit.rules);
    const layout::Template row;
    const geometry::Grid grid(rules.grid);
    const Coord wn = grid.from_um(parameter(description, sizing, "wn_um"));
    const Coord wp = grid.from_um(parameter(description, sizing, "wp_um"));
    const Coord cut = rules.cont_size;
    const Coord endcap = rules.metal1_endcap;
    const Coord space = rules.metal1_space;
    const Coord pad_half = cut / 2 + endcap;
    const Coord line_half = cut / 2;
    const std::string output = "Y";
    const std::string shared = "n";
    const std::string near = topology.series[0];
    const std::string far = topology.series[1];
    const std::string shunt = topology.shunt[0];

    // GATE ORDER
    enum class Node { output, rail, chain, shared, supply };
    std::vector<std::string> order;
    std::vector<Node> nmos_node;
    std::vector<Node> pmos_node;
    for (int unit = 0; unit < topology.branches; ++unit) {
        if (unit % 2 == 0) {
            order.insert(order.end(), {near, far, shunt});
            nmos_node.insert(nmos_node.end(), {Node::output, Node::chain, Node::rail});
            pmos_node.insert(pmos_node.end(), {Node::shared, Node::supply, Node::shared});
        } else {
            order.insert(order.end(), {shunt, far, near});
            nmos_node.insert(nmos_node.end(), {Node::output, Node::rail, Node::chain});
            pmos_node.insert(pmos_node.end(), {Node::output, Node::shared, Node::supply});
        }
    }
    nmos_node.push_back(Node::output);
    pmos_node.push_back(topology.branches % 2 == 0 ? Node::shared : Node::output);
    const int gate_count = static_cast<int>(order.size());
    const Columns columns = uniform_columns(rules, row, gate_count);
    const auto& gate_x = columns.gate_x;
    const auto& diffusion_x = columns.diffusion_x;

    // Y POSITIONS
    const Coord pin_bar = rules.via1_size + 2 * rules.metal1_over_via1;
    const Coord nmos_y0 = grid.snap_up(row.psd_tap_half + rules.psd_to_ngate);
    const Coord nmos_y1 = nmos_y0 + wn;
    const Coord rail_cut_top = nmos_y0 + rules.activ_over_cont + cut;
    const Coord nbus_y0 = nmos_y1 - rules.activ_over_cont - cut;
    const std::string where = description.file.string() + ": sizing: ";
    if (nbus_y0 - rail_cut_top < space) throw DescriptionError(where + "wn_um leaves no room for two contact rows");

    std::vector<Coord> row_y0(3);
    row_y0[0] = nmos_y1 + rules.poly_cont_to_activ;
    for (int r = 1; r < 3; ++r) row_y0[r] = row_y0[r - 1] + cut + space;
    const Coord pmos_y0 = row_y0.back() + cut + rules.poly_cont_to_activ;
    const Coord pmos_y1 = pmos_y0 + wp;
    const Coord obus_y0 = pmos_y0 + rules.activ_over_cont;
    const Coord obus_y1 = obus_y0 + pin_bar;
    const Coord sbus_y0 = obus_y1 + space;
    const Coord supply_cut_y0 = sbus_y0 + cut + space;
    if (pmos_y1 > row.psd_top - rules.psd_over_pgate)
        throw DescriptionError(where + "wn_um and wp_um do not fit the row template");
    if (supply_cut_y0 + cut > pmos_y1 - rules.activ_over_cont)
        throw DescriptionError(where + "wp_um leaves no room for three contact bands");

    auto cell = std::make_unique<layout::CellLayout>(kit, description.name, columns.sites);
    auto& lay = *cell;
    lay.rails_and_wells();
    const Coord h = row.height;

    // DIFFUSION AND GATES
    lay.activ({columns.activ_x0, nmos_y0, columns.activ_x1, nmos_y1});
    lay.activ({columns.activ_x0, pmos_y0, columns.activ_x1, pmos_y1});
    for (int gate = 0; gate < gate_count; ++gate)
        lay.poly({gate_x[gate] - rules.gate_length / 2, nmos_y0 - rules.poly_endcap,
                  gate_x[gate] + rules.gate_length / 2, pmos_y1 + rules.poly_endcap});
    auto access = gate_rows(lay, order, {shunt, far, near}, row_y0, cut, gate_x);

    // NMOS CONTACTS
    for (int d = 0; d <= gate_count; ++d) {
        const Coord x = diffusion_x[d];
        if (nmos_node[d] == Node::output) {
            lay.contact(output, x - cut / 2, nbus_y0);
        } else if (nmos_node[d] == Node::rail) {
            lay.contact("VSS", x - cut / 2, rail_cut_top - cut);
            lay.metal1("VSS", {x - pad_half, rail_cut_top - cut, x + pad_half, rail_cut_top});
            lay.metal1("VSS", {x - line_half, 0, x + line_half, rail_cut_top});
        }
    }
    lay.metal1(output, {diffusion_x.front() - pad_half, nbus_y0, diffusion_x.back() + pad_half, nbus_y0 + cut});

    // PMOS CONTACTS
    int last_shared = 0;
    for (int d = 0; d <= gate_count; ++d) {
        const Coord x = diffusion_x[d];
        if (pmos_node[d] == Node::output) {
            lay.contact(output, x - cut / 2, obus_y0);
        } else if (pmos_node[d] == Node::shared) {
            lay.contact(shared, x - cut / 2, sbus_y0);
            last_shared = d;
        } else {
            const Coord low = lay.contact_column("VDD", x, supply_cut_y0, pmos_y1 - rules.activ_over_cont).first;
            lay.metal1("VDD", {x - pad_half, low, x + pad_half, h});
        }
    }
    const Rect obus{diffusion_x.front() - pad_half, obus_y0, diffusion_x.back() + pad_half, obus_y1};
    lay.metal1(output, obus);
    lay.metal1(shared, {diffusion_x.front() - pad_half, sbus_y0, diffusion_x[last_shared] + pad_half, sbus_y0 + cut});

    // OUTPUT COLUMN
    lay.metal1(output, {diffusion_x[0] - line_half, nbus_y0, diffusion_x[0] + line_half, obus_y1});

    access[output] = obus;
    attach_pins(lay, description, access);
    return cell;
}

}  // namespace aglo::cells
