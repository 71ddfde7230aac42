#include "simulation/simulation.hpp"
#include "study/study.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace aglo::study {

namespace {

using measure::Direction;
using measure::MeasureError;

std::string nanoseconds(double time) {
    std::ostringstream text;
    text << time * 1e9 << " ns";
    return text.str();
}

const char* edge_name(Direction direction) { return direction == Direction::rise ? "rising" : "falling"; }

std::string port_name(bool gate_p, int leg) {
    return std::string(gate_p ? "PMOS_OUT[" : "NMOS_OUT[") + std::to_string(leg) + "]";
}

}  // namespace

// FIGURES

RunFigures measure_run(const fs::path& file, const Configuration& configuration, double vdd) {
    const auto waveforms = simulation::Waveforms::read(file, {"vvdd", "vvss"});
    const auto& time = waveforms.time();
    const std::string named = file.string() + ": ";
    auto measured = [&](const std::string& what, auto step) {
        try {
            return step();
        } catch (const MeasureError& error) {
            throw StudyError(named + what + " " + error.what());
        }
    };

    const auto edges = measured("OUT", [&] { return measure::input_edges(time, waveforms.voltage("out"), vdd); });
    if (edges.size() != 2 || edges[0].direction != Direction::fall || edges[1].direction != Direction::rise)
        throw StudyError(named + "OUT must fall once and then rise once, and has " + std::to_string(edges.size()) + " edges");

    std::array<const std::vector<double>*, legs> gate_p{}, gate_n{};
    for (int leg = 0; leg < legs; ++leg) {
        gate_p[leg] = &waveforms.voltage("pmos_out" + std::to_string(leg));
        gate_n[leg] = &waveforms.voltage("nmos_out" + std::to_string(leg));
    }

    RunFigures figures;
    for (const auto& edge : edges) {
        const Direction gates = edge.direction == Direction::rise ? Direction::fall : Direction::rise;
        const std::string where = " in the window of OUT's " + std::string(edge_name(edge.direction)) + " edge at " +
                                  nanoseconds(edge.middle);
        EdgeFigures result;
        result.out = edge.direction;

        // Each gate's arrival, or its staying put
        for (const bool side_p : {true, false})
            for (int leg = 0; leg < legs; ++leg) {
                const bool enabled = side_p ? configuration.p_enabled(leg) : configuration.n_enabled(leg);
                const std::vector<double>& values = side_p ? *gate_p[leg] : *gate_n[leg];
                const std::string name = port_name(side_p, leg);
                if (!enabled) {
                    const bool moved =
                        !measure::crossings(time, values, 0.5 * vdd, Direction::rise, edge.window).empty() ||
                        !measure::crossings(time, values, 0.5 * vdd, Direction::fall, edge.window).empty();
                    if (moved)
                        throw StudyError(named + name + " crosses 50 % of VDD though its leg is " +
                                         (configuration.receive ? "in receive mode" : "disabled") + where);
                    continue;
                }
                const auto arrival = measured(name, [&] { return measure::arrival(time, values, vdd, edge); });
                if (arrival.direction != gates)
                    throw StudyError(named + name + " moves " + (arrival.direction == Direction::rise ? "up" : "down") +
                                     ", the way OUT moves" + where);
                const double rail = gates == Direction::rise ? vdd : 0;
                const double settled = measured(name, [&] { return measure::value_at(time, values, edge.window.end); });
                if (std::fabs(settled - rail) > 0.05 * vdd)
                    throw StudyError(named + name + " is not within 5 % of VDD of its rail at " +
                                     nanoseconds(edge.window.end) + where + "; the hold is too short");
                (side_p ? result.delay_p : result.delay_n)[leg] = arrival.middle - edge.middle;
            }

        // Skew among the enabled legs
        std::vector<double> p_delays, n_delays;
        for (int leg = 0; leg < legs; ++leg) {
            if (result.delay_p[leg]) p_delays.push_back(*result.delay_p[leg]);
            if (result.delay_n[leg]) n_delays.push_back(*result.delay_n[leg]);
        }
        if (p_delays.size() >= 2) result.skew_p = measure::skew(p_delays);
        if (n_delays.size() >= 2) result.skew_n = measure::skew(n_delays);

        // Dead time within each leg and between legs of different slices
        std::vector<double> cross;
        std::vector<std::pair<int, int>> pairs;
        for (int p = 0; p < legs; ++p)
            for (int n = 0; n < legs; ++n) {
                if (!configuration.p_enabled(p) || !configuration.n_enabled(n)) continue;
                const double value = measured(port_name(true, p) + " and " + port_name(false, n), [&] {
                    return measure::dead_time(time, {gate_p[p]}, {gate_n[n]}, vdd, gates, edge.window);
                });
                if (p == n) {
                    result.dead_time_leg[p] = value;
                } else {
                    cross.push_back(value);
                    pairs.emplace_back(p, n);
                }
            }
        if (!cross.empty()) {
            result.dead_time_cross = measure::least(cross);
            for (std::size_t i = 0; i < cross.size(); ++i)
                if (cross[i] == *result.dead_time_cross) {
                    result.cross_pair = pairs[i];
                    break;
                }
        }

        // Block supply
        result.peak_vdd = measured("VDD", [&] { return measure::peak(time, waveforms.drawn(), edge.window); });
        result.peak_vss = measured("VSS", [&] { return measure::peak(time, waveforms.returned(), edge.window); });
        figures.edges.push_back(result);
    }
    return figures;
}

