#include "score/score.hpp"
#include "text/text.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace aglo::score {

namespace {

using text::lower;

std::string upper(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
    return text;
}

std::string levels_text(const std::vector<std::pair<std::string, bool>>& levels) {
    std::string text;
    for (const auto& [pin, level] : levels) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text;
}

std::map<std::string, bool> level_map(const std::vector<std::pair<std::string, bool>>& levels) {
    return {levels.begin(), levels.end()};
}

bool output_level(const Pair& pair, const std::string& output, const std::map<std::string, bool>& levels) {
    for (const auto& [name, function] : pair.outputs)
        if (name == output) return evaluate(function, levels, pair.cell + " " + name);
    throw ScoreError(pair.cell + ": no output " + output);
}

std::string netlist_name(const fs::path& folder, const std::string& cell) {
    return (folder / (cell + ".spice")).string();
}

// The cell each side instantiates, and how many in parallel
std::pair<std::string, int> side_cell(const Pair& pair, Side side) {
    return side == Side::ours ? std::make_pair(pair.cell, 1) : std::make_pair(pair.reference, pair.copies);
}

std::string includes(const Pair& pair, const Netlists& netlists) {
    std::string text;
    text += ".include " + netlist_name(netlists.folder, pair.cell) + "\n";
    for (const auto& cell : pair.kit_cells) text += ".include " + netlist_name(netlists.folder, cell) + "\n";
    if (!pair.kit_gates.empty()) text += ".include " + netlist_name(netlists.folder, pair.reference) + "\n";
    return text;
}

std::string instances(const Pair& pair, const Netlists& netlists, Side side, const std::string& prefix,
                      const std::function<std::string(const std::string&)>& node) {
    const auto [cell, copies] = side_cell(pair, side);
    const auto& ports = netlists.ports.at(cell);
    std::string text;
    for (int copy = 1; copy <= copies; ++copy) {
        text += "X" + prefix + std::to_string(copy);
        for (const auto& port : ports) text += " " + node(port);
        text += " " + cell + "\n";
    }
    return text;
}

bool is_output(const Pair& pair, const std::string& pin) {
    return std::any_of(pair.outputs.begin(), pair.outputs.end(), [&](const auto& output) { return output.first == pin; });
}

}  // namespace

const char* side_name(Side side) { return side == Side::ours ? "ours" : "reference"; }

// THE PAIR

Pair pair_of(const cells::Description& description, const fs::path& root) {
    Pair pair;
    pair.cell = description.name;
    pair.family = description.family;
    pair.drive = description.drive;
    for (const auto& pin : description.pins) {
        if (pin.use != layout::Use::signal) continue;
        if (pin.direction == layout::Direction::input) pair.inputs.push_back(pin.name);
        else if (pin.direction == layout::Direction::output) pair.outputs.emplace_back(pin.name, pin.function);
    }
    if (pair.inputs.empty() || pair.outputs.empty())
        throw ScoreError(description.file.string() + ": the bench needs inputs and outputs");
    pair.fast_inputs = pair.inputs;
    pair.deck = root / "benches" / "score.sp";

    if (!description.kit_reference.cell.empty()) {
        pair.reference = description.kit_reference.cell;
        pair.copies = description.kit_reference.parallel;
        pair.gate_length_um = description.kit_reference.gate_length_um;
        pair.kit_cells = {pair.reference};
        return pair;
    }

    // The slice has no kit cell. Its reference is the kit-gate slice of the block's kit copy,
    // with the leg loads of its own bench, and only DATA_IN moves while data does.
    if (description.family != "pdslice")
        throw ScoreError(description.file.string() + ": no kit_reference, and no kit-gate reference for family " +
                         description.family);
    pair.reference = "kit_pdslice";
    pair.kit_gates = root / "block" / "kit_slice.v";
    pair.deck = root / "benches" / "score_slice.sp";
    pair.fast_inputs = {"DATA_IN"};
    std::set<std::string> cells;
    for (const auto& instance : read_module(pair.kit_gates, pair.reference).instances) cells.insert(instance.cell);
    pair.kit_cells.assign(cells.begin(), cells.end());
    return pair;
}

// RUNS

std::string Run::label() const { return state.empty() ? pin : pin + " (" + levels_text(state) + ")"; }

std::string Held::label() const { return levels_text(levels) + ", " + output + " held " + (high ? "high" : "low"); }

