#include "cells/stick.hpp"
#include "cells/rows.hpp"

#include <boost/json.hpp>

#include <algorithm>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>

namespace aglo::cells {

using namespace boost::polygon::operators;
namespace json = boost::json;

namespace {

// PARSING

std::string where(const Description& description) { return description.file.string() + ": leaves: "; }

std::string text(const json::object& object, const char* key, const std::string& context, bool required) {
    const auto* found = object.if_contains(key);
    if (!found) {
        if (required) throw DescriptionError(context + key + ": missing");
        return "";
    }
    if (!found->is_string()) throw DescriptionError(context + key + ": not a string");
    return std::string(found->as_string());
}

std::vector<Stick> sticks(const std::string& line, const std::string& context) {
    std::vector<Stick> out;
    for (const char c : line) {
        if (c == ' ') continue;
        if (c == 'o') out.push_back(Stick::output);
        else if (c == 'r') out.push_back(Stick::rail);
        else if (c == '-') out.push_back(Stick::chain);
        else if (c == '.') out.push_back(Stick::none);
        else throw DescriptionError(context + "'" + std::string(1, c) + "' is not one of o r - .");
    }
    return out;
}

// LEAF SHAPE

struct Shape {
    const Leaf* leaf = nullptr;
    std::vector<Coord> n, p, length;       // per column, 0 where there is no finger
    std::vector<std::string> rows;         // inputs from the NMOS side up
    Coord wn = 0, wp = 0;
    bool n_output = false, p_output = false;
    Coord nmos_y0 = 0, nmos_y1 = 0, pmos_y0 = 0, pmos_y1 = 0;
    Coord rail_cut_top = 0, nbus_y0 = 0, pbus_y0 = 0, pbus_y1 = 0, upper_cut_y0 = 0, upper_cut_y1 = 0;
    std::vector<Coord> row_y0;
    std::vector<Coord> gate_x, diffusion_x;  // from the leaf's left edge
    Coord activ_x0 = 0, activ_x1 = 0;
    Coord width = 0;   // leaves abut at any point of the grid; the slice is rounded to sites
};

bool present(const std::vector<Coord>& fingers, int d) {
    const int count = static_cast<int>(fingers.size());
    return (d > 0 && fingers[d - 1] > 0) || (d < count && fingers[d] > 0);
}

Coord narrowest_beside(const std::vector<Coord>& fingers, int d, Coord row) {
    Coord out = row;
    for (const int column : {d - 1, d})
        if (column >= 0 && column < static_cast<int>(fingers.size()) && fingers[column] > 0)
            out = std::min(out, fingers[column]);
    return out;
}

void check_row(const Leaf& leaf, const std::vector<Coord>& fingers, const std::vector<Stick>& row,
               const std::string& context) {
    for (int d = 0; d < static_cast<int>(row.size()); ++d) {
        const bool here = present(fingers, d);
        const bool edge = d == 0 || d == static_cast<int>(fingers.size()) || fingers[d - 1] == 0 || fingers[d] == 0;
        const std::string at = context + "diffusion " + std::to_string(d) + ": ";
        if (!here && row[d] != Stick::none) throw DescriptionError(at + "no finger beside it, so it must be '.'");
        if (here && row[d] == Stick::none) throw DescriptionError(at + "a finger is beside it, so it cannot be '.'");
        if (here && edge && row[d] == Stick::chain)
            throw DescriptionError(at + "a diffusion that ends needs a contact, so it cannot be '-'");
        if (row[d] == Stick::output && leaf.output.empty())
            throw DescriptionError(at + "the leaf has no output");
    }
    if (!leaf.output.empty() && row[0] != Stick::output && row[0] != Stick::none)
        throw DescriptionError(context + "diffusion 0: the output column stands there, so it must be 'o' or '.'");
}

Shape shape(const layout::Rules& rules, const layout::Template& row, const Description& description,
            const Sizing& sizing, const Leaf& leaf, int extra) {
    const geometry::Grid grid(rules.grid);
    const std::string context = where(description) + leaf.name + ": ";
    Shape s;
    s.leaf = &leaf;
    for (const auto& column : leaf.columns) {
        s.n.push_back(column.nmos.empty() ? 0 : grid.from_um(parameter(description, sizing, column.nmos)));
        s.p.push_back(column.pmos.empty() ? 0 : grid.from_um(parameter(description, sizing, column.pmos)));
        s.length.push_back(column.length.empty() ? rules.gate_length
                                                 : grid.from_um(parameter(description, sizing, column.length)));
        if (s.n.back() == 0 && s.p.back() == 0) throw DescriptionError(context + column.gate + ": a column without a finger");
        if (std::find(s.rows.begin(), s.rows.end(), column.gate) == s.rows.end()) s.rows.push_back(column.gate);
    }
    const int count = static_cast<int>(leaf.columns.size());
    if (count == 0) throw DescriptionError(context + "no columns");
    if (static_cast<int>(leaf.nmos.size()) != count + 1 || static_cast<int>(leaf.pmos.size()) != count + 1)
        throw DescriptionError(context + "nmos and pmos need one entry per diffusion, " + std::to_string(count + 1));
    check_row(leaf, s.n, leaf.nmos, context + "nmos: ");
    check_row(leaf, s.p, leaf.pmos, context + "pmos: ");

    const Coord cut = rules.cont_size;
    const Coord enclosure = rules.activ_over_cont;
    const Coord space = rules.metal1_space;
    const Coord pin_bar = rules.via1_size + 2 * rules.metal1_over_via1;
    auto has = [](const std::vector<Stick>& row_sticks, Stick kind) {
        return std::find(row_sticks.begin(), row_sticks.end(), kind) != row_sticks.end();
    };
    s.n_output = has(leaf.nmos, Stick::output);
    s.p_output = has(leaf.pmos, Stick::output);

    // ROW HEIGHTS
    // The NMOS bus runs over rail diffusions on its own band, so a row with both needs two bands;
    // the PMOS row likewise keeps its output bus below its rail contacts.
    s.wn = *std::max_element(s.n.begin(), s.n.end());
    s.wp = *std::max_element(s.p.begin(), s.p.end());
    if (s.n_output && has(leaf.nmos, Stick::rail)) s.wn = std::max(s.wn, 2 * (enclosure + cut) + space);
    if (s.p_output && has(leaf.pmos, Stick::rail)) s.wp = std::max(s.wp, 2 * enclosure + pin_bar + space + cut);

    // Y POSITIONS
    s.nmos_y0 = grid.snap_up(row.psd_tap_half + rules.psd_to_ngate);
    s.nmos_y1 = s.nmos_y0 + s.wn;
    s.rail_cut_top = s.nmos_y0 + enclosure + cut;
    s.nbus_y0 = s.nmos_y1 - enclosure - cut;
    s.row_y0.resize(s.rows.size());
    s.row_y0[0] = s.nmos_y1 + rules.poly_cont_to_activ;
    for (std::size_t r = 1; r < s.rows.size(); ++r) s.row_y0[r] = s.row_y0[r - 1] + pin_bar + space;
    s.pmos_y0 = std::max(s.row_y0.back() + pin_bar + rules.poly_cont_to_activ,
                         std::max(row.nwell_bottom + rules.nwell_over_pactiv, row.psd_bottom + rules.psd_over_pgate));
    s.pmos_y1 = s.pmos_y0 + s.wp;
    if (s.pmos_y1 > row.psd_top - rules.psd_over_pgate || s.nmos_y1 > row.nwell_bottom - rules.nwell_to_nactiv)
        throw DescriptionError(context + std::to_string(s.rows.size()) + " gate rows and these widths do not fit the row template");
    s.pbus_y0 = s.pmos_y0 + enclosure;
    s.pbus_y1 = s.pbus_y0 + pin_bar;
    s.upper_cut_y0 = s.p_output ? s.pbus_y1 + space : s.pmos_y0 + enclosure;
    s.upper_cut_y1 = s.pmos_y1 - enclosure;
    for (int d = 0; d <= count; ++d) {
        const std::string at = context + "diffusion " + std::to_string(d) + ": ";
        if (leaf.nmos[d] == Stick::rail || leaf.nmos[d] == Stick::output)
            if (s.nmos_y0 + narrowest_beside(s.n, d, s.wn) - enclosure < s.rail_cut_top)
                throw DescriptionError(at + "an NMOS finger beside it is too narrow for a contact");
        if (leaf.pmos[d] == Stick::rail && s.upper_cut_y1 - std::max(s.upper_cut_y0, s.pmos_y1 - narrowest_beside(s.p, d, s.wp) + enclosure) < cut)
            throw DescriptionError(at + "no room for the PMOS rail contact");
        if (leaf.pmos[d] == Stick::output && narrowest_beside(s.p, d, s.wp) < s.wp &&
            s.upper_cut_y1 - std::max(s.upper_cut_y0, s.pmos_y1 - narrowest_beside(s.p, d, s.wp) + enclosure) < cut)
            throw DescriptionError(at + "no room for the PMOS output contact beside a narrow finger");
    }

    // X POSITIONS
    const Coord pad_half = cut / 2 + rules.metal1_endcap;
    const Coord clearance = pad_half + space + cut / 2;  // the output column passes the gate rows
    auto near = [&](int column) { return s.length[column] / 2 + rules.activ_cont_to_poly + cut / 2; };
    s.activ_x0 = grid.snap_up(std::max(grid.snap_up((rules.activ_space + 1) / 2), rules.psd_over_pactiv - row.psd_overhang));
    s.diffusion_x.resize(count + 1);
    s.gate_x.resize(count);
    s.diffusion_x[0] = s.activ_x0 + enclosure + cut / 2;
    for (int c = 0; c < count; ++c) {
        s.gate_x[c] = s.diffusion_x[c] + (c == 0 ? std::max(near(0), clearance) : near(c));
        s.diffusion_x[c + 1] = s.gate_x[c] + near(c);
    }
    s.activ_x1 = s.diffusion_x.back() + cut / 2 + enclosure;
    s.width = s.activ_x1 + s.activ_x0 + extra * (rules.metal_width + rules.metal_space);
    return s;
}

// LEAF DRAWING

struct Bar {
    std::string net;
    Rect rect;      // as drawn
    Coord reach;    // the right end the bar may grow to
    int leaf = 0;
};

// Activ of one row, broken under columns without a finger and notched over narrow fingers.
void diffusion(layout::CellLayout& lay, const Shape& s, Coord x0, const std::vector<Coord>& fingers, Coord row,
               Coord y0, Coord y1, bool gap_above) {
    const auto& rules = lay.rules();
    const Coord end = rules.cont_size / 2 + rules.activ_over_cont;
    const int count = static_cast<int>(fingers.size());
    for (int a = 0; a < count;) {
        if (fingers[a] == 0) { ++a; continue; }
        int b = a;
        while (b + 1 < count && fingers[b + 1] > 0) ++b;
        geometry::PolygonSet piece = geometry::to_set(Rect{x0 + s.diffusion_x[a] - end, y0, x0 + s.diffusion_x[b + 1] + end, y1});
        for (int c = a; c <= b; ++c) {
            if (fingers[c] == row) continue;
            const Coord reach = s.length[c] / 2 + rules.poly_to_activ;
            const Coord x = x0 + s.gate_x[c];
            piece -= geometry::to_set(gap_above ? Rect{x - reach, y0 + fingers[c], x + reach, y1}
                                                : Rect{x - reach, y0, x + reach, y1 - fingers[c]});
        }
        for (const auto& rect : geometry::to_rects(piece)) lay.activ(rect);
        a = b + 1;
    }
}

std::vector<Bar> draw_leaf(layout::CellLayout& lay, const Shape& s, Coord x0, int index) {
    const auto& rules = lay.rules();
    const Leaf& leaf = *s.leaf;
    const Coord cut = rules.cont_size;
    const Coord endcap = rules.metal1_endcap;
    const Coord pad_half = cut / 2 + endcap;
    const Coord line_half = cut / 2;
    const Coord pin_bar = rules.via1_size + 2 * rules.metal1_over_via1;
    const Coord h = lay.row().height;
    // Gate rows and buses may grow to here, clear of the next leaf and of the cell's side on
    // every layer a stub uses
    const Coord right = x0 + s.width - std::max(rules.metal1_space, rules.metal_space) / 2;
    const int count = static_cast<int>(leaf.columns.size());
    const std::string output = leaf.output;
    auto x = [&](int d) { return x0 + s.diffusion_x[d]; };

    // DIFFUSION AND GATES
    diffusion(lay, s, x0, s.n, s.wn, s.nmos_y0, s.nmos_y1, true);
    diffusion(lay, s, x0, s.p, s.wp, s.pmos_y0, s.pmos_y1, false);
    std::vector<std::string> order;
    std::vector<Coord> gate_x;
    for (int c = 0; c < count; ++c) {
        order.push_back(leaf.columns[c].gate);
        gate_x.push_back(x0 + s.gate_x[c]);
    }
    auto access = gate_rows(lay, order, s.rows, s.row_y0, pin_bar, gate_x);
    const int top = static_cast<int>(s.rows.size()) - 1;
    for (int c = 0; c < count; ++c) {
        const int r = static_cast<int>(std::find(s.rows.begin(), s.rows.end(), order[c]) - s.rows.begin());
        const Coord cut_y = r == top ? s.row_y0[r] + pin_bar - cut : s.row_y0[r];
        const Coord pad_low = cut_y - rules.poly_over_cont;
        const Coord pad_high = cut_y + cut + rules.poly_over_cont;
        const Coord low = s.n[c] > 0 ? s.nmos_y0 - rules.poly_endcap : pad_low;
        const Coord high = s.p[c] > 0 ? s.pmos_y1 + rules.poly_endcap : pad_high;
        lay.poly({gate_x[c] - s.length[c] / 2, low, gate_x[c] + s.length[c] / 2, high});
    }

    // NMOS CONTACTS
    int last_nbus = 0;
    for (int d = 0; d <= count; ++d) {
        const Coord narrowest = narrowest_beside(s.n, d, s.wn);
        if (leaf.nmos[d] == Stick::output) {
            if (narrowest < s.wn) {
                lay.contact(output, x(d) - cut / 2, s.rail_cut_top - cut);
                lay.metal1(output, {x(d) - pad_half, s.rail_cut_top - cut, x(d) + pad_half, s.rail_cut_top});
                lay.metal1(output, {x(d) - line_half, s.rail_cut_top - cut, x(d) + line_half, s.nbus_y0 + cut});
            } else {
                lay.contact(output, x(d) - cut / 2, s.nbus_y0);
            }
            last_nbus = d;
        } else if (leaf.nmos[d] == Stick::rail) {
            lay.contact("VSS", x(d) - cut / 2, s.rail_cut_top - cut);
            lay.metal1("VSS", {x(d) - pad_half, s.rail_cut_top - cut, x(d) + pad_half, s.rail_cut_top});
            lay.metal1("VSS", {x(d) - line_half, 0, x(d) + line_half, s.rail_cut_top});
        }
    }
    if (s.n_output) lay.metal1(output, {x(0) - pad_half, s.nbus_y0, x(last_nbus) + pad_half, s.nbus_y0 + cut});

    // PMOS CONTACTS
    int last_pbus = 0;
    for (int d = 0; d <= count; ++d) {
        const Coord narrowest = narrowest_beside(s.p, d, s.wp);
        const Coord column_y0 = std::max(s.upper_cut_y0, s.pmos_y1 - narrowest + rules.activ_over_cont);
        if (leaf.pmos[d] == Stick::output) {
            last_pbus = d;
            Coord high = s.pbus_y1;
            if (narrowest == s.wp) {
                lay.contact(output, x(d) - cut / 2, s.pbus_y0);
                high = s.pbus_y0 + cut;
            }
            if (s.upper_cut_y1 - column_y0 >= cut) high = lay.contact_column(output, x(d), column_y0, s.upper_cut_y1).second;
            lay.metal1(output, {x(d) - line_half, s.pbus_y0, x(d) + line_half, std::max(high + endcap, s.pbus_y1)});
        } else if (leaf.pmos[d] == Stick::rail) {
            const Coord low = lay.contact_column("VDD", x(d), column_y0, s.upper_cut_y1).first;
            lay.metal1("VDD", {x(d) - pad_half, low, x(d) + pad_half, h});
        }
    }

    // OUTPUT BUS AND COLUMN
    // A gate row with one gate is too small on its own, so it grows to the right.
    std::vector<Bar> bars;
    const geometry::Grid grid(rules.grid);
    for (auto [input, rect] : access) {
        const Coord shortest = grid.snap_up((rules.metal1_area + rect.height() - 1) / rect.height());
        if (rect.width() < shortest) {
            rect.x1 = rect.x0 + shortest;
            lay.metal1(input, rect);
        }
        bars.push_back({input, rect, right, index});
    }
    if (!output.empty()) {
        const Rect pbus{x(0) - pad_half, s.pbus_y0, x(last_pbus) + pad_half, s.pbus_y1};
        lay.metal1(output, pbus);
        if (s.n_output) lay.metal1(output, {x(0) - line_half, s.nbus_y0, x(0) + line_half, s.pbus_y1});
        bars.push_back({output, pbus, right, index});
    }
    return bars;
}

// WIRING BETWEEN LEAVES

// The block's power grid may drop a via stack on a rail anywhere, with a Metal2 pad a Via1's half
// and endcap into the row, so Metal2 keeps a space more than that from both row edges.
Coord edge_clearance(const layout::Rules& rules) {
    return rules.via1_size / 2 + rules.metal_via_endcap + rules.metal_space;
}

// Metal3 tracks at the least pitch between the two clearances. The outermost are reached on a pad
// whose endcaps lie to the sides, since an endcap towards the edge would break the clearance.
std::vector<Coord> metal3_tracks(const layout::Rules& rules, const layout::Template& row) {
    const Coord half = rules.metal_width / 2;
    const Coord clear = edge_clearance(rules);
    std::vector<Coord> out;
    for (Coord y = clear + half; y + half <= row.height - clear; y += rules.metal_width + rules.metal_space)
        out.push_back(y);
    return out;
}

struct Stub {
    std::size_t bar = 0;
    Coord lo = 0, hi = 0;   // range of the centre
    Coord x = 0;
    Coord y0 = 0, y1 = 0;   // Metal2 extent
    Coord half = 0;         // half its Metal2 width, more where it ends on a pad
    bool pad = false;       // meets its track on a pad with the endcaps to the sides
    bool landing = false;   // kept free from edge to edge for the block's router, on a Metal2 track
};

struct Failure {
    int leaf = -1;
    std::string message;
};

struct Wiring {
    std::vector<Stub> stubs;
    std::map<std::string, int> track;     // net to track, from 0 at the bottom
    std::map<std::string, std::pair<Coord, Coord>> segment;
};

// Each net takes a track by the left-edge rule over the whole range its stubs may take, so that
// any later choice of stubs keeps its segment clear of the others on that track.
Failure assign_tracks(const layout::Rules& rules, const std::vector<Bar>& bars, const std::set<std::string>& ports,
                      int tracks, Wiring& wiring) {
    const Coord landing_half = rules.via1_size / 2 + rules.metal1_via1_endcap;
    const Coord via_reach = rules.via_size / 2 + rules.metal_via_endcap;
    const Coord shortest = geometry::Grid(rules.grid).snap_up((rules.metal_area + rules.metal_width - 1) / rules.metal_width);
    std::map<std::string, int> pins;
    for (const auto& bar : bars) ++pins[bar.net];
    std::set<std::string> landed;
    wiring.stubs.clear();
    std::map<std::string, std::pair<Coord, Coord>> span;
    std::map<std::string, int> leaf_of;
    for (std::size_t b = 0; b < bars.size(); ++b) {
        const auto& bar = bars[b];
        const Coord lo = bar.rect.x0 + landing_half;
        const Coord hi = bar.reach - landing_half;
        if (pins[bar.net] > 1) {
            wiring.stubs.push_back({b, lo, hi, 0, 0, 0, 0, false, false});
            leaf_of.emplace(bar.net, bar.leaf);
            auto found = span.find(bar.net);
            if (found == span.end()) span[bar.net] = {lo - via_reach, hi + via_reach};
            else found->second = {std::min(found->second.first, lo - via_reach), std::max(found->second.second, hi + via_reach)};
        }
        if (ports.count(bar.net) && !landed.count(bar.net)) {
            wiring.stubs.push_back({b, lo, hi, 0, 0, 0, 0, false, true});
            landed.insert(bar.net);
        }
    }
    std::vector<std::pair<std::string, std::pair<Coord, Coord>>> nets(span.begin(), span.end());
    std::stable_sort(nets.begin(), nets.end(), [](const auto& a, const auto& b) { return a.second.first < b.second.first; });
    std::vector<Coord> end(tracks, std::numeric_limits<Coord>::min() / 2);
    wiring.track.clear();
    for (const auto& [net, range] : nets) {
        int chosen = -1;
        for (int k = 0; k < tracks && chosen < 0; ++k)
            if (range.first >= end[k] + rules.metal_space) chosen = k;
        if (chosen < 0) return {leaf_of[net], "no free Metal3 track for " + net};
        end[chosen] = std::max(range.second, range.first + shortest);
        wiring.track[net] = chosen;
    }
    return {};
}

// Stubs take their places from the tightest right end on, each as far left as its pin allows
// while it keeps a Metal2 space from every stub beside it whose extent in y comes near its own.
Failure place_stubs(const layout::Rules& rules, const layout::Template& row, Coord cell_width,
                    const std::vector<Bar>& bars, Coord track_pitch_x, const std::vector<Coord>& track_y,
                    Wiring& wiring) {
    const geometry::Grid grid(rules.grid);
    const Coord via_reach = rules.via_size / 2 + rules.metal_via_endcap;
    const Coord pad_half = rules.via1_size / 2 + rules.metal_via_endcap;
    const Coord clear = edge_clearance(rules);
    const Coord shortest = grid.snap_up((rules.metal_area + rules.metal_width - 1) / rules.metal_width);
    for (auto& stub : wiring.stubs) {
        const Bar& bar = bars[stub.bar];
        stub.half = rules.metal_width / 2;
        if (stub.landing) {
            stub.y0 = 0;
            stub.y1 = row.height;
            continue;
        }
        const Coord y_pin = (bar.rect.y0 + bar.rect.y1) / 2;
        const Coord y_track = track_y.at(wiring.track.at(bar.net));
        stub.pad = y_track - via_reach < clear || y_track + via_reach > row.height - clear;
        if (stub.pad) stub.half = pad_half;
        const Coord track_reach = stub.pad ? rules.metal_width / 2 : via_reach;
        stub.y0 = std::min(y_pin - via_reach, y_track - track_reach);
        stub.y1 = std::max(y_pin + via_reach, y_track + track_reach);
        if (stub.y1 - stub.y0 < shortest) {
            const Coord grow = shortest - (stub.y1 - stub.y0);
            const Coord down = std::min(grid.snap_up((grow + 1) / 2), stub.y0 - clear);
            stub.y0 -= down;
            stub.y1 += grow - down;
        }
        if (stub.y0 < clear || stub.y1 > row.height - clear)
            return {bar.leaf, "a Metal2 stub of " + bar.net + " comes too near a row edge"};
    }
    std::vector<std::size_t> order(wiring.stubs.size());
    for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
        return wiring.stubs[a].hi < wiring.stubs[b].hi;
    });
    std::vector<std::size_t> placed;
    for (const std::size_t i : order) {
        Stub& stub = wiring.stubs[i];
        Coord x = stub.lo;
        for (bool moved = true; moved;) {
            moved = false;
            if (stub.landing) x = (x + track_pitch_x - 1) / track_pitch_x * track_pitch_x;
            for (const std::size_t j : placed) {
                const Stub& other = wiring.stubs[j];
                const bool near_in_y = stub.y0 < other.y1 + rules.metal_space && other.y0 < stub.y1 + rules.metal_space;
                const Coord separation = stub.half + other.half + rules.metal_space;
                if (near_in_y && x > other.x - separation && x < other.x + separation) {
                    x = other.x + separation;
                    moved = true;
                }
            }
        }
        if (x > stub.hi) return {bars[stub.bar].leaf, "no room for a Metal2 stub of " + bars[stub.bar].net};
        stub.x = x;
        placed.push_back(i);
    }

