#pragma once

#include "cells/description.hpp"

#include <filesystem>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglo::score {

// Figures are in SI units: seconds, amperes, coulombs, joules, farads and square micrometres.

class ScoreError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// LOGIC
// A Liberty function of ! & | and parentheses at the given input levels
bool evaluate(const std::string& function, const std::map<std::string, bool>& levels, const std::string& where);

// NETLISTS
// The ports of `cell`'s subcircuit in a SPICE file. A missing file, a file without the subcircuit
// or its .ends, and a subcircuit without elements are refused with the file's name.
std::vector<std::string> subcircuit_ports(const std::filesystem::path& file, const std::string& cell);

// Channel lengths (um) of the MOS devices of `cell`'s subcircuit
std::vector<double> gate_lengths(const std::filesystem::path& file, const std::string& cell);

struct Instance {
    std::string cell;
    std::string name;
    std::map<std::string, std::string> connections;  // pin to net; an empty net is left open
};

struct Module {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Instance> instances;
};

// A structural module of kit cells, written as in block/kit_slice.v
Module read_module(const std::filesystem::path& file, const std::string& name);

// A subcircuit of the module with `ports` (supplies last), each instance's pins in its cell's
// port order; supply pins join VDD and VSS and an open pin gets a net of its own.
std::string subcircuit(const Module& module, const std::vector<std::string>& ports,
                       const std::map<std::string, std::vector<std::string>>& cell_ports);

// AREA
// SIZE of a MACRO in a LEF file, in um2
double lef_area(const std::filesystem::path& file, const std::string& macro);

// THE PAIR
// One of our cells and its reference at equal drive: kit cells in parallel, or a module of kit gates.
struct Pair {
    std::string cell;
    std::string family;
    int drive = 1;
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, std::string>> outputs;  // name, Liberty function
    std::string reference;
    int copies = 1;
    double gate_length_um = 0;              // the description's, for a kit reference
    std::filesystem::path kit_gates;        // Verilog of a kit-gate reference, else empty
    std::filesystem::path deck;
    std::vector<std::string> fast_inputs;   // every sensitising state; the others take one

    // Kit cells whose netlists the bench needs, the reference's own cells for a kit-gate module
    std::vector<std::string> kit_cells;
};

Pair pair_of(const cells::Description& description, const std::filesystem::path& root);

// RUNS
// One input switching (rise, then fall) with the others held, and the outputs that follow it.
struct Run {
    std::string pin;
    std::vector<std::pair<std::string, bool>> state;
    std::vector<std::string> outputs;
    std::string label() const;  // "B1 (A1=0 A2=1)"
};

// Every input in turn. A fast input takes every state of the others in which an output follows
// it. Any other input takes the one state in which the most outputs follow it, preferring 1 on
// the other inputs in pin order.
std::vector<Run> runs(const Pair& pair);

// An output held at the rail opposite its level in a state reached after an edge, for the
// current of the network that is then on
struct Held {
    std::vector<std::pair<std::string, bool>> levels;  // every input
    std::string output;
    bool high = false;  // held at VDD: the pull-down's current
    std::string label() const;
};

std::vector<Held> held_outputs(const Pair& pair, const std::vector<Run>& runs);

// DECKS
struct Netlists {
    std::filesystem::path folder;  // CELL.spice for ours, the reference and its kit cells
    std::map<std::string, std::vector<std::string>> ports;
};

// Reads and checks every netlist the pair needs and writes the kit-gate reference's subcircuit
// into the folder.
Netlists read_netlists(const Pair& pair, const std::filesystem::path& folder);

// The bench with `${name}` fields filled; an unknown or unfilled field is refused.
std::string fill(const std::string& bench, const std::map<std::string, std::string>& fields,
                 const std::string& where);

std::string edge_deck(const Pair& pair, const Netlists& netlists, const std::string& bench, const Run& run,
                      const std::string& data);
std::string held_deck(const Pair& pair, const Netlists& netlists, const std::string& bench,
                      const std::vector<Held>& held, const std::string& data);

// FIGURES
enum class Side { ours, reference };
const char* side_name(Side side);

