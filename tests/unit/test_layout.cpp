#define BOOST_TEST_MODULE layout
#include <boost/test/unit_test.hpp>

#include "layout/layout.hpp"

#include <stdexcept>

using aglo::geometry::LayerKey;
using aglo::geometry::Rect;
using aglo::kit::Kit;
using aglo::layout::CellLayout;
using aglo::layout::Layers;
using aglo::layout::Rules;
using aglo::layout::Template;

namespace {

const Kit& real_kit() {
    static const Kit kit = Kit::open(aglo::kit::pdk_root_from_environment(), "ihp-sg13g2");
    return kit;
}

}  // namespace

// KIT TABLES

BOOST_AUTO_TEST_CASE(rules_from_kit) {
    const Rules rules = Rules::from(real_kit().rules);
    BOOST_TEST(rules.grid == 5);
    BOOST_TEST(rules.gate_length == 130);
    BOOST_TEST(rules.cont_size == 160);
    BOOST_TEST(rules.metal1_space == 180);
    BOOST_TEST(rules.metal1_wide_space == 220);
}

BOOST_AUTO_TEST_CASE(layers_from_kit) {
    const Layers layers = Layers::from(real_kit().layers);
    BOOST_TEST((layers.metal1 == LayerKey{8, 0}));
    BOOST_TEST((layers.metal1_pin == LayerKey{8, 2}));
    BOOST_TEST((layers.metal1_text == LayerKey{8, 25}));
    BOOST_TEST((layers.boundary == LayerKey{189, 4}));
}

BOOST_AUTO_TEST_CASE(template_from_core_site) {
    const Template row = Template::from(real_kit().site);
    BOOST_TEST(row.height == 3780);
    BOOST_TEST(row.site == 480);
}

BOOST_AUTO_TEST_CASE(template_keeps_own_numbers) {
    const Template row = Template::from({"made-up.lef", "CoreSite", 500, 3780});
    BOOST_TEST(row.height == 3780);
    BOOST_TEST(row.site == 500);
    BOOST_TEST(row.rail_half == 220);
    BOOST_TEST(row.psd_top == 3600);
}

// Our own rail, tap, well and implant numbers hold only for the row height they were measured
// in, 10 nm either way is refused. Cells are whole sites of any width.
BOOST_AUTO_TEST_CASE(other_core_site_height_refused) {
    for (const auto height : {3790, 3770}) {
        Kit kit = real_kit();
        kit.site.height = height;
        BOOST_CHECK_THROW(CellLayout(kit, "three", 3), aglo::kit::KitError);
    }
    Kit kit = real_kit();
    kit.site.width = 490;
    BOOST_TEST(CellLayout(kit, "three", 3).width() == 1470);
}

// CELL

BOOST_AUTO_TEST_CASE(width_in_sites) {
    const CellLayout cell(real_kit(), "three", 3);
    BOOST_TEST(cell.width() == 1440);
    BOOST_TEST(cell.name() == "three");
}

BOOST_AUTO_TEST_CASE(no_sites_rejected) {
    BOOST_CHECK_THROW(CellLayout(real_kit(), "empty", 0), std::invalid_argument);
    BOOST_CHECK_THROW(CellLayout(real_kit(), "negative", -1), std::invalid_argument);
}

BOOST_AUTO_TEST_CASE(rails_and_wells_follow_template) {
    CellLayout cell(real_kit(), "three", 3);
    cell.rails_and_wells();
    const auto& shapes = cell.shapes();
    const auto& layers = cell.layers();

    // RAILS
    const auto metal1 = shapes.rectangles(layers.metal1);
    BOOST_TEST_REQUIRE(metal1.size() == 2u);
    BOOST_TEST((metal1[0] == Rect{0, -220, 1440, 220}));
    BOOST_TEST((metal1[1] == Rect{0, 3560, 1440, 4000}));
    BOOST_TEST(cell.metal1_nets().count("VSS") == 1u);
    BOOST_TEST(cell.metal1_nets().count("VDD") == 1u);

    // TAPS
    const auto activ = shapes.rectangles(layers.activ);
    BOOST_TEST_REQUIRE(activ.size() == 2u);
    BOOST_TEST((activ[0] == Rect{0, -150, 1440, 150}));
    BOOST_TEST((activ[1] == Rect{0, 3630, 1440, 3930}));
    const auto cuts = shapes.rectangles(layers.cont);
    BOOST_TEST_REQUIRE(cuts.size() == 6u);
    BOOST_TEST((cuts.front() == Rect{160, -80, 320, 80}));
    BOOST_TEST((cuts.back() == Rect{1120, 3700, 1280, 3860}));

    // WELLS AND IMPLANT
    BOOST_TEST((shapes.bbox(layers.nwell) == Rect{-240, 1750, 1680, 4170}));
    const auto psd = shapes.rectangles(layers.psd);
    BOOST_TEST_REQUIRE(psd.size() == 2u);
    BOOST_TEST((psd[0] == Rect{-70, -180, 1510, 180}));
    BOOST_TEST((psd[1] == Rect{-70, 1760, 1510, 3600}));

    // BOUNDARY
    BOOST_TEST((shapes.bbox(layers.boundary) == Rect{0, 0, 1440, 3780}));
}

