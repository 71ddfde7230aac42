#pragma once

#include "characterise/characterise.hpp"
#include "measure/measure.hpp"

#include <array>
#include <filesystem>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglo::study {

// Figures are in SI units: seconds, volts, amperes and square micrometres.

class StudyError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int legs = 4;

// BLOCK NETLISTS
// The bench node of a block port: lower case with bus brackets dropped (PMOS_OUT[0] is pmos_out0).
std::string bench_node(const std::string& port);

struct Block {
    std::string name;
    std::filesystem::path netlist;
    std::vector<std::string> ports;  // the top subcircuit's, in its order
    bool kit_cells = false;          // instantiates sg13g2_stdcell cells that it does not define
};

// The top subcircuit's ports, each of which must be a node of the bench, and every node of the bench
// (OUT, EN, ODT_EN, FET_IN, IN, CAL_PCODE, CAL_NCODE, PMOS_OUT, NMOS_OUT, VDD, VSS) a port; `extra`
// names further bench nodes that the netlist must have. A missing file, a missing subcircuit or
// .ends, and a subcircuit without elements are refused with the file's name.
Block read_block(const std::filesystem::path& netlist, const std::string& name,
                 const std::vector<std::string>& extra = {});

// SKEW COPY
// The block's netlist with the slice that drives PMOS_OUT[leg] reading DATA_IN from a port of its
// own, LEG_DATA_IN, added last to the top subcircuit. The slice is found by its GATE_P net, since an
// extracted netlist need not keep instance names.
constexpr const char* delayed_port = "LEG_DATA_IN";
std::string delayed_copy(const Block& block, int leg);

// CONFIGURATIONS
struct Configuration {
    int codes = 255;       // CAL_PCODE*16 + CAL_NCODE
    double slew = 0;       // OUT's 20 % to 80 % time
    bool receive = false;  // ODT_EN high, where no leg moves
    bool p_enabled(int leg) const { return !receive && ((codes >> (4 + leg)) & 1); }
    bool n_enabled(int leg) const { return !receive && ((codes >> leg) & 1); }
    std::string label() const;  // "codes 255, 18.6 ps" or "receive, 18.6 ps"
    std::string folder() const; // codes255_18.6ps
};

// The codes and slews of the specification's cross-leg rows (cross_leg_dead_time_pullup in a
// signoff configuration or a file it includes)
struct CrossLegRow {
    std::vector<int> codes;
    std::vector<double> slews;
};
CrossLegRow cross_leg_row(const std::filesystem::path& root, const std::filesystem::path& configuration);

// A SPICE number with an optional scale suffix (18.6p, 2.5074n)
double spice_number(const std::string& text, const std::string& where);
// CAL_PCODE * 16 + CAL_NCODE as written, a whole number from 0 to 255
int calibration_code(const std::string& text, const std::string& where);

// Every code at every slew, then receive mode (all bits set) at the fastest slew
std::vector<Configuration> configurations(const CrossLegRow& row);

// The settling time after each edge at a process corner (tt, ss or ff), and the step ceiling,
// for an OUT slew (doc/block.md, Study)
double hold_of(const Configuration& configuration, const std::string& process);
double ceiling_of(const Configuration& configuration);

// DECKS
struct Run {
    const Block* block = nullptr;
    Configuration configuration;
    characterise::Corner corner;
    std::optional<int> delayed_leg;  // a skew copy, whose LEG_DATA_IN follows OUT `delay` later
    double delay = 0;
};

// The bench with its corner, conditions and the block filled in; kit cells that the netlist
// instantiates without defining are taken from the kit's sg13g2_stdcell.spice.
std::string deck(const std::string& bench, const Run& run, const std::filesystem::path& pdk_root,
                 const std::string& data);

// FIGURES
// One edge of OUT. Delays run from OUT's 50 % crossing to each enabled gate's last 50 % crossing.
struct EdgeFigures {
    measure::Direction out = measure::Direction::fall;
    std::array<std::optional<double>, legs> delay_p{}, delay_n{};
    std::optional<double> skew_p, skew_n;             // two or more legs enabled
    std::array<std::optional<double>, legs> dead_time_leg{};  // both gates of the leg enabled
    std::optional<double> dead_time_cross;            // least over enabled GATE_P and GATE_N of different slices
    std::pair<int, int> cross_pair{-1, -1};           // its GATE_P leg and GATE_N leg
    double peak_vdd = 0;
    double peak_vss = 0;
};

