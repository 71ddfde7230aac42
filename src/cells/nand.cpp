#include "cells/generator.hpp"
#include "cells/rows.hpp"

#include <algorithm>
#include <map>
#include <set>

namespace aglo::cells {

namespace {

using geometry::Coord;
using geometry::Rect;

enum class Node { internal, output, rail };

Coord ceil_half(Coord value, const geometry::Grid& grid) { return grid.snap_up((value + 1) / 2); }

}  // namespace

// The pull-down is drawn as mirrored series branches (output, near input ... far input, rail),
// so only the diffusions at branch ends carry contacts. The near input's gates meet across
// output diffusions, the far input's across rail diffusions, and each such pair is joined
// by a poly strap under the NMOS row.
std::unique_ptr<layout::CellLayout> draw_nand(const kit::Kit& kit, const Description& description,
                                              const Sizing& sizing) {
    const auto& topology = description.topology;
    const std::set<std::string> series(topology.series.begin(), topology.series.end());
    const std::set<std::string> parallel(topology.parallel.begin(), topology.parallel.end());
    if (topology.series_network != "pulldown" || topology.series.size() != 3 ||
        topology.branches != 4 || series != parallel)
        throw DescriptionError(description.file.string() +
                               ": topology: the nand generator draws three inputs in four pull-down branches");

    const layout::Rules rules = layout::Rules::from(kit.rules);
    const layout::Template row = layout::Template::from(kit.site);
    const geometry::Grid grid(rules.grid);
    const Coord wn = grid.from_um(parameter(description, sizing, "wn_um"));
    const Coord wp = grid.from_um(parameter(description, sizing, "wp_um"));
    const Coord length = rules.gate_length;
    const Coord cut = rules.cont_size;
    const std::string near = topology.series[0];
    const std::string middle = topology.series[1];
    const std::string far = topology.series[2];
    const std::string output = "Y";

    // GATE ORDER
    const int per_branch = 3;
    const int gate_count = per_branch * topology.branches;
    std::vector<std::string> order;
    for (int branch = 0; branch < topology.branches; ++branch)
        for (int i = 0; i < per_branch; ++i)
            order.push_back(branch % 2 == 0 ? topology.series[i] : topology.series[per_branch - 1 - i]);
    std::vector<Node> ends;  // contacted NMOS diffusions at branch ends
    for (int k = 0; k <= topology.branches; ++k) ends.push_back(k % 2 == 0 ? Node::output : Node::rail);

    const int first_rail_gate = per_branch;                     // far input, right of the first rail
    const int last_rail_gate = gate_count - per_branch - 1;     // far input, left of the last rail
    auto bottom_pad = [&](int gate) { return gate == first_rail_gate || gate == last_rail_gate; };
    auto upper_pad = [&](int gate) { return order[gate] == near; };
    auto lower_pad = [&](int gate) { return order[gate] == middle; };

    // X POSITIONS
    const Coord near_pitch = length / 2 + rules.activ_cont_to_poly + cut / 2;
    const Coord pad_half = cut / 2 + rules.metal1_endcap;
    const Coord line_half = cut / 2;
    const Coord wide_pitch = std::max(near_pitch, pad_half + rules.metal1_space + line_half);
    auto pitch_to_end = [&](int gate, Node node) {
        const bool crowded = (node == Node::output && upper_pad(gate)) || (node == Node::rail && bottom_pad(gate));
        return crowded ? wide_pitch : near_pitch;
    };

    const Coord activ_x0 = grid.snap_up(std::max(ceil_half(rules.activ_space, grid),
                                                 rules.psd_over_pactiv - row.psd_overhang));
    std::vector<Coord> gate_x(gate_count);
    std::vector<Coord> end_x(ends.size());
    Coord x = activ_x0 + rules.activ_over_cont + cut / 2;
    end_x[0] = x;
    for (int gate = 0; gate < gate_count; ++gate) {
        x += gate % per_branch == 0 ? pitch_to_end(gate, ends[gate / per_branch]) : 2 * near_pitch;
        gate_x[gate] = x;
        if ((gate + 1) % per_branch == 0) {
            x += pitch_to_end(gate, ends[(gate + 1) / per_branch]);
            end_x[(gate + 1) / per_branch] = x;
        }
    }
    const Coord activ_x1 = x + cut / 2 + rules.activ_over_cont;
    const Coord drawn_width = activ_x1 + activ_x0;
    const int sites = static_cast<int>((drawn_width + row.site - 1) / row.site);

    // The far input's pin is a short landing beside the first rail contact, so the devices are
    // moved within the spare width, nearest the centre first, until a Via1 centred on a Metal2
    // track fits on that landing.
    int landing_gate = first_rail_gate + 1;
    while (order[landing_gate] != middle) ++landing_gate;
    const Coord landing_gap = cut / 2 + rules.metal1_space;
    const Coord landing_x0 = end_x[1] + landing_gap;
    const Coord landing_x1 = gate_x[landing_gate] - landing_gap;
    const Coord via_half = rules.via1_size / 2 + rules.metal1_over_via1;
    const Coord track = geometry::nm(kit.tech.layer("Metal2").pitch);
    const Coord track_offset = geometry::nm(kit.tech.layer("Metal2").offset);
    const Coord spare = sites * row.site - drawn_width;
    auto holds_via = [&](Coord s) {
        const Coord low = landing_x0 + s + via_half - track_offset;
        const Coord centre = (low + track - 1) / track * track + track_offset;
        return centre + via_half <= landing_x1 + s;
    };
    Coord shift = -1;
    for (Coord step = 0; step <= spare && shift < 0; step += rules.grid)
        for (Coord s : {grid.snap_down(spare / 2) + step, grid.snap_down(spare / 2) - step})
            if (shift < 0 && s >= 0 && s <= spare && holds_via(s)) shift = s;
    if (shift < 0)
        throw DescriptionError(description.file.string() + ": no placement gives input " + far + " a Via1 landing");
    for (auto& gx : gate_x) gx += shift;
    for (auto& ex : end_x) ex += shift;

    // Y POSITIONS
    const Coord pin_bar = rules.via1_size + 2 * rules.metal1_over_via1;
    // The far input's pads sit one Metal1 space above the VSS rail, and the row joining them one
    // wide-line space, because the rail is wide and the row runs along it for more than a micrometre.
    const Coord bottom_row_y0 = row.rail_half + rules.metal1_space;
    const Coord far_row_y0 = row.rail_half + rules.metal1_wide_space;
    const Coord bottom_row_y1 = far_row_y0 + cut;
    const Coord nmos_y0 = bottom_row_y0 + cut + rules.poly_cont_to_activ;
    const Coord nmos_y1 = nmos_y0 + wn;
    const Coord lower_row_y0 = nmos_y1 + rules.poly_cont_to_activ;
    const Coord upper_row_y0 = lower_row_y0 + cut + rules.metal1_space;
    const Coord pmos_y0 = upper_row_y0 + cut + rules.poly_cont_to_activ;
    const Coord pmos_y1 = pmos_y0 + wp;
    const std::string where = description.file.string() + ": sizing: ";
    if (pmos_y1 > row.psd_top - rules.psd_over_pgate)
        throw DescriptionError(where + "wp_um does not fit the row template");
    if (nmos_y1 > row.psd_bottom - rules.psd_to_ngate || nmos_y1 > row.nwell_bottom - rules.nwell_to_nactiv)
        throw DescriptionError(where + "wn_um does not fit the row template");

    const Coord link_y0 = bottom_row_y1 + rules.metal1_space;   // middle input under the output contact
    const Coord link_y1 = link_y0 + rules.metal1_width;
    const Coord inner_output_cut = link_y1 + rules.metal1_space + rules.metal1_endcap;
    if (inner_output_cut + cut > nmos_y1 - rules.activ_over_cont)
        throw DescriptionError(where + "wn_um leaves no room for the inner output contact");

    const Coord track_pitch = geometry::nm(kit.tech.layer("Metal1").pitch);
    const Coord bar_track = (nmos_y0 + nmos_y1) / 2 / track_pitch * track_pitch;
    const Coord bar_y0 = bar_track - pin_bar / 2;
    const Coord bar_y1 = bar_track + pin_bar / 2;

    const Coord bus_y0 = pmos_y0 + rules.activ_over_cont;     // output bus over the PMOS row
    const Coord bus_track = (bus_y0 + track_pitch - 1) / track_pitch * track_pitch;
    const Coord bus_y1 = std::max(bus_y0 + pin_bar, bus_track + 2 * rules.grid);

    const Coord top_cut = pmos_y1 - rules.activ_over_cont;
    const Coord vdd_cut = std::max(pmos_y0 + rules.activ_over_cont, bus_y1 + rules.metal1_space);
    if (top_cut - vdd_cut < cut)
        throw DescriptionError(where + "wn_um and wp_um leave no room for the VDD contacts above the output bus");

    auto cell = std::make_unique<layout::CellLayout>(kit, description.name, sites);
    auto& lay = *cell;
    lay.rails_and_wells();
    const Coord h = row.height;

    // DIFFUSION
    lay.activ({activ_x0 + shift, nmos_y0, activ_x1 + shift, nmos_y1});
    lay.activ({activ_x0 + shift, pmos_y0, activ_x1 + shift, pmos_y1});

    // GATES AND STRAPS
    const Coord strap_y0 = bottom_row_y0 - rules.poly_over_cont;
    const Coord gate_y0 = nmos_y0 - rules.poly_endcap;
    const Coord gate_y1 = pmos_y1 + rules.poly_endcap;
    auto strapped = [&](int gate) {
        return (gate % per_branch == per_branch - 1 && gate < gate_count - 1) ||
               (gate % per_branch == 0 && gate > 0);
    };
    for (int gate = 0; gate < gate_count; ++gate) {
        const Coord bottom = strapped(gate) || bottom_pad(gate) ? strap_y0 : gate_y0;
        lay.poly({gate_x[gate] - length / 2, bottom, gate_x[gate] + length / 2, gate_y1});
    }
    for (int gate = per_branch - 1; gate + 1 < gate_count; gate += per_branch)
        lay.poly({gate_x[gate] - length / 2, strap_y0, gate_x[gate + 1] + length / 2, strap_y0 + length});

    // POLY CONTACTS
    for (int gate = 0; gate < gate_count; ++gate) {
        const Coord cx = gate_x[gate] - cut / 2;
        if (upper_pad(gate)) lay.poly_contact(near, cx, upper_row_y0);
        if (lower_pad(gate)) lay.poly_contact(middle, cx, lower_row_y0);
        if (bottom_pad(gate)) lay.poly_contact(far, cx, bottom_row_y0);
    }

    // GATE ROWS
    const int half = gate_count / 2;
    auto row_span = [&](const std::string& net, int from, int to, Coord y0, Coord y1) {
        lay.metal1(net, {gate_x[from] - pad_half, y0, gate_x[to] + pad_half, y1});
    };
    auto first_of = [&](const std::string& input, int from, int to, int direction) {
        for (int gate = from; gate != to; gate += direction)
            if (order[gate] == input) return gate;
        throw std::logic_error("input missing from half row");
    };
    for (int side = 0; side < 2; ++side) {
        const int from = side * half;
        const int to = from + half - 1;
        row_span(near, first_of(near, from, to + 1, 1), first_of(near, to, from - 1, -1), upper_row_y0,
                 upper_row_y0 + cut);
        row_span(middle, first_of(middle, from, to + 1, 1), first_of(middle, to, from - 1, -1),
                 lower_row_y0, lower_row_y0 + cut);
    }
    row_span(far, first_rail_gate, last_rail_gate, far_row_y0, bottom_row_y1);

    // MIDDLE INPUT LINK AND DROPS
    const int left_link = first_of(middle, first_rail_gate, last_rail_gate, 1);
    const int right_link = first_of(middle, last_rail_gate, first_rail_gate, -1);
    lay.metal1(middle, {gate_x[left_link] - line_half, link_y0, gate_x[right_link] + line_half, link_y1});
    for (int gate : {left_link, right_link})
        lay.metal1(middle, {gate_x[gate] - line_half, link_y0, gate_x[gate] + line_half, lower_row_y0 + cut});

    // PIN BARS
    const Coord bar_gap = line_half + rules.metal1_space;
    const int middle_pin_gate = first_of(middle, 0, per_branch, 1);
    const int near_pin_gate = first_of(near, gate_count - 1, gate_count - 1 - per_branch, -1);
    const Rect middle_bar{end_x[0] + bar_gap, bar_y0, end_x[1] - bar_gap, bar_y1};
    const Rect near_bar{end_x[ends.size() - 2] + bar_gap, bar_y0, end_x.back() - bar_gap, bar_y1};
    lay.metal1(middle, middle_bar);
    lay.metal1(middle, {gate_x[middle_pin_gate] - line_half, bar_y0, gate_x[middle_pin_gate] + line_half,
                        lower_row_y0 + cut});
    lay.metal1(near, near_bar);
    lay.metal1(near, {gate_x[near_pin_gate] - line_half, bar_y0, gate_x[near_pin_gate] + line_half,
                      upper_row_y0 + cut});

    const int far_drop_gate = first_of(middle, first_rail_gate, last_rail_gate, 1);
    const Rect far_landing{end_x[1] + bar_gap, far_row_y0, gate_x[far_drop_gate] - bar_gap,
                           lower_row_y0 - rules.metal1_space};
    lay.metal1(far, far_landing);

    // NMOS CONTACTS
    for (std::size_t k = 0; k < ends.size(); ++k) {
        const Coord ex = end_x[k];
        const bool inner = k > 0 && k + 1 < ends.size();
        if (ends[k] == Node::rail) {
            const Coord high = lay.contact_column("VSS", ex, nmos_y0 + rules.activ_over_cont,
                                                  nmos_y1 - rules.activ_over_cont).second;
            lay.metal1("VSS", {ex - line_half, 0, ex + line_half, high + rules.metal1_endcap});
        } else if (inner) {
            lay.contact(output, ex - cut / 2, inner_output_cut);
            lay.metal1(output, {ex - line_half, inner_output_cut - rules.metal1_endcap, ex + line_half, bus_y1});
        } else {
            const Coord low = lay.contact_column(output, ex, nmos_y0 + rules.activ_over_cont,
                                                 nmos_y1 - rules.activ_over_cont).first;
            lay.metal1(output, {ex - line_half, low - rules.metal1_endcap, ex + line_half, bus_y1});
        }
    }

    // PMOS CONTACTS
    lay.metal1(output, {end_x.front() - line_half, bus_y0, end_x.back() + line_half, bus_y1});
    std::vector<Coord> pmos_x;  // every PMOS diffusion, left to right
    for (int gate = 0; gate < gate_count; ++gate) {
        if (gate % per_branch == 0) pmos_x.push_back(end_x[gate / per_branch]);
        else pmos_x.push_back((gate_x[gate - 1] + gate_x[gate]) / 2);
    }
    pmos_x.push_back(end_x.back());
    for (std::size_t i = 0; i < pmos_x.size(); ++i) {
        const Coord px = pmos_x[i];
        if (i % 2 == 0) {
            const Coord high = lay.contact_column(output, px, bus_y0, top_cut).second;
            lay.metal1(output, {px - line_half, bus_y0, px + line_half, high + rules.metal1_endcap});
        } else {
            lay.contact_column("VDD", px, vdd_cut, top_cut);
            lay.metal1("VDD", {px - pad_half, vdd_cut, px + pad_half, h});
        }
    }

    // PINS
    attach_pins(lay, description,
                {{near, near_bar},
                 {middle, middle_bar},
                 {far, far_landing},
                 {output, {end_x.front() - line_half, bus_y0, end_x.back() + line_half, bus_y1}}});
    return cell;
}

}  // namespace aglo::cells
