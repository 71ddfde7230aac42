#include "views/views.hpp"

#include <cstdlib>
#include <map>
#include <vector>
#include <stdexcept>
#include <sstream>

namespace aglo::views {

using namespace boost::polygon::operators;

std::string micrometres(geometry::Coord value) {
    std::ostringstream text;
    if (value < 0) text << "-";
    const geometry::Coord magnitude = std::llabs(value);
    text << magnitude / 1000 << ".";
    const geometry::Coord rest = magnitude % 1000;
    text << (rest < 100 ? "0" : "") << (rest < 10 ? "0" : "") << rest;
    return text.str();
}

namespace {

const char* direction(const layout::Pin& pin) {
    switch (pin.direction) {
    case layout::Direction::input: return "INPUT";
    case layout::Direction::output: return "OUTPUT";
    default: return "INOUT";
    }
}

const char* use(const layout::Pin& pin) {
    switch (pin.use) {
    case layout::Use::power: return "POWER";
    case layout::Use::ground: return "GROUND";
    default: return "SIGNAL";
    }
}

void rects(std::ostringstream& out, const geometry::PolygonSet& shapes) {
    for (const auto& r : geometry::to_rects(shapes))
        out << "        RECT " << micrometres(r.x0) << " " << micrometres(r.y0) << " " << micrometres(r.x1) << " "
            << micrometres(r.y1) << " ;\n";
}

}  // namespace

// Every shape of a pin's net is part of the pin; other metal is an obstruction.
std::string lef(const layout::CellLayout& cell, const std::string& source) {
    std::ostringstream out;
    out << "# " << cell.name() << ", written by aglo draw from " << source << "; do not edit\n";
    out << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << cell.name() << "\n";
    out << "  CLASS CORE ;\n  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name() << " 0 0 ;\n";
    out << "  SIZE " << micrometres(cell.width()) << " BY " << micrometres(cell.row().height) << " ;\n";
    out << "  SYMMETRY X Y ;\n  SITE CoreSite ;\n";

    // Metal1 to Metal3 and the cuts between them per net, in the LEF's order of layers
    std::map<std::string, std::map<std::string, geometry::PolygonSet>> by_layer;
    by_layer["Metal1"] = cell.metal1_nets();
    for (const auto& [level, nets] : cell.upper_nets()) by_layer["Metal" + std::to_string(level)] = nets;
    for (const auto& [level, nets] : cell.cuts()) by_layer["Via" + std::to_string(level)] = nets;
    std::vector<std::pair<std::string, std::map<std::string, geometry::PolygonSet>>> levels;
    for (const auto* name : {"Metal1", "Via1", "Metal2", "Via2", "Metal3"})
        if (by_layer.count(name)) levels.emplace_back(name, by_layer[name]);
    std::map<std::string, geometry::PolygonSet> obstruction;
    for (const auto& [layer, nets] : levels)
        for (const auto& [net, shapes] : nets) obstruction[layer] += shapes;

    for (const auto& pin : cell.pins()) {
        if (cell.metal1_nets().find(pin.name) == cell.metal1_nets().end())
            throw std::logic_error(cell.name() + ": pin " + pin.name + " has no Metal1");
        out << "  PIN " << pin.name << "\n";
        out << "    DIRECTION " << direction(pin) << " ;\n";
        out << "    USE " << use(pin) << " ;\n";
        if (pin.use != layout::Use::signal) out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        for (const auto& [layer, nets] : levels) {
            const auto found = nets.find(pin.name);
            if (found == nets.end()) continue;
            obstruction[layer] -= found->second;
            out << "      LAYER " << layer << " ;\n";
            rects(out, found->second);
        }
        out << "    END\n  END " << pin.name << "\n";
    }
    bool any = false;
    for (const auto& [layer, shapes] : obstruction) any = any || !shapes.empty();
    if (any) {
        out << "  OBS\n";
        for (const auto& [layer, nets] : levels) {
            const auto& shapes = obstruction[layer];
            if (shapes.empty()) continue;
            out << "      LAYER " << layer << " ;\n";
            rects(out, shapes);
        }
        out << "  END\n";
    }
    out << "END " << cell.name() << "\n\nEND LIBRARY\n";
    return out.str();
}

}  // namespace aglo::views
