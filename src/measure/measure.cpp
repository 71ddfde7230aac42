#include "measure/measure.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <tuple>

namespace aglo::measure {

namespace {

const double rail_fraction = 0.01;

std::string nanoseconds(double time) {
    std::ostringstream text;
    text << time * 1e9 << " ns";
    return text.str();
}

const char* name_of(Direction direction) { return direction == Direction::rise ? "rising" : "falling"; }

const char* moves(Direction direction) { return direction == Direction::rise ? "rises" : "falls"; }

void check_lengths(const std::vector<double>& time, const std::vector<double>& values) {
    if (time.size() != values.size() || time.size() < 2)
        throw MeasureError("a waveform needs at least two samples and one value per time point");
}

// The window's bounds with every sample strictly inside, as (time, value)
std::vector<std::pair<double, double>> window_points(const std::vector<double>& time,
                                                     const std::vector<double>& values, Window window) {
    check_lengths(time, values);
    if (window.start < time.front() || window.end > time.back() || window.start > window.end)
        throw MeasureError("window " + nanoseconds(window.start) + " to " + nanoseconds(window.end) +
                           " lies outside the waveform");
    std::vector<std::pair<double, double>> points = {{window.start, value_at(time, values, window.start)}};
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] > window.start && time[i] < window.end) points.emplace_back(time[i], values[i]);
    points.emplace_back(window.end, value_at(time, values, window.end));
    return points;
}

double first(const std::vector<double>& times, const std::string& what) {
    if (times.empty()) throw MeasureError(what);
    return times.front();
}

double last(const std::vector<double>& times, const std::string& what) {
    if (times.empty()) throw MeasureError(what);
    return times.back();
}

}  // namespace

// REDUCTIONS

double greatest(const std::vector<double>& values) {
    if (values.empty()) throw MeasureError("no value to take the greatest of");
    return *std::max_element(values.begin(), values.end());
}

double least(const std::vector<double>& values) {
    if (values.empty()) throw MeasureError("no value to take the least of");
    return *std::min_element(values.begin(), values.end());
}

// ONE SIGNAL

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values, double level,
                              Direction direction, Window window) {
    check_lengths(time, values);
    std::vector<double> found;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        const double before = values[i];
        const double after = values[i + 1];
        // Above means at or above the level, so rising and falling crossings alternate.
        const bool crossed = direction == Direction::rise ? before < level && after >= level
                                                          : before >= level && after < level;
        if (!crossed) continue;
        const double at = time[i] + (level - before) / (after - before) * (time[i + 1] - time[i]);
        if (at >= window.start && at <= window.end) found.push_back(at);
    }
    return found;
}

double value_at(const std::vector<double>& time, const std::vector<double>& values, double at) {
    check_lengths(time, values);
    if (at < time.front() || at > time.back())
        throw MeasureError(nanoseconds(at) + " lies outside the waveform");
    const auto above = std::upper_bound(time.begin(), time.end(), at);
    if (above == time.end()) return values.back();
    const std::size_t i = above - time.begin() - 1;
    return values[i] + (values[i + 1] - values[i]) * (at - time[i]) / (time[i + 1] - time[i]);
}

double peak(const std::vector<double>& time, const std::vector<double>& values, Window window) {
    std::vector<double> inside;
    for (const auto& point : window_points(time, values, window)) inside.push_back(point.second);
    return greatest(inside);
}

double integral(const std::vector<double>& time, const std::vector<double>& values, Window window) {
    const auto points = window_points(time, values, window);
    double sum = 0;
    for (std::size_t i = 0; i + 1 < points.size(); ++i)
        sum += 0.5 * (points[i].second + points[i + 1].second) * (points[i + 1].first - points[i].first);
    return sum;
}

double crowbar_charge(const std::vector<double>& time, const std::vector<double>& up,
                      const std::vector<double>& down, Window window) {
    check_lengths(time, up);
    check_lengths(time, down);
    std::vector<double> both(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) both[i] = std::max(0.0, std::min(up[i], down[i]));
    return integral(time, both, window);
}

// DEAD TIME

