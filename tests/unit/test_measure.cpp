#define BOOST_TEST_MODULE measure
#include <boost/test/unit_test.hpp>

#include "files.hpp"

#include "measure/measure.hpp"
#include "simulation/simulation.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace fs = std::filesystem;
using aglo::test::read_text;
using aglo::test::TempFolder;
using aglo::test::write_file;
namespace simulation = aglo::simulation;
using aglo::measure::Direction;
using aglo::measure::Figures;
using aglo::measure::MeasureError;
using aglo::measure::Request;
using aglo::simulation::SimulationError;
using aglo::simulation::Waveforms;

namespace {

const double vdd = 1.2;
const double ps = 1e-12;
const double ma = 1e-3;
const simulation::Supplies supplies = {"vvdd", "vvss"};

fs::path pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

// SYNTHETIC WAVEFORMS
// Piecewise-linear signals with corners in whole picoseconds, sampled every picosecond, so the
// trapezoid rule integrates them exactly.

struct Pwl {
    std::vector<std::pair<double, double>> points;  // (ps, value)

    double at(double time) const {
        if (time <= points.front().first) return points.front().second;
        for (std::size_t i = 0; i + 1 < points.size(); ++i)
            if (time <= points[i + 1].first) {
                const auto [t0, v0] = points[i];
                const auto [t1, v1] = points[i + 1];
                return t1 == t0 ? v1 : v0 + (v1 - v0) * (time - t0) / (t1 - t0);
            }
        return points.back().second;
    }
};

struct Pulse {
    double start;  // ps
    double width;  // ps, even
    double height;
    double area() const { return 0.5 * width * ps * height; }
};

// Triangles apart from each other over a constant floor
Pwl pulses(std::vector<Pulse> list, double floor = 0) {
    std::sort(list.begin(), list.end(), [](const Pulse& a, const Pulse& b) { return a.start < b.start; });
    Pwl signal{{{0, floor}}};
    for (const auto& pulse : list) {
        signal.points.push_back({pulse.start, floor});
        signal.points.push_back({pulse.start + pulse.width / 2, floor + pulse.height});
        signal.points.push_back({pulse.start + pulse.width, floor});
    }
    signal.points.push_back({4000, floor});
    return signal;
}

// The input rises over 1000 to 1100 ps and falls over 3000 to 3100 ps.
Pwl input() { return {{{0, 0}, {1000, 0}, {1100, vdd}, {3000, vdd}, {3100, 0}, {4000, 0}}}; }

// An inverted output that starts to move `delay` ps after the input and takes `ramp` ps
Pwl inverted(double delay, double ramp = 100) {
    return {{{0, vdd},
             {1000 + delay, vdd},
             {1000 + delay + ramp, 0},
             {3000 + delay, 0},
             {3000 + delay + ramp, vdd},
             {4000, vdd}}};
}

using Columns = std::vector<std::pair<std::string, Pwl>>;

// The supply columns as ngspice gives them: i(vvdd) = -drawn, i(vvss) = +returned
Columns bench(const Pwl& drawn, const Pwl& returned, Columns outputs = {{"v(y)", inverted(100)}}) {
    Pwl vdd_current = drawn;
    for (auto& point : vdd_current.points) point.second = -point.second;
    Columns columns = {{"v(in)", input()}};
    columns.insert(columns.end(), outputs.begin(), outputs.end());
    columns.push_back({"i(vvdd)", vdd_current});
    columns.push_back({"i(vvss)", returned});
    return columns;
}

Columns quiet_bench() { return bench(pulses({}), pulses({})); }

std::string wrdata_text(const Columns& columns) {
    std::string text;
    for (const auto& column : columns) text += " time              " + column.first;
    text += "\n";
    char number[32];
    for (int step = 0; step <= 4000; ++step) {
        for (const auto& column : columns) {
            std::snprintf(number, sizeof number, " %.10e", step * ps);
            text += number;
            std::snprintf(number, sizeof number, " %.10e", column.second.at(step));
            text += number;
        }
        text += " \n";
    }
    return text;
}

Waveforms load(const Columns& columns, const TempFolder& folder) {
    const fs::path file = folder.path / "bench.data";
    write_file(file, wrdata_text(columns));
    return Waveforms::read(file, supplies);
}

Figures measured(const Columns& columns, std::vector<std::string> outputs = {"y"},
                 std::optional<std::pair<std::string, std::string>> crowbar = std::nullopt) {
    const TempFolder folder("aglo_measure");
    return aglo::measure::measure(load(columns, folder), Request{vdd, "in", outputs, crowbar});
}

// Measuring must throw a MeasureError that names each of `words`
void check_unmeasurable(const Columns& columns, const std::vector<std::string>& words) {
    try {
        measured(columns);
        BOOST_ERROR("measured a waveform that should fail with " << words.front());
    } catch (const MeasureError& error) {
        const std::string message = error.what();
        BOOST_TEST_MESSAGE(message);
        for (const auto& word : words)
            BOOST_CHECK_MESSAGE(message.find(word) != std::string::npos, "no '" << word << "' in: " << message);
    }
}

// Reading `text` must throw a SimulationError that names the file and each of `words`
void check_refused(const std::string& text, const std::vector<std::string>& words, bool write = true) {
    const TempFolder folder("aglo_measure");
    const fs::path file = folder.path / "bad.data";
    if (write) write_file(file, text);
    try {
        Waveforms::read(file, supplies);
        BOOST_ERROR("read the file that should be refused with " << words.front());
    } catch (const SimulationError& error) {
        const std::string message = error.what();
        BOOST_TEST_MESSAGE(message);
        BOOST_CHECK_MESSAGE(message.find(file.string()) != std::string::npos, "no file in: " << message);
        for (const auto& word : words)
            BOOST_CHECK_MESSAGE(message.find(word) != std::string::npos, "no '" << word << "' in: " << message);
    }
}

bool near(double value, double expected, double tolerance = 1e-6) {
    return std::abs(value - expected) <= tolerance * std::abs(expected) + 1e-24;
}

}  // namespace

