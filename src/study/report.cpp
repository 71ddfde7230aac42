#include "study/study.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>

namespace aglo::study {

namespace {

using measure::Direction;

std::string fixed(double value, int decimals) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(decimals) << value;
    const std::string printed = text.str();
    return printed == "-0" || printed == "-0.0" ? printed.substr(1) : printed;
}

double printed(const Figure& figure) {
    return figure.current ? std::round(figure.value * 1e6) : std::round(figure.value * 1e13) / 10;
}

std::string value_text(const Figure& figure) {
    return figure.current ? fixed(figure.value * 1e6, 0) : fixed(figure.value * 1e12, 1);
}

std::string unit_of(bool current) { return current ? "uA" : "ps"; }

std::string ratio_text(double ours, double kit) {
    if (!(kit > 0) || ours < 0) return "-";
    return fixed(ours / kit, 2);
}

std::string ratio_text(const Figure& ours, const Figure& kit) { return ratio_text(printed(ours), printed(kit)); }

const char* edge_text(Direction direction) { return direction == Direction::rise ? "rising" : "falling"; }

// THE FIGURE GROUPS
struct Group {
    const char* key;
    const char* title;
};

const std::vector<Group>& groups() {
    static const std::vector<Group> all = {
        {"delay_gate_p", "delay to PMOS_OUT"},
        {"delay_gate_n", "delay to NMOS_OUT"},
        {"skew_gate_p", "skew among PMOS_OUT"},
        {"skew_gate_n", "skew among NMOS_OUT"},
        {"dead_time_leg", "dead time in a leg"},
        {"dead_time_cross_leg", "dead time between legs"},
        {"peak_vdd", "peak VDD current"},
        {"peak_vss", "peak VSS current"},
        {"receive_peak_vdd", "peak VDD current in receive mode"},
        {"receive_peak_vss", "peak VSS current in receive mode"},
    };
    return all;
}

// Ours and the kit copy's figure for one configuration, edge and figure
struct Comparison {
    std::size_t configuration = 0;
    Direction out = Direction::fall;
    Figure ours;
    Figure kit;
};

std::vector<Comparison> comparisons(const Result& result, std::size_t corner) {
    std::vector<Comparison> found;
    for (std::size_t c = 0; c < result.configurations.size(); ++c) {
        const bool receive = result.configurations[c].receive;
        const auto& ours = result.figures.at(0).at(corner).at(c);
        const auto& kit = result.figures.at(1).at(corner).at(c);
        if (ours.edges.size() != kit.edges.size())
            throw StudyError("the two blocks' runs at " + result.configurations[c].label() + " have different edges");
        for (std::size_t e = 0; e < ours.edges.size(); ++e) {
            const auto kit_figures = figures_of(kit.edges[e], receive);
            for (const auto& figure : figures_of(ours.edges[e], receive)) {
                const auto match = std::find_if(kit_figures.begin(), kit_figures.end(), [&](const Figure& other) {
                    return other.key == figure.key && other.leg == figure.leg;
                });
                if (match == kit_figures.end())
                    throw StudyError("the kit copy has no " + figure.label + " at " + result.configurations[c].label());
                found.push_back({c, ours.edges[e].out, figure, *match});
            }
        }
    }
    return found;
}

// The worst of one group at one corner, for each block, and how often ours is worse
struct Worst {
    bool any = false;
    bool current = false;
    const Comparison* ours = nullptr;    // where ours is worst
    const Comparison* kit = nullptr;
    const Comparison* behind = nullptr;  // where ours is worse by the largest ratio
    int worse = 0;
    int compared = 0;
};

// How far ours is behind, as a ratio above 1 where it is worse
double behind_by(const Comparison& comparison) {
    const double ours = printed(comparison.ours);
    const double kit = printed(comparison.kit);
    if (!(ours > 0) || !(kit > 0)) return 0;
    return comparison.ours.larger_is_worse ? ours / kit : kit / ours;
}

Worst worst_of(const std::vector<Comparison>& list, const std::string& key) {
    Worst found;
    std::vector<double> ours, kit;
    std::vector<const Comparison*> members;
    for (const auto& comparison : list) {
        if (comparison.ours.key != key) continue;
        members.push_back(&comparison);
        ours.push_back(comparison.ours.value);
        kit.push_back(comparison.kit.value);
        ++found.compared;
        if (!worse(comparison.ours, comparison.kit)) continue;
        ++found.worse;
        if (!found.behind || behind_by(comparison) > behind_by(*found.behind)) found.behind = &comparison;
    }
    if (members.empty()) return found;
    found.any = true;
    found.current = members.front()->ours.current;
    const bool larger = members.front()->ours.larger_is_worse;
    const double ours_worst = larger ? measure::greatest(ours) : measure::least(ours);
    const double kit_worst = larger ? measure::greatest(kit) : measure::least(kit);
    for (std::size_t i = 0; i < members.size(); ++i) {
        if (!found.ours && ours[i] == ours_worst) found.ours = members[i];
        if (!found.kit && kit[i] == kit_worst) found.kit = members[i];
    }
    return found;
}

std::string where_text(const Result& result, const Comparison& comparison, bool ours) {
    const Figure& figure = ours ? comparison.ours : comparison.kit;
    std::string text = result.configurations[comparison.configuration].label() + ", OUT " + edge_text(comparison.out);
    if (figure.key == "dead_time_leg") text += ", leg " + std::to_string(figure.leg);
    else if (figure.leg >= 0) text += ", " + figure.label.substr(figure.label.rfind(' ') + 1);
    if (!figure.note.empty()) text += ", " + figure.note;
    return text;
}

// "1553.5/1645.6 ps (0.94)"
std::string pair_text(const Figure& ours, const Figure& kit) {
    return value_text(ours) + "/" + value_text(kit) + " " + unit_of(ours.current) + " (" + ratio_text(ours, kit) + ")";
}

}  // namespace