// CONTACTS

BOOST_AUTO_TEST_CASE(column_of_one_exact_cut) {
    CellLayout cell(real_kit(), "column", 3);
    const auto extent = cell.contact_column("Y", 500, 1000, 1160);

    BOOST_TEST(extent.first == 1000);
    BOOST_TEST(extent.second == 1160);
    const auto cuts = cell.shapes().rectangles(cell.layers().cont);
    BOOST_TEST_REQUIRE(cuts.size() == 1u);
    BOOST_TEST((cuts[0] == Rect{420, 1000, 580, 1160}));
}

BOOST_AUTO_TEST_CASE(column_one_step_short_of_two_cuts) {
    CellLayout cell(real_kit(), "column", 3);
    const auto extent = cell.contact_column("Y", 500, 1000, 1495);

    // 335 nm spare, split 165 below and 170 above to stay on the grid
    BOOST_TEST(extent.first == 1165);
    BOOST_TEST(extent.second == 1325);
    BOOST_TEST(cell.shapes().rectangles(cell.layers().cont).size() == 1u);
}

BOOST_AUTO_TEST_CASE(column_of_two_exact_cuts) {
    CellLayout cell(real_kit(), "column", 3);
    const auto extent = cell.contact_column("Y", 500, 1000, 1500);

    BOOST_TEST(extent.first == 1000);
    BOOST_TEST(extent.second == 1500);
    const auto cuts = cell.shapes().rectangles(cell.layers().cont);
    BOOST_TEST_REQUIRE(cuts.size() == 2u);
    BOOST_TEST((cuts[0] == Rect{420, 1000, 580, 1160}));
    BOOST_TEST((cuts[1] == Rect{420, 1340, 580, 1500}));
}

BOOST_AUTO_TEST_CASE(column_is_centred) {
    CellLayout cell(real_kit(), "column", 3);
    const auto extent = cell.contact_column("Y", 500, 1000, 1800);

    BOOST_TEST(extent.first == 1150);
    BOOST_TEST(extent.second == 1650);
    BOOST_TEST((cell.shapes().bbox(cell.layers().cont) == Rect{420, 1150, 580, 1650}));
}

BOOST_AUTO_TEST_CASE(column_without_room) {
    CellLayout cell(real_kit(), "column", 3);
    BOOST_CHECK_THROW(cell.contact_column("Y", 500, 1000, 1155), std::logic_error);
}

BOOST_AUTO_TEST_CASE(poly_contact_on_net) {
    CellLayout cell(real_kit(), "pad", 3);
    cell.poly_contact("A", 1000, 2000);
    const auto& layers = cell.layers();

    const auto found = cell.metal1_nets().find("A");
    BOOST_TEST_REQUIRE((found != cell.metal1_nets().end()));
    BOOST_TEST(aglo::geometry::area(found->second) == 260 * 160);
    BOOST_TEST((cell.shapes().bbox(layers.metal1) == Rect{950, 2000, 1210, 2160}));
    BOOST_TEST((cell.shapes().bbox(layers.cont) == Rect{1000, 2000, 1160, 2160}));
    BOOST_TEST((cell.shapes().bbox(layers.gatpoly) == Rect{930, 1930, 1230, 2230}));
}

// PINS

BOOST_AUTO_TEST_CASE(pin_shape_and_label) {
    CellLayout cell(real_kit(), "pin", 3);
    cell.pin({"A", aglo::layout::Direction::input, aglo::layout::Use::signal}, {1000, 500, 1210, 715});
    const auto& layers = cell.layers();

    BOOST_TEST_REQUIRE(cell.pins().size() == 1u);
    BOOST_TEST(cell.pins()[0].name == "A");
    BOOST_TEST((cell.shapes().bbox(layers.metal1_pin) == Rect{1000, 500, 1210, 715}));

    const auto& labels = cell.shapes().labels();
    BOOST_TEST_REQUIRE(labels.size() == 1u);
    BOOST_TEST(labels[0].text == "A");
    BOOST_TEST((labels[0].layer == layers.metal1_text));
    BOOST_TEST(labels[0].at.x == 1105);
    BOOST_TEST(labels[0].at.y == 605);
}