struct RunFigures {
    std::vector<EdgeFigures> edges;  // OUT falling, then rising
};

// A gate that moves the wrong way, does not cross or has not come within 5 % of VDD of its rail
// by the end of the edge's window, and a disabled or held gate that crosses 50 %, fail the run.
RunFigures measure_run(const std::filesystem::path& file, const Configuration& configuration, double vdd);

// A figure of one edge, flattened for the report
struct Figure {
    std::string key;    // delay_gate_p, skew_gate_n, dead_time_leg, dead_time_cross_leg, peak_vdd, ...
    std::string label;  // "delay PMOS_OUT[2]"
    int leg = -1;
    double value = 0;
    bool larger_is_worse = true;
    bool current = false;  // amperes, else seconds
    std::string note;      // the pair of legs of the least dead time between legs
};
std::vector<Figure> figures_of(const EdgeFigures& edge, bool receive);

// Ours beside the kit copy's, rounded as printed (0.1 ps, 1 uA), so that a difference below the
// printed resolution is not counted as worse
bool worse(const Figure& ours, const Figure& kit);

// SKEW CHECK
// The skew of a copy with `delay` added in one leg, against the unmodified run's arrivals with the
// same delay added to that leg
struct SkewCheck {
    int leg = 0;
    double delay = 0;
    measure::Direction out = measure::Direction::fall;
    bool gate_p = true;
    std::array<double, legs> plain{};  // the unmodified run's delays
    double expected = 0;
    double measured = 0;
    bool passed() const;  // within 1 ps
};
constexpr double skew_tolerance = 1e-12;
std::vector<SkewCheck> skew_check(const RunFigures& plain, const RunFigures& delayed, int leg, double delay);

// AREA
struct Area {
    double die_width = 0, die_height = 0;  // um, DIEAREA of the routed DEF
    double cell_area = 0;                  // um2, the flow's FLOW floorplan line
};
Area area_of(const std::filesystem::path& def, const std::filesystem::path& flow_log);

// THE STUDY
struct Setup {
    std::filesystem::path root;
    std::filesystem::path pdk_root;
    std::filesystem::path extracted;  // NAME/NAME.spice for each block
    std::filesystem::path folder;     // run folders go under folder/BLOCK/CORNER
    std::vector<characterise::Corner> corners;
    std::vector<Configuration> configurations;
    double skew_delay = 25e-12;
    int jobs = 1;
    bool keep = false;  // waveform files
};

struct Result {
    std::vector<Block> blocks;  // ours, then the kit copy
    std::vector<characterise::Corner> corners;
    std::vector<Configuration> configurations;
    // [block][corner][configuration]
    std::vector<std::vector<std::vector<RunFigures>>> figures;
    std::vector<SkewCheck> skew;
    std::vector<Area> areas;
    int simulations = 0;
};

extern const char* const our_block;
extern const char* const kit_block;

// Runs every block at every corner and configuration, and the skew copies of ours at the first
// corner, codes 255 and the fastest slew. The first failure stops the runs that have not started
// and is thrown with the run's name.
Result study(const Setup& setup);

// REPORT
struct Provenance {
    std::string command;
    std::string build;
    double seconds = 0;
    int jobs = 1;
};

// Kit dead times below the 5 ps limit, as report lines; empty when the kit copy can serve as the reference
std::vector<std::string> kit_misses(const Result& result);
constexpr double dead_time_limit = 5e-12;

// One pending row (brief:block:KEY and its text) per figure on which ours is worse at some corner
std::vector<std::pair<std::string, std::string>> pending_rows(const Result& result);

std::string report(const Result& result, const Provenance& provenance);

// COMMAND LINE
struct Command {
    std::filesystem::path root;
    std::vector<std::string> names;    // none may be given
    std::vector<std::string> corners;  // subsets; empty for all
    std::vector<std::string> codes;
    std::vector<std::string> slews;
    int jobs = 0;                      // 0: half the cores, at most 4
    std::filesystem::path extracted;
    std::filesystem::path out;         // under the root
    bool keep = false;
    std::string line;                  // as typed, for the report
};

// Runs the study, writes the report and prints the count, the time and the figures where ours
// is worse. Throws after writing the report when the skew check misses.
int command(const Command& options);

}  // namespace aglo::study
