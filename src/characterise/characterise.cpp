#include "characterise/characterise.hpp"

#include "measure/measure.hpp"
#include "score/score.hpp"
#include "simulation/simulation.hpp"
#include "text/config.hpp"
#include "text/text.hpp"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cmath>
#include <fstream>
#include <functional>
#include <numeric>
#include <set>
#include <sstream>
#include <thread>

namespace fs = std::filesystem;

namespace aglo::characterise {

const std::array<double, grid> kit_slews = {18.6e-12, 96.6e-12, 174e-12, 329.4e-12, 640.8e-12, 1263e-12, 2507.4e-12};
const std::array<double, grid> kit_loads = {1e-15, 23.4e-15, 39e-15, 64.8e-15, 108e-15, 180e-15, 300e-15};

std::array<double, grid> loads_of(int drive) {
    auto loads = kit_loads;
    for (double& load : loads) load *= drive;
    return loads;
}

std::array<double, grid> loads_of(const Cell& cell, const std::string& output) {
    const auto stated = cell.max_load.find(output);
    const auto nominal = cell.nominal_load.find(output);
    if (stated == cell.max_load.end()) {
        if (nominal != cell.nominal_load.end())
            throw CharacteriseError(cell.name + ": " + output + " has a nominal load but no stated greatest load");
        return loads_of(cell.drive);
    }
    auto loads = kit_loads;
    if (nominal == cell.nominal_load.end()) {
        for (double& load : loads) load *= stated->second / kit_loads.back();
        return loads;
    }
    if (!(nominal->second > 0) || !(nominal->second < stated->second))
        throw CharacteriseError(cell.name + ": " + output + "'s nominal load is not between zero and its greatest");
    constexpr std::size_t middle = grid / 2;
    for (std::size_t l = 0; l <= middle; ++l) loads[l] = kit_loads[l] * nominal->second / kit_loads[middle];
    for (std::size_t l = middle + 1; l < grid; ++l)
        loads[l] = nominal->second + (stated->second - nominal->second) * double(l - middle) / double(grid - 1 - middle);
    return loads;
}

namespace {

using text::lower;
using text::number;
using text::trim;

std::string levels_text(const State& state) {
    std::string text;
    for (const auto& [pin, level] : state) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text;
}

bool output_level(const std::string& function, const State& state, const std::string& where) {
    return score::evaluate(function, {state.begin(), state.end()}, where);
}

}  // namespace

// CORNERS

std::vector<Corner> corners_of(const fs::path& root, const fs::path& relative) {
    const fs::path configuration = root / relative;
    std::vector<text::ConfigLine> lines;
    try {
        lines = text::config_lines(root, relative);
    } catch (const text::ConfigError& error) {
        throw CharacteriseError(error.what());
    }
    std::vector<Corner> corners;
    for (const auto& line : lines) {
        if (line.table != "[[corner]]") continue;
        if (line.key.empty()) {
            corners.emplace_back();
            continue;
        }
        const std::string value = text::unquoted(line.value);
        try {
            if (line.key == "name") corners.back().name = value;
            else if (line.key == "process") corners.back().process = value;
            else if (line.key == "vdd") corners.back().vdd = std::stod(value);
            else if (line.key == "temp") corners.back().temperature = std::stod(value);
        } catch (const std::exception&) {
            throw CharacteriseError(line.where + ": cannot read " + line.key + " = " + value);
        }
    }
    // A [[corner]] of a name already given adds to it, as signoff reads it (ag.toml names each
    // included corner again with its Liberty).
    std::vector<Corner> merged;
    for (const auto& corner : corners) {
        const auto same = std::find_if(merged.begin(), merged.end(),
                                       [&](const Corner& other) { return !corner.name.empty() && other.name == corner.name; });
        if (same == merged.end()) {
            merged.push_back(corner);
            continue;
        }
        if (same->process.empty()) same->process = corner.process;
        if (!(same->vdd > 0)) same->vdd = corner.vdd;
    }
    for (const auto& corner : merged)
        if (corner.name.empty() || corner.process.empty() || !(corner.vdd > 0))
            throw CharacteriseError(configuration.string() + ": a [[corner]] lacks its name, process or vdd");
    return merged;
}

std::vector<std::string> library_cells(const fs::path& root, const fs::path& relative) {
    std::vector<text::ConfigLine> lines;
    try {
        lines = text::config_lines(root, relative);
    } catch (const text::ConfigError& error) {
        throw CharacteriseError(error.what());
    }
    for (const auto& line : lines) {
        if (line.table != "[library]" || line.key != "cells") continue;
        const auto open = line.value.find('['), close = line.value.rfind(']');
        if (open != 0 || close != line.value.size() - 1)
            throw CharacteriseError(line.where + ": cannot read the cells, which must be one line cells = [\"A\", ...]");
        std::vector<std::string> cells;
        std::stringstream items(line.value.substr(1, close - 1));
        for (std::string item; std::getline(items, item, ',');) {
            item = trim(item);
            if (item.size() < 3 || item.front() != '"' || item.back() != '"')
                throw CharacteriseError(line.where + ": cannot read the cell " + item);
            cells.push_back(item.substr(1, item.size() - 2));
        }
        if (cells.empty()) throw CharacteriseError(line.where + ": no cell");
        return cells;
    }
    throw CharacteriseError((root / relative).string() + ": no cells in [library]");
}

// ARCS

std::string Arc::label() const { return output + " from " + pin; }

std::vector<Arc> arcs(const Cell& cell) {
    std::vector<Arc> found;
    for (const auto& [output, function] : cell.outputs)
        for (const auto& pin : cell.inputs) {
            std::vector<std::string> others;
            for (const auto& other : cell.inputs)
                if (other != pin) others.push_back(other);
            Arc arc{output, pin, false, {}};
            std::set<bool> senses;
            // States in counting order, the first other input as the most significant bit
            for (unsigned code = 0; code < (1u << others.size()); ++code) {
                State state;
                for (std::size_t i = 0; i < others.size(); ++i)
                    state.emplace_back(others[i], (code >> (others.size() - 1 - i)) & 1u);
                State low = state, high = state;
                low.emplace_back(pin, false);
                high.emplace_back(pin, true);
                const std::string where = cell.name + " " + output;
                const bool at_low = output_level(function, low, where);
                const bool at_high = output_level(function, high, where);
                if (at_low == at_high) continue;
                senses.insert(at_high);
                arc.states.push_back(state);
            }
            if (arc.states.empty()) continue;
            if (senses.size() > 1)
                throw CharacteriseError(cell.name + ": " + output + " follows " + pin +
                                        " both ways; non-unate arcs are not characterised");
            arc.positive = *senses.begin();
            found.push_back(arc);
        }
    if (found.empty()) throw CharacteriseError(cell.name + ": no output follows any input");
    return found;
}

std::vector<std::string> netlist_ports(const Cell& cell) {
    // A missing file and a garbled subcircuit are refused with the file's name.
    std::vector<std::string> ports;
    try {
        ports = score::subcircuit_ports(cell.netlist, cell.name);
    } catch (const score::ScoreError& error) {
        throw CharacteriseError(error.what());
    }
    std::vector<std::string> wanted = cell.inputs;
    for (const auto& output : cell.outputs) wanted.push_back(output.first);
    wanted.push_back("VDD");
    wanted.push_back("VSS");
    if (std::set<std::string>(ports.begin(), ports.end()) != std::set<std::string>(wanted.begin(), wanted.end()) ||
        ports.size() != wanted.size()) {
        std::string list;
        for (const auto& port : ports) list += " " + port;
        throw CharacteriseError(cell.netlist.string() + ": subcircuit " + cell.name + " has ports" + list +
                                ", not the cell's pins");
    }
    return ports;
}

// DECKS

namespace {

std::string conditions(const Corner& corner) {
    return ".lib cornerMOSlv.lib mos_" + corner.process + "\n.temp " + number(corner.temperature) +
           "\n.option method=gear\n";
}

// Steps follow ngspice's truncation error estimate, with a tenth of its default relative
// tolerance and a hundredth of its charge tolerance, in place of a fixed step ceiling. The ramp's
// corners are breakpoints, so the steps are short where the cell switches and long where it has
// settled.
constexpr const char* step_control = ".option reltol=1e-4 chgtol=1e-16\n";

}  // namespace

std::string arc_deck(const ArcRun& run, const Corner& corner, const fs::path&, const std::string& data) {
    const Cell& cell = *run.cell;
    const Arc& arc = *run.arc;
    const double ramp = run.slew / 0.6;  // 0 to 100 % of a ramp whose 20 to 80 % is the slew
    const double greatest = *std::max_element(run.loads.begin(), run.loads.end());
    // Each output edge settles within its window: 1 ns plus 16 ns at the kit's greatest load per drive,
    // which a three-high stack needs at the slow corner, times the run's window scale.
    const double hold = ramp + run.window_scale * (1e-9 + 16e-9 * greatest / (cell.drive * kit_loads.back()));
    const double lead = 100e-12;
    const double stop = lead + 2 * ramp + 2 * hold;

    std::ostringstream deck;
    deck << "Characterisation: " << cell.name << " " << arc.label() << " (" << levels_text(run.state) << "), slew "
         << number(run.slew) << "\n\n* CONDITIONS\n"
         << conditions(corner) << ".param vdd=" << number(corner.vdd) << "\n.include " << fs::absolute(cell.netlist).string()
         << "\n\n* SOURCES\n"
         << "Vhigh high 0 {vdd}\n"
         << "Vin in 0 PWL(0 0 " << number(lead) << " 0 " << number(lead + ramp) << " {vdd} " << number(lead + ramp + hold)
         << " {vdd} " << number(lead + 2 * ramp + hold) << " 0)\n";
    const std::map<std::string, bool> side(run.state.begin(), run.state.end());
    std::string vectors = "v(in)";
    for (std::size_t k = 1; k <= run.loads.size(); ++k) {
        const std::string n = std::to_string(k);
        deck << "\n* COPY " << n << "\n"
             << "Vvdd_" << n << " vdd_" << n << " 0 {vdd}\n"
             << "Vvss_" << n << " vss_" << n << " 0 0\n"
             << "Vsense_" << n << " in in_" << n << " 0\n"
             << "X" << n;
        for (const auto& port : cell.ports) {
            if (port == "VDD") deck << " vdd_" << n;
            else if (port == "VSS") deck << " vss_" << n;
            else if (port == arc.pin) deck << " in_" << n;
            else if (side.count(port)) deck << (side.at(port) ? " high" : " 0");
            else deck << " " << lower(port) << "_" << n;
        }
        deck << " " << cell.name << "\n";
        deck << "Cload_" << n << " " << lower(arc.output) << "_" << n << " 0 " << number(run.loads[k - 1]) << "\n";
        for (const auto& [output, capacitance] : cell.max_load) {
            if (output == arc.output) continue;
            deck << "Cheld_" << lower(output) << "_" << n << " " << lower(output) << "_" << n << " 0 " << number(capacitance)
                 << "\n";
            vectors += " v(" + lower(output) + "_" + n + ")";
        }
        // Charge integrators, 1 V per pC. ngspice integrates them with the circuit, so the charge stays
        // exact over long steps. A trapezoid over the sampled currents lost a third of ag_nor3_4's
        // internal energy at 1.2 pF, which is a small remainder once the load's CV^2 is taken off.
        deck << "Fdrawn_" << n << " 0 drawn_" << n << " Vvdd_" << n << " -1\n"
             << "Cdrawn_" << n << " drawn_" << n << " 0 1p\n"
             << "Fsensed_" << n << " 0 sensed_" << n << " Vsense_" << n << " 1\n"
             << "Csensed_" << n << " sensed_" << n << " 0 1p\n"
             << ".ic v(drawn_" << n << ")=0 v(sensed_" << n << ")=0\n";
        vectors += " v(" + lower(arc.output) + "_" + n + ") i(vvdd_" + n + ") i(vvss_" + n + ") i(vsense_" + n +
                   ") v(drawn_" + n + ") v(sensed_" + n + ")";
    }
    deck << "\n* ANALYSIS\n" << step_control << ".tran 1p " << number(stop) << " 0 " << number(hold) << "\n"
         << ".control\nset wr_vecnames\noption numdgt=10\nrun\nwrdata " << data << " " << vectors << "\n.endc\n.end\n";
    return deck.str();
}

namespace {

// The drawn current on the last sample before `start` where the input still lies on its rail: at
// the window's start a fast edge already draws coupling current through the gates into VDD.
double rail_current(const std::vector<double>& time, const std::vector<double>& input,
                    const std::vector<double>& drawn, double start, double vdd) {
    std::size_t at = std::upper_bound(time.begin(), time.end(), start) - time.begin();
    while (at > 0) {
        --at;
        if (std::min(std::abs(input[at]), std::abs(input[at] - vdd)) <= 1e-6 * vdd) return drawn[at];
    }
    throw measure::MeasureError("the input never lies on its rail before " + number(start) + " s");
}

}  // namespace

std::vector<Point> measure_arc(const fs::path& file, const ArcRun& run, double vdd) {
    const auto waves = simulation::Waveforms::read(file, {"vvdd_1", "vvss_1"});
    const auto& time = waves.time();
    const auto& input = waves.voltage("in");
    const auto edges = measure::input_edges(time, input, vdd);
    if (edges.size() != 2 || edges[0].direction != measure::Direction::rise)
        throw measure::MeasureError(file.string() + ": the input does not rise and fall once");
    std::vector<Point> points;
    for (std::size_t k = 1; k <= run.loads.size(); ++k) {
        const std::string n = std::to_string(k);
        const auto& output = waves.voltage(lower(run.arc->output) + "_" + n);
        auto drawn = waves.current("vvdd_" + n);
        for (double& value : drawn) value = -value;
        const auto& drawn_charge = waves.voltage("drawn_" + n);
        const auto& sensed_charge = waves.voltage("sensed_" + n);
        const auto charge_in = [&](const std::vector<double>& integral, const measure::Window& window) {
            return 1e-12 * (measure::value_at(time, integral, window.end) - measure::value_at(time, integral, window.start));
        };
        Point point;
        std::set<measure::Direction> seen;
        for (const auto& edge : edges) {
            const auto arrival = measure::arrival(time, output, vdd, edge);
            seen.insert(arrival.direction);
            const double leakage = rail_current(time, input, drawn, edge.window.start, vdd);
            double energy = vdd * (charge_in(drawn_charge, edge.window) - leakage * (edge.window.end - edge.window.start));
            // The charge into another output's held load belongs to that net's switching energy.
            for (const auto& [other, capacitance] : run.cell->max_load) {
                if (other == run.arc->output) continue;
                const auto& level = waves.voltage(lower(other) + "_" + n);
                const double rise = measure::value_at(time, level, edge.window.end) - measure::value_at(time, level, edge.window.start);
                if (rise > 0) energy -= capacitance * vdd * rise;
            }
            const double delay = arrival.middle - edge.middle;
            if (arrival.direction == measure::Direction::rise) {
                point.rise_delay = delay;
                point.rise_transition = arrival.transition;
                point.rise_energy = energy;
            } else {
                point.fall_delay = delay;
                point.fall_transition = arrival.transition;
                point.fall_energy = energy;
            }
            // The window covers 98 % of the rising swing and 99 % of the falling one (it opens 1 % off
            // the rail and closes where the next edge opens), so the charge is scaled to a whole swing.
            const double swing = measure::value_at(time, input, edge.window.end) - measure::value_at(time, input, edge.window.start);
            const double charge = charge_in(sensed_charge, edge.window) * vdd / swing;
            if (edge.direction == measure::Direction::rise) point.charge_rising_input = charge;
            else point.charge_falling_input = charge;
        }
        if (seen.size() != 2)
            throw measure::MeasureError(file.string() + ": " + run.arc->output + "_" + n +
                                        " moves the same way on both input edges");
        points.push_back(point);
    }
    return points;
}

std::vector<State> input_states(const Cell& cell) {
    std::vector<State> states;
    const std::size_t count = cell.inputs.size();
    for (unsigned code = 0; code < (1u << count); ++code) {
        State state;
        for (std::size_t i = 0; i < count; ++i) state.emplace_back(cell.inputs[i], (code >> (count - 1 - i)) & 1u);
        states.push_back(state);
    }
    return states;
}

std::string leakage_deck(const Cell& cell, const Corner& corner, const std::string& data) {
    std::ostringstream deck;
    deck << "Leakage: " << cell.name << " in every input state\n\n* CONDITIONS\n"
         << conditions(corner) << ".param vdd=" << number(corner.vdd) << "\n.include " << fs::absolute(cell.netlist).string()
         << "\n\n* SOURCES\nVhigh high 0 {vdd}\n";
    std::string vectors;
    const auto states = input_states(cell);
    for (std::size_t s = 0; s < states.size(); ++s) {
        const std::string n = std::to_string(s + 1);
        const std::map<std::string, bool> levels(states[s].begin(), states[s].end());
        deck << "\n* " << levels_text(states[s]) << "\nVvdd_" << n << " vdd_" << n << " 0 {vdd}\nVvss_" << n << " vss_"
             << n << " 0 0\nX" << n;
        for (const auto& port : cell.ports) {
            if (port == "VDD") deck << " vdd_" << n;
            else if (port == "VSS") deck << " vss_" << n;
            else if (levels.count(port)) deck << (levels.at(port) ? " high" : " 0");
            else deck << " " << lower(port) << "_" << n;
        }
        deck << " " << cell.name << "\n";
        vectors += " i(vvdd_" + n + ") i(vvss_" + n + ")";
    }
    deck << "\n* ANALYSIS\n* The last sample of a 2 ns run with the inputs held, in steps as long as the solver takes\n"
         << ".tran 10p 2n 0 2n\n"
         << ".control\nset wr_vecnames\noption numdgt=10\nrun\nwrdata " << data << vectors << "\n.endc\n.end\n";
    return deck.str();
}

std::vector<double> measure_leakage(const fs::path& file, const Cell& cell, double vdd) {
    const auto waves = simulation::Waveforms::read(file, {"vvdd_1", "vvss_1"});
    std::vector<double> power;
    for (std::size_t s = 1; s <= input_states(cell).size(); ++s) {
        const double drawn = -waves.current("vvdd_" + std::to_string(s)).back();
        if (!(drawn > 0)) throw measure::MeasureError(file.string() + ": state " + std::to_string(s) + " draws no current");
        power.push_back(vdd * drawn);
    }
    return power;
}

// CHARACTERISATION

std::set<std::size_t> slowest_states(const std::vector<std::vector<Point>>& points) {
    if (points.empty()) throw CharacteriseError("no side state to screen");
    const std::size_t count = points.front().size();
    if (count == 0) throw CharacteriseError("side state 0 has no screened point");
    for (std::size_t state = 0; state < points.size(); ++state)
        if (points[state].size() != count)
            throw CharacteriseError("side state " + std::to_string(state) + " has " + std::to_string(points[state].size()) +
                                    " screened points, not " + std::to_string(count));

    // Each grid run gives both edges, so a state kept for one edge counts for the other. At each
    // point and for each figure, the states that come close enough to the greatest:
    const std::size_t states = points.size();
    using Figure = double Point::*;
    std::vector<std::vector<bool>> near;
    for (const Figure figure : {&Point::rise_delay, &Point::fall_delay, &Point::rise_transition, &Point::fall_transition})
        for (std::size_t p = 0; p < count; ++p) {
            double greatest = points[0][p].*figure;
            for (std::size_t state = 0; state < states; ++state) {
                if (!std::isfinite(points[state][p].*figure))
                    throw CharacteriseError("side state " + std::to_string(state) + " has a screened figure that is not a number");
                greatest = std::max(greatest, points[state][p].*figure);
            }
            const double margin = std::max(screening_relative * greatest, screening_absolute);
            std::vector<bool> row(states);
            for (std::size_t state = 0; state < states; ++state) row[state] = points[state][p].*figure >= greatest - margin;
            near.push_back(row);
        }

    // The fewest states with one of them near at every point and figure, the first such set in
    // index order. All the states together always are.
    for (std::size_t size = 1;; ++size) {
        std::vector<std::size_t> chosen(size);
        std::iota(chosen.begin(), chosen.end(), 0);
        for (;;) {
            const bool enough = std::all_of(near.begin(), near.end(), [&](const std::vector<bool>& row) {
                return std::any_of(chosen.begin(), chosen.end(), [&](std::size_t state) { return row[state]; });
            });
            if (enough) return {chosen.begin(), chosen.end()};
            std::size_t last = size;
            while (last > 0 && chosen[last - 1] == states - size + last - 1) --last;
            if (last == 0) break;
            ++chosen[last - 1];
            for (std::size_t next = last; next < size; ++next) chosen[next] = chosen[next - 1] + 1;
        }
    }
}

namespace {

using simulation::Task;

void run_all(std::vector<Task>& tasks, int jobs) {
    const std::string failures = simulation::run_tasks(tasks, jobs);
    if (!failures.empty()) throw CharacteriseError(failures);
}

void write_text(const fs::path& file, const std::string& text) {
    std::ofstream out(file, std::ios::binary);
    out << text;
    if (!out) throw CharacteriseError(file.string() + ": cannot be written");
}

std::vector<Point> simulate(const ArcRun& run, const Corner& corner, const Setup& setup, const fs::path& folder) {
    simulation::prepare_folder(folder, setup.pdk_root);
    write_text(folder / "arc.sp", arc_deck(run, corner, setup.pdk_root, "arc.data"));
    simulation::run({folder, folder / "arc.sp", {"arc.data"}});
    auto points = measure_arc(folder / "arc.data", run, corner.vdd);
    if (!setup.keep) fs::remove(folder / "arc.data");
    return points;
}

}  // namespace

std::vector<Point> run_arc(const ArcRun& run, const Corner& corner, const Setup& setup, const fs::path& folder,
                           int& retried) {
    ArcRun longer = run;
    for (int attempt = 0;; ++attempt) {
        try {
            return simulate(longer, corner, setup, folder);
        } catch (const measure::MeasureError&) {
            // An output that has not crossed or settled in its window may need more time; the
            // measurement cannot tell it from one that never moves, which fails after the reruns.
            if (attempt == retries) throw;
        }
        longer.window_scale *= 2;
        ++retried;
    }
}

namespace {

// Each run has a folder of its own, or parallel runs would overwrite each other's deck and waveforms.
void claim(std::set<fs::path>& folders, const fs::path& folder) {
    if (!folders.insert(folder).second) throw CharacteriseError("two runs share the folder " + folder.string());
}

std::string state_name(const State& state) {
    std::string text;
    for (const auto& [pin, level] : state) text += "_" + pin + (level ? "1" : "0");
    return text;
}

}  // namespace

std::vector<CellTables> characterise(const std::vector<Cell>& cells, const Corner& corner, const Setup& setup,
                                     Count& count) {
    std::vector<CellTables> results(cells.size());
    for (std::size_t c = 0; c < cells.size(); ++c) {
        results[c].cell = cells[c];
        results[c].cell.ports = netlist_ports(cells[c]);
        for (const auto& arc : arcs(results[c].cell)) results[c].arcs.push_back({arc});
    }
    const fs::path corner_folder = setup.folder / corner.name;
    std::atomic<int> reruns{0};  // summed over the parallel runs

    // SCREENING
    // Each side state of an arc with more than one, at the least slew and load and at the greatest.
    struct Screen {
        std::size_t cell, arc, state;
        std::vector<Point> least, greatest;
    };
    std::vector<Screen> screens;
    for (std::size_t c = 0; c < results.size(); ++c)
        for (std::size_t a = 0; a < results[c].arcs.size(); ++a)
            if (results[c].arcs[a].arc.states.size() > 1)
                for (std::size_t s = 0; s < results[c].arcs[a].arc.states.size(); ++s) screens.push_back({c, a, s, {}, {}});
    std::vector<Task> tasks;
    std::set<fs::path> folders;

    // LEAKAGE
    // With the screening and ahead of it, so that a failure shows before the grid and the longest
    // runs start first
    for (auto& result : results) {
        const fs::path folder = corner_folder / result.cell.name / "leakage";
        tasks.push_back({corner.name + " " + result.cell.name + " leakage", [&, folder] {
                             simulation::prepare_folder(folder, setup.pdk_root);
                             write_text(folder / "leakage.sp", leakage_deck(result.cell, corner, "leakage.data"));
                             simulation::run({folder, folder / "leakage.sp", {"leakage.data"}});
                             const auto power = measure_leakage(folder / "leakage.data", result.cell, corner.vdd);
                             if (!setup.keep) fs::remove(folder / "leakage.data");
                             const auto states = input_states(result.cell);
                             for (std::size_t s = 0; s < states.size(); ++s) result.leakage.emplace_back(states[s], power[s]);
                         }});
        ++count.leakage;
    }

    // SCREENING RUNS
    for (auto& screen : screens) {
        const Cell& cell = results[screen.cell].cell;
        const Arc& arc = results[screen.cell].arcs[screen.arc].arc;
        const auto loads = loads_of(cell, arc.output);
        for (const bool least : {true, false}) {
            ArcRun run{&cell, &arc, arc.states[screen.state], least ? kit_slews.front() : kit_slews.back(),
                       {loads.front(), loads.back()}};
            const fs::path folder = corner_folder / cell.name /
                                    ("screen_" + arc.output + "_from_" + arc.pin + state_name(run.state) +
                                     (least ? "_least" : "_greatest"));
            claim(folders, folder);
            tasks.push_back({corner.name + " " + cell.name + " " + arc.label() + " (" + levels_text(run.state) + ")",
                             [&, run, folder, least] {
                                 int retried = 0;
                                 (least ? screen.least : screen.greatest) = run_arc(run, corner, setup, folder, retried);
                                 reruns += retried;
                             }});
            ++count.screening;
        }
    }
    for (const auto& cell : cells) fs::remove_all(corner_folder / cell.name);

    run_all(tasks, setup.jobs);

    // The states run over the grid: the fewest near the greatest figures at the corners of the grid
    for (std::size_t c = 0; c < results.size(); ++c)
        for (std::size_t a = 0; a < results[c].arcs.size(); ++a) {
            auto& tables = results[c].arcs[a];
            if (tables.arc.states.size() < 2) continue;
            std::vector<std::vector<Point>> corners(tables.arc.states.size());
            for (const auto& screen : screens) {
                if (screen.cell != c || screen.arc != a) continue;
                corners[screen.state] = screen.least;
                corners[screen.state].insert(corners[screen.state].end(), screen.greatest.begin(), screen.greatest.end());
            }
            tables.states = slowest_states(corners);
        }

    // GRID
    // Each of those states at every slew, the seven loads on seven copies
    struct GridRun {
        std::size_t cell, arc, state, slew;
        std::vector<Point> points;
    };
    // Cells with the largest netlists first, so that the last runs of the pool are short ones
    std::vector<std::size_t> order(results.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
        return fs::file_size(results[a].cell.netlist) > fs::file_size(results[b].cell.netlist);
    });
    std::vector<GridRun> grid_runs;
    for (const std::size_t c : order)
        for (std::size_t a = 0; a < results[c].arcs.size(); ++a) {
            for (const auto state : results[c].arcs[a].states)
                for (std::size_t s = 0; s < grid; ++s) grid_runs.push_back({c, a, state, s, {}});
        }
    tasks.clear();
    for (auto& grid_run : grid_runs) {
        const Cell& cell = results[grid_run.cell].cell;
        const Arc& arc = results[grid_run.cell].arcs[grid_run.arc].arc;
        const auto loads = loads_of(cell, arc.output);
        ArcRun run{&cell, &arc, arc.states[grid_run.state], kit_slews[grid_run.slew], {loads.begin(), loads.end()}};
        const fs::path folder = corner_folder / cell.name /
                                ("grid_" + arc.output + "_from_" + arc.pin + state_name(run.state) + "_slew" +
                                 std::to_string(grid_run.slew + 1));
        claim(folders, folder);
        tasks.push_back({corner.name + " " + cell.name + " " + arc.label() + " (" + levels_text(run.state) + ") slew " +
                             number(run.slew * 1e9) + " ns",
                         [&, run, folder] {
                             int retried = 0;
                             grid_run.points = run_arc(run, corner, setup, folder, retried);
                             reruns += retried;
                         }});
        ++count.grid;
    }

