#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace aglo::block {

class NetlistError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A scalar net, or a bus gathered from nets named BASE[index]
struct Signal {
    std::string name;
    bool bus = false;
    int msb = 0;
    int lsb = 0;
};

// A cell instance; pins hold (pin, net bit) in the cell's pin order
struct Instance {
    std::string name;
    std::string cell;
    std::vector<std::pair<std::string, std::string>> pins;
};

struct PnrParams {
    int rows = 0;
    int max_signal_metal = 0;
    int corridor_tracks = 0;
    int io_buffer_tracks = 0;
    double rail_h = 0;
    std::vector<std::pair<std::string, std::string>> pin_sides;  // (net bit, side)
};

// A block's netlist mapped onto cells: each predriver_slice an ag_pdslice_2, each inverter pair
// of transistors an sg13g2_inv_1. VDD and VSS are supplies, neither ports nor wires.
struct Netlist {
    std::string name;
    std::vector<Signal> inputs;
    std::vector<Signal> outputs;
    std::vector<Signal> wires;
    std::vector<Instance> instances;
    PnrParams params;
};

// Reads the specification's JSON netlist of block `name`; refuses, naming the file and the key,
// anything it cannot map.
Netlist read_netlist(const std::filesystem::path& file, const std::string& name);

// `from` is the source named in each file's first comment line
std::string verilog(const Netlist& netlist, const std::string& from);
std::string pnr_params_tcl(const Netlist& netlist, const std::string& from);

}  // namespace aglo::block