// REDUCTIONS
BOOST_AUTO_TEST_CASE(reductions_in_both_orders) {
    BOOST_TEST(aglo::measure::greatest({1, 3, 2}) == 3);
    BOOST_TEST(aglo::measure::greatest({3, 1, 2}) == 3);
    BOOST_TEST(aglo::measure::least({1, 3, 2}) == 1);
    BOOST_TEST(aglo::measure::least({3, 2, 1}) == 1);
    BOOST_TEST(aglo::measure::skew({10, 40, 25}) == 30);
    BOOST_TEST(aglo::measure::skew({40, 10, 25}) == 30);
    BOOST_CHECK_THROW(aglo::measure::greatest({}), MeasureError);
    BOOST_CHECK_THROW(aglo::measure::least({}), MeasureError);
}

// SUPPLY SIGNS
BOOST_AUTO_TEST_CASE(supply_currents_by_their_own_rules) {
    // ngspice gives -2 mA through Vvdd while it supplies 2 mA, and +3 mA through Vvss.
    Columns columns = {{"v(in)", input()}, {"v(y)", inverted(100)},
                       {"i(vvdd)", pulses({}, -2 * ma)}, {"i(vvss)", pulses({}, 3 * ma)}};
    const TempFolder folder("aglo_measure");
    const auto waveforms = load(columns, folder);
    for (const double value : waveforms.drawn()) BOOST_TEST(value == 2 * ma);
    for (const double value : waveforms.returned()) BOOST_TEST(value == 3 * ma);

    const auto figures = measured(columns);
    BOOST_REQUIRE(figures.edges.size() == 2u);
    for (const auto& edge : figures.edges) {
        BOOST_TEST(near(edge.peak_vdd, 2 * ma));
        BOOST_TEST(near(edge.peak_vss, 3 * ma));
        BOOST_TEST(edge.charge > 0);
    }
}

BOOST_AUTO_TEST_CASE(branch_names_as_ngspice_writes_them) {
    Columns columns = {{"v(in)", input()}, {"v(y)", inverted(100)},
                       {"vvdd#branch", pulses({}, -2 * ma)}, {"VVSS#branch", pulses({}, 3 * ma)}};
    const TempFolder folder("aglo_measure");
    const auto waveforms = load(columns, folder);
    BOOST_TEST(waveforms.drawn().front() == 2 * ma);
    BOOST_TEST(waveforms.returned().front() == 3 * ma);
    BOOST_TEST(waveforms.voltage("Y").back() == vdd);
}

// PEAK CURRENTS
BOOST_AUTO_TEST_CASE(peak_is_the_greatest_in_both_orders) {
    const Pulse small_first = {1010, 40, 1 * ma};
    const Pulse large_second = {1300, 40, 2 * ma};
    const Pulse large_first = {1010, 40, 2 * ma};
    const Pulse small_second = {1300, 40, 1 * ma};
    for (const auto& [drawn, returned] :
         {std::pair{pulses({small_first, large_second}), pulses({{3010, 40, 1.5 * ma}, {3300, 40, 2.5 * ma}})},
          std::pair{pulses({large_first, small_second}), pulses({{3010, 40, 2.5 * ma}, {3300, 40, 1.5 * ma}})}}) {
        const auto figures = measured(bench(drawn, returned));
        BOOST_REQUIRE(figures.edges.size() == 2u);
        BOOST_TEST(near(figures.edges[0].peak_vdd, 2 * ma));
        BOOST_TEST(near(figures.edges[0].peak_vss, 0));
        BOOST_TEST(near(figures.edges[1].peak_vss, 2.5 * ma));
        BOOST_TEST(near(figures.edges[1].peak_vdd, 0));
    }
}

BOOST_AUTO_TEST_CASE(peak_over_a_window_in_both_orders) {
    const std::vector<double> time = {0, 1, 2, 3, 4};
    BOOST_TEST(aglo::measure::peak(time, {0, 5, 1, 3, 0}, {0, 4}) == 5);
    BOOST_TEST(aglo::measure::peak(time, {0, 3, 1, 5, 0}, {0, 4}) == 5);
    // The bound itself, interpolated
    BOOST_TEST(aglo::measure::peak(time, {0, 3, 1, 5, 0}, {0, 2.5}) == 3);
    BOOST_TEST(aglo::measure::peak(time, {0, 1, 1, 5, 0}, {0, 2.5}) == 3);
}

