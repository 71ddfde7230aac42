#include "views/views.hpp"

#include <sstream>

namespace aglo::views {

namespace {

struct Style {
    geometry::LayerKey layer;
    const char* colour;
    double opacity;
};

}  // namespace

std::string svg(const layout::CellLayout& cell) {
    const auto& layers = cell.layers();
    const std::vector<Style> styles = {
        {layers.nwell, "#b0b0b0", 0.25},   {layers.psd, "#e8c000", 0.15},   {layers.activ, "#20a020", 0.6},
        {layers.gatpoly, "#d02020", 0.7}, {layers.metal1, "#2060ff", 0.45}, {layers.cont, "#000000", 0.9},
        {layers.boundary, "none", 1.0},
    };
    const double scale = 0.1;  // pixels per nm
    const geometry::Coord margin = 300;
    const geometry::Coord x0 = -margin;
    const geometry::Coord y1 = cell.row().height + margin;
    const double width = (cell.width() + 2 * margin) * scale;
    const double height = (cell.row().height + 2 * margin) * scale;

    std::ostringstream out;
    out << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << width << "\" height=\"" << height
        << "\" viewBox=\"0 0 " << width << " " << height << "\">\n";
    out << "<!-- " << cell.name() << ", written by aglo draw; do not edit -->\n";
    for (const auto& style : styles) {
        const bool outline = std::string(style.colour) == "none";
        for (const auto& r : cell.shapes().rectangles(style.layer)) {
            out << "<rect x=\"" << (r.x0 - x0) * scale << "\" y=\"" << (y1 - r.y1) * scale << "\" width=\""
                << r.width() * scale << "\" height=\"" << r.height() * scale << "\" ";
            if (outline)
                out << "fill=\"none\" stroke=\"#000000\" stroke-width=\"1\"/>\n";
            else
                out << "fill=\"" << style.colour << "\" fill-opacity=\"" << style.opacity << "\"/>\n";
        }
    }
    for (const auto& label : cell.shapes().labels())
        out << "<text x=\"" << (label.at.x - x0) * scale << "\" y=\"" << (y1 - label.at.y) * scale
            << "\" font-family=\"sans-serif\" font-size=\"14\" text-anchor=\"middle\">" << label.text << "</text>\n";
    out << "</svg>\n";
    return out.str();
}

}  // namespace aglo::views