    // Segments from the stubs as placed
    wiring.segment.clear();
    for (const auto& stub : wiring.stubs) {
        if (stub.landing) continue;
        const auto& net = bars[stub.bar].net;
        auto found = wiring.segment.find(net);
        if (found == wiring.segment.end()) wiring.segment[net] = {stub.x - via_reach, stub.x + via_reach};
        else found->second = {std::min(found->second.first, stub.x - via_reach), std::max(found->second.second, stub.x + via_reach)};
    }
    for (auto& [net, range] : wiring.segment) {
        if (range.second - range.first < shortest) {
            if (range.first + shortest <= cell_width - rules.metal_space / 2) range.second = range.first + shortest;
            else range.first = range.second - shortest;
        }
    }
    return {};
}

}  // namespace

std::vector<Leaf> load_leaves(const Description& description) {
    std::ifstream in(description.file);
    if (!in) throw DescriptionError(description.file.string() + ": cannot be read");
    std::stringstream content;
    content << in.rdbuf();
    boost::system::error_code error;
    const json::value value = json::parse(content.str(), error);
    if (error || !value.is_object()) throw DescriptionError(description.file.string() + ": not valid JSON");
    const auto* list = value.as_object().if_contains("leaves");
    if (!list) throw DescriptionError(where(description) + "missing");
    if (!list->is_array()) throw DescriptionError(where(description) + "not a list");

    std::vector<Leaf> leaves;
    for (const auto& item : list->as_array()) {
        if (!item.is_object()) throw DescriptionError(where(description) + "a leaf is not an object");
        const auto& object = item.as_object();
        Leaf leaf;
        leaf.name = text(object, "name", where(description), true);
        const std::string context = where(description) + leaf.name + ": ";
        leaf.output = text(object, "output", context, false);
        const auto* columns = object.if_contains("columns");
        if (!columns || !columns->is_array()) throw DescriptionError(context + "columns: missing or not a list");
        for (const auto& entry : columns->as_array()) {
            if (!entry.is_object()) throw DescriptionError(context + "columns: an entry is not an object");
            const auto& column = entry.as_object();
            leaf.columns.push_back({text(column, "gate", context, true), text(column, "n", context, false),
                                    text(column, "p", context, false), text(column, "l", context, false)});
        }
        leaf.nmos = sticks(text(object, "nmos", context, true), context + "nmos: ");
        leaf.pmos = sticks(text(object, "pmos", context, true), context + "pmos: ");
        leaves.push_back(std::move(leaf));
    }
    if (leaves.empty()) throw DescriptionError(where(description) + "empty");
    return leaves;
}