// DELAY, TRANSITION AND SKEW
BOOST_AUTO_TEST_CASE(delay_and_transition_of_one_output) {
    const auto figures = measured(quiet_bench());
    BOOST_REQUIRE(figures.edges.size() == 2u);
    BOOST_TEST((figures.edges[0].direction == Direction::rise));
    BOOST_TEST((figures.edges[1].direction == Direction::fall));
    for (const auto& edge : figures.edges) {
        // The output starts 100 ps after the input and both ramps take 100 ps.
        BOOST_TEST(near(edge.delay, 100 * ps));
        BOOST_TEST(near(edge.transition, 60 * ps));
        BOOST_TEST(edge.skew == 0);
    }
}

BOOST_AUTO_TEST_CASE(skew_and_delay_in_both_orders) {
    const Columns early_late = {{"v(a)", inverted(100)}, {"v(b)", inverted(130)}};
    const Columns late_early = {{"v(a)", inverted(130)}, {"v(b)", inverted(100)}};
    for (const auto& outputs : {early_late, late_early})
        for (const auto& names : {std::vector<std::string>{"a", "b"}, std::vector<std::string>{"b", "a"}}) {
            const auto figures = measured(bench(pulses({}), pulses({}), outputs), names);
            for (const auto& edge : figures.edges) {
                BOOST_TEST(near(edge.skew, 30 * ps));
                BOOST_TEST(near(edge.delay, 130 * ps));
            }
        }
}

BOOST_AUTO_TEST_CASE(transition_is_the_slowest_in_both_orders) {
    // Equal 50 % arrivals, ramps of 100 and 200 ps
    const Columns fast_slow = {{"v(a)", inverted(100, 100)}, {"v(b)", inverted(50, 200)}};
    const Columns slow_fast = {{"v(a)", inverted(50, 200)}, {"v(b)", inverted(100, 100)}};
    for (const auto& outputs : {fast_slow, slow_fast}) {
        const auto figures = measured(bench(pulses({}), pulses({}), outputs), {"a", "b"});
        for (const auto& edge : figures.edges) {
            BOOST_TEST(near(edge.transition, 120 * ps));
            BOOST_TEST(std::abs(edge.skew) < 1e-3 * ps);
        }
    }
}

// THRESHOLDS AND WINDOW LIMITS
BOOST_AUTO_TEST_CASE(window_opens_when_the_input_leaves_its_rail_by_one_percent) {
    const Pulse early_rise = {600, 200, 1 * ma};
    const Pulse early_fall = {2600, 200, 2 * ma};
    for (const double fraction : {0.0099, 0.0101}) {
        BOOST_TEST_CONTEXT("input off its rail by " << fraction * 100 << " % of VDD") {
            const bool leaves = fraction > 0.01;
            Columns columns = bench(pulses({early_rise, early_fall}), pulses({}));
            columns[0].second = {{{0, 0},
                                  {500, 0},
                                  {501, fraction * vdd},
                                  {1000, fraction * vdd},
                                  {1100, vdd},
                                  {2500, vdd},
                                  {2501, (1 - fraction) * vdd},
                                  {3000, (1 - fraction) * vdd},
                                  {3100, 0},
                                  {4000, 0}}};
            const auto figures = measured(columns);
            BOOST_REQUIRE(figures.edges.size() == 2u);
            const auto& rise = figures.edges[0];
            const auto& fall = figures.edges[1];
            BOOST_TEST((rise.window.start < 600 * ps) == leaves);
            BOOST_TEST((fall.window.start < 2600 * ps) == leaves);
            BOOST_TEST(near(rise.charge, leaves ? early_rise.area() : early_fall.area()));
            BOOST_TEST(near(fall.charge, leaves ? early_fall.area() : 0));
        }
    }
}

BOOST_AUTO_TEST_CASE(window_closes_where_the_next_edge_starts) {
    // The falling input leaves VDD by 1 % at 3001 ps.
    const Pulse before = {2980, 20, 1 * ma};
    const Pulse after = {3002, 20, 2 * ma};
    const auto figures = measured(bench(pulses({before, after}), pulses({})));
    BOOST_REQUIRE(figures.edges.size() == 2u);
    BOOST_TEST(near(figures.edges[0].window.end, 3001 * ps));
    BOOST_TEST(near(figures.edges[1].window.start, 3001 * ps));
    BOOST_TEST(near(figures.edges[0].charge, before.area()));
    BOOST_TEST(near(figures.edges[1].charge, after.area()));
    BOOST_TEST(near(figures.edges[0].peak_vdd, 1 * ma));
    BOOST_TEST(near(figures.edges[1].peak_vdd, 2 * ma));
}

BOOST_AUTO_TEST_CASE(current_before_the_input_midpoint_counts_in_full) {
    // The input crosses 50 % at 1050 ps, after the whole pulse.
    const Pulse early = {1004, 40, 3 * ma};
    const auto figures = measured(bench(pulses({early}), pulses({})));
    BOOST_REQUIRE(figures.edges.size() == 2u);
    BOOST_TEST(near(figures.edges[0].charge, early.area()));
    BOOST_TEST(near(figures.edges[0].peak_vdd, 3 * ma));
    BOOST_TEST(near(figures.energy, vdd * early.area() / 2));
}

