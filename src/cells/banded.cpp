#include "cells/banded.hpp"
#include "cells/rows.hpp"

namespace aglo::cells {

std::unique_ptr<layout::CellLayout> draw_banded(const kit::Kit& kit, const Description& description,
                                                const Sizing& sizing, const Banded& plan) {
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
    const int gate_count = static_cast<int>(plan.order.size());
    if (plan.nmos.size() != plan.order.size() + 1 || plan.pmos.size() != plan.order.size() + 1 ||
        plan.nmos.front() != Node::output)
        throw std::logic_error(description.name + ": banded plan does not match its gates");

    const Columns columns = uniform_columns(rules, row, gate_count);
    const auto& gate_x = columns.gate_x;
    const auto& diffusion_x = columns.diffusion_x;

    // Y POSITIONS
    const Coord pin_bar = rules.via1_size + 2 * rules.metal1_over_via1;
    const Coord nmos_y0 = grid.snap_up(row.psd_tap_half + rules.psd_to_ngate);
    const Coord nmos_y1 = nmos_y0 + wn;
    const Coord rail_cut_top = nmos_y0 + rules.activ_over_cont + cut;       // VSS contacts, low
    const Coord nbus_y0 = nmos_y1 - rules.activ_over_cont - cut;             // output contacts, high
    const std::string where = description.file.string() + ": sizing: ";
    if (nbus_y0 - rail_cut_top < space) throw DescriptionError(where + "wn_um leaves no room for two contact rows");

    const Coord row_height = pin_bar;
    std::vector<Coord> row_y0(plan.rows.size());
    row_y0[0] = nmos_y1 + rules.poly_cont_to_activ;
    for (std::size_t r = 1; r < row_y0.size(); ++r) row_y0[r] = row_y0[r - 1] + row_height + space;
    const Coord pmos_y0 = row_y0.back() + row_height + rules.poly_cont_to_activ;
    const Coord pmos_y1 = pmos_y0 + wp;
    if (pmos_y1 > row.psd_top - rules.psd_over_pgate)
        throw DescriptionError(where + "wn_um and wp_um do not fit the row template");
    const Coord pbus_y0 = pmos_y0 + rules.activ_over_cont;
    const Coord pbus_y1 = pbus_y0 + pin_bar;
    const Coord upper_cut_y0 = pbus_y1 + space;
    const Coord upper_cut_y1 = pmos_y1 - rules.activ_over_cont;
    if (upper_cut_y1 - upper_cut_y0 < cut)
        throw DescriptionError(where + "wp_um leaves no room for the PMOS contact bands");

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
    auto access = gate_rows(lay, plan.order, plan.rows, row_y0, row_height, gate_x);

    // NMOS CONTACTS
    int last_nbus = 0;
    for (int d = 0; d <= gate_count; ++d) {
        const Coord x = diffusion_x[d];
        if (plan.nmos[d] == Node::output) {
            lay.contact(output, x - cut / 2, nbus_y0);
            last_nbus = d;
        } else if (plan.nmos[d] == Node::rail) {
            lay.contact("VSS", x - cut / 2, rail_cut_top - cut);
            lay.metal1("VSS", {x - pad_half, rail_cut_top - cut, x + pad_half, rail_cut_top});
            lay.metal1("VSS", {x - line_half, 0, x + line_half, rail_cut_top});
        }
    }
    lay.metal1(output, {diffusion_x[0] - pad_half, nbus_y0, diffusion_x[last_nbus] + pad_half, nbus_y0 + cut});

    // PMOS CONTACTS
    int last_pbus = 0;
    for (int d = 0; d <= gate_count; ++d) {
        const Coord x = diffusion_x[d];
        if (plan.pmos[d] == Node::output) {
            last_pbus = d;
            lay.contact(output, x - cut / 2, pbus_y0);
            const Coord high = lay.contact_column(output, x, upper_cut_y0, upper_cut_y1).second;
            lay.metal1(output, {x - line_half, pbus_y0, x + line_half, high + endcap});
        } else if (plan.pmos[d] == Node::rail) {
            const Coord low = lay.contact_column("VDD", x, upper_cut_y0, upper_cut_y1).first;
            lay.metal1("VDD", {x - pad_half, low, x + pad_half, h});
        }
    }
    const Rect pbus{diffusion_x[0] - pad_half, pbus_y0, diffusion_x[last_pbus] + pad_half, pbus_y1};
    lay.metal1(output, pbus);

    // OUTPUT COLUMN
    lay.metal1(output, {diffusion_x[0] - line_half, nbus_y0, diffusion_x[0] + line_half, pbus_y1});

    access[output] = pbus;
    attach_pins(lay, description, access);
    return cell;
}

}  // namespace aglo::cells