std::vector<Figure> figures_of(const EdgeFigures& edge, bool receive) {
    std::vector<Figure> found;
    auto add = [&](const std::string& key, const std::string& label, int leg, double value, bool larger_is_worse,
                   bool current) {
        Figure figure;
        figure.key = key;
        figure.label = label;
        figure.leg = leg;
        figure.value = value;
        figure.larger_is_worse = larger_is_worse;
        figure.current = current;
        found.push_back(figure);
    };
    if (receive) {
        add("receive_peak_vdd", "peak VDD current in receive mode", -1, edge.peak_vdd, true, true);
        add("receive_peak_vss", "peak VSS current in receive mode", -1, edge.peak_vss, true, true);
        return found;
    }
    for (int leg = 0; leg < legs; ++leg)
        if (edge.delay_p[leg]) add("delay_gate_p", "delay " + port_name(true, leg), leg, *edge.delay_p[leg], true, false);
    for (int leg = 0; leg < legs; ++leg)
        if (edge.delay_n[leg]) add("delay_gate_n", "delay " + port_name(false, leg), leg, *edge.delay_n[leg], true, false);
    if (edge.skew_p) add("skew_gate_p", "skew among PMOS_OUT", -1, *edge.skew_p, true, false);
    if (edge.skew_n) add("skew_gate_n", "skew among NMOS_OUT", -1, *edge.skew_n, true, false);
    // A shorter dead time leaves less margin against the 5 ps limit and mismatch between slices.
    for (int leg = 0; leg < legs; ++leg)
        if (edge.dead_time_leg[leg])
            add("dead_time_leg", "dead time in leg " + std::to_string(leg), leg, *edge.dead_time_leg[leg], false, false);
    if (edge.dead_time_cross) {
        add("dead_time_cross_leg", "dead time between legs", -1, *edge.dead_time_cross, false, false);
        found.back().note = "P" + std::to_string(edge.cross_pair.first) + " N" + std::to_string(edge.cross_pair.second);
    }
    add("peak_vdd", "peak VDD current", -1, edge.peak_vdd, true, true);
    add("peak_vss", "peak VSS current", -1, edge.peak_vss, true, true);
    return found;
}