namespace {

struct Gate {
    const std::vector<double>* values = nullptr;
    std::string name;
};

std::vector<Gate> listed(const std::vector<const std::vector<double>*>& values, const std::string& kind) {
    std::vector<Gate> gates;
    for (std::size_t i = 0; i < values.size(); ++i) gates.push_back({values[i], kind + " " + std::to_string(i + 1)});
    return gates;
}

std::string window_text(Window window) { return nanoseconds(window.start) + " to " + nanoseconds(window.end); }

// The last crossing of a gate turning off, the first of a gate turning on, for every gate listed
std::vector<double> gate_times(const std::vector<double>& time, const std::vector<Gate>& gates, double level,
                               const std::string& percent, Direction direction, Window window, bool turning_off) {
    std::vector<double> times;
    for (const auto& gate : gates) {
        const auto found = crossings(time, *gate.values, level, direction, window);
        if (found.empty())
            throw MeasureError(gate.name + " does not " + (direction == Direction::rise ? "rise to " : "fall below ") +
                               percent + " of VDD for the dead time in the window " + window_text(window));
        times.push_back(turning_off ? found.back() : found.front());
    }
    return times;
}

double dead_time_of(const std::vector<double>& time, const std::vector<Gate>& gate_p,
                    const std::vector<Gate>& gate_n, double vdd, Direction gates, Window window) {
    if (!(vdd > 0)) throw MeasureError("VDD must be positive");
    if (gate_p.empty()) throw MeasureError("no GATE_P listed for the dead time");
    if (gate_n.empty()) throw MeasureError("no GATE_N listed for the dead time");
    if (time.size() < 2) throw MeasureError("a waveform needs at least two samples");
    for (const auto* list : {&gate_p, &gate_n})
        for (const auto& gate : *list) {
            if (!gate.values) throw MeasureError(gate.name + " has no waveform");
            if (gate.values->size() != time.size())
                throw MeasureError(gate.name + " has " + std::to_string(gate.values->size()) +
                                   " samples and the time " + std::to_string(time.size()));
        }
    if (window.start < time.front() || window.end > time.back() || window.start > window.end)
        throw MeasureError("window " + window_text(window) + " lies outside the waveform");

    // Up: GATE_P turns off at 80 % and GATE_N on at 20 %. Down: GATE_N off at 20 %, GATE_P on at 80 %.
    const double low = 0.2 * vdd;
    const double high = 0.8 * vdd;
    const bool up = gates == Direction::rise;
    const auto off = up ? gate_times(time, gate_p, high, "80 %", gates, window, true)
                        : gate_times(time, gate_n, low, "20 %", gates, window, true);
    const auto on = up ? gate_times(time, gate_n, low, "20 %", gates, window, false)
                       : gate_times(time, gate_p, high, "80 %", gates, window, false);
    return least(on) - greatest(off);
}

}  // namespace

double dead_time(const std::vector<double>& time, const std::vector<const std::vector<double>*>& gate_p,
                 const std::vector<const std::vector<double>*>& gate_n, double vdd, Direction gates,
                 Window window) {
    return dead_time_of(time, listed(gate_p, "GATE_P"), listed(gate_n, "GATE_N"), vdd, gates, window);
}

// INPUT EDGES

std::vector<InputEdge> input_edges(const std::vector<double>& time, const std::vector<double>& input, double vdd) {
    if (!(vdd > 0)) throw MeasureError("VDD must be positive");
    const Window whole = {time.front(), time.back()};
    std::vector<InputEdge> edges;
    for (const auto direction : {Direction::rise, Direction::fall})
        for (const double middle : crossings(time, input, 0.5 * vdd, direction, whole))
            edges.push_back({direction, middle, {}});
    std::sort(edges.begin(), edges.end(), [](const auto& a, const auto& b) { return a.middle < b.middle; });
    if (edges.empty()) throw MeasureError("never crosses 50 % of VDD");

    // Window starts
    double searched_from = time.front();
    for (auto& edge : edges) {
        const bool rise = edge.direction == Direction::rise;
        const double level = rise ? rail_fraction * vdd : (1 - rail_fraction) * vdd;
        edge.window.start = last(crossings(time, input, level, edge.direction, {searched_from, edge.middle}),
                                 "is not within 1 % of VDD of its rail before its " +
                                     std::string(name_of(edge.direction)) + " edge at " + nanoseconds(edge.middle));
        searched_from = edge.middle;
    }
    for (std::size_t i = 0; i < edges.size(); ++i)
        edges[i].window.end = i + 1 < edges.size() ? edges[i + 1].window.start : time.back();
    return edges;
}

// OUTPUTS

Arrival arrival(const std::vector<double>& time, const std::vector<double>& output, double vdd, const InputEdge& edge) {
    const Window window = edge.window;
    const std::string where = " in the window of the " + std::string(name_of(edge.direction)) + " input edge at " +
                              nanoseconds(edge.middle);
    const auto rising = crossings(time, output, 0.5 * vdd, Direction::rise, window);
    const auto falling = crossings(time, output, 0.5 * vdd, Direction::fall, window);
    if (rising.size() + falling.size() == 0) throw MeasureError("does not cross 50 % of VDD" + where);
    if ((rising.size() + falling.size()) % 2 == 0) throw MeasureError("crosses 50 % of VDD and back" + where);

    Arrival found;
    const bool rise = falling.empty() || (!rising.empty() && rising.back() > falling.back());
    found.direction = rise ? Direction::rise : Direction::fall;
    found.middle = rise ? rising.back() : falling.back();
    const double low = 0.2 * vdd;
    const double high = 0.8 * vdd;
    const Window before = {window.start, found.middle};
    const Window after = {found.middle, window.end};
    const double start = last(crossings(time, output, rise ? low : high, found.direction, before),
                              std::string("does not start ") + (rise ? "below 20 %" : "above 80 %") + where);
    const double end = first(crossings(time, output, rise ? high : low, found.direction, after),
                             std::string("does not reach ") + (rise ? "80 %" : "20 %") + where);
    found.transition = end - start;
    return found;
}

