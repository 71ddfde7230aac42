#include "study/study.hpp"
#include "text/text.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace aglo::study {

namespace {

using text::lower;
using text::words;

std::string read_text(const fs::path& file, const std::string& what) {
    std::ifstream in(file, std::ios::binary);
    if (!in) throw StudyError(file.string() + ": no " + what);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

bool is_comment(const std::vector<std::string>& items) { return items.empty() || items[0][0] == '*'; }

// A subcircuit's ports and the index of its lines, .subckt and .ends included
struct Subcircuit {
    std::vector<std::string> ports;
    std::size_t first = 0;
    std::size_t last = 0;
};

std::map<std::string, Subcircuit> subcircuits(const std::vector<std::string>& lines, const fs::path& file) {
    std::map<std::string, Subcircuit> found;
    std::string open;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const auto items = words(lines[i]);
        if (is_comment(items)) continue;
        const std::string keyword = lower(items[0]);
        if (keyword == ".subckt") {
            if (!open.empty()) throw StudyError(file.string() + ": subcircuit " + open + " has no .ends before the next");
            if (items.size() < 2) throw StudyError(file.string() + ": a .subckt line without a name");
            open = lower(items[1]);
            Subcircuit& subcircuit = found[open];
            subcircuit.first = i;
            for (std::size_t k = 2; k < items.size() && items[k].find('=') == std::string::npos; ++k)
                subcircuit.ports.push_back(items[k]);
        } else if (keyword == ".ends") {
            if (open.empty()) throw StudyError(file.string() + ": .ends without a subcircuit");
            found[open].last = i;
            open.clear();
        }
    }
    if (!open.empty()) throw StudyError(file.string() + ": subcircuit " + open + " has no .ends; the netlist is garbled");
    return found;
}

// An instance line's nets and its subcircuit: the last word without '=' names the cell.
struct Instance {
    std::vector<std::string> nets;
    std::string cell;
};

Instance instance_of(const std::vector<std::string>& items) {
    Instance found;
    std::size_t end = items.size();
    while (end > 1 && items[end - 1].find('=') != std::string::npos) --end;
    if (end < 3) return found;
    found.cell = lower(items[end - 1]);
    found.nets.assign(items.begin() + 1, items.begin() + static_cast<long>(end) - 1);
    return found;
}

const std::vector<std::string>& required_nodes() {
    static const std::vector<std::string> nodes = [] {
        std::vector<std::string> names = {"out", "en", "odt_en", "fet_in", "in", "vdd", "vss"};
        for (const char* bus : {"cal_pcode", "cal_ncode", "pmos_out", "nmos_out"})
            for (int bit = 0; bit < legs; ++bit) names.push_back(bus + std::to_string(bit));
        return names;
    }();
    return nodes;
}

}  // namespace

std::string bench_node(const std::string& port) {
    std::string node;
    for (const char c : lower(port))
        if (c != '[' && c != ']' && c != '<' && c != '>') node += c;
    return node;
}

Block read_block(const fs::path& netlist, const std::string& name, const std::vector<std::string>& extra) {
    const auto lines = text::spice_lines(read_text(netlist, "extracted netlist of " + name));
    const auto found = subcircuits(lines, netlist);
    const auto top = found.find(lower(name));
    if (top == found.end()) throw StudyError(netlist.string() + ": holds no subcircuit " + name + "; the netlist is garbled");
    const Subcircuit& subcircuit = top->second;
    bool elements = false;
    for (std::size_t i = subcircuit.first + 1; i < subcircuit.last; ++i) {
        const auto items = words(lines[i]);
        if (!is_comment(items) && items[0][0] != '.') elements = true;
    }
    if (!elements) throw StudyError(netlist.string() + ": subcircuit " + name + " holds no elements");

    Block block;
    for (const auto& line : lines) {
        const auto items = words(line);
        if (is_comment(items) || std::tolower(static_cast<unsigned char>(items[0][0])) != 'x') continue;
        const std::string cell = instance_of(items).cell;
        if (cell.rfind("sg13g2_", 0) == 0 && !found.count(cell)) block.kit_cells = true;
    }
    block.name = name;
    block.netlist = netlist;
    block.ports = subcircuit.ports;
    std::vector<std::string> wanted = required_nodes();
    for (const auto& node : extra) wanted.push_back(bench_node(node));
    std::set<std::string> seen;
    for (const auto& port : block.ports) {
        const std::string node = bench_node(port);
        if (std::find(wanted.begin(), wanted.end(), node) == wanted.end())
            throw StudyError(netlist.string() + ": port " + port + " of " + name + " is not a node of the bench");
        if (!seen.insert(node).second) throw StudyError(netlist.string() + ": port " + port + " of " + name + " is listed twice");
    }
    for (const auto& node : wanted)
        if (!seen.count(node)) throw StudyError(netlist.string() + ": " + name + " has no port for the bench node " + node);
    return block;
}