std::vector<std::string> kit_misses(const Result& result) {
    std::vector<std::string> lines;
    for (std::size_t k = 0; k < result.corners.size(); ++k)
        for (const auto& comparison : comparisons(result, k)) {
            const Figure& kit = comparison.kit;
            if (kit.key != "dead_time_leg" && kit.key != "dead_time_cross_leg") continue;
            if (kit.value >= dead_time_limit) continue;
            lines.push_back(result.corners[k].name + ", " + result.configurations[comparison.configuration].label() +
                            ", OUT " + edge_text(comparison.out) + ": " + kit.label +
                            (kit.note.empty() ? "" : " (" + kit.note + ")") + " is " + value_text(kit) + " ps");
        }
    return lines;
}

std::vector<std::pair<std::string, std::string>> pending_rows(const Result& result) {
    std::vector<std::pair<std::string, std::string>> rows;
    std::vector<std::vector<Comparison>> by_corner;
    for (std::size_t k = 0; k < result.corners.size(); ++k) by_corner.push_back(comparisons(result, k));
    for (const auto& group : groups()) {
        std::string text;
        for (std::size_t k = 0; k < result.corners.size(); ++k) {
            const Worst worst = worst_of(by_corner[k], group.key);
            if (!worst.any || worst.worse == 0) continue;
            const Comparison& behind = *worst.behind;
            text += std::string(text.empty() ? "" : "; ") + result.corners[k].name + " " +
                    pair_text(behind.ours, behind.kit) + " at " + where_text(result, behind, true) + ", worse in " +
                    std::to_string(worst.worse) + " of " + std::to_string(worst.compared);
        }
        if (!text.empty()) rows.emplace_back(std::string("brief:block:") + group.key, group.title + std::string(", ours/kit copy: ") + text);
    }
    if (result.areas.size() == 2) {
        const double ours = result.areas[0].die_width * result.areas[0].die_height;
        const double kit = result.areas[1].die_width * result.areas[1].die_height;
        if (std::round(ours * 10) > std::round(kit * 10))
            rows.emplace_back("brief:block:area", "die area, ours/kit copy: " + fixed(ours, 1) + "/" + fixed(kit, 1) +
                                                      " um2 (" + ratio_text(ours, kit) + ")");
    }
    return rows;
}