double skew(const std::vector<double>& arrivals) { return greatest(arrivals) - least(arrivals); }

// WHOLE WAVEFORM

double energy_per_transition(const std::vector<double>& time, const std::vector<double>& input,
                             const std::vector<double>& drawn, double vdd, const std::vector<InputEdge>& edges) {
    const std::size_t counted = edges.size() / 2 * 2;
    if (counted == 0) throw MeasureError("energy needs a whole cycle of the input, a rising and a falling edge");
    double charge = 0;
    double leakage = 0;
    for (std::size_t i = 0; i < counted; ++i) {
        const Window window = edges[i].window;
        const double rail = edges[i].direction == Direction::rise ? vdd : 0;
        std::size_t sample = std::upper_bound(time.begin(), time.end(), window.end) - time.begin();
        while (sample > 0 && time[sample - 1] > window.start && std::fabs(input[sample - 1] - rail) > 1e-4 * vdd)
            --sample;
        if (sample == 0 || time[sample - 1] <= window.start)
            throw MeasureError("the input never settles on its rail after its edge at " +
                               std::to_string(edges[i].middle * 1e9) + " ns");
        charge += integral(time, drawn, window);
        leakage += drawn[sample - 1] * (window.end - window.start);
    }
    return vdd * (charge - leakage) / counted;
}

namespace {

// Every gate listed must arrive the same way in the edge, GATE_P and GATE_N alike.
double edge_dead_time(const simulation::Waveforms& waveforms,
                      const std::pair<std::vector<std::string>, std::vector<std::string>>& names, double vdd,
                      const InputEdge& edge) {
    const auto& time = waveforms.time();
    const std::string where = " in the window of the " + std::string(name_of(edge.direction)) +
                              " input edge at " + nanoseconds(edge.middle);
    std::optional<std::pair<std::string, Direction>> leader;
    std::vector<Gate> gate_p, gate_n;
    for (const auto& [kind, list, gates] : {std::tuple{"GATE_P", &names.first, &gate_p},
                                            std::tuple{"GATE_N", &names.second, &gate_n}}) {
        if (list->empty()) throw MeasureError(std::string("no ") + kind + " listed for the dead time");
        for (const auto& node : *list) {
            const std::string name = std::string(kind) + " " + node;
            const auto& values = waveforms.voltage(node);
            Direction direction;
            try {
                direction = arrival(time, values, vdd, edge).direction;
            } catch (const MeasureError& error) {
                throw MeasureError(name + " " + error.what());
            }
            if (!leader) leader = {name, direction};
            if (direction != leader->second)
                throw MeasureError(leader->first + " " + moves(leader->second) + " and " + name + " " +
                                   moves(direction) + where + ", and every gate of a dead time must move one way");
            gates->push_back({&values, name});
        }
    }
    return dead_time_of(time, gate_p, gate_n, vdd, leader->second, edge.window);
}

}  // namespace

Figures measure(const simulation::Waveforms& waveforms, const Request& request) {
    if (request.outputs.empty()) throw MeasureError("no output named");
    const auto& time = waveforms.time();
    const std::string file = waveforms.file().string() + ": ";
    auto named = [&](const std::string& label, auto step) {
        try {
            return step();
        } catch (const MeasureError& error) {
            throw MeasureError(file + label + error.what());
        }
    };
    const auto edges = named(request.input + " ", [&] {
        return input_edges(time, waveforms.voltage(request.input), request.vdd);
    });

    Figures figures;
    for (const auto& edge : edges) {
        EdgeFigures result;
        result.direction = edge.direction;
        result.window = edge.window;
        std::vector<double> middles, transitions;
        for (const auto& output : request.outputs) {
            const auto found = named(output + " ", [&] {
                return arrival(time, waveforms.voltage(output), request.vdd, edge);
            });
            middles.push_back(found.middle);
            transitions.push_back(found.transition);
        }
        result.delay = greatest(middles) - edge.middle;
        result.transition = greatest(transitions);
        result.skew = skew(middles);
        result.peak_vdd = peak(time, waveforms.drawn(), edge.window);
        result.peak_vss = peak(time, waveforms.returned(), edge.window);
        result.charge = integral(time, waveforms.drawn(), edge.window);
        if (request.crowbar)
            result.crowbar = crowbar_charge(time, waveforms.current(request.crowbar->first),
                                            waveforms.current(request.crowbar->second), edge.window);
        if (request.dead_time)
            result.dead_time = named("", [&] {
                return edge_dead_time(waveforms, *request.dead_time, request.vdd, edge);
            });
        figures.edges.push_back(result);
    }
    figures.energy = named("", [&] {
        return energy_per_transition(time, waveforms.voltage(request.input), waveforms.drawn(), request.vdd, edges);
    });
    return figures;
}

}  // namespace aglo::measure
