#include "block/netlist.hpp"

#include <boost/json.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>

namespace aglo::block {

namespace fs = std::filesystem;
namespace json = boost::json;

namespace {

const std::string supply = "VDD";
const std::string ground = "VSS";

// ag_pdslice_2's signal pins in its Verilog order; its VDD and VSS are checked, not written
const std::vector<std::string> slice_signals = {"DATA_IN", "GLOBAL_EN", "ODT_EN", "BIT_CAL_P",
                                                "BIT_CAL_N", "GATE_P",    "GATE_N"};
const std::vector<std::string> transistor_pins = {"drain", "gate", "source", "bulk"};
const std::vector<std::string> top_keys = {"nets", "instances", "inputs", "outputs", "pnr_params"};
const std::vector<std::string> sides = {"left", "right", "top", "bottom"};

bool is_supply(const std::string& net) { return net == supply || net == ground; }

bool contains(const std::vector<std::string>& list, const std::string& item) {
    return std::find(list.begin(), list.end(), item) != list.end();
}

bool is_identifier(const std::string& text) {
    if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_')) return false;
    return std::all_of(text.begin(), text.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

// One net: BASE or BASE[index]
struct Bit {
    std::string base;
    std::optional<int> index;
};

std::optional<Bit> parse_bit(const std::string& text) {
    const auto open = text.find('[');
    if (open == std::string::npos)
        return is_identifier(text) ? std::optional<Bit>(Bit{text, std::nullopt}) : std::nullopt;
    const std::string base = text.substr(0, open);
    const std::string digits = text.substr(open + 1, text.size() - open - 2);
    if (!is_identifier(base) || text.back() != ']' || digits.empty() || digits.size() > 6 ||
        !std::all_of(digits.begin(), digits.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
        return std::nullopt;
    return Bit{base, std::stoi(digits)};
}

// READING
class Reader {
public:
    explicit Reader(const fs::path& file) : file_(file) {}

    [[noreturn]] void fail(const std::string& key, const std::string& what) const {
        throw NetlistError(file_.string() + ": " + key + ": " + what);
    }

    json::object document() const {
        std::ifstream in(file_, std::ios::binary);
        if (!in) throw NetlistError(file_.string() + ": cannot be read");
        std::stringstream text;
        text << in.rdbuf();
        boost::system::error_code error;
        json::value value = json::parse(text.str(), error);
        if (error) throw NetlistError(file_.string() + ": not valid JSON: " + error.message());
        if (!value.is_object()) throw NetlistError(file_.string() + ": not a JSON object");
        return std::move(value.as_object());
    }

    const json::value& field(const json::object& object, const std::string& key, const std::string& where) const {
        const auto* found = object.if_contains(key);
        if (!found) fail(where, "missing");
        return *found;
    }

    const json::object& object(const json::value& value, const std::string& where) const {
        if (!value.is_object()) fail(where, "not an object");
        return value.as_object();
    }

    std::string text(const json::value& value, const std::string& where) const {
        if (!value.is_string()) fail(where, "not a string");
        return std::string(value.as_string());
    }

    std::vector<std::string> names(const json::value& value, const std::string& where) const {
        if (!value.is_array()) fail(where, "not a list");
        std::vector<std::string> out;
        for (const auto& item : value.as_array()) out.push_back(text(item, where));
        return out;
    }

    double number(const json::object& object, const std::string& key, const std::string& where) const {
        const auto& value = field(object, key, where);
        if (!value.is_number()) fail(where, "not a number");
        return value.to_number<double>();
    }

    int count(const json::object& object, const std::string& key, int minimum, const std::string& where) const {
        const double value = number(object, key, where);
        if (value != std::floor(value) || value < minimum || value > 1000)
            fail(where, "not a whole number from " + std::to_string(minimum));
        return static_cast<int>(value);
    }

private:
    fs::path file_;
};

struct Transistor {
    std::string name;
    std::map<std::string, std::string> nets;
    bool paired = false;
};

// Inputs, outputs or wires gathered into scalars and buses, in the order of their first bit
std::vector<Signal> gather(const std::vector<std::string>& bits, const Reader& reader) {
    std::vector<Signal> signals;
    std::map<std::string, std::set<int>> indices;
    for (const auto& text : bits) {
        const Bit bit = *parse_bit(text);
        auto signal = std::find_if(signals.begin(), signals.end(), [&](const Signal& s) { return s.name == bit.base; });
        if (signal == signals.end()) {
            signals.push_back(Signal{bit.base, bit.index.has_value(), bit.index.value_or(0), bit.index.value_or(0)});
        } else if (signal->bus != bit.index.has_value()) {
            reader.fail("nets: " + bit.base, "both a scalar and a bus");
        }
        if (bit.index) indices[bit.base].insert(*bit.index);
    }
    for (auto& signal : signals) {
        if (!signal.bus) continue;
        const auto& present = indices[signal.name];
        signal.lsb = *present.begin();
        signal.msb = *present.rbegin();
        for (int i = signal.lsb; i <= signal.msb; ++i)
            if (!present.count(i)) reader.fail("nets: " + signal.name, "bus has no bit " + std::to_string(i));
    }
    return signals;
}

std::string inverter_name(const std::string& p, const std::string& n) {
    const auto stem = [](const std::string& name, const std::string& suffix) {
        return name.size() > suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0
                   ? name.substr(0, name.size() - suffix.size())
                   : std::string();
    };
    const std::string stem_p = stem(p, "_P");
    return !stem_p.empty() && stem_p == stem(n, "_N") ? stem_p : p + "_" + n;
}

}  // namespace

Netlist read_netlist(const fs::path& file, const std::string& name) {
    const Reader reader(file);
    const json::object top = reader.document();
    for (const auto& key : top_keys) reader.field(top, key, key);
    if (const auto* found = top.if_contains("name"); found && reader.text(*found, "name") != name)
        reader.fail("name", "not " + name);

    Netlist netlist;
    netlist.name = name;

    // NETS AND PORTS
    const auto nets = reader.names(top.at("nets"), "nets");
    for (const auto& net : nets) {
        if (!parse_bit(net)) reader.fail("nets: " + net, "not a Verilog name or bus bit");
        if (std::count(nets.begin(), nets.end(), net) > 1) reader.fail("nets: " + net, "listed twice");
    }
    const auto inputs = reader.names(top.at("inputs"), "inputs");
    const auto outputs = reader.names(top.at("outputs"), "outputs");
    for (const auto& [key, list] : {std::pair{"inputs", &inputs}, std::pair{"outputs", &outputs}}) {
        for (const auto& net : *list) {
            const std::string where = std::string(key) + ": " + net;
            if (!contains(nets, net)) reader.fail(where, "not in nets");
            if (is_supply(net)) reader.fail(where, "a supply, which the flow makes a supply pin");
            if (std::count(list->begin(), list->end(), net) > 1) reader.fail(where, "listed twice");
        }
    }
    for (const auto& net : inputs)
        if (contains(outputs, net)) reader.fail("outputs: " + net, "also an input");
    std::vector<std::string> wires;
    for (const auto& net : nets)
        if (!is_supply(net) && !contains(inputs, net) && !contains(outputs, net)) wires.push_back(net);
    netlist.inputs = gather(inputs, reader);
    netlist.outputs = gather(outputs, reader);
    netlist.wires = gather(wires, reader);
    std::set<std::string> declared;
    for (const auto* group : {&netlist.inputs, &netlist.outputs, &netlist.wires})
        for (const auto& signal : *group)
            if (!declared.insert(signal.name).second)
                reader.fail("nets: " + signal.name, "bits of one bus in more than one of inputs, outputs and wires");

    // INSTANCES
    // Transistors wait for their partners; a slice is mapped at once.
    struct Entry {
        std::string name;
        std::string type;
    };
    std::vector<Entry> entries;
    std::vector<Transistor> pmos;
    std::vector<Transistor> nmos;
    std::map<std::string, Instance> slices;
    const auto& instances = reader.object(top.at("instances"), "instances");
    for (const auto& [key, value] : instances) {
        const std::string instance(key);
        const std::string where = "instances: " + instance;
        if (!is_identifier(instance)) reader.fail(where, "not a Verilog name");
        const auto& body = reader.object(value, where);
        const std::string type = reader.text(reader.field(body, "type", where + ": type"), where + ": type");
        std::map<std::string, std::string> pins;
        for (const auto& [pin, net] : reader.object(reader.field(body, "nets", where + ": nets"), where + ": nets")) {
            const std::string pin_where = where + ": nets: " + std::string(pin);
            const std::string bit = reader.text(net, pin_where);
            if (!contains(nets, bit)) reader.fail(pin_where, "net " + bit + " is not in nets");
            pins[std::string(pin)] = bit;
        }
        entries.push_back({instance, type});

        if (type == "pmos" || type == "nmos") {
            for (const auto& pin : transistor_pins)
                if (!pins.count(pin)) reader.fail(where + ": nets: " + pin, "missing");
            for (const auto& [pin, net] : pins)
                if (!contains(transistor_pins, pin)) reader.fail(where + ": nets: " + pin, "not a " + type + " pin");
            (type == "pmos" ? pmos : nmos).push_back({instance, pins});
        } else if (type == "predriver_slice") {
            for (const auto& pin : slice_signals)
                if (!pins.count(pin)) reader.fail(where + ": nets: " + pin, "missing");
            for (const auto& rail : {supply, ground}) {
                if (!pins.count(rail)) reader.fail(where + ": nets: " + rail, "missing");
                if (pins.at(rail) != rail) reader.fail(where + ": nets: " + rail, "on " + pins.at(rail) + ", not " + rail);
            }
            for (const auto& [pin, net] : pins)
                if (!contains(slice_signals, pin) && !is_supply(pin))
                    reader.fail(where + ": nets: " + pin, "not a predriver_slice pin");
            Instance slice{instance, "ag_pdslice_2", {}};
            for (const auto& pin : slice_signals) slice.pins.emplace_back(pin, pins.at(pin));
            slices[instance] = std::move(slice);
        } else {
            reader.fail(where + ": type", "unknown type " + type);
        }
    }

    // INVERTERS
    // A pmos from VDD and an nmos from VSS on one drain and one gate are sg13g2_inv_1.
    const auto forms_inverter = [](const Transistor& p, const Transistor& n) {
        const auto& pn = p.nets;
        const auto& nn = n.nets;
        return pn.at("drain") == nn.at("drain") && pn.at("gate") == nn.at("gate") && pn.at("source") == supply &&
               pn.at("bulk") == supply && nn.at("source") == ground && nn.at("bulk") == ground &&
               !is_supply(pn.at("drain")) && !is_supply(pn.at("gate")) && pn.at("drain") != pn.at("gate");
    };
    std::map<std::string, Instance> inverters;  // by the name of each of its transistors
    std::set<std::string> inverter_names;
    for (auto& p : pmos) {
        auto n = std::find_if(nmos.begin(), nmos.end(),
                              [&](const Transistor& candidate) { return !candidate.paired && forms_inverter(p, candidate); });
        if (n == nmos.end())
            reader.fail("instances: " + p.name,
                        "pmos with no nmos partner that forms an inverter (one drain, one gate, sources on VDD and VSS)");
        p.paired = n->paired = true;
        Instance inverter{inverter_name(p.name, n->name), "sg13g2_inv_1", {{"A", p.nets.at("gate")}, {"Y", p.nets.at("drain")}}};
        if ((instances.contains(inverter.name) && inverter.name != p.name && inverter.name != n->name) ||
            !inverter_names.insert(inverter.name).second)
            reader.fail("instances: " + inverter.name, "the name of the inverter of " + p.name + " and " + n->name);
        inverters[p.name] = inverter;
        inverters[n->name] = inverter;
    }
    for (const auto& n : nmos)
        if (!n.paired)
            reader.fail("instances: " + n.name,
                        "nmos with no pmos partner that forms an inverter (one drain, one gate, sources on VDD and VSS)");

    // Each inverter where the first of its pair stands
    std::set<std::string> placed;
    for (const auto& entry : entries) {
        if (entry.type == "predriver_slice") {
            netlist.instances.push_back(slices.at(entry.name));
        } else if (const auto& inverter = inverters.at(entry.name); placed.insert(inverter.name).second) {
            netlist.instances.push_back(inverter);
        }
    }

    // PLACEMENT AND ROUTING
    const auto& params = reader.object(top.at("pnr_params"), "pnr_params");
    auto& out = netlist.params;
    out.rows = reader.count(params, "num_rows", 1, "pnr_params: num_rows");
    out.max_signal_metal = reader.count(params, "max_signal_metal", 1, "pnr_params: max_signal_metal");
    out.corridor_tracks = reader.count(params, "y_corridor_tracks", 0, "pnr_params: y_corridor_tracks");
    out.io_buffer_tracks = reader.count(params, "io_buffer_tracks", 0, "pnr_params: io_buffer_tracks");
    out.rail_h = reader.number(params, "rail_h", "pnr_params: rail_h");
    if (!(out.rail_h > 0)) reader.fail("pnr_params: rail_h", "not above zero");
    const auto& pin_sides =
        reader.object(reader.field(params, "pin_sides", "pnr_params: pin_sides"), "pnr_params: pin_sides");
    for (const auto& [key, value] : pin_sides) {
        const std::string pin(key);
        const std::string where = "pnr_params: pin_sides: " + pin;
        if (!contains(inputs, pin) && !contains(outputs, pin)) reader.fail(where, "not an input or output");
        const std::string side = reader.text(value, where);
        if (!contains(sides, side)) reader.fail(where, "side " + side + " is not left, right, top or bottom");
        out.pin_sides.emplace_back(pin, side);
    }
    return netlist;
}

// WRITING
std::string verilog(const Netlist& netlist, const std::string& from) {
    const auto range = [](const Signal& signal) {
        return signal.bus ? "[" + std::to_string(signal.msb) + ":" + std::to_string(signal.lsb) + "] " : std::string();
    };
    std::ostringstream out;
    out << "// " << netlist.name << ", written by aglo netlist from " << from << "; do not edit\n";
    out << "// VDD and VSS are not ports: the flow makes them supply pins.\n";
    out << "module " << netlist.name << " (";
    bool first = true;
    for (const auto* group : {&netlist.inputs, &netlist.outputs}) {
        for (const auto& signal : *group) {
            out << (first ? "" : ", ") << signal.name;
            first = false;
        }
    }
    out << ");\n";
    for (const auto& signal : netlist.inputs) out << "  input " << range(signal) << signal.name << ";\n";
    for (const auto& signal : netlist.outputs) out << "  output " << range(signal) << signal.name << ";\n";
    for (const auto& signal : netlist.wires) out << "  wire " << range(signal) << signal.name << ";\n";
    for (const auto& instance : netlist.instances) {
        out << "\n  " << instance.cell << " " << instance.name << " (\n";
        for (std::size_t i = 0; i < instance.pins.size(); ++i)
            out << "    ." << instance.pins[i].first << "(" << instance.pins[i].second << ")"
                << (i + 1 < instance.pins.size() ? ",\n" : "\n");
        out << "  );\n";
    }
    out << "endmodule\n";
    return out.str();
}

std::string pnr_params_tcl(const Netlist& netlist, const std::string& from) {
    std::ostringstream out;
    out << "# " << netlist.name << " placement and routing settings, written by aglo netlist from " << from
        << "; do not edit\n";
    out << "set rows " << netlist.params.rows << "\n";
    out << "set max_signal_metal " << netlist.params.max_signal_metal << "\n";
    out << "set corridor_tracks " << netlist.params.corridor_tracks << "\n";
    out << "set io_buffer_tracks " << netlist.params.io_buffer_tracks << "\n";
    out << "set rail_h " << netlist.params.rail_h << "\n";
    out << "set pin_sides {\n";
    for (const auto& [pin, side] : netlist.params.pin_sides) out << "    " << pin << " " << side << "\n";
    out << "}\n";
    return out.str();
}

}  // namespace aglo::block
