#include "score/score.hpp"
#include "study/study.hpp"
#include "text/config.hpp"
#include "text/text.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace aglo::study {

namespace {

using text::number;
using text::trim;

}  // namespace

double spice_number(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw StudyError(where + ": " + text + " is not a number");
    }
    const std::string suffix = text::lower(text.substr(used));
    static const std::vector<std::pair<std::string, double>> scales = {
        {"", 1}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"k", 1e3}, {"meg", 1e6}, {"g", 1e9}};
    for (const auto& [name, scale] : scales)
        if (suffix == name) return value * scale;
    throw StudyError(where + ": " + text + " has an unknown scale");
}

namespace {

// The items of a TOML array `key = [...]` inside `text`, quotes removed
std::vector<std::string> array_items(const std::string& text, const std::string& key, const std::string& where) {
    std::size_t at = 0;
    while ((at = text.find(key, at)) != std::string::npos) {
        const bool starts = at == 0 || !(std::isalnum(static_cast<unsigned char>(text[at - 1])) || text[at - 1] == '_');
        const std::size_t after = text.find_first_not_of(" \t", at + key.size());
        if (starts && after != std::string::npos && text[after] == '=') break;
        at += key.size();
    }
    if (at == std::string::npos) throw StudyError(where + ": no " + key + " list");
    const std::size_t open = text.find('[', at);
    const std::size_t close = text.find(']', open == std::string::npos ? at : open);
    if (open == std::string::npos || close == std::string::npos) throw StudyError(where + ": " + key + " is not a list");
    std::vector<std::string> items;
    std::istringstream in(text.substr(open + 1, close - open - 1));
    for (std::string item; std::getline(in, item, ',');) {
        item = trim(item);
        if (item.size() >= 2 && item.front() == '"' && item.back() == '"') item = item.substr(1, item.size() - 2);
        if (item.empty()) throw StudyError(where + ": an empty item in " + key);
        items.push_back(item);
    }
    if (items.empty()) throw StudyError(where + ": " + key + " is empty");
    return items;
}

// The `at` line of the named [[spec]], following include lines
std::string spec_at(const fs::path& root, const fs::path& relative, const std::string& spec, std::string& where) {
    std::vector<text::ConfigLine> lines;
    try {
        lines = text::config_lines(root, relative);
    } catch (const text::ConfigError& error) {
        throw StudyError(error.what());
    }
    bool named = false;
    for (const auto& line : lines) {
        if (line.table != "[[spec]]") continue;
        if (line.key.empty()) named = false;
        if (line.key == "name") named = line.value == "\"" + spec + "\"";
        if (line.key == "at" && named) {
            where = line.where;
            return line.value;
        }
    }
    return "";
}

}  // namespace

// CONFIGURATIONS

std::string Configuration::label() const {
    std::ostringstream text;
    text << (receive ? std::string("receive") : "codes " + std::to_string(codes)) << ", " << slew * 1e12 << " ps";
    return text.str();
}

std::string Configuration::folder() const {
    std::ostringstream text;
    text << (receive ? std::string("receive") : "codes" + std::to_string(codes)) << "_" << slew * 1e12 << "ps";
    return text.str();
}

