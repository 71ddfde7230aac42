#include "score/score.hpp"

#include "measure/measure.hpp"
#include "simulation/simulation.hpp"
#include "text/text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <numeric>

namespace fs = std::filesystem;

namespace aglo::score {

namespace {

using measure::Direction;
using measure::MeasureError;

using text::lower;

simulation::Supplies supplies_of(Side side) {
    const std::string s = side_name(side);
    return {"vvdd_" + s, "vvss_" + s};
}

double mean(const std::vector<double>& values) {
    if (values.empty()) return 0;
    return std::accumulate(values.begin(), values.end(), 0.0) / values.size();
}

double first_crossing(const std::vector<double>& time, const std::vector<double>& values, double level,
                      Direction direction, measure::Window window, const std::string& what) {
    const auto found = measure::crossings(time, values, level, direction, window);
    if (found.empty()) throw MeasureError(what);
    return found.front();
}

}  // namespace

double crest_factor(double peak, double charge, double transition) {
    if (!(charge > 0)) throw MeasureError("no charge through the rail that drives the output, so no crest factor");
    if (!(transition > 0)) throw MeasureError("no output transition, so no crest factor");
    return peak * transition / charge;
}

double energy(const std::vector<double>& time, const std::vector<double>& input, const std::vector<double>& drawn,
              double vdd) {
    return measure::energy_per_transition(time, input, drawn, vdd, measure::input_edges(time, input, vdd));
}

RunFigures measure_run(const fs::path& file, const Run& run, Side side, double vdd) {
    const std::string s = side_name(side);
    const auto waveforms = simulation::Waveforms::read(file, supplies_of(side));
    const auto& time = waveforms.time();
    const std::string input_node = "in_" + s;
    const auto& input = waveforms.voltage(input_node);

    measure::Request request;
    request.vdd = vdd;
    request.input = input_node;
    for (const auto& output : run.outputs) request.outputs.push_back(lower(output) + "_" + s);
    const auto figures = measure::measure(waveforms, request);

    auto named = [&](const std::string& what, auto step) {
        try {
            return step();
        } catch (const MeasureError& error) {
            throw MeasureError(file.string() + ": " + what + error.what());
        }
    };
    const auto edges = named(input_node + " ", [&] { return measure::input_edges(time, input, vdd); });
    if (edges.size() != 2 || edges[0].direction != Direction::rise || edges[1].direction != Direction::fall)
        throw MeasureError(file.string() + ": " + input_node + " does not rise once and then fall once");

    RunFigures result;
    const auto& source_current = waveforms.current("vin_" + s);
    for (std::size_t i = 0; i < edges.size(); ++i) {
        const auto& taken = figures.edges[i];
        const auto window = edges[i].window;
        Edge edge;
        edge.input_rises = edges[i].direction == Direction::rise;
        edge.delay = taken.delay;
        edge.transition = taken.transition;
        edge.peak_vdd = taken.peak_vdd;
        edge.peak_vss = taken.peak_vss;
        edge.charge = taken.charge;
        edge.returned = measure::integral(time, waveforms.returned(), window);

        // The source delivers the charge that flows out of its positive node.
        const double swing = measure::value_at(time, input, window.end) - measure::value_at(time, input, window.start);
        if (std::fabs(swing) < 0.5 * vdd) throw MeasureError(file.string() + ": " + input_node + " swings too little");
        edge.input_capacitance = -measure::integral(time, source_current, window) / swing;

        double rising = 0;
        double falling = 0;
        for (const auto& output : request.outputs) {
            const auto found = named(output + " ", [&] {
                return measure::arrival(time, waveforms.voltage(output), vdd, edges[i]);
            });
            if (found.direction == Direction::rise) {
                edge.output_rises = true;
                rising = std::max(rising, found.transition);
            } else {
                edge.output_falls = true;
                falling = std::max(falling, found.transition);
            }
        }
        if (edge.output_rises)
            edge.crest_vdd = named("VDD ", [&] { return crest_factor(edge.peak_vdd, edge.charge, rising); });
        if (edge.output_falls)
            edge.crest_vss = named("VSS ", [&] { return crest_factor(edge.peak_vss, edge.returned, falling); });
        result.edges.push_back(edge);
    }
    result.energy = named("", [&] { return energy(time, input, waveforms.drawn(), vdd); });

    // DEAD TIMES
    // Off and on levels as in doc/measure.md: GATE_P off above 80 %, GATE_N off below 20 %.
    const bool slice = std::find(run.outputs.begin(), run.outputs.end(), "GATE_P") != run.outputs.end() &&
                       std::find(run.outputs.begin(), run.outputs.end(), "GATE_N") != run.outputs.end();
    if (slice && run.pin == "DATA_IN") {
        const auto& gate_p = waveforms.voltage("gate_p_" + s);
        const auto& gate_n = waveforms.voltage("gate_n_" + s);
        const auto rise_window = edges[0].window;
        const auto fall_window = edges[1].window;
        named("", [&] {
            const double n_off = first_crossing(time, gate_n, 0.2 * vdd, Direction::fall, rise_window,
                                                "GATE_N does not fall below 20 % after DATA_IN rises");
            const double p_on = first_crossing(time, gate_p, 0.8 * vdd, Direction::fall, rise_window,
                                               "GATE_P does not fall below 80 % after DATA_IN rises");
            const double p_off = first_crossing(time, gate_p, 0.8 * vdd, Direction::rise, fall_window,
                                                "GATE_P does not rise above 80 % after DATA_IN falls");
            const double n_on = first_crossing(time, gate_n, 0.2 * vdd, Direction::rise, fall_window,
                                               "GATE_N does not rise above 20 % after DATA_IN falls");
            result.pulldown_dead_time = p_on - n_off;
            result.pullup_dead_time = n_on - p_off;
            return 0;
        });
    }
    return result;
}

std::vector<double> measure_held(const fs::path& file, const std::vector<Held>& held, Side side) {
    const std::string s = side_name(side);
    const auto waveforms = simulation::Waveforms::read(file, {"vvdd_held", "vvss_held"});
    std::vector<double> found;
    for (std::size_t k = 0; k < held.size(); ++k) {
        // The holding source sinks the pull-down's current and sources the pull-up's.
        const double current = waveforms.current("vhold_" + s + "_" + std::to_string(k + 1)).back();
        const double on = held[k].high ? -current : current;
        if (!(on > 0))
            throw MeasureError(file.string() + ": " + s + ", " + held[k].label() + ": the network that should be on "
                               "carries " + std::to_string(on * 1e6) + " uA");
        found.push_back(on);
    }
    return found;
}

Summary summarise(const std::vector<Run>& runs, const std::vector<RunFigures>& figures) {
    Summary summary;
    std::vector<double> delays, transitions, peaks_vdd, peaks_vss, driving_vdd, driving_vss, charges, driven_charges,
        energies, crests;
    for (std::size_t r = 0; r < figures.size(); ++r) {
        for (const auto& edge : figures[r].edges) {
            delays.push_back(edge.delay);
            transitions.push_back(edge.transition);
            peaks_vdd.push_back(edge.peak_vdd);
            peaks_vss.push_back(edge.peak_vss);
            charges.push_back(edge.charge);
            if (edge.output_rises) {
                driving_vdd.push_back(edge.peak_vdd);
                driven_charges.push_back(edge.charge);
            }
            if (edge.output_falls) driving_vss.push_back(edge.peak_vss);
            for (const auto& crest : {edge.crest_vdd, edge.crest_vss})
                if (crest) crests.push_back(*crest);
            double& capacitance = summary.input_capacitance[runs[r].pin];
            capacitance = std::max(capacitance, edge.input_capacitance);
        }
        energies.push_back(figures[r].energy);
        if (figures[r].pullup_dead_time) summary.pullup_dead_time = figures[r].pullup_dead_time;
        if (figures[r].pulldown_dead_time) summary.pulldown_dead_time = figures[r].pulldown_dead_time;
    }
    if (delays.empty()) throw ScoreError("no edge was measured");
    summary.delay_worst = measure::greatest(delays);
    summary.delay_mean = mean(delays);
    summary.transition_worst = measure::greatest(transitions);
    summary.transition_mean = mean(transitions);
    summary.peak_vdd_worst = measure::greatest(peaks_vdd);
    summary.peak_vdd_mean = mean(driving_vdd);
    summary.peak_vss_worst = measure::greatest(peaks_vss);
    summary.peak_vss_mean = mean(driving_vss);
    summary.charge_worst = measure::greatest(charges);
    summary.charge_mean = mean(driven_charges);
    summary.energy_worst = measure::greatest(energies);
    summary.energy_mean = mean(energies);
    summary.crest_worst = crests.empty() ? 0 : measure::greatest(crests);
    summary.crest_mean = mean(crests);
    return summary;
}

}  // namespace aglo::score
