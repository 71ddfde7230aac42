#pragma once

#include <array>
#include <filesystem>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglo::characterise {

// Figures are in SI units: seconds, farads, joules and watts. The Liberty writer converts them.

class CharacteriseError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// CORNERS
struct Corner {
    std::string name;     // typ_1p20V_25C
    std::string process;  // tt, ss or ff
    double vdd = 0;
    double temperature = 0;
};

// The [[corner]] tables of a signoff configuration and the files it includes, in file order;
// `relative` and included paths are relative to the project root.
std::vector<Corner> corners_of(const std::filesystem::path& root, const std::filesystem::path& relative);

// INDEX GRID
// The kit's 7 x 7 index: 20 to 80 % slews, and loads at drive 1
constexpr std::size_t grid = 7;
extern const std::array<double, grid> kit_slews;
extern const std::array<double, grid> kit_loads;
std::array<double, grid> loads_of(int drive);

using Table = std::array<std::array<double, grid>, grid>;  // [slew][load]

// CELLS
using State = std::vector<std::pair<std::string, bool>>;  // input levels in pin order

struct Cell {
    std::string name;
    int drive = 1;
    double area_um2 = 0;
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, std::string>> outputs;  // name, Liberty function
    std::vector<std::string> ports;                            // the subcircuit's port order
    std::filesystem::path netlist;
    std::map<std::string, double> nominal_load;  // an output's usual load, the middle of its index
    // An output's stated greatest load. It also stays on the output while another output's arcs
    // run, because the slice's interlock makes each output wait for the other.
    std::map<std::string, double> max_load;
};

// An output's load index, the total capacitance on the pin. Where the cell states a greatest load,
// the kit's proportions up to the nominal load as the middle point, then three equal steps to the
// greatest (or the kit's proportions up to the greatest, with no nominal load); otherwise the
// kit's index scaled by drive.
std::array<double, grid> loads_of(const Cell& cell, const std::string& output);

// An output and an input with every state of the other inputs in which the output follows it
struct Arc {
    std::string output;
    std::string pin;
    bool positive = false;  // unate
    std::vector<State> states;
    std::string label() const;  // "Y from B1"
};

// Every arc of every output, inputs in pin order. An input that moves an output both ways is refused.
std::vector<Arc> arcs(const Cell& cell);

// Ports of the cell's subcircuit in an extracted netlist, checked against its pins
std::vector<std::string> netlist_ports(const Cell& cell);

// ONE RUN
// One arc in one side state at one slew: the input rises, then falls, on every copy of the cell,
// each copy with its own load, supplies and input ammeter.
struct ArcRun {
    const Cell* cell = nullptr;
    const Arc* arc = nullptr;
    State state;
    double slew = 0;
    std::vector<double> loads;
    double window_scale = 1;  // times the settling time each output edge is given
};

// One copy's figures, by the direction of the output's edge
struct Point {
    double rise_delay = 0, rise_transition = 0, rise_energy = 0;  // energy drawn from VDD, less leakage
    double fall_delay = 0, fall_transition = 0, fall_energy = 0;
    double charge_rising_input = 0;  // into the input, per whole swing of its rising edge
    double charge_falling_input = 0;
};

std::string arc_deck(const ArcRun& run, const Corner& corner, const std::filesystem::path& pdk_root,
                     const std::string& data);
std::vector<Point> measure_arc(const std::filesystem::path& file, const ArcRun& run, double vdd);

// Screening: each side state's points at the corners of the grid, in the same order for every
// state. The states kept are the fewest such that at every point, for the delay and the transition
// of both output edges, one of them comes within 1 % or 1 ps (whichever is larger) of the greatest.
constexpr double screening_relative = 0.01;
constexpr double screening_absolute = 1e-12;
std::set<std::size_t> slowest_states(const std::vector<std::vector<Point>>& points);

struct Setup;
// Writes, runs and measures one arc run in `folder`. A run whose measurement fails (an output that
// has not crossed or settled in its window) runs again with the settling time doubled, at most
// `retries` times; `retried` counts the reruns.
constexpr int retries = 2;
std::vector<Point> run_arc(const ArcRun& run, const Corner& corner, const Setup& setup,
                           const std::filesystem::path& folder, int& retried);

// Every input state on its own copy, outputs open, for the leakage
std::string leakage_deck(const Cell& cell, const Corner& corner, const std::string& data);
std::vector<State> input_states(const Cell& cell);
std::vector<double> measure_leakage(const std::filesystem::path& file, const Cell& cell, double vdd);  // watts

// RESULTS
struct ArcTables {
    Arc arc;
    // The side states run over the grid (slowest_states). Each entry holds the greatest of them at
    // its own slew and load.
    std::set<std::size_t> states = {0};
    Table cell_rise{}, rise_transition{}, cell_fall{}, fall_transition{};
    Table rise_power{}, fall_power{};  // joules, the load's CV^2 taken off the rise
};

struct PinCapacitance {
    double rise = 0;
    double fall = 0;
};

struct CellTables {
    Cell cell;
    std::vector<ArcTables> arcs;
    std::map<std::string, PinCapacitance> capacitance;
    std::vector<std::pair<State, double>> leakage;
};

struct Setup {
    std::filesystem::path pdk_root;
    std::filesystem::path folder;  // run folders go under folder/CORNER/CELL
    int jobs = 1;
    bool keep = false;             // waveform files
};

struct Count {
    int screening = 0;
    int grid = 0;
    int leakage = 0;
    int retried = 0;  // runs again with a longer window, not counted above
    int total() const { return screening + grid + leakage; }
};

// Screens every side state, runs the grid for the slowest, and measures capacitance and
// leakage. The first failure stops the runs that have not started and is thrown with the run's name.
std::vector<CellTables> characterise(const std::vector<Cell>& cells, const Corner& corner, const Setup& setup,
                                     Count& count);

// LIBERTY
// The library is named PREFIX_CORNER, as the file it goes into.
std::string liberty(const std::vector<CellTables>& cells, const Corner& corner, const std::string& prefix = "ag");

// The cells of a signoff configuration's [library] (its `cells = [...]` line); paths as for corners_of
std::vector<std::string> library_cells(const std::filesystem::path& root, const std::filesystem::path& relative);

}  // namespace aglo::characterise
