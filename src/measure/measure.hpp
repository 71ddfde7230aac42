#pragma once

#include "simulation/simulation.hpp"

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglo::measure {

// Figures are in SI units: seconds, amperes, coulombs and joules.

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// REDUCTIONS
// Every figure that picks a worst, least or greatest value goes through these two.
double greatest(const std::vector<double>& values);
double least(const std::vector<double>& values);

// ONE SIGNAL
enum class Direction { rise, fall };

struct Window {
    double start = 0;
    double end = 0;
};

// Times at which `values` crosses `level` in `direction` within the window, by linear
// interpolation between samples
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values, double level,
                              Direction direction, Window window);

// The value at `at`, interpolated
double value_at(const std::vector<double>& time, const std::vector<double>& values, double at);

// Largest value in the window, the values at its bounds included
double peak(const std::vector<double>& time, const std::vector<double>& values, Window window);

// Trapezoid integral over the window
double integral(const std::vector<double>& time, const std::vector<double>& values, Window window);

// Charge through two devices at once: the integral of max(0, min(up, down)), where each branch
// current is positive when its device conducts from VDD towards VSS
double crowbar_charge(const std::vector<double>& time, const std::vector<double>& up,
                      const std::vector<double>& down, Window window);

// DEAD TIME
// Gates moving up: from the last of `gate_p` reaching 80 % of VDD (pull-up off) to the first of
// `gate_n` reaching 20 % (pull-down on). Gates moving down: from the last of `gate_n` reaching
// 20 % to the first of `gate_p` reaching 80 %. Negative where they overlap.
double dead_time(const std::vector<double>& time, const std::vector<const std::vector<double>*>& gate_p,
                 const std::vector<const std::vector<double>*>& gate_n, double vdd, Direction gates,
                 Window window);

// INPUT EDGES
// An edge's window opens when the input leaves its rail by 1 % of VDD and closes where the next
// edge's window opens, or at the end of the waveform.
struct InputEdge {
    Direction direction = Direction::rise;
    double middle = 0;  // 50 % crossing
    Window window;
};

std::vector<InputEdge> input_edges(const std::vector<double>& time, const std::vector<double>& input, double vdd);

// OUTPUTS
struct Arrival {
    Direction direction = Direction::rise;
    double middle = 0;      // the output's last 50 % crossing in the window
    double transition = 0;  // 20 % to 80 % of VDD around it
};

Arrival arrival(const std::vector<double>& time, const std::vector<double>& output, double vdd, const InputEdge& edge);

// Latest minus earliest
double skew(const std::vector<double>& arrivals);

// WHOLE WAVEFORM
struct Request {
    double vdd = 0;
    std::string input;
    std::vector<std::string> outputs;
    std::optional<std::pair<std::string, std::string>> crowbar;  // (pull-up branch, pull-down branch)
    std::optional<std::pair<std::vector<std::string>, std::vector<std::string>>> dead_time = {};  // (GATE_P, GATE_N)
};

struct EdgeFigures {
    Direction direction = Direction::rise;
    Window window;
    double delay = 0;       // input 50 % to the latest output's 50 %
    double transition = 0;  // the slowest output's
    double peak_vdd = 0;
    double peak_vss = 0;
    double charge = 0;  // drawn out of VDD
    double skew = 0;
    std::optional<double> crowbar;
    std::optional<double> dead_time;  // the gates move the way the first GATE_P arrives
};

struct Figures {
    std::vector<EdgeFigures> edges;
    double energy = 0;  // per transition
};

// Energy per transition over the first whole cycles: VDD times the charge drawn, less the
// leakage charge, divided by the number of edges. Each window's leakage is the drawn current on
// the last sample where the input still lies on its rail, because the window closes once the
// next edge has begun and a fast edge already draws coupling current there.
double energy_per_transition(const std::vector<double>& time, const std::vector<double>& input,
                             const std::vector<double>& drawn, double vdd, const std::vector<InputEdge>& edges);

Figures measure(const simulation::Waveforms& waveforms, const Request& request);

}  // namespace aglo::measure