bool worse(const Figure& ours, const Figure& kit) {
    const double scale = ours.current ? 1e6 : 1e13;
    const double a = std::round(ours.value * scale);
    const double b = std::round(kit.value * scale);
    return ours.larger_is_worse ? a > b : a < b;
}

// SKEW CHECK

bool SkewCheck::passed() const { return std::fabs(measured - expected) <= skew_tolerance; }

std::vector<SkewCheck> skew_check(const RunFigures& plain, const RunFigures& delayed, int leg, double delay) {
    if (leg < 0 || leg >= legs) throw StudyError("skew check: no leg " + std::to_string(leg));
    if (plain.edges.size() != delayed.edges.size() || plain.edges.empty())
        throw StudyError("skew check: the unmodified and the delayed run have different OUT edges");
    std::vector<SkewCheck> checks;
    for (std::size_t e = 0; e < plain.edges.size(); ++e) {
        const EdgeFigures& before = plain.edges[e];
        const EdgeFigures& after = delayed.edges[e];
        if (before.out != after.out) throw StudyError("skew check: the runs' OUT edges come in different orders");
        for (const bool gate_p : {true, false}) {
            SkewCheck check;
            check.leg = leg;
            check.delay = delay;
            check.out = before.out;
            check.gate_p = gate_p;
            std::vector<double> shifted;
            for (int k = 0; k < legs; ++k) {
                const auto& arrival = (gate_p ? before.delay_p : before.delay_n)[k];
                if (!arrival) throw StudyError("skew check: the unmodified run has no arrival at " + port_name(gate_p, k));
                check.plain[k] = *arrival;
                shifted.push_back(*arrival + (k == leg ? delay : 0));
            }
            check.expected = measure::greatest(shifted) - measure::least(shifted);
            const auto& measured = gate_p ? after.skew_p : after.skew_n;
            if (!measured) throw StudyError("skew check: the delayed run has no skew");
            check.measured = *measured;
            checks.push_back(check);
        }
    }
    return checks;
}

// AREA

Area area_of(const fs::path& def, const fs::path& flow_log) {
    Area area;
    std::ifstream in(def, std::ios::binary);
    if (!in) throw StudyError(def.string() + ": no routed DEF");
    double units = 0;
    bool die = false;
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == "UNITS") {
            std::string distance, microns;
            words >> distance >> microns >> units;
        } else if (first == "DIEAREA") {
            // DIEAREA ( x0 y0 ) ( x1 y1 ) ;
            std::string open0, close0, open1, close1, end;
            double x0 = 0, y0 = 0, x1 = 0, y1 = 0;
            words >> open0 >> x0 >> y0 >> close0 >> open1 >> x1 >> y1 >> close1 >> end;
            if (!words || open0 != "(" || close1 != ")" || end != ";")
                throw StudyError(def.string() + ": DIEAREA is not one rectangle: " + line);
            if (!(units > 0)) throw StudyError(def.string() + ": DIEAREA comes before UNITS DISTANCE MICRONS");
            area.die_width = (x1 - x0) / units;
            area.die_height = (y1 - y0) / units;
            die = true;
        }
    }
    if (!die || !(area.die_width > 0) || !(area.die_height > 0)) throw StudyError(def.string() + ": no DIEAREA");

    std::ifstream log(flow_log, std::ios::binary);
    if (!log) throw StudyError(flow_log.string() + ": no flow log");
    for (std::string line; std::getline(log, line);) {
        if (line.rfind("FLOW floorplan:", 0) != 0) continue;
        const auto at = line.find("cell area ");
        if (at == std::string::npos) continue;
        try {
            area.cell_area = std::stod(line.substr(at + 10));
        } catch (const std::exception&) {
            throw StudyError(flow_log.string() + ": cannot read the cell area in: " + line);
        }
    }
    if (!(area.cell_area > 0)) throw StudyError(flow_log.string() + ": no FLOW floorplan line with the cell area");
    return area;
}

}  // namespace aglo::study