BOOST_AUTO_TEST_CASE(output_must_cross_half_vdd) {
    const std::vector<double> time = {0, 1, 2};
    for (const auto& [fraction, count] : {std::pair{0.499, 0u}, std::pair{0.501, 1u}}) {
        const std::vector<double> rising = {0, fraction * vdd, 0};
        const std::vector<double> falling = {vdd, (1 - fraction) * vdd, vdd};
        BOOST_TEST(aglo::measure::crossings(time, rising, 0.5 * vdd, Direction::rise, {0, 2}).size() == count);
        BOOST_TEST(aglo::measure::crossings(time, falling, 0.5 * vdd, Direction::fall, {0, 2}).size() == count);
    }

    // Y falls to 50.1 % and does not arrive; to 49.9 % it arrives but has no 20 % point.
    auto stopping_at = [](double fraction) {
        Pwl output = {{{0, vdd}, {1100, vdd}, {1200, fraction * vdd}, {4000, fraction * vdd}}};
        return bench(pulses({}), pulses({}), {{"v(y)", output}});
    };
    check_unmeasurable(stopping_at(0.501), {"bench.data", "y ", "does not cross 50 %", "rising input edge"});
    check_unmeasurable(stopping_at(0.499), {"bench.data", "y ", "does not reach 20 %"});
}

BOOST_AUTO_TEST_CASE(transition_needs_twenty_and_eighty_percent) {
    auto falling_to = [](double fraction) {
        Pwl output = {{{0, vdd}, {1100, vdd}, {1200, fraction * vdd}, {4000, fraction * vdd}}};
        return bench(pulses({}), pulses({}), {{"v(y)", output}});
    };
    check_unmeasurable(falling_to(0.201), {"does not reach 20 %"});
    try {
        measured(falling_to(0.199));
        BOOST_ERROR("an output that settles low measured a falling edge of the input");
    } catch (const MeasureError& error) {
        // The one output edge is taken; the falling input edge finds no second one.
        BOOST_TEST(std::string(error.what()).find("falling input edge") != std::string::npos);
    }
}

BOOST_AUTO_TEST_CASE(input_must_start_at_its_rail) {
    Columns columns = quiet_bench();
    columns[0].second = {{{0, 0.02 * vdd}, {1000, 0.02 * vdd}, {1100, vdd}, {4000, vdd}}};
    check_unmeasurable(columns, {"in ", "not within 1 % of VDD of its rail"});

    Columns flat = quiet_bench();
    flat[0].second = {{{0, 0}, {4000, 0}}};
    check_unmeasurable(flat, {"in ", "never crosses 50 %"});
}

// ENERGY AND CROWBAR CHARGE
BOOST_AUTO_TEST_CASE(energy_is_half_the_cycle_less_leakage) {
    const double leakage = 1e-6;
    const Pulse charging = {1110, 100, 2 * ma};
    const auto figures = measured(bench(pulses({charging}, leakage), pulses({}, leakage)));
    BOOST_TEST(near(figures.energy, vdd * charging.area() / 2, 1e-6));
    // Leakage is drawn in both windows but subtracted from the energy
    BOOST_TEST(near(figures.edges[1].charge, leakage * (4000 - 3001) * ps, 1e-6));

    Columns one_edge = quiet_bench();
    one_edge[0].second = {{{0, 0}, {1000, 0}, {1100, vdd}, {4000, vdd}}};
    one_edge[1].second = {{{0, vdd}, {1100, vdd}, {1200, 0}, {4000, 0}}};
    check_unmeasurable(one_edge, {"energy needs a whole cycle"});
}

// The falling input draws coupling current from 3000 ps, where the rising edge's window closes
// one picosecond later; that current is charge of the next edge, not leakage.
BOOST_AUTO_TEST_CASE(energy_reads_leakage_before_the_next_edge) {
    const double leakage = 1e-6;
    const Pulse charging = {1110, 100, 2 * ma};
    const Pulse coupling = {3000, 10, 0.5 * ma};
    const auto figures = measured(bench(pulses({charging, coupling}, leakage), pulses({}, leakage)));
    BOOST_TEST(near(figures.energy, vdd * (charging.area() + coupling.area()) / 2, 1e-6));
}

BOOST_AUTO_TEST_CASE(crowbar_counts_only_the_overlap_in_both_orders) {
    // Overlapping triangles: the lesser of the two is a 20 ps triangle of 0.5 mA at 1040 ps.
    const Pwl first = pulses({{1010, 40, 1 * ma}});
    const Pwl second = pulses({{1030, 40, 1 * ma}});
    const Pwl reverse = pulses({{1100, 40, -1 * ma}});
    for (const auto& [up, down] : {std::pair{first, second}, std::pair{second, first}}) {
        Columns columns = quiet_bench();
        columns.push_back({"i(vup)", up});
        columns.push_back({"i(vdown)", down});
        columns.push_back({"i(vreverse)", reverse});
        const auto figures = measured(columns, {"y"}, std::pair{"vup", "vdown"});
        BOOST_REQUIRE(figures.edges[0].crowbar);
        BOOST_TEST(near(*figures.edges[0].crowbar, 0.5 * 20 * ps * 0.5 * ma));
        BOOST_TEST(near(*figures.edges[1].crowbar, 0));

        const auto reversed = measured(columns, {"y"}, std::pair{"vup", "vreverse"});
        BOOST_TEST(near(*reversed.edges[0].crowbar, 0));
    }
}

