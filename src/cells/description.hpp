#pragma once

#include "layout/layout.hpp"

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglo::cells {

class DescriptionError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Parameter {
    double start = 0;
    double minimum = 0;
    double maximum = 0;
    double step = 0;
};

// The series network holds, per branch, a chain of `series` from the output to its rail and one
// device of each `shunt` input from the output to the rail. The other network holds, per
// branch, one device of each `parallel` input from its rail to a shared node, which is the output
// when there is no shunt input and otherwise feeds the shunt inputs in series to the output.
// A split topology gives each parallel device a node and shunt chain of its own, and repeats the
// shunt devices of the series network once per parallel input.
struct Topology {
    std::vector<std::string> series;    // order from the output towards the rail
    std::vector<std::string> parallel;
    std::vector<std::string> shunt;
    bool split = false;
    std::string series_network;         // "pulldown" or "pullup"
    int branches = 1;
};

// Kit cells of the same function in parallel to the same total drive, and their drawn gate length.
struct KitReference {
    std::string cell;
    int parallel = 1;
    double gate_length_um = 0;
};

// A static CMOS stage: the NMOS network from the output to VSS and the PMOS network from the
// output to VDD, each a device or a series (listed from the output) or parallel composition.
struct Network {
    enum class Kind { device, series, parallel };
    Kind kind = Kind::device;
    std::string gate;       // device
    std::string width;      // device: sizing parameter
    std::string length;     // device: sizing parameter, or empty for the kit's minimum
    std::vector<Network> parts;
};

struct Stage {
    std::string name;
    std::string output;
    Network nmos;
    Network pmos;
};

// A MOS capacitor: gate on the net, source, drain and bulk on the device's own rail.
struct Capacitor {
    std::string name;
    std::string net;
    std::string model;      // "nmos" or "pmos"
    std::string width;
    std::string length;
};

struct Description {
    std::string name;
    std::string family;
    int drive = 1;
    std::string nearest_kit_cell;
    KitReference kit_reference;
    std::vector<layout::Pin> pins;
    Topology topology;
    std::vector<Stage> stages;              // stage topology, in place of the gate topology
    std::vector<Capacitor> capacitors;
    std::map<std::string, double> max_load_ff;  // per output, where the cell states one
    // The load an output usually drives (the slice's leg loads), below its max_load_ff
    std::map<std::string, double> nominal_load_ff;
    std::map<std::string, Parameter> sizing;
    std::filesystem::path file;

    static Description load(const std::filesystem::path& file);
    const layout::Pin& pin(const std::string& name) const;
};

// A device width written "KEY/N" is one of N equal copies, each of KEY's width over N; a bare
// KEY is one copy.
struct CopyWidth {
    std::string key;
    int copies = 1;
};

// Refuses an empty key and a count that is not a whole number of at least 1, naming `where`.
CopyWidth copy_width(const std::string& text, const std::string& where);

// Width parameter of a shunt input's fingers: "shunt" where it bridges the output to the series
// network's rail, "series" where a split topology chains it with each parallel device.
std::string shunt_width_key(const std::string& input, const std::string& position);

// Chosen sizing: the loop's file where there is one, else each parameter's start point.
std::map<std::string, double> sizing_of(const Description& description,
                                         const std::filesystem::path& sizing_file);

// Refuses a cell whose function and drive the kit already has.
void check_drive(const std::string& cell_name, const kit::CellList& kit_cells);

}  // namespace aglo::cells
