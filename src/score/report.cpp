#include "score/score.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <regex>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace aglo::score {

namespace {

// Three significant figures, without an exponent
std::string number(double value) {
    const double size = std::fabs(value);
    if (size > 0 && size < 1e-3) {
        std::ostringstream text;
        text << std::scientific << std::setprecision(2) << value;
        return text.str();
    }
    int decimals = 0;
    if (size == 0) decimals = 0;
    else if (size < 1) decimals = std::min(6, 2 - static_cast<int>(std::floor(std::log10(size))));
    else if (size < 10) decimals = 2;
    else if (size < 100) decimals = 1;
    std::ostringstream text;
    text << std::fixed << std::setprecision(decimals) << value;
    return text.str();
}

std::string ratio(double ours, double reference) {
    if (!(std::fabs(reference) > 0)) return "n/a";
    std::ostringstream text;
    text << std::fixed << std::setprecision(2) << ours / reference;
    return text.str();
}

// A summary row: label, unit scale, ours, reference; every figure is better lower.
struct Row {
    std::string label;
    double ours = 0;
    double reference = 0;
    double scale = 1;
    bool judged = true;
};

std::vector<Row> rows(const Result& result) {
    const auto& ours = result.summary.at(Side::ours);
    const auto& reference = result.summary.at(Side::reference);
    std::vector<Row> found = {
        {"delay, worst (ps)", ours.delay_worst, reference.delay_worst, 1e12},
        {"delay, mean (ps)", ours.delay_mean, reference.delay_mean, 1e12},
        {"transition, worst (ps)", ours.transition_worst, reference.transition_worst, 1e12},
        {"transition, mean (ps)", ours.transition_mean, reference.transition_mean, 1e12},
        {"peak VDD current, worst (uA)", ours.peak_vdd_worst, reference.peak_vdd_worst, 1e6},
        {"peak VDD current, mean (uA)", ours.peak_vdd_mean, reference.peak_vdd_mean, 1e6},
        {"peak VSS current, worst (uA)", ours.peak_vss_worst, reference.peak_vss_worst, 1e6},
        {"peak VSS current, mean (uA)", ours.peak_vss_mean, reference.peak_vss_mean, 1e6},
        {"charge per edge, worst (fC)", ours.charge_worst, reference.charge_worst, 1e15},
        {"charge per edge, mean (fC)", ours.charge_mean, reference.charge_mean, 1e15},
        {"energy per transition, worst (fJ)", ours.energy_worst, reference.energy_worst, 1e15},
        {"energy per transition, mean (fJ)", ours.energy_mean, reference.energy_mean, 1e15},
        {"crest factor, worst", ours.crest_worst, reference.crest_worst, 1},
        {"crest factor, mean", ours.crest_mean, reference.crest_mean, 1},
    };
    for (const auto& input : result.pair.inputs)
        found.push_back({"input capacitance " + input + " (fF)", ours.input_capacitance.at(input),
                         reference.input_capacitance.at(input), 1e15});
    if (result.area.count(Side::ours) && result.area.count(Side::reference))
        found.push_back({"area (um2)", result.area.at(Side::ours), result.area.at(Side::reference), 1});
    if (ours.pullup_dead_time && reference.pullup_dead_time)
        found.push_back({"dead time, pull-up (ps)", *ours.pullup_dead_time, *reference.pullup_dead_time, 1e12, false});
    if (ours.pulldown_dead_time && reference.pulldown_dead_time)
        found.push_back(
            {"dead time, pull-down (ps)", *ours.pulldown_dead_time, *reference.pulldown_dead_time, 1e12, false});
    return found;
}

std::string micrometres(double value) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(2) << value;
    return text.str();
}

std::string reference_name(const Pair& pair) {
    if (!pair.kit_gates.empty()) return pair.reference + " (kit gates, " + pair.kit_gates.filename().string() + ")";
    return std::to_string(pair.copies) + " × " + pair.reference;
}