std::unique_ptr<layout::CellLayout> draw_leaves(const kit::Kit& kit, const Description& description,
                                                const Sizing& sizing) {
    const layout::Rules rules = layout::Rules::from(kit.rules);
    const layout::Template row = layout::Template::from(kit.site);
    const std::vector<Leaf> leaves = load_leaves(description);
    std::set<std::string> ports;
    for (const auto& pin : description.pins)
        if (pin.use == layout::Use::signal) ports.insert(pin.name);

    // Port landings on the kit's Metal2 tracks, 0.48 um apart from the cell's origin
    const Coord track_pitch_x = 480;
    const std::vector<Coord> track_y = metal3_tracks(rules, row);
    const int tracks = static_cast<int>(track_y.size());

    // A leaf whose stubs or segments find no room grows by one Metal2 pitch, and the whole is tried again.
    std::vector<int> extra(leaves.size(), 0);
    const int tries = 8 * static_cast<int>(leaves.size());
    for (int attempt = 0; attempt <= tries; ++attempt) {
        std::vector<Shape> shapes;
        Coord total = 0;
        for (std::size_t i = 0; i < leaves.size(); ++i) {
            shapes.push_back(shape(rules, row, description, sizing, leaves[i], extra[i]));
            total += shapes.back().width;
        }
        const int sites = static_cast<int>((total + row.site - 1) / row.site);
        shapes.back().width += sites * row.site - total;
        auto cell = std::make_unique<layout::CellLayout>(kit, description.name, sites);
        auto& lay = *cell;
        lay.rails_and_wells();
        std::vector<Bar> bars;
        Coord x0 = 0;
        for (std::size_t i = 0; i < shapes.size(); ++i) {
            const auto drawn = draw_leaf(lay, shapes[i], x0, static_cast<int>(i));
            bars.insert(bars.end(), drawn.begin(), drawn.end());
            x0 += shapes[i].width;
        }
        for (const auto& port : ports)
            if (std::none_of(bars.begin(), bars.end(), [&](const Bar& bar) { return bar.net == port; }))
                throw DescriptionError(where(description) + "no leaf has the pin " + port);

        Wiring wiring;
        // More width does not free a track, so only a stub's failure widens a leaf.
        Failure failure = assign_tracks(rules, bars, ports, tracks, wiring);
        if (failure.leaf >= 0) throw DescriptionError(where(description) + leaves[failure.leaf].name + ": " + failure.message);
        failure = place_stubs(rules, row, lay.width(), bars, track_pitch_x, track_y, wiring);
        if (failure.leaf >= 0) {
            if (attempt == tries) throw DescriptionError(where(description) + leaves[failure.leaf].name + ": " + failure.message);
            ++extra[failure.leaf];
            continue;
        }

        // STUBS AND SEGMENTS
        const Coord metal_half = rules.metal_width / 2;
        const Coord landing_half = rules.via1_size / 2 + rules.metal1_via1_endcap;
        std::map<std::string, Rect> pin_bar;
        for (const auto& stub : wiring.stubs) {
            const Bar& bar = bars[stub.bar];
            const Rect grown{std::min(bar.rect.x0, stub.x - landing_half), bar.rect.y0,
                             std::max(bar.rect.x1, stub.x + landing_half), bar.rect.y1};
            lay.metal1(bar.net, grown);
            if (stub.landing) {
                pin_bar[bar.net] = grown;
                continue;
            }
            const Coord y_track = track_y.at(wiring.track.at(bar.net));
            lay.via(1, bar.net, stub.x, (bar.rect.y0 + bar.rect.y1) / 2);
            lay.metal(2, bar.net, {stub.x - metal_half, stub.y0, stub.x + metal_half, stub.y1});
            if (stub.pad) lay.metal(2, bar.net, {stub.x - stub.half, y_track - metal_half, stub.x + stub.half, y_track + metal_half});
            lay.via(2, bar.net, stub.x, y_track);
        }
        for (const auto& [net, range] : wiring.segment) {
            const Coord y = track_y.at(wiring.track.at(net));
            lay.metal(3, net, {range.first, y - metal_half, range.second, y + metal_half});
        }

        // PINS
        std::map<std::string, Rect> access = pin_bar;
        attach_pins(lay, description, access);
        return cell;
    }
    throw std::logic_error("unreachable");
}

}  // namespace aglo::cells
