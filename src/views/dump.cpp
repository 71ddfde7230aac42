#include "views/views.hpp"

#include <boost/json.hpp>

namespace aglo::views {

namespace json = boost::json;

namespace {

std::string key(const geometry::LayerKey& layer) {
    return std::to_string(layer.layer) + "/" + std::to_string(layer.datatype);
}

}  // namespace

// LIBRARY

gds::Library gds_library(const layout::CellLayout& cell) {
    gds::Library library;
    library.name = cell.name();
    gds::Structure structure;
    structure.name = cell.name();
    for (const auto& layer : cell.shapes().layer_keys())
        for (const auto& polygon : cell.shapes().polygons(layer)) structure.boundaries.push_back({layer, polygon});
    for (const auto& label : cell.shapes().labels()) structure.texts.push_back({label.layer, label.text, label.at});
    library.structures.push_back(structure);
    return library;
}

// DUMP

// The generator's own record of the intended shapes, read back against the GDS by tests/checks.
std::string dump(const layout::CellLayout& cell) {
    json::object root;
    root["cell"] = cell.name();
    root["units"] = json::object{{"user_per_db", geometry::microns_per_dbu},
                                 {"metres_per_db", geometry::metres_per_dbu}};
    json::object layers;
    for (const auto& layer : cell.shapes().layer_keys()) {
        json::array polygons;
        for (const auto& polygon : cell.shapes().polygons(layer)) {
            json::array points;
            for (const auto& p : polygon) points.push_back(json::array{p.x, p.y});
            polygons.push_back(points);
        }
        layers[key(layer)] = polygons;
    }
    root["layers"] = layers;
    json::array labels;
    for (const auto& label : cell.shapes().labels())
        labels.push_back(json::object{{"layer", key(label.layer)}, {"text", label.text},
                                      {"x", label.at.x}, {"y", label.at.y}});
    root["labels"] = labels;
    return json::serialize(root) + "\n";
}

}  // namespace aglo::views
