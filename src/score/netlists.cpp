#include "score/score.hpp"
#include "text/text.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace aglo::score {

namespace {

using text::lower;

std::string read_text(const fs::path& file, const std::string& what) {
    std::ifstream in(file, std::ios::binary);
    if (!in) throw ScoreError(file.string() + ": no " + what);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

using text::words;

// SPICE lines with continuations joined, and the body of one subcircuit
struct Subcircuit {
    std::vector<std::string> ports;
    std::vector<std::string> body;
};

Subcircuit find_subcircuit(const fs::path& file, const std::string& cell) {
    const std::string text = read_text(file, "extracted netlist of " + cell);
    const std::vector<std::string> lines = text::spice_lines(text);

    Subcircuit found;
    bool inside = false;
    bool ended = false;
    for (const auto& line : lines) {
        const auto items = words(line);
        if (items.empty() || items[0][0] == '*') continue;
        const std::string keyword = lower(items[0]);
        if (!inside && keyword == ".subckt" && items.size() >= 2 && lower(items[1]) == lower(cell)) {
            inside = true;
            for (std::size_t i = 2; i < items.size(); ++i) {
                if (items[i].find('=') != std::string::npos) break;
                found.ports.push_back(items[i]);
            }
        } else if (inside && keyword == ".ends") {
            ended = true;
            break;
        } else if (inside) {
            found.body.push_back(line);
        }
    }
    if (!inside) throw ScoreError(file.string() + ": holds no subcircuit " + cell + "; the netlist is garbled");
    if (!ended) throw ScoreError(file.string() + ": subcircuit " + cell + " has no .ends; the netlist is garbled");
    if (found.ports.empty()) throw ScoreError(file.string() + ": subcircuit " + cell + " has no ports");
    const bool elements = std::any_of(found.body.begin(), found.body.end(), [](const std::string& line) {
        const auto items = words(line);
        return !items.empty() && items[0][0] != '.' && items[0][0] != '*';
    });
    if (!elements) throw ScoreError(file.string() + ": subcircuit " + cell + " holds no elements");
    return found;
}

double length_um(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw ScoreError(where + ": cannot read l=" + text);
    }
    const std::string suffix = lower(text.substr(used));
    if (suffix == "u" || suffix == "um") return value;
    if (suffix == "n" || suffix == "nm") return value * 1e-3;
    if (suffix.empty()) return value * 1e6;
    throw ScoreError(where + ": cannot read l=" + text);
}

// LOGIC
class FunctionReader {
public:
    FunctionReader(const std::string& text, const std::map<std::string, bool>& levels, const std::string& where)
        : text_(text), levels_(levels), where_(where) {}

    bool read() {
        const bool value = either();
        skip();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return value;
    }

private:
    bool either() {
        bool value = both();
        while (next('|')) value = both() || value;
        return value;
    }

    bool both() {
        bool value = single();
        while (next('&')) value = single() && value;
        return value;
    }

    bool single() {
        if (next('!')) return !single();
        if (next('(')) {
            const bool value = either();
            if (!next(')')) fail("missing ')'");
            return value;
        }
        skip();
        const std::size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        const std::string name = text_.substr(start, at_ - start);
        if (name.empty()) fail("expected an input");
        const auto found = levels_.find(name);
        if (found == levels_.end()) fail("no level for " + name);
        return found->second;
    }

    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    bool next(char symbol) {
        skip();
        if (at_ < text_.size() && text_[at_] == symbol) {
            ++at_;
            return true;
        }
        return false;
    }

    [[noreturn]] void fail(const std::string& what) const {
        throw ScoreError(where_ + ": function \"" + text_ + "\": " + what);
    }

    const std::string& text_;
    const std::map<std::string, bool>& levels_;
    std::string where_;
    std::size_t at_ = 0;
};

}  // namespace

bool evaluate(const std::string& function, const std::map<std::string, bool>& levels, const std::string& where) {
    return FunctionReader(function, levels, where).read();
}

// NETLISTS

std::vector<std::string> subcircuit_ports(const fs::path& file, const std::string& cell) {
    return find_subcircuit(file, cell).ports;
}

std::vector<double> gate_lengths(const fs::path& file, const std::string& cell) {
    std::vector<double> lengths;
    for (const auto& line : find_subcircuit(file, cell).body)
        for (const auto& item : words(line))
            if (lower(item).rfind("l=", 0) == 0) lengths.push_back(length_um(item.substr(2), file.string()));
    return lengths;
}