// WAVEFORM FILES
BOOST_AUTO_TEST_CASE(bad_waveform_files_are_refused) {
    const std::string header = " time v(in) time i(vvdd) time i(vvss)\n";
    const std::string row = " 0 0 0 -1e-3 0 1e-3\n";
    check_refused("", {"no waveform file"}, false);
    check_refused("", {"empty waveform file"});
    check_refused("\n  \n", {"empty waveform file"});
    check_refused(row + row, {":1:", "no header"});
    check_refused(header, {"fewer than two rows"});
    check_refused(header + row + " 1e-12 0 1e-12 -1e-3 1e-12\n", {":3:", "5 columns, not 6"});
    check_refused(header + row + " 1e-12 0 1e-12 -1e-3 1e-12 abc\n", {":3:", "column 6 is not a number: abc"});
    check_refused(header + row + " 1e-12 0 2e-12 -1e-3 1e-12 1e-3\n", {":3:", "scale of i(vvdd)"});
    check_refused(header + " 1e-12 0 1e-12 -1e-3 1e-12 1e-3\n" + row, {":3:", "time runs backwards"});
    check_refused(" time v(in) i(vvdd)\n" + row, {":1:", "odd number of names"});
    check_refused(" time v(in) x i(vvdd)\n 0 0 0 0\n 1 0 1 0\n", {":1:", "column 3 is x"});
    check_refused(" time v(in) time i(vvdd)\n 0 0 0 0\n 1 0 1 0\n", {"no vector i(vvss)", "v(in) i(vvdd)"});
}

// NGSPICE RUNS
BOOST_AUTO_TEST_CASE(runs_in_a_prepared_folder) {
    const TempFolder folder("aglo_measure");
    simulation::prepare_folder(folder.path, pdk_root());
    const std::string init = read_text(folder.path / ".spiceinit");
    BOOST_TEST(init.rfind("set num_threads=1\n", 0) == 0u);
    BOOST_TEST(init.find("psp103.osdi") != std::string::npos);

    const fs::path deck = folder.path / "divider.sp";
    write_file(deck,
               "divider\n"
               "Vvdd vdd 0 1.2\nVvss vss 0 0\nR1 vdd out 1k\nR2 out vss 2k\n"
               ".control\nset wr_vecnames\ntran 1p 10p\nwrdata divider.data v(out) i(vvdd) i(vvss)\n.endc\n.end\n");
    simulation::run({folder.path, deck, {"divider.data"}});
    const auto waveforms = Waveforms::read(folder.path / "divider.data", supplies);
    BOOST_TEST(near(waveforms.voltage("out").front(), 0.8, 1e-9));
    BOOST_TEST(near(waveforms.drawn().front(), 0.4 * ma, 1e-9));
    BOOST_TEST(near(waveforms.returned().front(), 0.4 * ma, 1e-9));
}

BOOST_AUTO_TEST_CASE(failed_runs_are_refused) {
    const TempFolder folder("aglo_measure");
    auto check_run = [&](const std::string& name, const std::string& control, const std::string& words) {
        const fs::path deck = folder.path / (name + ".sp");
        write_file(deck, name + "\nV1 a 0 1\nR1 a 0 1k\n.control\n" + control + "\n.endc\n.end\n");
        try {
            simulation::run({folder.path, deck, {name + ".data"}});
            BOOST_ERROR(name << " ran");
        } catch (const SimulationError& error) {
            const std::string message = error.what();
            BOOST_TEST_MESSAGE(message);
            BOOST_CHECK_MESSAGE(message.find(deck.string()) != std::string::npos, "no deck in: " << message);
            BOOST_CHECK_MESSAGE(message.find(words) != std::string::npos, "no '" << words << "' in: " << message);
        }
    };
    check_run("unprepared", "tran 1p 10p", "no .spiceinit");
    simulation::prepare_folder(folder.path, pdk_root());
    check_run("exits", "quit 3", "exited with 3");
    check_run("errs", "tran 1p 10p\nwrdata errs.data v(nowhere)", "no such vector");
    check_run("silent", "tran 1p 10p", "left no");

    // A stale output from an earlier run does not count.
    write_file(folder.path / "stale.data", "old");
    check_run("stale", "tran 1p 10p", "left no");
}

