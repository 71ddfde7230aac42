#pragma once

#include <boost/polygon/polygon.hpp>

#include <cstdint>
#include <map>
#include <string>
#include <tuple>
#include <vector>

namespace aglo::geometry {

using Coord = std::int64_t;  // database units of 1 nm

constexpr double microns_per_dbu = 1e-3;
constexpr double metres_per_dbu = 1e-9;

struct Point {
    Coord x = 0;
    Coord y = 0;
};

inline bool operator==(const Point& a, const Point& b) { return a.x == b.x && a.y == b.y; }

struct Rect {
    Coord x0 = 0;
    Coord y0 = 0;
    Coord x1 = 0;
    Coord y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
};

inline bool operator==(const Rect& a, const Rect& b) {
    return a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1;
}

struct LayerKey {
    int layer = 0;
    int datatype = 0;
};

inline bool operator<(const LayerKey& a, const LayerKey& b) {
    return std::tie(a.layer, a.datatype) < std::tie(b.layer, b.datatype);
}
inline bool operator==(const LayerKey& a, const LayerKey& b) {
    return a.layer == b.layer && a.datatype == b.datatype;
}

using PolygonSet = boost::polygon::polygon_90_set_data<Coord>;
using Polygon = std::vector<Point>;  // closed implicitly, first point not repeated

struct Label {
    LayerKey layer;
    std::string text;
    Point at;
};

// Manufacturing grid; every coordinate that reaches a view passes through snap().
class Grid {
public:
    explicit Grid(Coord step);
    Coord step() const { return step_; }
    Coord snap(Coord value) const;
    Coord snap_up(Coord value) const;
    Coord snap_down(Coord value) const;
    bool on_grid(Coord value) const { return value % step_ == 0; }
    Coord from_um(double um) const;  // rounded to 1 nm, then snapped

private:
    Coord step_;
};

Coord nm(double um);  // micrometres to database units, rounded

class ShapeSet {
public:
    void add(LayerKey layer, const Rect& rect);
    void add(LayerKey layer, const PolygonSet& shapes);
    void label(LayerKey layer, const std::string& text, Point at);

    std::vector<LayerKey> layer_keys() const;
    const PolygonSet& on(LayerKey layer) const;
    std::vector<Polygon> polygons(LayerKey layer) const;  // merged, without holes
    std::vector<Rect> rectangles(LayerKey layer) const;   // merged, cut into horizontal slabs
    const std::vector<Label>& labels() const { return labels_; }
    Rect bbox(LayerKey layer) const;
    bool has(LayerKey layer) const;

private:
    std::map<LayerKey, PolygonSet> layers_;
    std::vector<Label> labels_;
};

PolygonSet to_set(const Rect& rect);
std::vector<Rect> to_rects(const PolygonSet& shapes);
Coord area(const PolygonSet& shapes);

}  // namespace aglo::geometry