std::string lengths_text(const Result& result) {
    std::ostringstream text;
    std::set<double> all;
    for (const auto& [cell, lengths] : result.reference_gate_lengths) all.insert(lengths.begin(), lengths.end());
    if (all.size() == 1) {
        text << "Every device of the reference is drawn at L = " << micrometres(*all.begin()) << " um.";
        return text.str();
    }
    text << "The reference's devices are drawn at";
    std::string separator = " ";
    for (const auto& [cell, lengths] : result.reference_gate_lengths) {
        text << separator << cell << " L =";
        for (std::size_t i = 0; i < lengths.size(); ++i) text << (i ? " and " : " ") << micrometres(lengths[i]);
        text << " um";
        separator = ", ";
    }
    text << ".";
    return text.str();
}

// The lines of a deck that set its conditions
std::string conditions(const fs::path& deck) {
    std::ifstream in(deck);
    std::string lines;
    for (std::string line; std::getline(in, line);)
        if (std::regex_search(line, std::regex(R"(^\.(lib|temp|param|option)\s)")))
            lines += (lines.empty() ? "`" : ", `") + line + "`";
    return lines;
}

std::string edge_name(const Edge& edge) { return edge.input_rises ? "rise" : "fall"; }

}  // namespace

std::vector<std::string> worse(const Result& result) {
    std::vector<std::string> found;
    for (const auto& row : rows(result))
        if (row.judged && row.reference > 0 && row.ours / row.reference > 1.005)
            found.push_back("| " + result.pair.cell + " | " + row.label + " | " + number(row.ours * row.scale) + " | " +
                            number(row.reference * row.scale) + " | " + ratio(row.ours, row.reference) + " |");
    return found;
}