struct Edge {
    bool input_rises = false;
    bool output_rises = false;  // some output rises, so VDD drives
    bool output_falls = false;  // some output falls, so VSS drives
    double delay = 0;
    double transition = 0;
    double peak_vdd = 0;
    double peak_vss = 0;
    double charge = 0;           // drawn out of VDD
    double returned = 0;         // returned into VSS
    double input_capacitance = 0;
    std::optional<double> crest_vdd;
    std::optional<double> crest_vss;
};

struct RunFigures {
    std::vector<Edge> edges;
    double energy = 0;
    std::optional<double> pullup_dead_time;    // DATA_IN falling: GATE_P off to GATE_N on
    std::optional<double> pulldown_dead_time;  // DATA_IN rising: GATE_N off to GATE_P on
};

// One side's figures from a waveform file written by an edge deck
RunFigures measure_run(const std::filesystem::path& file, const Run& run, Side side, double vdd);

// Energy per transition over the whole cycle. Leakage is the drawn current at the last sample
// in each window at which the input still sits on its rail.
double energy(const std::vector<double>& time, const std::vector<double>& input, const std::vector<double>& drawn,
              double vdd);

// Each held output's on-current, from a waveform file written by a held deck
std::vector<double> measure_held(const std::filesystem::path& file, const std::vector<Held>& held, Side side);

// Peak current over the charge per edge divided by the output transition
double crest_factor(double peak, double charge, double transition);

// RESULTS
struct Summary {
    double delay_worst = 0, delay_mean = 0;
    double transition_worst = 0, transition_mean = 0;
    double peak_vdd_worst = 0, peak_vdd_mean = 0;  // means over the edges the rail drives
    double peak_vss_worst = 0, peak_vss_mean = 0;
    double charge_worst = 0, charge_mean = 0;      // mean over the edges VDD drives
    double energy_worst = 0, energy_mean = 0;
    double crest_worst = 0, crest_mean = 0;
    std::map<std::string, double> input_capacitance;  // greatest over each pin's edges
    std::optional<double> pullup_dead_time;
    std::optional<double> pulldown_dead_time;
};

Summary summarise(const std::vector<Run>& runs, const std::vector<RunFigures>& figures);

struct Result {
    Pair pair;
    std::vector<Run> runs;
    std::vector<Held> held;
    std::map<Side, std::vector<RunFigures>> figures;
    std::map<Side, std::vector<double>> on_current;
    std::map<Side, Summary> summary;
    std::map<Side, double> area;
    std::map<std::string, std::vector<double>> reference_gate_lengths;  // kit cell to its lengths
};

struct Setup {
    std::filesystem::path pdk_root;
    std::filesystem::path extracted;  // CELL.spice of every cell named
    std::filesystem::path folder;     // run folders go under folder/CELL
    double vdd = 1.2;
    int jobs = 1;
    bool keep = false;                // waveform files
};

// Runs every deck of every pair, at most `jobs` at once, and measures each as it ends. The first
// failure stops the runs that have not started and is thrown with the run's name.
std::vector<Result> score(const std::vector<Pair>& pairs, const Setup& setup);

// TOOLS
// `signoff extract` of the cells into a fresh folder, its output in folder.log
void extract(const std::filesystem::path& root, const std::vector<std::string>& cells,
             const std::filesystem::path& folder);

// The commit checked out, and the files that differ from it under the folders the score depends on
std::string build_of(const std::filesystem::path& root);

// REPORT
struct Provenance {
    std::string command;
    std::string build;  // commit, with the changed files it was built with
    double seconds = 0;
    int jobs = 1;
};

std::string report(const std::vector<Result>& results, const Provenance& provenance);

// Our LEF's SIZE, and the kit LEF's times the copies or summed over the kit gates
void add_areas(std::vector<Result>& results, const std::filesystem::path& our_lef_folder,
               const std::filesystem::path& kit_lef);

// Summary figures where ours is above the reference (all are better lower), as report lines
std::vector<std::string> worse(const Result& result);

}  // namespace aglo::score