// DEAD TIME
namespace {

std::vector<double> sampled(const Pwl& signal) {
    std::vector<double> values;
    for (int step = 0; step <= 4000; ++step) values.push_back(signal.at(step));
    return values;
}

const std::vector<double> whole_time = [] {
    std::vector<double> time;
    for (int step = 0; step <= 4000; ++step) time.push_back(step * ps);
    return time;
}();

const aglo::measure::Window whole = {0, 4000 * ps};

// Gate shapes drawn for gates moving up; moving down, each is mirrored about VDD/2. Either way a
// gate turning off crosses its level at 80 % of its swing and a gate turning on at 20 %.
Pwl moving(Direction gates, Pwl up) {
    if (gates == Direction::fall)
        for (auto& point : up.points) point.second = vdd - point.second;
    return up;
}

// A 100 ps ramp from 0 to VDD starting at `start` ps
Pwl ramp(double start) { return {{{0, 0}, {start, 0}, {start + 100, vdd}, {4000, vdd}}}; }

// The gates turning off and turning on, given as shapes moving up, placed as GATE_P or GATE_N
// by the direction
double dead_ps(Direction gates, const std::vector<Pwl>& turning_off, const std::vector<Pwl>& turning_on,
               aglo::measure::Window window = whole) {
    std::vector<std::vector<double>> off, on;
    for (const auto& shape : turning_off) off.push_back(sampled(moving(gates, shape)));
    for (const auto& shape : turning_on) on.push_back(sampled(moving(gates, shape)));
    std::vector<const std::vector<double>*> off_list, on_list;
    for (const auto& values : off) off_list.push_back(&values);
    for (const auto& values : on) on_list.push_back(&values);
    const bool up = gates == Direction::rise;
    return aglo::measure::dead_time(whole_time, up ? off_list : on_list, up ? on_list : off_list, vdd, gates,
                                    window) /
           ps;
}

template <typename Error = MeasureError, typename Step>
void check_dead_time_refused(Step step, const std::vector<std::string>& words) {
    try {
        step();
        BOOST_ERROR("took a dead time that should fail with " << words.front());
    } catch (const Error& error) {
        const std::string message = error.what();
        BOOST_TEST_MESSAGE(message);
        for (const auto& word : words)
            BOOST_CHECK_MESSAGE(message.find(word) != std::string::npos, "no '" << word << "' in: " << message);
    }
}

bool near_ps(double value, double expected) { return std::abs(value - expected) < 1e-3; }

const Direction both_ways[] = {Direction::rise, Direction::fall};

std::string way(Direction gates) { return gates == Direction::rise ? "gates up" : "gates down"; }

}  // namespace

BOOST_AUTO_TEST_CASE(dead_time_of_one_leg_both_ways) {
    for (const auto gates : both_ways) {
        BOOST_TEST_CONTEXT(way(gates)) {
            // Off at 1080 ps, on at 1117 ps
            BOOST_TEST(near_ps(dead_ps(gates, {ramp(1000)}, {ramp(1097)}), 37));
            // On at 1020 ps, 60 ps before the other is off
            BOOST_TEST(near_ps(dead_ps(gates, {ramp(1000)}, {ramp(1000)}), -60));
        }
    }

    // The same waveforms with the roles of GATE_P and GATE_N exchanged give other figures.
    const auto p = sampled(ramp(1000));
    const auto n = sampled(ramp(1097));
    BOOST_TEST(near_ps(aglo::measure::dead_time(whole_time, {&p}, {&n}, vdd, Direction::rise, whole) / ps, 37));
    BOOST_TEST(near_ps(aglo::measure::dead_time(whole_time, {&n}, {&p}, vdd, Direction::rise, whole) / ps, -157));
}

BOOST_AUTO_TEST_CASE(dead_time_takes_the_last_off_leg_in_both_orders) {
    for (const auto gates : both_ways) {
        BOOST_TEST_CONTEXT(way(gates)) {
            // Off at 1080 and 1110 ps, on at 1220 ps
            BOOST_TEST(near_ps(dead_ps(gates, {ramp(1000), ramp(1030)}, {ramp(1200)}), 110));
            BOOST_TEST(near_ps(dead_ps(gates, {ramp(1030), ramp(1000)}, {ramp(1200)}), 110));
        }
    }
}

BOOST_AUTO_TEST_CASE(dead_time_takes_the_first_on_leg_in_both_orders) {
    for (const auto gates : both_ways) {
        BOOST_TEST_CONTEXT(way(gates)) {
            // Off at 1080 ps, on at 1220 and 1270 ps
            BOOST_TEST(near_ps(dead_ps(gates, {ramp(1000)}, {ramp(1200), ramp(1250)}), 140));
            BOOST_TEST(near_ps(dead_ps(gates, {ramp(1000)}, {ramp(1250), ramp(1200)}), 140));
            // Two legs of each kind, unequal both ways
            BOOST_TEST(near_ps(dead_ps(gates, {ramp(1030), ramp(1000)}, {ramp(1200), ramp(1250)}), 110));
            BOOST_TEST(near_ps(dead_ps(gates, {ramp(1000), ramp(1030)}, {ramp(1250), ramp(1200)}), 110));
        }
    }
}

BOOST_AUTO_TEST_CASE(dead_time_of_a_glitching_gate) {
    // Off at 1080 ps, back to 50 % by 1200 ps and off again at 1260 ps; on at 1420 ps
    const Pwl glitch_off = {{{0, 0}, {1000, 0}, {1100, vdd}, {1150, vdd}, {1200, 0.5 * vdd}, {1300, vdd}, {4000, vdd}}};
    // On for a moment at 1150 ps, where it peaks at 30 %, before its ramp from 1400 ps
    const Pwl glitch_on = {{{0, 0}, {1100, 0}, {1150, 0.3 * vdd}, {1200, 0}, {1400, 0}, {1500, vdd}, {4000, vdd}}};
    for (const auto gates : both_ways) {
        BOOST_TEST_CONTEXT(way(gates)) {
            BOOST_TEST(near_ps(dead_ps(gates, {glitch_off}, {ramp(1400)}), 160));
            // 20 % of VDD lies two thirds up the glitch's leading side.
            const double glitch_on_at = 1100 + 50.0 * 2 / 3;
            BOOST_TEST(near_ps(dead_ps(gates, {ramp(1000)}, {glitch_on}), glitch_on_at - 1080));
            BOOST_TEST(near_ps(dead_ps(gates, {glitch_off}, {glitch_on}), glitch_on_at - 1260));
        }
    }
}