int calibration_code(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    int code = -1;
    try {
        code = std::stoi(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || code < 0 || code > 255)
        throw StudyError(where + ": " + text + " is not a whole number from 0 to 255");
    return code;
}

CrossLegRow cross_leg_row(const fs::path& root, const fs::path& configuration) {
    const std::string spec = "cross_leg_dead_time_pullup";
    std::string where;
    const std::string at = spec_at(root, configuration, spec, where);
    if (at.empty()) throw StudyError((root / configuration).string() + ": no [[spec]] " + spec + " with an `at` line");
    CrossLegRow row;
    for (const auto& item : array_items(at, "codes", where)) row.codes.push_back(calibration_code(item, where + ": codes"));
    for (const auto& item : array_items(at, "data_slew", where)) {
        const double slew = spice_number(item, where);
        if (!(slew > 0)) throw StudyError(where + ": data_slew: " + item + " is not positive");
        row.slews.push_back(slew);
    }
    return row;
}

std::vector<Configuration> configurations(const CrossLegRow& row) {
    if (row.codes.empty() || row.slews.empty()) throw StudyError("no codes or no slews to run");
    std::vector<Configuration> found;
    for (const double slew : row.slews)
        for (const int codes : row.codes) {
            const bool repeated = std::any_of(found.begin(), found.end(), [&](const Configuration& configuration) {
                return configuration.codes == codes && configuration.slew == slew;
            });
            if (!repeated) found.push_back({codes, slew, false});
        }
    found.push_back({255, *std::min_element(row.slews.begin(), row.slews.end()), true});
    return found;
}

// The last gate came within 5 % of its rail, after the end of a fast edge, 2.11 ns later at ss,
// 1.36 ns at tt and 0.88 ns at ff, and after the end of a 2.5 ns edge 0.81 ns later at ss and before
// it ended at tt and ff (our NMOS_OUT[0] with OUT falling, codes 255). Each hold leaves 0.35 ns or
// more beyond that. Receive mode moves no gate.
double hold_of(const Configuration& configuration, const std::string& process) {
    if (configuration.receive) return 1e-9;
    const bool fast = configuration.slew / 0.6 < 1e-9;
    if (process == "ss") return fast ? 2.5e-9 : 1.2e-9;
    if (process == "tt") return fast ? 1.75e-9 : 0.5e-9;
    if (process == "ff") return fast ? 1.25e-9 : 0.5e-9;
    throw StudyError("no hold time for process " + process);
}

// Against a 1 ps ceiling on our extracted block at typ, codes 255, 10 ps moved delays by 0.65 ps,
// dead times by 0.2 ps and peak currents by 0.5 % on the fast edge, and 25 ps moved them by 0.2 ps,
// 0.53 ps and 0.27 % on the 2.5 ns edge (doc/block.md, Study).
double ceiling_of(const Configuration& configuration) { return configuration.slew / 0.6 < 1e-9 ? 10e-12 : 25e-12; }

// DECKS

std::string deck(const std::string& bench, const Run& run, const fs::path& pdk_root, const std::string& data) {
    if (!run.block) throw StudyError("a run without a block");
    const Block& block = *run.block;
    const Configuration& configuration = run.configuration;
    const std::string where = "benches/block.sp";

    // Corner
    const std::string typical = ".lib cornerMOSlv.lib mos_tt";
    const std::size_t at = bench.find(typical);
    if (at == std::string::npos || bench.find(typical, at + 1) != std::string::npos)
        throw StudyError(where + ": needs the line `" + typical + "` exactly once");
    std::string text = bench;
    text.replace(at, typical.size(), ".lib cornerMOSlv.lib mos_" + run.corner.process);

    const std::string conditions = ".param vdd=" + number(run.corner.vdd) + " data_slew=" + number(configuration.slew) +
                                   " codes=" + std::to_string(configuration.codes) +
                                   " receive=" + (configuration.receive ? "1" : "0") + "\n.temp " +
                                   number(run.corner.temperature);

    std::string sources;
    if (run.delayed_leg) {
        const std::string node = bench_node(delayed_port);
        sources = "* OUT as seen by leg " + std::to_string(*run.delayed_leg) + ", later by leg_delay\n" +
                  ".param leg_delay=" + number(run.delay) + "\n" + "V" + node + " " + node +
                  " 0 PWL(0 {vdd} {fall_start+leg_delay} {vdd} {fall_start+leg_delay+edge} 0 {rise_start+leg_delay} 0"
                  " {rise_start+leg_delay+edge} {vdd})\n";
    }

    std::string netlists;
    if (block.kit_cells)
        netlists += ".include " + (pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").string() + "\n";
    netlists += ".include " + fs::absolute(block.netlist).string();

    std::string instance = "Xblock";
    for (const auto& port : block.ports) instance += " " + bench_node(port);
    instance += " " + block.name;

    try {
        return score::fill(text,
                           {{"conditions", conditions},
                            {"hold", number(hold_of(configuration, run.corner.process))},
                            {"ceiling", number(ceiling_of(configuration))},
                            {"sources", sources},
                            {"netlists", netlists},
                            {"block", instance},
                            {"data", data}},
                           where);
    } catch (const score::ScoreError& error) {
        throw StudyError(error.what());
    }
}

}  // namespace aglo::study
