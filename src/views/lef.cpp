#include "views/views.hpp"

#include <cstdlib>
#include <map>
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

    // Metal1, Metal2 and Metal3 per net
    std::map<int, std::map<std::string, geometry::PolygonSet>> levels = cell.upper_nets();
    levels[1] = cell.metal1_nets();
    std::map<int, geometry::PolygonSet> obstruction;
    for (const auto& [level, nets] : levels)
        for (const auto& [net, shapes] : nets) obstruction[level] += shapes;

    for (const auto& pin : cell.pins()) {
        if (cell.metal1_nets().find(pin.name) == cell.metal1_nets().end())
            throw std::logic_error(cell.name() + ": pin " + pin.name + " has no Metal1");
        out << "  PIN " << pin.name << "\n";
        out << "    DIRECTION " << direction(pin) << " ;\n";
        out << "    USE " << use(pin) << " ;\n";
        if (pin.use != layout::Use::signal) out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        for (const auto& [level, nets] : levels) {
            const auto found = nets.find(pin.name);
            if (found == nets.end()) continue;
            obstruction[level] -= found->second;
            out << "      LAYER Metal" << level << " ;\n";
            rects(out, found->second);
        }
        out << "    END\n  END " << pin.name << "\n";
    }
    bool any = false;
    for (const auto& [level, shapes] : obstruction) any = any || !shapes.empty();
    if (any) {
        out << "  OBS\n";
        for (const auto& [level, shapes] : obstruction) {
            if (shapes.empty()) continue;
            out << "      LAYER Metal" << level << " ;\n";
            rects(out, shapes);
        }
        out << "  END\n";
    }
    out << "END " << cell.name() << "\n\nEND LIBRARY\n";
    return out.str();
}

}  // namespace aglo::views