BOOST_AUTO_TEST_CASE(dead_time_crossings_at_the_window_bounds) {
    for (const auto gates : both_ways) {
        BOOST_TEST_CONTEXT(way(gates)) {
            // Off at 1080 ps, on at 1200 ps
            const Pwl off = ramp(1000);
            const Pwl on = ramp(1180);
            BOOST_TEST(near_ps(dead_ps(gates, {off}, {on}, {1079.5 * ps, 1200.5 * ps}), 120));
            check_dead_time_refused([&] { dead_ps(gates, {off}, {on}, {1079.5 * ps, 1199.5 * ps}); },
                                    {gates == Direction::rise ? "GATE_N 1" : "GATE_P 1",
                                     gates == Direction::rise ? "does not rise to 20 %" : "does not fall below 80 %",
                                     "in the window 1.0795 ns to 1.1995 ns"});
            check_dead_time_refused([&] { dead_ps(gates, {off}, {on}, {1080.5 * ps, 1200.5 * ps}); },
                                    {gates == Direction::rise ? "GATE_P 1" : "GATE_N 1",
                                     gates == Direction::rise ? "does not rise to 80 %" : "does not fall below 20 %"});
        }
    }
}

// At the level counts as above it, as for every crossing in the module, so a gate that stops on
// 80 % or 20 % of VDD has reached the level when it rises and has not when it falls.
BOOST_AUTO_TEST_CASE(dead_time_exactly_at_the_level) {
    const std::vector<double> time = {0, 1 * ps, 2 * ps, 3 * ps, 4 * ps};
    const double high = 0.8 * vdd;
    const double low = 0.2 * vdd;
    auto dead = [&](const std::vector<double>& p, const std::vector<double>& n, Direction gates) {
        return aglo::measure::dead_time(time, {&p}, {&n}, vdd, gates, {0, 4 * ps}) / ps;
    };

    // A sample on the level in mid-ramp is the crossing.
    BOOST_TEST(near_ps(dead({0, 0.4 * vdd, high, vdd, vdd}, {0, 0, 0, low, vdd}, Direction::rise), 1));
    BOOST_TEST(near_ps(dead({vdd, vdd, vdd, high, 0}, {vdd, 0.6 * vdd, low, 0, 0}, Direction::fall), 1));

    // Stopping on the level, and just short of it or past it
    const std::vector<double> n_up = {0, 0, 0, low, vdd};
    BOOST_TEST(near_ps(dead({0, 0.4 * vdd, high, high, high}, n_up, Direction::rise), 1));
    check_dead_time_refused([&] { dead({0, 0.4 * vdd, 0.799 * vdd, 0.799 * vdd, 0.799 * vdd}, n_up, Direction::rise); },
                            {"GATE_P 1", "does not rise to 80 %"});
    const std::vector<double> p_down = {vdd, vdd, vdd, high, 0};
    check_dead_time_refused([&] { dead(p_down, {vdd, 0.6 * vdd, low, low, low}, Direction::fall); },
                            {"GATE_N 1", "does not fall below 20 %"});
    BOOST_TEST(near_ps(dead(p_down, {vdd, 0.6 * vdd, low, 0.199 * vdd, 0.199 * vdd}, Direction::fall), 1));
}

BOOST_AUTO_TEST_CASE(dead_time_refusals) {
    const auto p = sampled(ramp(1000));
    const auto n = sampled(ramp(1100));
    const auto flat = sampled({{{0, 0}, {4000, 0}}});
    const std::vector<double> short_one(p.begin(), p.end() - 1);
    const std::vector<double> long_one = [&] {
        auto values = n;
        values.push_back(vdd);
        return values;
    }();
    auto dead = [&](std::vector<const std::vector<double>*> gate_p, std::vector<const std::vector<double>*> gate_n,
                    aglo::measure::Window window = whole) {
        return [=] { aglo::measure::dead_time(whole_time, gate_p, gate_n, vdd, Direction::rise, window); };
    };

    check_dead_time_refused(dead({}, {&n}), {"no GATE_P listed"});
    check_dead_time_refused(dead({&p}, {}), {"no GATE_N listed"});
    check_dead_time_refused(dead({&p, nullptr}, {&n}), {"GATE_P 2 has no waveform"});
    check_dead_time_refused(dead({&p, &short_one}, {&n}), {"GATE_P 2 has 4000 samples and the time 4001"});
    check_dead_time_refused(dead({&p}, {&n, &long_one}), {"GATE_N 2 has 4002 samples and the time 4001"});
    check_dead_time_refused(dead({&p}, {&n}, {-1 * ps, 4000 * ps}), {"window", "lies outside the waveform"});
    check_dead_time_refused(dead({&p}, {&n}, {0, 4001 * ps}), {"window", "lies outside the waveform"});
    check_dead_time_refused(dead({&p}, {&n}, {2000 * ps, 1000 * ps}), {"window", "lies outside the waveform"});
    check_dead_time_refused(dead({&p, &flat}, {&n}), {"GATE_P 2 does not rise to 80 %"});
    check_dead_time_refused(dead({&p}, {&n, &flat}), {"GATE_N 2 does not rise to 20 %"});
    check_dead_time_refused([&] { aglo::measure::dead_time({0}, {&flat}, {&flat}, vdd, Direction::rise, {0, 0}); },
                            {"two samples"});
    check_dead_time_refused([&] { aglo::measure::dead_time(whole_time, {&p}, {&n}, 0, Direction::rise, whole); },
                            {"VDD must be positive"});
}

