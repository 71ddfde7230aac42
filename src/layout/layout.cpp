#include "layout/layout.hpp"

#include <cmath>
#include <stdexcept>

namespace aglo::layout {

using namespace boost::polygon::operators;

// KIT TABLES

Layers Layers::from(const kit::LayerTable& table) {
    Layers layers;
    layers.activ = table.get("Activ.drawing");
    layers.gatpoly = table.get("GatPoly.drawing");
    layers.cont = table.get("Cont.drawing");
    layers.metal1 = table.get("Metal1.drawing");
    layers.metal1_pin = table.get("Metal1.pin");
    layers.metal1_text = table.get("Metal1.text");
    layers.via1 = table.get("Via1.drawing");
    layers.metal2 = table.get("Metal2.drawing");
    layers.via2 = table.get("Via2.drawing");
    layers.metal3 = table.get("Metal3.drawing");
    layers.nwell = table.get("NWell.drawing");
    layers.psd = table.get("pSD.drawing");
    layers.boundary = table.get("prBoundary.boundary");
    return layers;
}

Rules Rules::from(const kit::Rules& rules) {
    Rules out;
    out.grid = rules.grid().step();
    out.gate_length = rules.dbu("Gat_a");
    out.poly_space = rules.dbu("Gat_b");
    out.poly_endcap = rules.dbu("Gat_c");
    out.poly_to_activ = rules.dbu("Gat_d");
    out.activ_space = rules.dbu("Act_b");
    out.cont_size = rules.dbu("Cnt_a");
    out.cont_space = rules.dbu("Cnt_b");
    out.activ_over_cont = rules.dbu("Cnt_c");
    out.poly_over_cont = rules.dbu("Cnt_d");
    out.poly_cont_to_activ = rules.dbu("Cnt_e");
    out.activ_cont_to_poly = rules.dbu("Cnt_f");
    out.metal1_width = rules.dbu("M1_a");
    out.metal1_space = rules.dbu("M1_b");
    out.metal1_endcap = rules.dbu("M1_c1");
    out.metal1_wide_space = rules.dbu("M1_e");
    out.psd_over_pactiv = rules.dbu("pSD_c");
    out.psd_over_pgate = rules.dbu("pSD_i");
    out.psd_to_ngate = rules.dbu("pSD_j");
    out.nwell_to_nactiv = rules.dbu("NW_d");
    out.nwell_over_pactiv = rules.dbu("NW_c");
    out.via1_size = rules.dbu("V1_a");
    out.metal1_over_via1 = rules.dbu("V1_c");
    out.metal1_via1_endcap = rules.dbu("V1_c1");
    out.via_size = rules.dbu("Vn_a");
    out.via_space = rules.dbu("Vn_b");
    out.metal_width = rules.dbu("Mn_a");
    out.metal_space = rules.dbu("Mn_b");
    out.metal_over_via = rules.dbu("Mn_c");
    out.metal_via_endcap = rules.dbu("Vn_c1");
    out.metal1_area = static_cast<Coord>(std::llround(rules.um("M1_d") * 1e6));
    out.metal_area = static_cast<Coord>(std::llround(rules.um("Mn_d") * 1e6));
    return out;
}

Template Template::from(const kit::Site& site) {
    if (site.height != measured_height)
        throw kit::KitError(site.file, site.name,
                            "CoreSite is " + std::to_string(site.height) + " nm high, but the row template's own "
                            "numbers hold for rows of " + std::to_string(measured_height) + " nm");
    Template row;
    row.height = site.height;
    row.site = site.width;
    return row;
}

// CELL

CellLayout::CellLayout(const kit::Kit& kit, std::string name, int sites)
    : kit_(kit),
      name_(std::move(name)),
      width_(0),
      row_(Template::from(kit.site)),
      rules_(Rules::from(kit.rules)),
      layers_(Layers::from(kit.layers)) {
    if (sites <= 0) throw std::invalid_argument(name_ + ": cell width must be at least one site");
    width_ = sites * row_.site;
}

void CellLayout::rails_and_wells() {
    const Coord w = width_;
    const Coord h = row_.height;

    // RAILS
    metal1("VSS", {0, -row_.rail_half, w, row_.rail_half});
    metal1("VDD", {0, h - row_.rail_half, w, h + row_.rail_half});

    // TAPS
    activ({0, -row_.tap_half, w, row_.tap_half});
    activ({0, h - row_.tap_half, w, h + row_.tap_half});
    const Coord half_cut = rules_.cont_size / 2;
    for (Coord x = row_.site / 2; x < w; x += row_.site) {
        contact("VSS", x - half_cut, -half_cut);
        contact("VDD", x - half_cut, h - half_cut);
    }

    // WELLS AND IMPLANT
    shapes_.add(layers_.nwell,
                Rect{-row_.nwell_overhang, row_.nwell_bottom, w + row_.nwell_overhang, row_.nwell_top});
    shapes_.add(layers_.psd,
                Rect{-row_.psd_overhang, row_.psd_bottom, w + row_.psd_overhang, row_.psd_top});
    shapes_.add(layers_.psd, Rect{-row_.psd_overhang, -row_.psd_tap_half, w + row_.psd_overhang,
                                  row_.psd_tap_half});

    // BOUNDARY
    shapes_.add(layers_.boundary, Rect{0, 0, w, h});
}

void CellLayout::activ(const Rect& rect) { shapes_.add(layers_.activ, rect); }

void CellLayout::poly(const Rect& rect) { shapes_.add(layers_.gatpoly, rect); }

void CellLayout::metal1(const std::string& net, const Rect& rect) {
    shapes_.add(layers_.metal1, rect);
    nets_[net] += geometry::to_set(rect);
}

void CellLayout::metal(int level, const std::string& net, const Rect& rect) {
    if (level != 2 && level != 3) throw std::logic_error(name_ + ": no Metal" + std::to_string(level) + " here");
    shapes_.add(level == 2 ? layers_.metal2 : layers_.metal3, rect);
    upper_[level][net] += geometry::to_set(rect);
}

void CellLayout::via(int level, const std::string& net, Coord x, Coord y) {
    if (level != 1 && level != 2) throw std::logic_error(name_ + ": no Via" + std::to_string(level) + " here");
    const Coord half = (level == 1 ? rules_.via1_size : rules_.via_size) / 2;
    const Rect cut{x - half, y - half, x + half, y + half};
    shapes_.add(level == 1 ? layers_.via1 : layers_.via2, cut);
    cuts_[level][net] += geometry::to_set(cut);
}

void CellLayout::contact(const std::string& net, Coord x, Coord y) {
    const Coord s = rules_.cont_size;
    shapes_.add(layers_.cont, Rect{x, y, x + s, y + s});
    (void)net;
}

std::pair<Coord, Coord> CellLayout::contact_column(const std::string& net, Coord x, Coord y0, Coord y1) {
    const Coord s = rules_.cont_size;
    const Coord pitch = s + rules_.cont_space;
    const Coord span = y1 - y0;
    if (span < s) throw std::logic_error(name_ + ": no room for a contact on net " + net);
    const int count = static_cast<int>((span - s) / pitch) + 1;
    const Coord used = (count - 1) * pitch + s;
    const Coord start = y0 + geometry::Grid(rules_.grid).snap_down((span - used) / 2);
    for (int i = 0; i < count; ++i) contact(net, x - s / 2, start + i * pitch);
    return {start, start + used};
}

void CellLayout::poly_contact(const std::string& net, Coord x, Coord y) {
    const Coord s = rules_.cont_size;
    const Coord e = rules_.poly_over_cont;
    poly({x - e, y - e, x + s + e, y + s + e});
    contact(net, x, y);
    metal1(net, {x - rules_.metal1_endcap, y, x + s + rules_.metal1_endcap, y + s});
}

void CellLayout::pin(const Pin& pin, const Rect& access) {
    pins_.push_back(pin);
    shapes_.add(layers_.metal1_pin, access);
    const geometry::Grid grid(rules_.grid);
    shapes_.label(layers_.metal1_text, pin.name,
                  {grid.snap_down((access.x0 + access.x1) / 2), grid.snap_down((access.y0 + access.y1) / 2)});
}

}  // namespace aglo::layout