std::vector<Run> runs(const Pair& pair) {
    std::vector<Run> found;
    for (const auto& pin : pair.inputs) {
        std::vector<std::string> others;
        for (const auto& other : pair.inputs)
            if (other != pin) others.push_back(other);
        const bool fast = std::find(pair.fast_inputs.begin(), pair.fast_inputs.end(), pin) != pair.fast_inputs.end();

        // States in counting order, the first other input as the most significant bit
        std::vector<Run> sensitised;
        const unsigned count = 1u << others.size();
        for (unsigned code = 0; code < count; ++code) {
            Run run{pin, {}, {}};
            for (std::size_t i = 0; i < others.size(); ++i)
                run.state.emplace_back(others[i], (code >> (others.size() - 1 - i)) & 1u);
            auto levels = level_map(run.state);
            for (const auto& [output, function] : pair.outputs) {
                levels[pin] = false;
                const bool low = output_level(pair, output, levels);
                levels[pin] = true;
                if (output_level(pair, output, levels) != low) run.outputs.push_back(output);
            }
            if (!run.outputs.empty()) sensitised.push_back(run);
        }
        if (sensitised.empty()) throw ScoreError(pair.cell + ": no state of the other inputs lets " + pin + " move an output");

        if (fast) {
            found.insert(found.end(), sensitised.begin(), sensitised.end());
            continue;
        }
        const Run* chosen = nullptr;
        for (auto run = sensitised.rbegin(); run != sensitised.rend(); ++run)
            if (!chosen || run->outputs.size() > chosen->outputs.size()) chosen = &*run;
        found.push_back(*chosen);
    }
    return found;
}

std::vector<Held> held_outputs(const Pair& pair, const std::vector<Run>& runs) {
    std::vector<Held> found;
    std::set<std::pair<std::string, std::string>> seen;
    for (const auto& run : runs)
        for (const bool level : {true, false}) {
            auto levels = level_map(run.state);
            levels[run.pin] = level;
            std::vector<std::pair<std::string, bool>> ordered;
            for (const auto& input : pair.inputs) ordered.emplace_back(input, levels.at(input));
            for (const auto& output : run.outputs) {
                if (!seen.insert({levels_text(ordered), output}).second) continue;
                found.push_back({ordered, output, !output_level(pair, output, levels)});
            }
        }
    return found;
}

// DECKS

Netlists read_netlists(const Pair& pair, const fs::path& folder) {
    Netlists netlists;
    netlists.folder = fs::absolute(folder);
    std::vector<std::string> wanted = pair.inputs;
    for (const auto& output : pair.outputs) wanted.push_back(output.first);
    wanted.push_back("VDD");
    wanted.push_back("VSS");
    auto check_pins = [&](const std::string& cell, const std::vector<std::string>& ports) {
        const std::set<std::string> have(ports.begin(), ports.end());
        if (have != std::set<std::string>(wanted.begin(), wanted.end()) || have.size() != ports.size()) {
            std::string list;
            for (const auto& port : ports) list += " " + port;
            throw ScoreError(netlist_name(folder, cell) + ": subcircuit " + cell + " has ports" + list +
                             ", not the pins of " + pair.cell);
        }
    };

    netlists.ports[pair.cell] = subcircuit_ports(netlist_name(folder, pair.cell), pair.cell);
    check_pins(pair.cell, netlists.ports[pair.cell]);
    for (const auto& cell : pair.kit_cells) netlists.ports[cell] = subcircuit_ports(netlist_name(folder, cell), cell);

    if (!pair.kit_gates.empty()) {
        const Module module = read_module(pair.kit_gates, pair.reference);
        std::vector<std::string> ports = module.ports;
        check_pins(pair.reference, [&] {
            auto all = ports;
            all.push_back("VDD");
            all.push_back("VSS");
            return all;
        }());
        ports.push_back("VDD");
        ports.push_back("VSS");
        const std::string file = netlist_name(folder, pair.reference);
        std::ofstream out(file, std::ios::binary);
        out << "* " << pair.reference << ", written by aglo score from " << pair.kit_gates.filename().string() << "\n"
            << subcircuit(module, ports, netlists.ports);
        if (!out) throw ScoreError(file + ": cannot be written");
        netlists.ports[pair.reference] = ports;
    } else {
        check_pins(pair.reference, netlists.ports.at(pair.reference));
    }
    return netlists;
}