    run_all(tasks, setup.jobs);
    count.retried += reruns;

    // TABLES
    // Capacitance is the charge over the swing at the middle slew and load, the greatest over the
    // states run. Each entry takes the greatest delay over the states with that state's energy, and
    // the greatest transition.
    std::map<std::pair<std::size_t, std::size_t>, std::array<std::array<bool, grid>, grid>> taken;
    for (const auto& grid_run : grid_runs) {
        auto& tables = results[grid_run.cell].arcs[grid_run.arc];
        auto& filled = taken[{grid_run.cell, grid_run.arc}];
        const auto loads = loads_of(results[grid_run.cell].cell, tables.arc.output);
        const std::size_t s = grid_run.slew;
        for (std::size_t l = 0; l < grid; ++l) {
            const Point& point = grid_run.points[l];
            const bool first = !filled[s][l];
            if (first || point.rise_delay > tables.cell_rise[s][l]) {
                tables.cell_rise[s][l] = point.rise_delay;
                tables.rise_power[s][l] = point.rise_energy - loads[l] * corner.vdd * corner.vdd;
            }
            if (first || point.fall_delay > tables.cell_fall[s][l]) {
                tables.cell_fall[s][l] = point.fall_delay;
                tables.fall_power[s][l] = point.fall_energy;
            }
            tables.rise_transition[s][l] =
                first ? point.rise_transition : std::max(tables.rise_transition[s][l], point.rise_transition);
            tables.fall_transition[s][l] =
                first ? point.fall_transition : std::max(tables.fall_transition[s][l], point.fall_transition);
            filled[s][l] = true;
        }
        if (s == grid / 2) {
            const Point& point = grid_run.points[grid / 2];
            auto& capacitance = results[grid_run.cell].capacitance[tables.arc.pin];
            capacitance.rise = std::max(capacitance.rise, point.charge_rising_input / corner.vdd);
            capacitance.fall = std::max(capacitance.fall, point.charge_falling_input / corner.vdd);
        }
    }
    return results;
}

}  // namespace aglo::characterise
