#include "geometry/geometry.hpp"

#include <cmath>
#include <stdexcept>

namespace aglo::geometry {

namespace bp = boost::polygon;

using namespace boost::polygon::operators;

// GRID

Grid::Grid(Coord step) : step_(step) {
    if (step <= 0) throw std::invalid_argument("grid step must be positive");
}

Coord Grid::snap(Coord value) const {
    const Coord down = snap_down(value);
    return (value - down) * 2 >= step_ ? down + step_ : down;
}

Coord Grid::snap_down(Coord value) const {
    Coord rest = value % step_;
    if (rest < 0) rest += step_;
    return value - rest;
}

Coord Grid::snap_up(Coord value) const {
    const Coord down = snap_down(value);
    return down == value ? value : down + step_;
}

Coord Grid::from_um(double um) const { return snap(nm(um)); }

Coord nm(double um) { return static_cast<Coord>(std::llround(um * 1000.0)); }

// SHAPES

PolygonSet to_set(const Rect& rect) {
    PolygonSet set;
    if (!rect.empty())
        set.insert(bp::rectangle_data<Coord>(rect.x0, rect.y0, rect.x1, rect.y1));
    return set;
}

std::vector<Rect> to_rects(const PolygonSet& shapes) {
    std::vector<bp::rectangle_data<Coord>> slabs;
    shapes.get_rectangles(slabs, bp::HORIZONTAL);
    std::vector<Rect> out;
    out.reserve(slabs.size());
    for (const auto& r : slabs)
        out.push_back({bp::xl(r), bp::yl(r), bp::xh(r), bp::yh(r)});
    return out;
}

Coord area(const PolygonSet& shapes) {
    Coord total = 0;
    for (const auto& r : to_rects(shapes)) total += r.width() * r.height();
    return total;
}

void ShapeSet::add(LayerKey layer, const Rect& rect) {
    if (rect.empty()) throw std::invalid_argument("empty rectangle");
    layers_[layer].insert(bp::rectangle_data<Coord>(rect.x0, rect.y0, rect.x1, rect.y1));
}

void ShapeSet::add(LayerKey layer, const PolygonSet& shapes) { layers_[layer] += shapes; }

void ShapeSet::label(LayerKey layer, const std::string& text, Point at) {
    labels_.push_back({layer, text, at});
}

std::vector<LayerKey> ShapeSet::layer_keys() const {
    std::vector<LayerKey> keys;
    for (const auto& [key, set] : layers_)
        if (!set.empty()) keys.push_back(key);
    return keys;
}

const PolygonSet& ShapeSet::on(LayerKey layer) const {
    static const PolygonSet none;
    const auto found = layers_.find(layer);
    return found == layers_.end() ? none : found->second;
}

bool ShapeSet::has(LayerKey layer) const { return !on(layer).empty(); }

std::vector<Polygon> ShapeSet::polygons(LayerKey layer) const {
    // Polygons without holes: Boost cuts any hole open when the target type has none.
    std::vector<bp::polygon_90_data<Coord>> merged;
    on(layer).get_polygons(merged);
    std::vector<Polygon> out;
    for (const auto& poly : merged) {
        Polygon points;
        for (auto it = bp::begin_points(poly); it != bp::end_points(poly); ++it)
            points.push_back({bp::x(*it), bp::y(*it)});
        out.push_back(points);
    }
    return out;
}

std::vector<Rect> ShapeSet::rectangles(LayerKey layer) const { return to_rects(on(layer)); }

Rect ShapeSet::bbox(LayerKey layer) const {
    bp::rectangle_data<Coord> box;
    if (!bp::extents(box, on(layer))) return {};
    return {bp::xl(box), bp::yl(box), bp::xh(box), bp::yh(box)};
}

}  // namespace aglo::geometry