// DEAD TIME OF A WAVEFORM FILE
namespace {

// The input rises at 1000 ps and the gates fall, GATE_N first; it falls at 3000 ps and the gates
// rise, GATE_P first. Each gate ramp takes 100 ps.
Pwl gate_falling_rising(double fall, double rise) {
    return {{{0, vdd}, {fall, vdd}, {fall + 100, 0}, {rise, 0}, {rise + 100, vdd}, {4000, vdd}}};
}

Figures measured_dead_time(const Columns& gates, std::vector<std::string> gate_p, std::vector<std::string> gate_n) {
    Columns columns = quiet_bench();
    columns.insert(columns.end(), gates.begin(), gates.end());
    const TempFolder folder("aglo_measure");
    Request request;
    request.vdd = vdd;
    request.input = "in";
    request.outputs = {"y"};
    request.dead_time = std::pair{gate_p, gate_n};
    return aglo::measure::measure(load(columns, folder), request);
}

void check_dead_time_unmeasurable(const Columns& gates, std::vector<std::string> gate_p,
                                  std::vector<std::string> gate_n, const std::vector<std::string>& words) {
    check_dead_time_refused([&] { measured_dead_time(gates, gate_p, gate_n); }, words);
}

}  // namespace

BOOST_AUTO_TEST_CASE(dead_time_of_each_input_edge) {
    // Gates down: GATE_N below 20 % at 1180 and 1190 ps, GATE_P below 80 % at 1230 and 1260 ps.
    // Gates up: GATE_P above 80 % at 3180 and 3200 ps, GATE_N above 20 % at 3190 and 3220 ps.
    const Columns gates = {{"v(p1)", gate_falling_rising(1210, 3100)},
                           {"v(p2)", gate_falling_rising(1240, 3120)},
                           {"v(n1)", gate_falling_rising(1100, 3170)},
                           {"v(n2)", gate_falling_rising(1110, 3200)}};
    using Names = std::vector<std::string>;
    for (const auto& gate_p : {Names{"p1", "p2"}, Names{"p2", "p1"}})
        for (const auto& gate_n : {Names{"n1", "n2"}, Names{"n2", "n1"}}) {
            const auto figures = measured_dead_time(gates, gate_p, gate_n);
            BOOST_REQUIRE(figures.edges.size() == 2u);
            BOOST_REQUIRE(figures.edges[0].dead_time);
            BOOST_REQUIRE(figures.edges[1].dead_time);
            BOOST_TEST(near_ps(*figures.edges[0].dead_time / ps, 40));
            BOOST_TEST(near_ps(*figures.edges[1].dead_time / ps, -10));
        }
    BOOST_TEST(!measured(quiet_bench()).edges[0].dead_time);
}

BOOST_AUTO_TEST_CASE(dead_time_gates_must_move_one_way) {
    const Pwl down_up = gate_falling_rising(1100, 3100);
    const Pwl up_down = {{{0, 0}, {1100, 0}, {1200, vdd}, {3100, vdd}, {3200, 0}, {4000, 0}}};
    const Columns gates = {{"v(p1)", down_up}, {"v(p2)", up_down}, {"v(n1)", down_up}, {"v(n2)", up_down}};
    check_dead_time_unmeasurable(gates, {"p1", "p2"}, {"n1"},
                                 {"bench.data", "GATE_P p1 falls and GATE_P p2 rises", "rising input edge"});
    check_dead_time_unmeasurable(gates, {"p1"}, {"n1", "n2"}, {"GATE_P p1 falls and GATE_N n2 rises"});
    check_dead_time_unmeasurable(gates, {"p2"}, {"n1"}, {"GATE_P p2 rises and GATE_N n1 falls"});
}

BOOST_AUTO_TEST_CASE(dead_time_of_a_file_refusals) {
    const Pwl moving_gate = gate_falling_rising(1100, 3100);
    const Pwl still = {{{0, vdd}, {4000, vdd}}};
    // Falls to 50 % of VDD alone, so it arrives but never turns the pull-down off
    const Pwl half_way = {{{0, vdd}, {1100, vdd}, {1200, 0.45 * vdd}, {3100, 0.45 * vdd}, {3200, vdd}, {4000, vdd}}};
    const Columns gates = {{"v(p)", moving_gate}, {"v(n)", moving_gate}, {"v(still)", still}, {"v(half)", half_way}};
    check_dead_time_unmeasurable(gates, {"p"}, {"still"}, {"bench.data", "GATE_N still", "does not cross 50 %"});
    check_dead_time_unmeasurable(gates, {"p"}, {"half"}, {"GATE_N half", "does not reach 20 %"});
    check_dead_time_refused<SimulationError>([&] { measured_dead_time(gates, {"p"}, {"nowhere"}); },
                                             {"no vector v(nowhere)"});
    check_dead_time_unmeasurable(gates, {}, {"n"}, {"no GATE_P listed"});
    check_dead_time_unmeasurable(gates, {"p"}, {}, {"no GATE_N listed"});
}