std::string delayed_copy(const Block& block, int leg) {
    if (leg < 0 || leg >= legs) throw StudyError("no leg " + std::to_string(leg));
    auto lines = text::spice_lines(read_text(block.netlist, "extracted netlist of " + block.name));
    const auto found = subcircuits(lines, block.netlist);
    const auto top = found.find(lower(block.name));
    if (top == found.end()) throw StudyError(block.netlist.string() + ": holds no subcircuit " + block.name);

    // The slice whose GATE_P is PMOS_OUT[leg]
    const std::string gate_net = "pmos_out" + std::to_string(leg);
    std::vector<std::size_t> matches;
    std::size_t data_in_at = 0;
    for (std::size_t i = top->second.first + 1; i < top->second.last; ++i) {
        const auto items = words(lines[i]);
        if (is_comment(items) || std::tolower(static_cast<unsigned char>(items[0][0])) != 'x') continue;
        const Instance instance = instance_of(items);
        const auto cell = found.find(instance.cell);
        if (cell == found.end()) continue;
        const auto& ports = cell->second.ports;
        const auto position = [&](const std::string& pin) {
            const auto at = std::find_if(ports.begin(), ports.end(), [&](const auto& port) { return lower(port) == pin; });
            return at == ports.end() ? ports.size() : static_cast<std::size_t>(at - ports.begin());
        };
        const std::size_t gate_p = position("gate_p");
        const std::size_t data_in = position("data_in");
        if (gate_p == ports.size() || data_in == ports.size()) continue;
        if (instance.nets.size() != ports.size())
            throw StudyError(block.netlist.string() + ": " + items[0] + " has " + std::to_string(instance.nets.size()) +
                             " nets for the " + std::to_string(ports.size()) + " ports of " + instance.cell);
        if (bench_node(instance.nets[gate_p]) != gate_net) continue;
        matches.push_back(i);
        data_in_at = data_in;
    }
    if (matches.size() != 1)
        throw StudyError(block.netlist.string() + ": " + std::to_string(matches.size()) +
                         " slices drive PMOS_OUT[" + std::to_string(leg) + "], where one must");

    // Reroute its DATA_IN and add the port
    auto items = words(lines[matches.front()]);
    items[1 + data_in_at] = delayed_port;
    std::string line;
    for (const auto& item : items) line += (line.empty() ? "" : " ") + item;
    lines[matches.front()] = line;
    auto header = words(lines[top->second.first]);
    header.insert(header.begin() + 2 + static_cast<long>(top->second.ports.size()), delayed_port);
    line.clear();
    for (const auto& item : header) line += (line.empty() ? "" : " ") + item;
    lines[top->second.first] = line;
    std::string text = "* " + block.name + " with the slice of PMOS_OUT[" + std::to_string(leg) + "] reading " +
                       delayed_port + ", written by aglo study from " + block.netlist.string() + "\n";
    for (const auto& kept : lines) text += kept + "\n";
    return text;
}

}  // namespace aglo::study
