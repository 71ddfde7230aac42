#pragma once

#include "geometry/geometry.hpp"
#include "kit/kit.hpp"

#include <map>
#include <string>
#include <vector>

namespace aglo::layout {

using geometry::Coord;
using geometry::LayerKey;
using geometry::Rect;

struct Layers {
    LayerKey activ;
    LayerKey gatpoly;
    LayerKey cont;
    LayerKey metal1;
    LayerKey metal1_pin;
    LayerKey metal1_text;
    LayerKey via1;
    LayerKey metal2;
    LayerKey via2;
    LayerKey metal3;
    LayerKey nwell;
    LayerKey psd;
    LayerKey boundary;

    static Layers from(const kit::LayerTable& table);
};

// Row template (doc/template.md). The height and the site are the kit's CoreSite, the other
// numbers are our own choices, measured from the kit's logic cells.
struct Template {
    Coord height = 0;           // CoreSite
    Coord site = 0;             // CoreSite
    Coord rail_half = 220;      // Metal1 rails centred on y = 0 and y = height
    Coord tap_half = 150;       // Activ taps under the rails
    Coord nwell_bottom = 1750;
    Coord nwell_top = 4170;
    Coord nwell_overhang = 240;
    Coord psd_bottom = 1760;
    Coord psd_top = 3600;
    Coord psd_tap_half = 180;
    Coord psd_overhang = 70;

    // The rail, tap, well and implant numbers were measured in rows of this height, so a
    // CoreSite of another height is refused rather than drawn with them.
    static constexpr Coord measured_height = 3780;

    static Template from(const kit::Site& site);
};

// Design rules used by the generators, read by name from the kit's deck.
struct Rules {
    Coord grid;
    Coord gate_length;          // Gat_a
    Coord poly_space;           // Gat_b
    Coord poly_endcap;          // Gat_c
    Coord poly_to_activ;        // Gat_d
    Coord activ_space;          // Act_b
    Coord cont_size;            // Cnt_a
    Coord cont_space;           // Cnt_b
    Coord activ_over_cont;      // Cnt_c
    Coord poly_over_cont;       // Cnt_d
    Coord poly_cont_to_activ;   // Cnt_e
    Coord activ_cont_to_poly;   // Cnt_f
    Coord metal1_width;         // M1_a
    Coord metal1_space;         // M1_b
    Coord metal1_endcap;        // M1_c1
    Coord metal1_wide_space;    // M1_e, beside a wide line such as a rail
    Coord metal1_area;          // M1_d, in nm2
    Coord psd_over_pactiv;      // pSD_c
    Coord psd_over_pgate;       // pSD_i
    Coord psd_to_ngate;         // pSD_j
    Coord nwell_to_nactiv;      // NW_d
    Coord nwell_over_pactiv;    // NW_c
    Coord via1_size;            // V1_a
    Coord metal1_over_via1;     // V1_c
    Coord metal1_via1_endcap;   // V1_c1
    Coord via_size;             // Vn_a, Via2 and up (Via1 is V1_a)
    Coord via_space;            // Vn_b
    Coord metal_width;          // Mn_a, Metal2 and up
    Coord metal_space;          // Mn_b
    Coord metal_over_via;       // Mn_c
    Coord metal_via_endcap;     // Vn_c1
    Coord metal_area;           // Mn_d, in nm2

    static Rules from(const kit::Rules& rules);
};

enum class Direction { input, output, inout };
enum class Use { signal, power, ground };

struct Pin {
    std::string name;
    Direction direction = Direction::input;
    Use use = Use::signal;
    std::string function;  // Liberty function, outputs only
};

// A cell under construction: shapes per layer, Metal1 per net, pins and labels.
class CellLayout {
public:
    CellLayout(const kit::Kit& kit, std::string name, int sites);

    const std::string& name() const { return name_; }
    Coord width() const { return width_; }
    const Template& row() const { return row_; }
    const Rules& rules() const { return rules_; }
    const Layers& layers() const { return layers_; }
    const geometry::ShapeSet& shapes() const { return shapes_; }
    const std::vector<Pin>& pins() const { return pins_; }
    const std::map<std::string, geometry::PolygonSet>& metal1_nets() const { return nets_; }
    // Metal2 and Metal3 per net, by level
    const std::map<int, std::map<std::string, geometry::PolygonSet>>& upper_nets() const { return upper_; }
    // Via1 and Via2 cuts per net, by level
    const std::map<int, std::map<std::string, geometry::PolygonSet>>& cuts() const { return cuts_; }

    // VOCABULARY
    void rails_and_wells();
    void activ(const Rect& rect);
    void poly(const Rect& rect);
    void metal1(const std::string& net, const Rect& rect);
    void contact(const std::string& net, Coord x, Coord y);  // lower-left corner of the cut
    // Column of contacts centred on x between y0 and y1, as many as fit; gives the cuts' extent.
    std::pair<Coord, Coord> contact_column(const std::string& net, Coord x, Coord y0, Coord y1);
    // Poly contact: pad around a cut whose lower-left corner is (x, y), Metal1 over the cut.
    void poly_contact(const std::string& net, Coord x, Coord y);
    void pin(const Pin& pin, const Rect& access);
    void metal(int level, const std::string& net, const Rect& rect);  // level 2 or 3
    void via(int level, const std::string& net, Coord x, Coord y);    // centred on (x, y); Via1 or Via2

private:
    const kit::Kit& kit_;
    std::string name_;
    Coord width_;
    Template row_;
    Rules rules_;
    Layers layers_;
    geometry::ShapeSet shapes_;
    std::map<std::string, geometry::PolygonSet> nets_;
    std::map<int, std::map<std::string, geometry::PolygonSet>> upper_;
    std::map<int, std::map<std::string, geometry::PolygonSet>> cuts_;
    std::vector<Pin> pins_;
};

}  // namespace aglo::layout