std::string report(const std::vector<Result>& results, const Provenance& provenance) {
    std::ostringstream out;
    const std::string made = "`" + provenance.command + "` at " + provenance.build;
    out << "Generated by " << made << "; do not edit.\n\n";
    out << "# Score bench\n\n";
    out << "Each cell is simulated beside its reference at equal drive in one deck, both from the netlists that "
           "`signoff extract` wrote, the kit cells' included. Each side has its own supply, input and static "
           "sources, and the same load and input ramp. The figures follow doc/measure.md, taken by src/measure, "
           "with these additions.\n\n";
    out << "- Every input switches in turn, rising then falling, with the other inputs at levels that make an "
           "output follow it. A logic cell's inputs take every such state. The slice's DATA_IN takes every such "
           "state, and each of its static controls the one state that moves the most outputs, with 1 preferred on "
           "the other inputs in pin order.\n";
    out << "- Worst is the greatest over all edges. The mean peak current on a rail is over the edges on which that "
           "rail drives an output, and the mean charge per edge over those on which VDD does.\n";
    out << "- Energy per transition is taken with leakage read on the last sample before the next input edge "
           "starts, because the edge window closes after the input has begun to move.\n";
    out << "- Input capacitance is the charge that the pin's input source delivers over the edge window divided "
           "by the input's swing over it, the greatest over the pin's edges.\n";
    out << "- Crest factor is the peak current on the rail that drives the output, divided by that rail's charge "
           "over the edge window and multiplied by the output transition. An ideal ramp gives 0.6 and an RC edge "
           "1.39.\n";
    out << "- On-current is the current through an output held at the rail opposite its level, in each state that "
           "an edge leaves, with the other outputs free.\n";
    out << "- Area is the SIZE of our LEF and of the kit's LEF, times the copies or summed over the kit gates.\n\n";
    std::set<fs::path> decks;
    for (const auto& result : results) decks.insert(result.pair.deck);
    for (const auto& deck : decks) out << deck.filename().string() << " sets " << conditions(deck) << ".\n";
    int run_count = 0;
    for (const auto& result : results) run_count += static_cast<int>(result.runs.size()) + 1;
    out << "\nThe command ran " << run_count << " ngspice runs, at most " << provenance.jobs << " at once, in "
        << std::fixed << std::setprecision(0) << provenance.seconds << " s.\n";

    for (const auto& result : results) {
        const Pair& pair = result.pair;
        out << "\n## " << pair.cell << " against " << reference_name(pair) << "\n\n";
        out << "Made by " << made << ". " << lengths_text(result);
        if (pair.gate_length_um > 0)
            out << " cells/" << pair.cell << ".json gives " << micrometres(pair.gate_length_um) << " um.";
        out << "\n\n| figure | ours | reference | ours / reference |\n|---|---|---|---|\n";
        for (const auto& row : rows(result))
            out << "| " << row.label << " | " << number(row.ours * row.scale) << " | "
                << number(row.reference * row.scale) << " | " << ratio(row.ours, row.reference) << " |\n";

        // ON-CURRENTS
        const auto& ours_on = result.on_current.at(Side::ours);
        const auto& reference_on = result.on_current.at(Side::reference);
        double least = 0, most = 0;
        for (std::size_t k = 0; k < result.held.size(); ++k) {
            const double value = ours_on[k] / reference_on[k];
            least = k == 0 ? value : std::min(least, value);
            most = k == 0 ? value : std::max(most, value);
        }
        out << "\nThe on-current ratio, ours over the reference's, runs from " << ratio(least, 1) << " to "
            << ratio(most, 1) << " over " << result.held.size() << " held states.\n\n";
        out << "| inputs | output held | on-current ours (uA) | reference (uA) | ours / reference |\n|---|---|---|---|---|\n";
        for (std::size_t k = 0; k < result.held.size(); ++k) {
            const auto& held = result.held[k];
            std::string levels;
            for (const auto& [pin, level] : held.levels) levels += (levels.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
            out << "| " << levels << " | " << held.output << (held.high ? " at VDD" : " at VSS") << " | "
                << number(ours_on[k] * 1e6) << " | " << number(reference_on[k] * 1e6) << " | "
                << ratio(ours_on[k], reference_on[k]) << " |\n";
        }

        // EDGES
        out << "\n| input | other inputs | input edge | delay ours / ref (ps) | transition ours / ref (ps) | "
               "peak VDD ours / ref (uA) | peak VSS ours / ref (uA) | charge ours / ref (fC) | input capacitance "
               "ours / ref (fF) |\n|---|---|---|---|---|---|---|---|---|\n";
        for (std::size_t r = 0; r < result.runs.size(); ++r) {
            const auto& run = result.runs[r];
            std::string state;
            for (const auto& [pin, level] : run.state) state += (state.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
            const auto& ours = result.figures.at(Side::ours)[r].edges;
            const auto& reference = result.figures.at(Side::reference)[r].edges;
            for (std::size_t e = 0; e < ours.size(); ++e) {
                auto pair_text = [](double a, double b, double scale) { return number(a * scale) + " / " + number(b * scale); };
                out << "| " << run.pin << " | " << state << " | " << edge_name(ours[e]) << " | "
                    << pair_text(ours[e].delay, reference[e].delay, 1e12) << " | "
                    << pair_text(ours[e].transition, reference[e].transition, 1e12) << " | "
                    << pair_text(ours[e].peak_vdd, reference[e].peak_vdd, 1e6) << " | "
                    << pair_text(ours[e].peak_vss, reference[e].peak_vss, 1e6) << " | "
                    << pair_text(ours[e].charge, reference[e].charge, 1e15) << " | "
                    << pair_text(ours[e].input_capacitance, reference[e].input_capacitance, 1e15) << " |\n";
            }
        }
    }

    // WORSE THAN THE REFERENCE
    std::vector<std::string> lines;
    for (const auto& result : results)
        for (const auto& line : worse(result)) lines.push_back(line);
    out << "\n## Where ours is worse\n\n";
    if (lines.empty()) {
        out << "Ours is no worse than the reference on any figure above.\n";
    } else {
        out << "These figures of ours are more than 0.5 % above the reference's. Dead times and on-currents are not "
               "judged.\n\n| cell | figure | ours | reference | ours / reference |\n|---|---|---|---|---|\n";
        for (const auto& line : lines) out << line << "\n";
    }
    return out.str();
}

void add_areas(std::vector<Result>& results, const fs::path& our_lef_folder, const fs::path& kit_lef) {
    for (auto& result : results) {
        const Pair& pair = result.pair;
        result.area[Side::ours] = lef_area(our_lef_folder / (pair.cell + ".lef"), pair.cell);
        double reference = 0;
        if (pair.kit_gates.empty()) {
            reference = pair.copies * lef_area(kit_lef, pair.reference);
        } else {
            for (const auto& instance : read_module(pair.kit_gates, pair.reference).instances)
                reference += lef_area(kit_lef, instance.cell);
        }
        result.area[Side::reference] = reference;
    }
}

}  // namespace aglo::score
