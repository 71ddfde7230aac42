#define BOOST_TEST_MODULE geometry
#include <boost/test/unit_test.hpp>

#include "geometry/geometry.hpp"

#include <stdexcept>
#include <vector>

using aglo::geometry::Coord;
using aglo::geometry::Grid;
using aglo::geometry::LayerKey;
using aglo::geometry::Polygon;
using aglo::geometry::Rect;
using aglo::geometry::ShapeSet;

namespace {

const LayerKey metal1{8, 0};
const LayerKey metal1_text{8, 25};

// Shoelace formula, positive for either winding
Coord enclosed(const Polygon& polygon) {
    Coord twice = 0;
    for (std::size_t i = 0; i < polygon.size(); ++i) {
        const auto& a = polygon[i];
        const auto& b = polygon[(i + 1) % polygon.size()];
        twice += a.x * b.y - b.x * a.y;
    }
    return twice < 0 ? -twice / 2 : twice / 2;
}

Coord enclosed(const std::vector<Polygon>& polygons) {
    Coord total = 0;
    for (const auto& polygon : polygons) total += enclosed(polygon);
    return total;
}

}  // namespace

// GRID

BOOST_AUTO_TEST_CASE(snap_to_nearest) {
    const Grid grid(5);
    BOOST_TEST(grid.snap(0) == 0);
    BOOST_TEST(grid.snap(12) == 10);
    BOOST_TEST(grid.snap(13) == 15);
    BOOST_TEST(grid.snap(15) == 15);
}

BOOST_AUTO_TEST_CASE(snap_up_and_down) {
    const Grid grid(5);
    BOOST_TEST(grid.snap_up(11) == 15);
    BOOST_TEST(grid.snap_up(15) == 15);
    BOOST_TEST(grid.snap_down(14) == 10);
    BOOST_TEST(grid.snap_down(10) == 10);
}

BOOST_AUTO_TEST_CASE(snap_negative_values) {
    const Grid grid(5);
    BOOST_TEST(grid.snap(-3) == -5);
    BOOST_TEST(grid.snap(-2) == 0);
    BOOST_TEST(grid.snap_down(-1) == -5);
    BOOST_TEST(grid.snap_up(-1) == 0);
    BOOST_TEST(grid.snap_up(-6) == -5);
    BOOST_TEST(grid.on_grid(-10));
    BOOST_TEST(!grid.on_grid(-7));
}

BOOST_AUTO_TEST_CASE(half_step_rounds_up) {
    const Grid grid(10);
    BOOST_TEST(grid.snap(5) == 10);
    BOOST_TEST(grid.snap(-5) == 0);
    BOOST_TEST(grid.snap(-15) == -10);
}

BOOST_AUTO_TEST_CASE(from_um_rounds_then_snaps) {
    const Grid grid(5);
    BOOST_TEST(grid.from_um(0.13) == 130);
    BOOST_TEST(grid.from_um(0.1234) == 125);
    BOOST_TEST(grid.from_um(0.122) == 120);
    BOOST_TEST(grid.from_um(-0.0024) == 0);
    BOOST_TEST(grid.from_um(-0.0026) == -5);
}

BOOST_AUTO_TEST_CASE(step_must_be_positive) {
    BOOST_CHECK_THROW(Grid(0), std::invalid_argument);
    BOOST_CHECK_THROW(Grid(-5), std::invalid_argument);
}

BOOST_AUTO_TEST_CASE(nm_rounds_to_nearest) {
    BOOST_TEST(aglo::geometry::nm(0.13) == 130);
    BOOST_TEST(aglo::geometry::nm(3.78) == 3780);
    BOOST_TEST(aglo::geometry::nm(0.0004) == 0);
    BOOST_TEST(aglo::geometry::nm(0.0006) == 1);
    BOOST_TEST(aglo::geometry::nm(-0.0006) == -1);
}

// SHAPES

BOOST_AUTO_TEST_CASE(overlapping_rectangles_merge) {
    ShapeSet shapes;
    shapes.add(metal1, Rect{0, 0, 200, 100});
    shapes.add(metal1, Rect{100, 0, 300, 100});

    BOOST_TEST(aglo::geometry::area(shapes.on(metal1)) == 30000);
    BOOST_TEST((shapes.bbox(metal1) == Rect{0, 0, 300, 100}));
    const auto rectangles = shapes.rectangles(metal1);
    BOOST_TEST_REQUIRE(rectangles.size() == 1u);
    BOOST_TEST((rectangles[0] == Rect{0, 0, 300, 100}));
    BOOST_TEST(shapes.polygons(metal1).size() == 1u);
}

BOOST_AUTO_TEST_CASE(l_shape_is_one_polygon) {
    ShapeSet shapes;
    shapes.add(metal1, Rect{0, 0, 300, 100});
    shapes.add(metal1, Rect{0, 0, 100, 300});

    const auto polygons = shapes.polygons(metal1);
    BOOST_TEST_REQUIRE(polygons.size() == 1u);
    BOOST_TEST(polygons[0].size() == 6u);
    BOOST_TEST(enclosed(polygons) == 50000);
    BOOST_TEST((shapes.bbox(metal1) == Rect{0, 0, 300, 300}));
}

BOOST_AUTO_TEST_CASE(ring_comes_out_without_hole) {
    ShapeSet shapes;
    shapes.add(metal1, Rect{0, 0, 300, 100});
    shapes.add(metal1, Rect{0, 200, 300, 300});
    shapes.add(metal1, Rect{0, 100, 100, 200});
    shapes.add(metal1, Rect{200, 100, 300, 200});

    // The outer outline alone would enclose 90000 nm2.
    const auto polygons = shapes.polygons(metal1);
    BOOST_TEST(!polygons.empty());
    BOOST_TEST(enclosed(polygons) == 80000);
    BOOST_TEST(aglo::geometry::area(shapes.on(metal1)) == 80000);
}

BOOST_AUTO_TEST_CASE(labels_kept_in_order) {
    ShapeSet shapes;
    shapes.label(metal1_text, "Y", {10, 20});
    shapes.label(metal1_text, "A", {30, 40});
    shapes.label(metal1_text, "VDD", {0, 3780});

    const auto& labels = shapes.labels();
    BOOST_TEST_REQUIRE(labels.size() == 3u);
    BOOST_TEST(labels[0].text == "Y");
    BOOST_TEST(labels[1].text == "A");
    BOOST_TEST(labels[2].text == "VDD");
    BOOST_TEST(labels[1].at.x == 30);
    BOOST_TEST((labels[2].layer == metal1_text));
}

BOOST_AUTO_TEST_CASE(empty_rectangle_rejected) {
    ShapeSet shapes;
    BOOST_CHECK_THROW(shapes.add(metal1, Rect{0, 0, 0, 100}), std::invalid_argument);
    BOOST_CHECK_THROW(shapes.add(metal1, Rect{0, 100, 100, 50}), std::invalid_argument);
    BOOST_TEST(!shapes.has(metal1));
}