Module read_module(const fs::path& file, const std::string& name) {
    std::string text = read_text(file, "Verilog of " + name);
    text = std::regex_replace(text, std::regex(R"(//[^\n]*)"), "");
    text = std::regex_replace(text, std::regex(R"(/\*[\s\S]*?\*/)"), "");

    std::smatch header;
    if (!std::regex_search(text, header, std::regex("\\bmodule\\s+" + name + "\\s*\\(([^)]*)\\)\\s*;")))
        throw ScoreError(file.string() + ": no module " + name);
    Module module;
    module.name = name;
    std::string ports = header[1];
    std::replace(ports.begin(), ports.end(), ',', ' ');
    module.ports = words(ports);

    const std::string rest = header.suffix();
    const std::size_t end = rest.find("endmodule");
    if (end == std::string::npos) throw ScoreError(file.string() + ": module " + name + " has no endmodule");
    const std::regex instance(R"(^\s*(\w+)\s+(\w+)\s*\(([\s\S]*)\)\s*$)");
    const std::regex connection(R"(^\s*\.(\w+)\s*\(\s*(\w*)\s*\)\s*$)");
    std::istringstream statements(rest.substr(0, end));
    for (std::string statement; std::getline(statements, statement, ';');) {
        const auto items = words(statement);
        if (items.empty()) continue;
        if (items[0] == "input" || items[0] == "output" || items[0] == "wire") continue;
        std::smatch parts;
        if (!std::regex_match(statement, parts, instance))
            throw ScoreError(file.string() + ": cannot read \"" + items[0] + " ...\" in module " + name);
        Instance found{parts[1], parts[2], {}};
        std::istringstream list(parts[3].str());
        for (std::string item; std::getline(list, item, ',');) {
            std::smatch pin;
            if (!std::regex_match(item, pin, connection))
                throw ScoreError(file.string() + ": instance " + found.name + ": connect pins by name (.PIN(net))");
            found.connections[pin[1]] = pin[2];
        }
        module.instances.push_back(found);
    }
    if (module.instances.empty()) throw ScoreError(file.string() + ": module " + name + " has no instances");
    return module;
}

std::string subcircuit(const Module& module, const std::vector<std::string>& ports,
                       const std::map<std::string, std::vector<std::string>>& cell_ports) {
    std::ostringstream out;
    out << ".subckt " << module.name;
    for (const auto& port : ports) out << " " << port;
    out << "\n";
    for (const auto& instance : module.instances) {
        const std::string where = module.name + " instance " + instance.name;
        const auto found = cell_ports.find(instance.cell);
        if (found == cell_ports.end()) throw ScoreError(where + ": no netlist of " + instance.cell);
        for (const auto& [pin, net] : instance.connections)
            if (std::find(found->second.begin(), found->second.end(), pin) == found->second.end())
                throw ScoreError(where + ": " + instance.cell + " has no pin " + pin);
        out << "X" << instance.name;
        for (const auto& pin : found->second) {
            if (pin == "VDD" || pin == "VSS") {
                out << " " << pin;
                continue;
            }
            const auto net = instance.connections.find(pin);
            if (net == instance.connections.end())
                throw ScoreError(where + ": pin " + pin + " of " + instance.cell + " is not connected");
            out << " " << (net->second.empty() ? instance.name + "_" + pin : net->second);
        }
        out << " " << instance.cell << "\n";
    }
    out << ".ends " << module.name << "\n";
    return out.str();
}

// AREA

double lef_area(const fs::path& file, const std::string& macro) {
    std::istringstream lines(read_text(file, "LEF with " + macro));
    bool inside = false;
    for (std::string line; std::getline(lines, line);) {
        const auto items = words(line);
        if (items.size() >= 2 && items[0] == "MACRO") inside = items[1] == macro;
        if (inside && items.size() >= 4 && items[0] == "SIZE" && items[2] == "BY") {
            try {
                return std::stod(items[1]) * std::stod(items[3]);
            } catch (const std::exception&) {
                throw ScoreError(file.string() + ": MACRO " + macro + ": cannot read \"" + line + "\"");
            }
        }
    }
    throw ScoreError(file.string() + ": no SIZE for MACRO " + macro);
}

}  // namespace aglo::score
