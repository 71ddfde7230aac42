#include "cells/banded.hpp"
#include "cells/rows.hpp"

#include <algorithm>

namespace aglo::cells {

using namespace boost::polygon::operators;

namespace {

struct Fingers {
    std::vector<Coord> width;       // per gate
    std::vector<std::string> key;   // the sizing parameter of each
    Coord row = 0;                  // the widest
};

Fingers fingers(const Description& description, const Sizing& sizing, const geometry::Grid& grid,
                const std::vector<std::string>& keys, const std::string& row_key, int gate_count) {
    Fingers out;
    out.key = keys.empty() ? std::vector<std::string>(gate_count, row_key) : keys;
    if (static_cast<int>(out.key.size()) != gate_count)
        throw std::logic_error(description.name + ": banded plan gives " + std::to_string(out.key.size()) +
                               " finger widths for " + std::to_string(gate_count) + " gates");
    for (const auto& key : out.key) out.width.push_back(grid.from_um(parameter(description, sizing, key)));
    out.row = *std::max_element(out.width.begin(), out.width.end());
    return out;
}

// The narrowest finger beside diffusion d, or the row's width where neither is narrower.
std::pair<Coord, std::string> narrowest_beside(const Fingers& row, int d) {
    std::pair<Coord, std::string> out{row.row, ""};
    for (const int gate : {d - 1, d})
        if (gate >= 0 && gate < static_cast<int>(row.width.size()) && row.width[gate] < out.first)
            out = {row.width[gate], row.key[gate]};
    return out;
}

// Activ of one device row: the full row with a notch on the gap side over every narrow finger.
void notched_row(layout::CellLayout& lay, const Columns& columns, const Fingers& row, Coord y0, Coord y1,
                 bool gap_above) {
    const auto& rules = lay.rules();
    const Coord reach = rules.gate_length / 2 + rules.poly_to_activ;
    geometry::PolygonSet notches;
    for (std::size_t gate = 0; gate < row.width.size(); ++gate) {
        if (row.width[gate] == row.row) continue;
        const Coord x = columns.gate_x[gate];
        notches += geometry::to_set(gap_above ? Rect{x - reach, y0 + row.width[gate], x + reach, y1}
                                              : Rect{x - reach, y0, x + reach, y1 - row.width[gate]});
    }
    geometry::PolygonSet diffusion = geometry::to_set(Rect{columns.activ_x0, y0, columns.activ_x1, y1});
    diffusion -= notches;
    for (const auto& piece : geometry::to_rects(diffusion)) lay.activ(piece);
}

}  // namespace

std::unique_ptr<layout::CellLayout> draw_banded(const kit::Kit& kit, const Description& description,
                                                const Sizing& sizing, const Banded& plan) {
    const layout::Rules rules = layout::Rules::from(kit.rules);
    const layout::Template row = layout::Template::from(kit.site);
    const geometry::Grid grid(rules.grid);
    const int gate_count = static_cast<int>(plan.order.size());
    const Fingers nfingers = fingers(description, sizing, grid, plan.nmos_width, "wn_um", gate_count);
    const Fingers pfingers = fingers(description, sizing, grid, plan.pmos_width, "wp_um", gate_count);
    const Coord wn = nfingers.row;
    const Coord wp = pfingers.row;
    const Coord cut = rules.cont_size;
    const Coord endcap = rules.metal1_endcap;
    const Coord space = rules.metal1_space;
    const Coord pad_half = cut / 2 + endcap;
    const Coord line_half = cut / 2;
    const std::string output = "Y";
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

    // Contacts beside a narrow finger keep the diffusion's enclosure from its notch.
    for (int d = 0; d <= gate_count; ++d) {
        const auto [nwidth, nkey] = narrowest_beside(nfingers, d);
        if (plan.nmos[d] != Node::chain && nmos_y0 + nwidth - rules.activ_over_cont < rail_cut_top)
            throw DescriptionError(where + nkey + " leaves no room for the contacts beside it");
        const auto [pwidth, pkey] = narrowest_beside(pfingers, d);
        if (plan.pmos[d] != Node::chain && upper_cut_y1 - (pmos_y1 - pwidth + rules.activ_over_cont) < cut)
            throw DescriptionError(where + pkey + " leaves no room for the contacts beside it");
    }

    auto cell = std::make_unique<layout::CellLayout>(kit, description.name, columns.sites);
    auto& lay = *cell;
    lay.rails_and_wells();
    const Coord h = row.height;

    // DIFFUSION AND GATES
    notched_row(lay, columns, nfingers, nmos_y0, nmos_y1, true);
    notched_row(lay, columns, pfingers, pmos_y0, pmos_y1, false);
    for (int gate = 0; gate < gate_count; ++gate)
        lay.poly({gate_x[gate] - rules.gate_length / 2, nmos_y0 - rules.poly_endcap,
                  gate_x[gate] + rules.gate_length / 2, pmos_y1 + rules.poly_endcap});
    auto access = gate_rows(lay, plan.order, plan.rows, row_y0, row_height, gate_x);

    // NMOS CONTACTS
    int last_nbus = 0;
    for (int d = 0; d <= gate_count; ++d) {
        const Coord x = diffusion_x[d];
        const bool notched = narrowest_beside(nfingers, d).first < wn;
        if (plan.nmos[d] == Node::output && notched) {
            lay.contact(output, x - cut / 2, rail_cut_top - cut);
            lay.metal1(output, {x - pad_half, rail_cut_top - cut, x + pad_half, rail_cut_top});
            lay.metal1(output, {x - line_half, rail_cut_top - cut, x + line_half, nbus_y0 + cut});
            last_nbus = d;
        } else if (plan.nmos[d] == Node::output) {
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
        const Coord narrowest = narrowest_beside(pfingers, d).first;
        const Coord column_y0 = std::max(upper_cut_y0, pmos_y1 - narrowest + rules.activ_over_cont);
        if (plan.pmos[d] == Node::output) {
            last_pbus = d;
            if (narrowest == wp) lay.contact(output, x - cut / 2, pbus_y0);
            const Coord high = lay.contact_column(output, x, column_y0, upper_cut_y1).second;
            lay.metal1(output, {x - line_half, pbus_y0, x + line_half, high + endcap});
        } else if (plan.pmos[d] == Node::rail) {
            const Coord low = lay.contact_column("VDD", x, column_y0, upper_cut_y1).first;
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