std::string report(const Result& result, const Provenance& provenance) {
    if (result.blocks.size() != 2 || result.areas.size() != 2) throw StudyError("the report needs both blocks");
    std::ostringstream out;
    out << "Generated by `" << provenance.command << "` at " << provenance.build << "; do not edit.\n\n";
    out << "# Block study\n\n";
    out << "Our block " << result.blocks[0].name << " is set beside its kit-gate copy " << result.blocks[1].name
        << ". Both are simulated from their extracted netlists (" << result.blocks[0].netlist.generic_string() << " and "
        << result.blocks[1].netlist.generic_string()
        << ") on benches/block.sp. Each PMOS_OUT carries 40 fF and each NMOS_OUT 16 fF, and each leg's replica follows ideal "
           "copies of its gates onto one pad node. The block's own VDD and VSS sources carry its current alone. OUT falls and "
           "then rises on a linear ramp of the stated 20 % to 80 % time, with EN high and FET_IN low.\n\n";
    out << "- Delay runs from OUT's 50 % crossing to each enabled gate's last 50 % crossing in the edge's window.\n"
           "- Skew is the latest minus the earliest of those delays among the enabled PMOS_OUT, and among the enabled NMOS_OUT.\n"
           "- Dead time with OUT falling runs from PMOS_OUT's last crossing of 80 % of VDD to NMOS_OUT's first crossing of "
           "20 %, and with OUT rising from NMOS_OUT below 20 % to PMOS_OUT below 80 %. In a leg it takes the leg's own two "
           "gates. Between legs it is the least over every enabled PMOS_OUT and NMOS_OUT of different slices.\n"
           "- Peak VDD and VSS current are the greatest current drawn from VDD or returned into VSS over the edge's window.\n\n";
    out << "Ratios are ours over the kit copy's. Ours is worse where its figure is greater, except for dead time, where it "
           "is worse when shorter because less margin remains against the 5 ps limit and mismatch between slices. Values "
           "are compared as printed (0.1 ps, 1 uA). These figures have no pass mark.\n\n";
    out << "The command ran " << result.simulations << " ngspice runs, at most " << provenance.jobs << " at once, in "
        << static_cast<int>(provenance.seconds + 0.5) << " s.\n\n";

    // KIT COPY
    out << "## Kit copy as the reference\n\n";
    const auto misses = kit_misses(result);
    if (misses.empty()) {
        out << "Every dead time of the kit copy, in each leg and between legs, is at least 5 ps at every corner and "
               "configuration run, so its figures can serve as the reference.\n\n";
    } else {
        out << "**The kit copy's figures are not fit to serve as the reference.** " << misses.size()
            << " of its dead times are below the 5 ps limit:\n\n";
        for (const auto& line : misses) out << "- " << line << "\n";
        out << "\n";
    }

    // AREA
    out << "## Area\n\n";
    out << "The die is the DIEAREA of build/block/NAME/NAME.def and the cell area the FLOW floorplan line of "
           "build/block/NAME/flow.log.\n\n";
    out << "| block | die (um) | die area (um2) | cell area (um2) |\n|---|---|---|---|\n";
    for (std::size_t b = 0; b < 2; ++b) {
        const Area& area = result.areas[b];
        out << "| " << result.blocks[b].name << " | " << fixed(area.die_width, 2) << " x " << fixed(area.die_height, 2)
            << " | " << fixed(area.die_width * area.die_height, 1) << " | " << fixed(area.cell_area, 2) << " |\n";
    }
    const double our_die = result.areas[0].die_width * result.areas[0].die_height;
    const double kit_die = result.areas[1].die_width * result.areas[1].die_height;
    out << "| ours / kit copy | | " << ratio_text(our_die, kit_die) << " | "
        << ratio_text(result.areas[0].cell_area, result.areas[1].cell_area) << " |\n\n";

    // SUMMARY
    std::vector<std::vector<Comparison>> by_corner;
    for (std::size_t k = 0; k < result.corners.size(); ++k) by_corner.push_back(comparisons(result, k));
    out << "## Worst figures\n\n";
    out << "Each block's worst value over every configuration, edge and leg at each corner, where ours is worst, how "
           "many of the paired figures are worse in ours, and the pair in which ours is furthest behind.\n\n";
    out << "| figure | corner | ours | kit copy | ours / kit | ours worst at | ours worse in | furthest behind |\n"
           "|---|---|---|---|---|---|---|---|\n";
    for (const auto& group : groups())
        for (std::size_t k = 0; k < result.corners.size(); ++k) {
            const Worst worst = worst_of(by_corner[k], group.key);
            if (!worst.any) continue;
            out << "| " << group.title << " (" << unit_of(worst.current) << ") | " << result.corners[k].name << " | "
                << value_text(worst.ours->ours) << " | " << value_text(worst.kit->kit) << " | "
                << ratio_text(printed(worst.ours->ours), printed(worst.kit->kit)) << " | "
                << where_text(result, *worst.ours, true) << " | " << worst.worse << " of " << worst.compared << " | "
                << (worst.behind ? pair_text(worst.behind->ours, worst.behind->kit) + " at " +
                                       where_text(result, *worst.behind, true)
                                 : std::string("-"))
                << " |\n";
        }
    out << "\n";

    // SKEW CHECK
    out << "## Skew check\n\n";
    if (!result.skew.empty()) {
        const auto& first = result.skew.front();
        out << "Copies of our extracted netlist, in which the slice of one leg reads OUT later by " << fixed(first.delay * 1e12, 1)
            << " ps from a source of its own, ran at " << result.corners.front().name
            << " with codes 255 at the fastest slew. Each measured skew must equal the skew of the unmodified run's "
               "delays with the same delay added to that leg, within "
            << fixed(skew_tolerance * 1e12, 0) << " ps.\n\n";
    }
    out << "| delayed leg | gates | OUT | unmodified delays (ps) | expected skew (ps) | measured skew (ps) | error (ps) | result |\n"
           "|---|---|---|---|---|---|---|---|\n";
    for (const auto& check : result.skew) {
        std::string delays;
        for (const double delay : check.plain) delays += (delays.empty() ? "" : ", ") + fixed(delay * 1e12, 2);
        out << "| " << check.leg << " | " << (check.gate_p ? "PMOS_OUT" : "NMOS_OUT") << " | " << edge_text(check.out)
            << " | " << delays << " | " << fixed(check.expected * 1e12, 2) << " | " << fixed(check.measured * 1e12, 2)
            << " | " << fixed((check.measured - check.expected) * 1e12, 2) << " | " << (check.passed() ? "pass" : "FAIL")
            << " |\n";
    }
    out << "\n";

    // PENDING
    out << "## Worse than the kit copy\n\n";
    const auto rows = pending_rows(result);
    if (rows.empty()) {
        out << "Ours is worse than the kit copy on no figure.\n\n";
    } else {
        out << "One row per figure on which ours is worse at some corner, in the form of signoff/pending.\n\n```\n";
        for (const auto& [key, text] : rows) {
            std::string padded = key;
            padded.resize(std::max<std::size_t>(key.size() + 1, 32), ' ');
            out << padded << text << "\n";
        }
        out << "```\n\n";
    }

    // EVERY FIGURE
    for (std::size_t k = 0; k < result.corners.size(); ++k) {
        const auto& corner = result.corners[k];
        out << "## " << corner.name << "\n\n";
        out << "Process " << corner.process << ", VDD " << corner.vdd << " V, " << corner.temperature << " C.\n\n";
        out << "| configuration | OUT | figure | ours | kit copy | ours / kit |\n|---|---|---|---|---|---|\n";
        for (const auto& comparison : by_corner[k]) {
            const auto note = [](const Figure& figure) { return figure.note.empty() ? "" : " (" + figure.note + ")"; };
            out << "| " << result.configurations[comparison.configuration].label() << " | " << edge_text(comparison.out)
                << " | " << comparison.ours.label << " (" << unit_of(comparison.ours.current) << ") | "
                << value_text(comparison.ours) << note(comparison.ours) << " | " << value_text(comparison.kit)
                << note(comparison.kit) << " | " << ratio_text(comparison.ours, comparison.kit) << " |\n";
        }
        out << "\n";
    }
    return out.str();
}

}  // namespace aglo::study