std::string fill(const std::string& bench, const std::map<std::string, std::string>& fields, const std::string& where) {
    std::string text;
    std::size_t at = 0;
    while (true) {
        const std::size_t open = bench.find("${", at);
        if (open == std::string::npos) break;
        const std::size_t close = bench.find('}', open);
        if (close == std::string::npos) throw ScoreError(where + ": a field is not closed");
        const std::string name = bench.substr(open + 2, close - open - 2);
        const auto found = fields.find(name);
        if (found == fields.end()) throw ScoreError(where + ": unknown field ${" + name + "}");
        text += bench.substr(at, open - at) + found->second;
        at = close + 1;
    }
    return text + bench.substr(at);
}

std::string edge_deck(const Pair& pair, const Netlists& netlists, const std::string& bench, const Run& run,
                      const std::string& data) {
    std::string circuit;
    std::string vectors;
    for (const Side side : {Side::ours, Side::reference}) {
        const std::string s = side_name(side);
        circuit += "* " + upper(s) + "\n";
        circuit += "Vvdd_" + s + " vdd_" + s + " 0 {vdd}\n";
        circuit += "Vvss_" + s + " vss_" + s + " 0 0\n";
        circuit += "Vin_" + s + " in_" + s +
                   " 0 PWL(0 0 {lead} 0 {lead+ramp} {vdd} {lead+ramp+hold} {vdd} {lead+2*ramp+hold} 0)\n";
        for (const auto& [pin, level] : run.state)
            circuit += "V" + lower(pin) + "_" + s + " " + lower(pin) + "_" + s + " 0 " + (level ? "{vdd}" : "0") + "\n";
        circuit += instances(pair, netlists, side, s, [&](const std::string& port) {
            if (port == run.pin) return "in_" + s;
            return lower(port) + "_" + s;
        });
        for (const auto& [output, function] : pair.outputs)
            circuit += "Cload_" + lower(output) + "_" + s + " " + lower(output) + "_" + s + " 0 {load_" + output + "}\n";
        circuit += "\n";

        vectors += " v(in_" + s + ")";
        for (const auto& [output, function] : pair.outputs) vectors += " v(" + lower(output) + "_" + s + ")";
        vectors += " i(vvdd_" + s + ") i(vvss_" + s + ") i(vin_" + s + ")";
    }
    return fill(bench,
                {{"title", pair.cell + " against " + std::to_string(pair.copies) + " x " + pair.reference + ", " +
                               run.label()},
                 {"drive", std::to_string(pair.drive)},
                 {"netlists", includes(pair, netlists)},
                 {"circuit", circuit},
                 {"stop", "period"},
                 {"data", data},
                 {"vectors", vectors.substr(1)}},
                pair.deck.string());
}

std::string held_deck(const Pair& pair, const Netlists& netlists, const std::string& bench,
                      const std::vector<Held>& held, const std::string& data) {
    std::string circuit = "* HELD OUTPUTS\nVhigh high 0 {vdd}\nVvdd_held vdd_held 0 {vdd}\nVvss_held vss_held 0 0\n";
    std::string vectors;
    for (std::size_t k = 0; k < held.size(); ++k) {
        const std::string number = std::to_string(k + 1);
        circuit += "* " + held[k].label() + "\n";
        for (const Side side : {Side::ours, Side::reference}) {
            const std::string s = side_name(side);
            const std::string hold = "hold_" + s + "_" + number;
            circuit += "V" + hold + " " + hold + " 0 " + (held[k].high ? "{vdd}" : "0") + "\n";
            const auto levels = level_map(held[k].levels);
            circuit += instances(pair, netlists, side, "held_" + s + "_" + number + "_", [&](const std::string& port) {
                if (port == "VDD") return std::string("vdd_held");
                if (port == "VSS") return std::string("vss_held");
                if (port == held[k].output) return hold;
                if (is_output(pair, port)) return "free_" + s + "_" + number + "_" + lower(port);
                return std::string(levels.at(port) ? "high" : "0");
            });
            vectors += " i(v" + hold + ")";
        }
    }
    return fill(bench,
                {{"title", pair.cell + " against " + std::to_string(pair.copies) + " x " + pair.reference +
                               ", held outputs"},
                 {"drive", std::to_string(pair.drive)},
                 {"netlists", includes(pair, netlists)},
                 {"circuit", circuit},
                 {"stop", "held"},
                 {"data", data},
                 {"vectors", "i(vvdd_held) i(vvss_held)" + vectors}},
                pair.deck.string());
}

}  // namespace aglo::score
