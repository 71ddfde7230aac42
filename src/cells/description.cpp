#include "cells/description.hpp"

#include <boost/json.hpp>

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

namespace aglo::cells {

namespace json = boost::json;

namespace {

json::value parse_file(const std::filesystem::path& file) {
    std::ifstream in(file);
    if (!in) throw DescriptionError(file.string() + ": cannot be read");
    std::stringstream text;
    text << in.rdbuf();
    boost::system::error_code error;
    json::value value = json::parse(text.str(), error);
    if (error) throw DescriptionError(file.string() + ": not valid JSON: " + error.message());
    return value;
}

const json::value& field(const json::object& object, const std::string& key,
                         const std::filesystem::path& file) {
    const auto* found = object.if_contains(key);
    if (!found) throw DescriptionError(file.string() + ": " + key + ": missing");
    return *found;
}

std::string text_field(const json::object& object, const std::string& key,
                       const std::filesystem::path& file) {
    const auto& value = field(object, key, file);
    if (!value.is_string()) throw DescriptionError(file.string() + ": " + key + ": not a string");
    return std::string(value.as_string());
}

double number_field(const json::object& object, const std::string& key,
                    const std::filesystem::path& file) {
    const auto& value = field(object, key, file);
    if (!value.is_number()) throw DescriptionError(file.string() + ": " + key + ": not a number");
    return value.to_number<double>();
}

const json::object& object_field(const json::object& object, const std::string& key,
                                 const std::filesystem::path& file) {
    const auto& value = field(object, key, file);
    if (!value.is_object()) throw DescriptionError(file.string() + ": " + key + ": not an object");
    return value.as_object();
}

std::vector<std::string> names(const json::value& value, const std::string& key,
                               const std::filesystem::path& file) {
    if (!value.is_array()) throw DescriptionError(file.string() + ": " + key + ": not a list");
    std::vector<std::string> out;
    for (const auto& item : value.as_array()) {
        if (!item.is_string()) throw DescriptionError(file.string() + ": " + key + ": not a name");
        out.emplace_back(item.as_string());
    }
    return out;
}

layout::Pin read_pin(const json::object& object, const std::filesystem::path& file) {
    layout::Pin pin;
    pin.name = text_field(object, "name", file);
    const std::string direction = text_field(object, "direction", file);
    if (direction == "input") {
        pin.direction = layout::Direction::input;
    } else if (direction == "output") {
        pin.direction = layout::Direction::output;
        pin.function = text_field(object, "function", file);
    } else if (direction == "power" || direction == "ground") {
        pin.direction = layout::Direction::inout;
        pin.use = direction == "power" ? layout::Use::power : layout::Use::ground;
    } else {
        throw DescriptionError(file.string() + ": pins: " + pin.name + ": unknown direction " + direction);
    }
    return pin;
}


void read_gate_topology(const json::object& topology, const std::filesystem::path& file, Description& d) {
    d.topology.series_network = text_field(topology, "series_network", file);
    d.topology.series = names(field(topology, "series", file), "topology.series", file);
    d.topology.parallel = names(field(topology, "parallel", file), "topology.parallel", file);
    if (topology.if_contains("shunt"))
        d.topology.shunt = names(topology.at("shunt"), "topology.shunt", file);
    if (const auto* split = topology.if_contains("split")) {
        if (!split->is_bool()) throw DescriptionError(file.string() + ": topology.split: not true or false");
        d.topology.split = split->as_bool();
    }
    const double branches = number_field(topology, "branches", file);
    if (branches < 1 || branches != static_cast<int>(branches))
        throw DescriptionError(file.string() + ": topology.branches: not a whole number of at least 1");
    d.topology.branches = static_cast<int>(branches);
}

Network read_network(const json::value& value, const std::string& where, const std::filesystem::path& file) {
    if (!value.is_object()) throw DescriptionError(file.string() + ": " + where + ": not an object");
    const auto& object = value.as_object();
    Network network;
    const bool series = object.if_contains("series") != nullptr;
    const bool parallel = object.if_contains("parallel") != nullptr;
    if (series || parallel) {
        network.kind = series ? Network::Kind::series : Network::Kind::parallel;
        const auto& parts = object.at(series ? "series" : "parallel");
        if (!parts.is_array() || parts.as_array().size() < 2)
            throw DescriptionError(file.string() + ": " + where + ": a series or parallel needs two parts or more");
        for (const auto& part : parts.as_array()) network.parts.push_back(read_network(part, where, file));
        return network;
    }
    network.gate = text_field(object, "gate", file);
    network.width = text_field(object, "w", file);
    copy_width(network.width, file.string() + ": " + where + ": w");
    if (object.if_contains("l")) {
        network.length = text_field(object, "l", file);
        if (copy_width(network.length, file.string() + ": " + where + ": l").copies != 1)
            throw DescriptionError(file.string() + ": " + where + ": l " + network.length + ": a length has no copies");
    }
    return network;
}

void read_stages(const json::object& topology, const std::filesystem::path& file, Description& d) {
    const auto& stages = field(topology, "stages", file);
    if (!stages.is_array() || stages.as_array().empty())
        throw DescriptionError(file.string() + ": topology.stages: not a list of stages");
    for (const auto& item : stages.as_array()) {
        if (!item.is_object()) throw DescriptionError(file.string() + ": topology.stages: not an object");
        const auto& object = item.as_object();
        Stage stage;
        stage.name = text_field(object, "name", file);
        stage.output = text_field(object, "output", file);
        const std::string where = "topology.stages." + stage.name;
        stage.nmos = read_network(field(object, "nmos", file), where + ".nmos", file);
        stage.pmos = read_network(field(object, "pmos", file), where + ".pmos", file);
        d.stages.push_back(stage);
    }
    if (const auto* capacitors = topology.if_contains("capacitors")) {
        if (!capacitors->is_array()) throw DescriptionError(file.string() + ": topology.capacitors: not a list");
        for (const auto& item : capacitors->as_array()) {
            if (!item.is_object()) throw DescriptionError(file.string() + ": topology.capacitors: not an object");
            const auto& object = item.as_object();
            Capacitor capacitor;
            capacitor.name = text_field(object, "name", file);
            capacitor.net = text_field(object, "net", file);
            capacitor.model = text_field(object, "model", file);
            if (capacitor.model != "nmos" && capacitor.model != "pmos")
                throw DescriptionError(file.string() + ": topology.capacitors." + capacitor.name + ": model not nmos or pmos");
            capacitor.width = text_field(object, "w", file);
            capacitor.length = text_field(object, "l", file);
            const std::string where = file.string() + ": topology.capacitors." + capacitor.name;
            copy_width(capacitor.width, where + ": w");
            if (copy_width(capacitor.length, where + ": l").copies != 1)
                throw DescriptionError(where + ": l " + capacitor.length + ": a length has no copies");
            d.capacitors.push_back(capacitor);
        }
    }
}

}  // namespace

// DESCRIPTION

Description Description::load(const std::filesystem::path& file) {
    const json::value root = parse_file(file);
    if (!root.is_object()) throw DescriptionError(file.string() + ": not a JSON object");
    const auto& object = root.as_object();

    Description d;
    d.file = file;
    d.name = text_field(object, "name", file);
    d.family = text_field(object, "family", file);
    const double drive = number_field(object, "drive", file);
    if (drive < 1 || drive != static_cast<int>(drive))
        throw DescriptionError(file.string() + ": drive: not a whole number of at least 1");
    d.drive = static_cast<int>(drive);
    d.nearest_kit_cell = text_field(object, "nearest_kit_cell", file);

    // A cell whose function the kit lacks has no kit reference.
    if (object.if_contains("kit_reference")) {
        const auto& reference = object_field(object, "kit_reference", file);
        d.kit_reference.cell = text_field(reference, "cell", file);
        const double parallel = number_field(reference, "parallel", file);
        if (parallel < 1 || parallel != static_cast<int>(parallel))
            throw DescriptionError(file.string() + ": kit_reference.parallel: not a whole number of at least 1");
        d.kit_reference.parallel = static_cast<int>(parallel);
        d.kit_reference.gate_length_um = number_field(reference, "gate_length_um", file);
        if (d.kit_reference.gate_length_um <= 0)
            throw DescriptionError(file.string() + ": kit_reference.gate_length_um: not above zero");
    }

    const auto& pins = field(object, "pins", file);
    if (!pins.is_array()) throw DescriptionError(file.string() + ": pins: not a list");
    for (const auto& pin : pins.as_array()) {
        if (!pin.is_object()) throw DescriptionError(file.string() + ": pins: not an object");
        d.pins.push_back(read_pin(pin.as_object(), file));
    }

    const auto& topology = object_field(object, "topology", file);
    if (topology.if_contains("stages")) {
        read_stages(topology, file, d);
    } else {
        read_gate_topology(topology, file, d);
    }
    if (const auto* loads = object.if_contains("max_load_ff")) {
        if (!loads->is_object()) throw DescriptionError(file.string() + ": max_load_ff: not an object");
        for (const auto& [pin, value] : loads->as_object()) {
            const bool output = std::any_of(d.pins.begin(), d.pins.end(), [&](const layout::Pin& p) {
                return p.name == pin && p.direction == layout::Direction::output;
            });
            if (!output) throw DescriptionError(file.string() + ": max_load_ff." + std::string(pin) + ": not an output");
            if (!value.is_number() || value.to_number<double>() <= 0)
                throw DescriptionError(file.string() + ": max_load_ff." + std::string(pin) + ": not above zero");
            d.max_load_ff[std::string(pin)] = value.to_number<double>();
        }
    }
    if (const auto* loads = object.if_contains("nominal_load_ff")) {
        if (!loads->is_object()) throw DescriptionError(file.string() + ": nominal_load_ff: not an object");
        for (const auto& [pin, value] : loads->as_object()) {
            const std::string where = file.string() + ": nominal_load_ff." + std::string(pin);
            const auto stated = d.max_load_ff.find(std::string(pin));
            if (stated == d.max_load_ff.end()) throw DescriptionError(where + ": the output states no max_load_ff");
            if (!value.is_number() || value.to_number<double>() <= 0)
                throw DescriptionError(where + ": not above zero");
            if (value.to_number<double>() >= stated->second)
                throw DescriptionError(where + ": not below max_load_ff");
            d.nominal_load_ff[std::string(pin)] = value.to_number<double>();
        }
    }

    for (const auto& [key, value] : object_field(object, "sizing", file)) {
        if (!value.is_object()) throw DescriptionError(file.string() + ": sizing: not an object");
        const auto& entry = value.as_object();
        const std::string where = "sizing." + std::string(key);
        Parameter p;
        p.start = number_field(entry, "start", file);
        p.minimum = number_field(entry, "min", file);
        p.maximum = number_field(entry, "max", file);
        p.step = number_field(entry, "step", file);
        if (p.start < p.minimum || p.start > p.maximum)
            throw DescriptionError(file.string() + ": " + where + ": start lies outside min and max");
        d.sizing[std::string(key)] = p;
    }
    return d;
}

// COPIES

CopyWidth copy_width(const std::string& text, const std::string& where) {
    const auto slash = text.find('/');
    if (slash == std::string::npos) return {text, 1};
    CopyWidth width{text.substr(0, slash), 0};
    const std::string count = text.substr(slash + 1);
    const bool digits = !count.empty() && count.size() <= 4 &&
                        std::all_of(count.begin(), count.end(),
                                    [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
    if (digits) width.copies = std::stoi(count);
    if (width.key.empty()) throw DescriptionError(where + " " + text + ": no sizing parameter before the /");
    if (width.copies < 1)
        throw DescriptionError(where + " " + text + ": copies after the / not a whole number of at least 1");
    return width;
}

std::string shunt_width_key(const std::string& input, const std::string& position) {
    std::string key;
    for (const char c : input) key += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return key + "_" + position + "_um";
}

const layout::Pin& Description::pin(const std::string& name) const {
    for (const auto& p : pins)
        if (p.name == name) return p;
    throw DescriptionError(file.string() + ": pins: no pin " + name);
}

std::map<std::string, double> sizing_of(const Description& description,
                                         const std::filesystem::path& sizing_file) {
    std::map<std::string, double> values;
    for (const auto& [key, parameter] : description.sizing) values[key] = parameter.start;
    if (!std::filesystem::exists(sizing_file)) return values;

    const json::value root = parse_file(sizing_file);
    if (!root.is_object()) throw DescriptionError(sizing_file.string() + ": not a JSON object");
    const auto& chosen = object_field(root.as_object(), "values", sizing_file);
    for (auto& [key, value] : values) {
        value = number_field(chosen, key, sizing_file);
        const auto& range = description.sizing.at(key);
        if (value < range.minimum || value > range.maximum)
            throw DescriptionError(sizing_file.string() + ": " + key + ": outside the description's range");
    }
    return values;
}

// DRIVE CHECK

void check_drive(const std::string& cell_name, const kit::CellList& kit_cells) {
    const std::string prefix = "ag_";
    if (cell_name.rfind(prefix, 0) != 0)
        throw DescriptionError(cell_name + ": cell names start with " + prefix);
    const std::string kit_name = "sg13g2_" + cell_name.substr(prefix.size());
    if (kit_cells.contains(kit_name))
        throw DescriptionError(cell_name + ": the kit already has this function and drive as " + kit_name);
}

}  // namespace aglo::cells
