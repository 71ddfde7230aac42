#define BOOST_TEST_MODULE study
#include <boost/test/unit_test.hpp>

#include "files.hpp"

#include "simulation/simulation.hpp"
#include "study/study.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace fs = std::filesystem;
using aglo::test::read_text;
using aglo::test::TempFolder;
using aglo::test::write_file;
namespace study = aglo::study;
using aglo::measure::Direction;
using aglo::study::StudyError;

namespace {

const fs::path source = AGLO_SOURCE_DIR;
const double vdd = 1.2;
const double ps = 1e-12;

fs::path pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

template <typename Error = StudyError>
void check_refused(const std::function<void()>& step, const std::vector<std::string>& words) {
    try {
        step();
        BOOST_ERROR("not refused");
    } catch (const Error& error) {
        const std::string message = error.what();
        BOOST_TEST_MESSAGE(message);
        for (const auto& word : words)
            BOOST_CHECK_MESSAGE(message.find(word) != std::string::npos, "no '" << word << "' in: " << message);
    }
}

// NETLISTS
// A block in the form Magic writes: bus bits in brackets, continuation lines, a slice subcircuit
// with internal nodes after its pins, and devices as X lines with parameters.
std::string block_text(const std::string& name = "driver_logic_segmented", const std::string& extra_port = "") {
    std::string text = "* test block\n"
                       ".subckt slice_x GATE_P GATE_N DATA_IN GLOBAL_EN ODT_EN BIT_CAL_P BIT_CAL_N VDD\n"
                       "+ VSS a_1#\n"
                       "X0 GATE_P DATA_IN VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                       ".ends\n\n"
                       ".subckt " + name + " OUT EN ODT_EN FET_IN CAL_PCODE[0] CAL_PCODE[1] CAL_PCODE[2]\n"
                       "+ CAL_PCODE[3] CAL_NCODE[0] CAL_NCODE[1] CAL_NCODE[2] CAL_NCODE[3] IN PMOS_OUT[0]\n"
                       "+ PMOS_OUT[1] PMOS_OUT[2] PMOS_OUT[3] NMOS_OUT[0] NMOS_OUT[1] NMOS_OUT[2] NMOS_OUT[3]\n"
                       "+ VDD VSS" + extra_port + "\n";
    // Instances out of order, as Magic lists them
    for (const int leg : {2, 3, 0, 1}) {
        const std::string k = std::to_string(leg);
        text += "XLEG_" + k + " PMOS_OUT[" + k + "] NMOS_OUT[" + k + "] OUT EN ODT_EN CAL_PCODE[" + k + "] CAL_NCODE[" + k +
                "] VDD\n+ VSS LEG_" + k + "/a_1# slice_x\n";
    }
    text += "XM_RX IN FET_IN VSS VDD sg13g2_inv_1\nC1 OUT VSS 2f\n.ends\n";
    return text;
}

study::Block written_block(const TempFolder& folder, const std::string& text,
                           const std::string& name = "driver_logic_segmented") {
    const fs::path file = folder.path / (name + ".spice");
    write_file(file, text);
    return study::read_block(file, name);
}

}  // namespace

// BLOCK NETLISTS

BOOST_AUTO_TEST_CASE(bench_nodes_drop_bus_brackets) {
    BOOST_CHECK_EQUAL(study::bench_node("PMOS_OUT[0]"), "pmos_out0");
    BOOST_CHECK_EQUAL(study::bench_node("CAL_NCODE<3>"), "cal_ncode3");
    BOOST_CHECK_EQUAL(study::bench_node("ODT_EN"), "odt_en");
}

BOOST_AUTO_TEST_CASE(block_ports_in_the_netlist_order) {
    const TempFolder folder("aglo_study");
    const auto block = written_block(folder, block_text());
    BOOST_REQUIRE_EQUAL(block.ports.size(), 23u);
    BOOST_CHECK_EQUAL(block.ports.front(), "OUT");
    BOOST_CHECK_EQUAL(block.ports[13], "PMOS_OUT[0]");
    BOOST_CHECK_EQUAL(block.ports.back(), "VSS");
    BOOST_CHECK(block.kit_cells);  // sg13g2_inv_1 is not defined in the file
}

BOOST_AUTO_TEST_CASE(missing_and_garbled_netlists_are_refused) {
    const TempFolder folder("aglo_study");
    check_refused([&] { study::read_block(folder.path / "none.spice", "driver_logic_segmented"); },
                  {"none.spice", "no extracted netlist"});
    const std::string good = block_text();

    // Cut before the top subcircuit's .ends
    check_refused([&] { written_block(folder, good.substr(0, good.rfind(".ends"))); }, {"no .ends", "garbled"});
    check_refused([&] { written_block(folder, block_text("other_block")); }, {"holds no subcircuit driver_logic_segmented"});
    check_refused([&] { written_block(folder, ".subckt driver_logic_segmented OUT\n.ends\n"); }, {"holds no elements"});

    // Ports: one the bench does not have, one missing, one twice
    std::string renamed = good;
    renamed.replace(renamed.find("FET_IN"), 6, "FET_XX");
    check_refused([&] { written_block(folder, renamed); }, {"port FET_XX", "not a node of the bench"});
    std::string twice = good;
    twice.replace(twice.find("FET_IN"), 6, "EN");
    check_refused([&] { written_block(folder, twice); }, {"port EN", "listed twice"});
    check_refused([&] { written_block(folder, block_text("driver_logic_segmented", " LEG_DATA_IN")); },
                  {"port LEG_DATA_IN", "not a node of the bench"});
    std::string short_of_one = good;
    short_of_one.replace(short_of_one.find(" IN PMOS_OUT[0]"), 3, "");
    check_refused([&] { written_block(folder, short_of_one); }, {"no port for the bench node in"});
}

// SKEW COPY

BOOST_AUTO_TEST_CASE(skew_copy_reroutes_the_slice_of_one_leg) {
    const TempFolder folder("aglo_study");
    const auto block = written_block(folder, block_text());
    for (const int leg : {0, 3}) {
        const std::string copy = study::delayed_copy(block, leg);
        const fs::path file = folder.path / ("copy" + std::to_string(leg) + ".spice");
        write_file(file, copy);
        const auto read = study::read_block(file, "driver_logic_segmented", {study::delayed_port});
        BOOST_CHECK_EQUAL(read.ports.back(), "LEG_DATA_IN");
        BOOST_CHECK_EQUAL(read.ports.size(), 24u);
        const std::string k = std::to_string(leg);
        BOOST_CHECK(copy.find("XLEG_" + k + " PMOS_OUT[" + k + "] NMOS_OUT[" + k + "] LEG_DATA_IN EN") != std::string::npos);
        // Every other slice still reads OUT
        for (int other = 0; other < 4; ++other) {
            if (other == leg) continue;
            const std::string o = std::to_string(other);
            BOOST_CHECK(copy.find("XLEG_" + o + " PMOS_OUT[" + o + "] NMOS_OUT[" + o + "] OUT EN") != std::string::npos);
        }
    }
    check_refused([&] { study::delayed_copy(block, 4); }, {"no leg 4"});
}

BOOST_AUTO_TEST_CASE(skew_copy_needs_exactly_one_slice_on_the_leg) {
    const TempFolder folder("aglo_study");
    std::string none = block_text();
    none.replace(none.find("XLEG_3 PMOS_OUT[3]"), 18, "XLEG_3 PMOS_OUT[2]");
    check_refused([&] { study::delayed_copy(written_block(folder, none), 3); }, {"0 slices drive PMOS_OUT[3]"});
    check_refused([&] { study::delayed_copy(written_block(folder, none), 2); }, {"2 slices drive PMOS_OUT[2]"});
}

// CONFIGURATIONS

BOOST_AUTO_TEST_CASE(cross_leg_row_from_the_signoff_configuration) {
    const auto row = study::cross_leg_row(source, "signoff/ag.toml");
    const std::vector<int> codes = {255, 127, 247, 126, 24, 129};
    BOOST_CHECK_EQUAL_COLLECTIONS(row.codes.begin(), row.codes.end(), codes.begin(), codes.end());
    BOOST_REQUIRE_EQUAL(row.slews.size(), 2u);
    BOOST_CHECK_CLOSE(row.slews[0], 18.6e-12, 1e-9);
    BOOST_CHECK_CLOSE(row.slews[1], 2.5074e-9, 1e-9);

    const auto configurations = study::configurations(row);
    BOOST_REQUIRE_EQUAL(configurations.size(), 13u);
    BOOST_CHECK(configurations.back().receive);
    BOOST_CHECK_CLOSE(configurations.back().slew, 18.6e-12, 1e-9);
    BOOST_CHECK_EQUAL(configurations[4].codes, 24);
    // codes 24: CAL_PCODE 0001 and CAL_NCODE 1000
    BOOST_CHECK(configurations[4].p_enabled(0) && !configurations[4].p_enabled(3));
    BOOST_CHECK(configurations[4].n_enabled(3) && !configurations[4].n_enabled(0));
    BOOST_CHECK(!configurations.back().p_enabled(0) && !configurations.back().n_enabled(0));
}

BOOST_AUTO_TEST_CASE(garbled_cross_leg_rows_are_refused) {
    const TempFolder folder("aglo_study");
    auto row_of = [&](const std::string& at) {
        write_file(folder.path / "c.toml", "[[spec]]\nname = \"cross_leg_dead_time_pullup\"\nat = " + at + "\n");
        return study::cross_leg_row(folder.path, "c.toml");
    };
    BOOST_CHECK_EQUAL(row_of("{codes = [255, 24], data_slew = [\"18.6p\"]}").codes.size(), 2u);
    check_refused([&] { row_of("{codes = [255, 256], data_slew = [\"18.6p\"]}"); }, {"256 is not a whole number from 0 to 255"});
    check_refused([&] { row_of("{codes = [255], data_slew = [\"fast\"]}"); }, {"fast is not a number"});
    check_refused([&] { row_of("{codes = [255], data_slew = [\"18.6q\"]}"); }, {"unknown scale"});
    check_refused([&] { row_of("{data_slew = [\"18.6p\"]}"); }, {"no codes list"});
    write_file(folder.path / "c.toml", "[[spec]]\nname = \"cross_leg_dead_time_pulldown\"\nat = {codes = [1]}\n");
    check_refused([&] { study::cross_leg_row(folder.path, "c.toml"); }, {"no [[spec]] cross_leg_dead_time_pullup"});
    check_refused([&] { study::cross_leg_row(folder.path, "none.toml"); }, {"cannot be read"});
}

// DECKS

BOOST_AUTO_TEST_CASE(deck_takes_the_corner_and_the_block) {
    const TempFolder folder("aglo_study");
    const auto block = written_block(folder, block_text());
    const std::string bench = read_text(source / "benches" / "block.sp");
    study::Run run;
    run.block = &block;
    run.configuration = {24, 2.5074e-9, false};
    run.corner = {"slow_1p08V_125C", "ss", 1.08, 125};
    const std::string deck = study::deck(bench, run, "/kit", "block.data");
    BOOST_CHECK(deck.rfind("Block study", 0) == 0);
    BOOST_CHECK(deck.find(".lib cornerMOSlv.lib mos_ss\n") != std::string::npos);
    BOOST_CHECK(deck.find("mos_tt") == std::string::npos);
    BOOST_CHECK(deck.find(".param vdd=1.08 data_slew=2.5074e-09 codes=24 receive=0\n.temp 125") != std::string::npos);
    BOOST_CHECK(deck.find("Xblock out en odt_en fet_in cal_pcode0") != std::string::npos);
    BOOST_CHECK(deck.find(" vdd vss driver_logic_segmented\n") != std::string::npos);
    BOOST_CHECK(deck.find("/kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice") != std::string::npos);
    BOOST_CHECK(deck.find("wrdata block.data") != std::string::npos);
    BOOST_CHECK(deck.find("${") == std::string::npos);
    BOOST_CHECK(deck.find("leg_data_in") == std::string::npos);

    // A skew copy drives its extra port from a delayed copy of OUT
    run.delayed_leg = 3;
    run.delay = 25e-12;
    BOOST_CHECK(study::deck(bench, run, "/kit", "block.data").find(".param leg_delay=2.5e-11\nVleg_data_in leg_data_in 0 PWL(") !=
                std::string::npos);

    std::string other = bench;
    other.replace(other.find("mos_tt"), 6, "mos_ff");
    check_refused([&] { study::deck(other, run, "/kit", "block.data"); }, {"exactly once"});
    check_refused([&] { study::deck(bench + "${nothing}\n", run, "/kit", "block.data"); }, {"unknown field ${nothing}"});
}

BOOST_AUTO_TEST_CASE(hold_and_ceiling_follow_the_slew) {
    BOOST_CHECK_CLOSE(study::hold_of({255, 18.6e-12, false}, "ss"), 2.5e-9, 1e-9);
    BOOST_CHECK_CLOSE(study::hold_of({255, 2.5074e-9, false}, "ss"), 1.2e-9, 1e-9);
    BOOST_CHECK_CLOSE(study::hold_of({255, 18.6e-12, false}, "ff"), 1.25e-9, 1e-9);
    BOOST_CHECK_CLOSE(study::hold_of({255, 18.6e-12, true}, "tt"), 1e-9, 1e-9);
    check_refused([] { study::hold_of({255, 18.6e-12, false}, "sf"); }, {"no hold time for process sf"});
    BOOST_CHECK_CLOSE(study::ceiling_of({255, 18.6e-12, false}), 10e-12, 1e-9);
    BOOST_CHECK_CLOSE(study::ceiling_of({255, 2.5074e-9, false}), 25e-12, 1e-9);
}

// FIGURES
// Gates as linear ramps of 100 ps with corners on whole picoseconds, sampled every picosecond. OUT
// falls over 1000 to 1100 ps and rises over 3000 to 3100 ps, so its 50 % crossings are at 1050 and
// 3050 ps and a gate that starts to move d ps after OUT does crosses 50 % d ps after it.

namespace {

struct Pwl {
    std::vector<std::pair<double, double>> points;  // (ps, V)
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

const double end_ps = 5000;

Pwl out_wave() { return {{{0, vdd}, {1000, vdd}, {1100, 0}, {3000, 0}, {3100, vdd}, {end_ps, vdd}}}; }

// Up d_up ps after OUT falls, down d_down ps after it rises
Pwl gate(double d_up, double d_down) {
    return {{{0, 0}, {1000 + d_up, 0}, {1100 + d_up, vdd}, {3000 + d_down, vdd}, {3100 + d_down, 0}, {end_ps, 0}}};
}

Pwl held(double level) { return {{{0, level}, {end_ps, level}}}; }

struct Legs {
    std::array<Pwl, 4> p, n;
};

// GATE_P turns off (rises) before GATE_N turns on, and GATE_N off before GATE_P on.
Legs legs_with(const std::array<double, 4>& p_up, const std::array<double, 4>& n_up, int codes = 255) {
    Legs legs;
    for (int k = 0; k < 4; ++k) {
        legs.p[k] = (codes >> (4 + k)) & 1 ? gate(p_up[k], p_up[k] + 500) : held(vdd);
        legs.n[k] = (codes >> k) & 1 ? gate(n_up[k], n_up[k] - 200) : held(0);
    }
    return legs;
}

// Drawn 2 mA at the falling edge, returned 3 mA at the rising one, as triangles
fs::path waveform_file(const TempFolder& folder, const Legs& legs, Pwl out = out_wave()) {
    std::vector<std::pair<std::string, Pwl>> columns = {{"v(out)", out}};
    for (int k = 0; k < 4; ++k) columns.push_back({"v(pmos_out" + std::to_string(k) + ")", legs.p[k]});
    for (int k = 0; k < 4; ++k) columns.push_back({"v(nmos_out" + std::to_string(k) + ")", legs.n[k]});
    columns.push_back({"i(vvdd)", {{{0, 0}, {1040, 0}, {1060, -2e-3}, {1080, 0}, {end_ps, 0}}}});
    columns.push_back({"i(vvss)", {{{0, 0}, {3040, 0}, {3060, 3e-3}, {3080, 0}, {end_ps, 0}}}});
    std::string text;
    for (const auto& column : columns) text += " time              " + column.first;
    text += "\n";
    char number[32];
    for (int step = 0; step <= end_ps; ++step) {
        for (const auto& column : columns) {
            std::snprintf(number, sizeof number, " %.10e", step * ps);
            text += number;
            std::snprintf(number, sizeof number, " %.10e", column.second.at(step));
            text += number;
        }
        text += "\n";
    }
    const fs::path file = folder.path / "block.data";
    write_file(file, text);
    return file;
}

study::RunFigures measured(const Legs& legs, int codes = 255, bool receive = false) {
    const TempFolder folder("aglo_study");
    return study::measure_run(waveform_file(folder, legs), {codes, 18.6e-12, receive}, vdd);
}

void check_near(double value, double expected, double tolerance = 0.01 * ps) {
    BOOST_CHECK_MESSAGE(std::fabs(value - expected) <= tolerance, value / ps << " ps, expected " << expected / ps << " ps");
}

}  // namespace

BOOST_AUTO_TEST_CASE(figures_of_every_leg) {
    // GATE_P rises 100 + 10k ps after OUT falls, GATE_N 300 + 20k ps
    const auto figures = measured(legs_with({100, 110, 120, 130}, {300, 320, 340, 360}));
    BOOST_REQUIRE_EQUAL(figures.edges.size(), 2u);
    const auto& fall = figures.edges[0];
    const auto& rise = figures.edges[1];
    BOOST_CHECK(fall.out == Direction::fall && rise.out == Direction::rise);
    for (int k = 0; k < 4; ++k) {
        check_near(*fall.delay_p[k], (100 + 10 * k) * ps);
        check_near(*fall.delay_n[k], (300 + 20 * k) * ps);
        check_near(*rise.delay_p[k], (600 + 10 * k) * ps);
        check_near(*rise.delay_n[k], (100 + 20 * k) * ps);
        // Up: P at 80 % (start + 80) to N at 20 % (start + 20). Down: N at 20 % to P at 80 %.
        check_near(*fall.dead_time_leg[k], ((300 + 20 * k + 20) - (100 + 10 * k + 80)) * ps);
        check_near(*rise.dead_time_leg[k], ((600 + 10 * k + 20) - (100 + 20 * k + 80)) * ps);
    }
    check_near(*fall.skew_p, 30 * ps);
    check_near(*fall.skew_n, 60 * ps);
    // Between legs: the latest GATE_P (leg 3, 80 % at 210) to the earliest GATE_N of another leg (leg 0, 20 % at 320)
    check_near(*fall.dead_time_cross, 110 * ps);
    BOOST_CHECK(fall.cross_pair == std::make_pair(3, 0));
    // Down: the latest GATE_N (leg 3, 20 % at 240) to the earliest GATE_P of another leg (leg 0, 80 % at 620)
    check_near(*rise.dead_time_cross, 380 * ps);
    BOOST_CHECK(rise.cross_pair == std::make_pair(0, 3));
    check_near(fall.peak_vdd, 2e-3, 1e-9);
    check_near(rise.peak_vss, 3e-3, 1e-9);
    check_near(fall.peak_vss, 0, 1e-9);
}

BOOST_AUTO_TEST_CASE(worst_legs_in_both_orders) {
    // The latest and the earliest leg swapped end for end
    for (const auto& [p_up, n_up, pair] :
         {std::make_tuple(std::array<double, 4>{150, 100, 110, 120}, std::array<double, 4>{300, 310, 320, 250},
                          std::make_pair(0, 3)),
          std::make_tuple(std::array<double, 4>{120, 110, 100, 150}, std::array<double, 4>{250, 320, 310, 300},
                          std::make_pair(3, 0))}) {
        const auto fall = measured(legs_with(p_up, n_up)).edges[0];
        check_near(*fall.skew_p, 50 * ps);
        check_near(*fall.skew_n, 70 * ps);
        check_near(*fall.dead_time_cross, (250 + 20 - 150 - 80) * ps);
        BOOST_CHECK(fall.cross_pair == pair);
    }
}

BOOST_AUTO_TEST_CASE(disabled_legs_take_no_part) {
    // codes 24: GATE_P of leg 0 and GATE_N of leg 3
    const auto figures = measured(legs_with({100, 110, 120, 130}, {300, 320, 340, 360}, 24), 24);
    const auto& fall = figures.edges[0];
    BOOST_CHECK(fall.delay_p[0] && !fall.delay_p[1] && !fall.delay_p[3]);
    BOOST_CHECK(fall.delay_n[3] && !fall.delay_n[0]);
    BOOST_CHECK(!fall.skew_p && !fall.skew_n);
    for (int k = 0; k < 4; ++k) BOOST_CHECK(!fall.dead_time_leg[k]);
    check_near(*fall.dead_time_cross, ((360 + 20) - (100 + 80)) * ps);
    BOOST_CHECK(fall.cross_pair == std::make_pair(0, 3));

    const auto flat = study::figures_of(fall, false);
    BOOST_CHECK_EQUAL(flat.size(), 5u);  // two delays, the dead time between legs, two peaks
}

BOOST_AUTO_TEST_CASE(runs_that_cannot_be_measured_fail) {
    const auto good = legs_with({100, 110, 120, 130}, {300, 320, 340, 360});

    Legs stuck = good;
    stuck.p[2] = held(0);
    check_refused([&] { measured(stuck); }, {"block.data", "PMOS_OUT[2]", "does not cross 50 %"});

    // A disabled GATE_P that moves
    check_refused([&] { measured(good, 24); }, {"PMOS_OUT[1]", "crosses 50 % of VDD though its leg is disabled"});
    check_refused([&] { measured(good, 255, true); }, {"though its leg is in receive mode"});

    // Stops at 93 % and at 96 % of VDD: the first is 7 % short of its rail
    for (const double top : {0.93, 0.96}) {
        Legs slow = good;
        slow.n[1] = {{{0, 0}, {1320, 0}, {1420, top * vdd}, {3120, top * vdd}, {3220, 0}, {end_ps, 0}}};
        if (top < 0.95)
            check_refused([&] { measured(slow); }, {"NMOS_OUT[1]", "not within 5 % of VDD of its rail"});
        else
            BOOST_CHECK_NO_THROW(measured(slow));
    }

    // GATE_P falls as OUT falls
    Legs wrong = good;
    wrong.p[0] = {{{0, vdd}, {1100, vdd}, {1200, 0}, {3100, 0}, {3200, vdd}, {end_ps, vdd}}};
    check_refused([&] { measured(wrong); }, {"PMOS_OUT[0] moves down, the way OUT moves"});

    // OUT with one edge only
    const TempFolder folder("aglo_study");
    const Pwl one_edge = {{{0, vdd}, {1000, vdd}, {1100, 0}, {end_ps, 0}}};
    check_refused([&] { study::measure_run(waveform_file(folder, good, one_edge), {255, 18.6e-12, false}, vdd); },
                  {"OUT must fall once and then rise once"});

    // A missing or cut file
    check_refused<aglo::simulation::SimulationError>(
        [&] { study::measure_run(folder.path / "none.data", {255, 18.6e-12, false}, vdd); }, {"none.data"});
    const fs::path file = waveform_file(folder, good);
    const std::string text = read_text(file);
    write_file(file, text.substr(0, text.size() / 2 + 7));
    BOOST_CHECK_THROW(study::measure_run(file, {255, 18.6e-12, false}, vdd), std::exception);
}

// COMPARISONS

namespace {

study::Figure figure(double value, bool larger_is_worse = true, bool current = false) {
    study::Figure found;
    found.key = "delay_gate_p";
    found.value = value;
    found.larger_is_worse = larger_is_worse;
    found.current = current;
    return found;
}

}  // namespace

BOOST_AUTO_TEST_CASE(worse_as_printed_in_both_orders) {
    // Delays: greater is worse, compared to 0.1 ps
    BOOST_CHECK(study::worse(figure(100.06 * ps), figure(100.0 * ps)));
    BOOST_CHECK(!study::worse(figure(100.0 * ps), figure(100.06 * ps)));
    BOOST_CHECK(!study::worse(figure(100.04 * ps), figure(100.0 * ps)));
    // Dead time: shorter is worse
    BOOST_CHECK(study::worse(figure(99.9 * ps, false), figure(100.0 * ps, false)));
    BOOST_CHECK(!study::worse(figure(100.0 * ps, false), figure(99.9 * ps, false)));
    // Currents, compared to 1 uA
    BOOST_CHECK(study::worse(figure(1001e-6, true, true), figure(1000e-6, true, true)));
    BOOST_CHECK(!study::worse(figure(1000.4e-6, true, true), figure(1000e-6, true, true)));
}

// SKEW CHECK

namespace {

study::RunFigures arrivals(const std::array<double, 4>& p, const std::array<double, 4>& n) {
    study::RunFigures run;
    for (const auto direction : {Direction::fall, Direction::rise}) {
        study::EdgeFigures edge;
        edge.out = direction;
        for (int k = 0; k < 4; ++k) {
            edge.delay_p[k] = p[k];
            edge.delay_n[k] = n[k];
        }
        edge.skew_p = *std::max_element(p.begin(), p.end()) - *std::min_element(p.begin(), p.end());
        edge.skew_n = *std::max_element(n.begin(), n.end()) - *std::min_element(n.begin(), n.end());
        run.edges.push_back(edge);
    }
    return run;
}

}  // namespace

BOOST_AUTO_TEST_CASE(skew_check_adds_the_delay_to_the_leg) {
    // Leg 0 is the latest in the unmodified run and leg 3 the earliest
    const auto plain = arrivals({130 * ps, 120 * ps, 110 * ps, 100 * ps}, {200 * ps, 210 * ps, 220 * ps, 230 * ps});
    // Leg 0 later by 25 ps: GATE_P skew 55, GATE_N 5 + ... (leg 0 moves from earliest to 225)
    const auto leg0 = study::skew_check(plain, arrivals({155 * ps, 120 * ps, 110 * ps, 100 * ps},
                                                        {225 * ps, 210 * ps, 220 * ps, 230 * ps}),
                                        0, 25 * ps);
    BOOST_REQUIRE_EQUAL(leg0.size(), 4u);
    check_near(leg0[0].expected, 55 * ps);
    check_near(leg0[1].expected, 20 * ps);
    for (const auto& check : leg0) BOOST_CHECK(check.passed());
    // Leg 3 later by 25 ps: GATE_P's spread shrinks to 30, GATE_N's grows to 45
    const auto leg3 = study::skew_check(plain, arrivals({130 * ps, 120 * ps, 110 * ps, 125 * ps},
                                                        {200 * ps, 210 * ps, 220 * ps, 255 * ps}),
                                        3, 25 * ps);
    check_near(leg3[0].expected, 20 * ps);
    check_near(leg3[1].expected, 55 * ps);
    for (const auto& check : leg3) BOOST_CHECK(check.passed());

    // 0.99 ps off passes, 1.01 ps fails
    auto off_by = [&](double error) {
        return study::skew_check(plain, arrivals({155 * ps + error, 120 * ps, 110 * ps, 100 * ps},
                                                 {225 * ps, 210 * ps, 220 * ps, 230 * ps}),
                                 0, 25 * ps)[0];
    };
    BOOST_CHECK(off_by(0.99 * ps).passed());
    BOOST_CHECK(!off_by(1.01 * ps).passed());
    BOOST_CHECK(!off_by(-1.01 * ps).passed());

    auto missing = plain;
    missing.edges[1].delay_n[2].reset();
    check_refused([&] { study::skew_check(missing, plain, 0, 25 * ps); }, {"no arrival at NMOS_OUT[2]"});
    check_refused([&] { study::skew_check(plain, plain, 4, 25 * ps); }, {"no leg 4"});
}

// AREA

BOOST_AUTO_TEST_CASE(area_from_the_def_and_the_flow_log) {
    const TempFolder folder("aglo_study");
    const fs::path def = folder.path / "b.def";
    const fs::path log = folder.path / "flow.log";
    write_file(def, "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 2940 ) ( 63840 19740 ) ;\n");
    write_file(log, "FLOW floorplan: die 63.84 x 16.80 um, core 61.92 x 15.12 um, 4 rows, cell area 869.10 um2, utilisation 0.928\n");
    const auto area = study::area_of(def, log);
    BOOST_CHECK_CLOSE(area.die_width, 63.84, 1e-9);
    BOOST_CHECK_CLOSE(area.die_height, 16.8, 1e-9);
    BOOST_CHECK_CLOSE(area.cell_area, 869.10, 1e-9);

    check_refused([&] { study::area_of(folder.path / "none.def", log); }, {"none.def", "no routed DEF"});
    write_file(def, "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 100 0 ) ( 100 100 ) ( 0 100 ) ;\n");
    check_refused([&] { study::area_of(def, log); }, {"not one rectangle"});
    write_file(def, "UNITS DISTANCE MICRONS 1000 ;\n");
    check_refused([&] { study::area_of(def, log); }, {"no DIEAREA"});
    write_file(def, "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 1000 1000 ) ;\n");
    write_file(log, "FLOW done\n");
    check_refused([&] { study::area_of(def, log); }, {"no FLOW floorplan line"});
}

// REPORT

namespace {

study::EdgeFigures edge_with(Direction out, double delay, double dead_time) {
    study::EdgeFigures edge;
    edge.out = out;
    for (int k = 0; k < 4; ++k) {
        edge.delay_p[k] = delay + k * ps;
        edge.delay_n[k] = delay;
        edge.dead_time_leg[k] = dead_time + k * ps;
    }
    edge.skew_p = 3 * ps;
    edge.skew_n = 0;
    edge.dead_time_cross = dead_time;
    edge.cross_pair = {1, 2};
    edge.peak_vdd = 1e-3;
    edge.peak_vss = 1e-3;
    return edge;
}

study::Result result_with(double our_delay, double kit_dead_time) {
    study::Result result;
    result.blocks = {{"driver_logic_segmented", "ours.spice", {}, false}, {"driver_logic_segmented_kit", "kit.spice", {}, false}};
    result.corners = {{"typ_1p20V_25C", "tt", 1.2, 25}};
    result.configurations = {{255, 18.6e-12, false}};
    result.figures.assign(2, std::vector<std::vector<study::RunFigures>>(1, std::vector<study::RunFigures>(1)));
    for (const auto out : {Direction::fall, Direction::rise}) {
        result.figures[0][0][0].edges.push_back(edge_with(out, our_delay, 100 * ps));
        result.figures[1][0][0].edges.push_back(edge_with(out, 200 * ps, kit_dead_time));
    }
    result.areas = {{63.84, 16.8, 869.1}, {77.28, 16.8, 796.52}};
    result.simulations = 4;
    return result;
}

}  // namespace

BOOST_AUTO_TEST_CASE(kit_dead_times_below_the_limit_are_named) {
    BOOST_CHECK(study::kit_misses(result_with(200 * ps, 5e-12)).empty());
    const auto misses = study::kit_misses(result_with(200 * ps, 4.9e-12));
    // Leg 0's dead time and the one between legs, at both edges
    BOOST_REQUIRE_EQUAL(misses.size(), 4u);
    BOOST_CHECK(misses[0].find("typ_1p20V_25C, codes 255, 18.6 ps, OUT falling: dead time in leg 0 is 4.9 ps") == 0);

    const auto text = study::report(result_with(200 * ps, 4.9e-12), {"aglo study", "commit x", 1, 2});
    BOOST_CHECK(text.find("not fit to serve as the reference") != std::string::npos);
    BOOST_CHECK(study::report(result_with(200 * ps, 5e-12), {"aglo study", "commit x", 1, 2}).find("can serve as the reference") !=
                std::string::npos);
}

BOOST_AUTO_TEST_CASE(pending_rows_where_ours_is_worse) {
    // Ours later than the kit copy, in both orders
    auto rows = study::pending_rows(result_with(210 * ps, 100 * ps));
    auto has = [&](const std::string& key) {
        return std::any_of(rows.begin(), rows.end(), [&](const auto& row) { return row.first == "brief:block:" + key; });
    };
    BOOST_CHECK(has("delay_gate_p") && has("delay_gate_n"));
    BOOST_CHECK(!has("dead_time_leg") && !has("peak_vdd") && !has("skew_gate_p"));
    BOOST_CHECK(!has("area"));  // ours is the smaller die
    const auto delay_row = std::find_if(rows.begin(), rows.end(), [](const auto& row) { return row.first == "brief:block:delay_gate_p"; });
    // Ours is 10 ps later on every leg, so the largest ratio is on the earliest leg
    BOOST_CHECK_EQUAL(delay_row->second, "delay to PMOS_OUT, ours/kit copy: typ_1p20V_25C 210.0/200.0 ps (1.05) at codes "
                                         "255, 18.6 ps, OUT falling, PMOS_OUT[0], worse in 8 of 8");
    // The furthest behind on the last leg instead
    auto late_last = result_with(210 * ps, 100 * ps);
    late_last.figures[0][0][0].edges[1].delay_p[3] = 250 * ps;
    rows = study::pending_rows(late_last);
    const auto last_row = std::find_if(rows.begin(), rows.end(), [](const auto& row) { return row.first == "brief:block:delay_gate_p"; });
    BOOST_REQUIRE(last_row != rows.end());
    BOOST_CHECK(last_row->second.find("250.0/203.0 ps (1.23) at codes 255, 18.6 ps, OUT rising, PMOS_OUT[3]") != std::string::npos);
    rows = study::pending_rows(result_with(190 * ps, 100 * ps));
    BOOST_CHECK(!has("delay_gate_p") && !has("delay_gate_n"));

    // A kit dead time longer than ours makes ours worse there
    rows = study::pending_rows(result_with(200 * ps, 120 * ps));
    BOOST_CHECK(has("dead_time_leg") && has("dead_time_cross_leg") && !has("delay_gate_p"));

    const auto text = study::report(result_with(210 * ps, 100 * ps), {"aglo study --jobs 2", "commit abc", 12.4, 2});
    for (const char* part : {"Generated by `aglo study --jobs 2` at commit abc", "## Kit copy as the reference", "## Area",
                             "## Worst figures", "## Skew check", "## Worse than the kit copy", "## typ_1p20V_25C",
                             "brief:block:delay_gate_p", "| driver_logic_segmented | 63.84 x 16.80 | 1072.5 | 869.10 |"})
        BOOST_CHECK_MESSAGE(text.find(part) != std::string::npos, "no '" << part << "' in the report");
}

// THE STUDY ON IDEAL BLOCKS
// Each slice is a behavioural inverter through a resistor per leg, so the legs arrive at
// different times, and the whole study runs in seconds.

namespace {

std::string ideal_block(const std::string& name, const std::string& slice_body, const std::string& cell) {
    std::string text = ".subckt ideal_slice GATE_P GATE_N DATA_IN GLOBAL_EN ODT_EN BIT_CAL_P BIT_CAL_N VDD VSS r_p=1k r_n=1k\n" +
                       slice_body + ".ends\n.subckt " + name +
                       " OUT EN ODT_EN FET_IN CAL_PCODE[0] CAL_PCODE[1] CAL_PCODE[2] CAL_PCODE[3] CAL_NCODE[0] CAL_NCODE[1]"
                       " CAL_NCODE[2] CAL_NCODE[3] IN PMOS_OUT[0] PMOS_OUT[1] PMOS_OUT[2] PMOS_OUT[3] NMOS_OUT[0]"
                       " NMOS_OUT[1] NMOS_OUT[2] NMOS_OUT[3] VDD VSS\n";
    for (int k = 0; k < 4; ++k) {
        const std::string leg = std::to_string(k);
        text += "XLEG_" + leg + " PMOS_OUT[" + leg + "] NMOS_OUT[" + leg + "] OUT EN ODT_EN CAL_PCODE[" + leg +
                "] CAL_NCODE[" + leg + "] VDD VSS " + cell + " r_p=" + std::to_string(1000 + 250 * k) +
                " r_n=" + std::to_string(2000 + 500 * (3 - k)) + "\n";
    }
    text += "Rin IN FET_IN 1k\nRleak VDD VSS 100k\n.ends\n";
    return text;
}

// GATE_P and GATE_N follow the inverse of DATA_IN through r_p and r_n into the bench's loads, or
// sit at their off rail when their bit is low; termination holds both on.
const std::string inverting_slice =
    "Bp gp VSS V=v(ODT_EN,VSS) > 0.6 ? (v(BIT_CAL_P,VSS) > 0.6 ? 0 : v(VDD,VSS)) : "
    "(v(BIT_CAL_P,VSS) > 0.6 ? v(VDD,VSS) - v(DATA_IN,VSS) : v(VDD,VSS))\n"
    "Bn gn VSS V=v(ODT_EN,VSS) > 0.6 ? (v(BIT_CAL_N,VSS) > 0.6 ? v(VDD,VSS) : 0) : "
    "(v(BIT_CAL_N,VSS) > 0.6 ? v(VDD,VSS) - v(DATA_IN,VSS) : 0)\n"
    "Rp gp GATE_P {r_p}\nRn gn GATE_N {r_n}\n";

struct IdealRoot {
    TempFolder folder{"aglo_study"};
    study::Setup setup;
    explicit IdealRoot(const std::string& slice_body = inverting_slice, const std::string& instance_cell = "ideal_slice") {
        const fs::path root = folder.path;
        fs::create_directories(root / "benches");
        fs::copy_file(source / "benches" / "block.sp", root / "benches" / "block.sp");
        for (const std::string name : {"driver_logic_segmented", "driver_logic_segmented_kit"}) {
            const std::string netlist =
                ideal_block(name, slice_body, name == "driver_logic_segmented_kit" ? instance_cell : "ideal_slice");
            fs::create_directories(root / "extracted" / name);
            write_file(root / "extracted" / name / (name + ".spice"), netlist);
            fs::create_directories(root / "build" / "block" / name);
            write_file(root / "build" / "block" / name / (name + ".def"),
                       "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 20000 10000 ) ;\n");
            write_file(root / "build" / "block" / name / "flow.log", "FLOW floorplan: die 20.00 x 10.00 um, cell area 150.00 um2\n");
        }
        setup.root = root;
        setup.pdk_root = pdk_root();
        setup.extracted = root / "extracted";
        setup.folder = root / "study";
        setup.corners = {{"typ_1p20V_25C", "tt", 1.2, 25}};
        setup.configurations = {{255, 18.6e-12, false}, {255, 18.6e-12, true}};
        setup.jobs = 2;
    }
};

}  // namespace

BOOST_AUTO_TEST_CASE(study_of_ideal_blocks) {
    const IdealRoot ideal;
    const auto result = study::study(ideal.setup);
    BOOST_CHECK_EQUAL(result.simulations, 6);
    const auto& fall = result.figures[0][0][0].edges.at(0);
    // Leg k's GATE_P sees (1000 + 250 k) ohm and 40 fF, so later legs arrive later, and GATE_N the reverse.
    for (int k = 1; k < 4; ++k) BOOST_CHECK_GT(*fall.delay_p[k], *fall.delay_p[k - 1]);
    for (int k = 1; k < 4; ++k) BOOST_CHECK_LT(*fall.delay_n[k], *fall.delay_n[k - 1]);
    // Leg 0's GATE_P is earliest and leg 3's latest, so the two copies move both ends of the skew.
    BOOST_REQUIRE_EQUAL(result.skew.size(), 8u);
    for (const auto& check : result.skew)
        BOOST_CHECK_MESSAGE(check.passed(), "leg " << check.leg << (check.gate_p ? " GATE_P " : " GATE_N ")
                                                   << check.measured / ps << " ps, expected " << check.expected / ps);
    // In receive mode no gate moves and only the peaks are taken.
    const auto& receive = result.figures[0][0][1].edges.at(0);
    BOOST_CHECK(!receive.delay_p[0] && !receive.dead_time_cross);
    BOOST_CHECK(fs::exists(ideal.setup.folder / "driver_logic_segmented" / "typ_1p20V_25C" / "codes255_18.6ps" / "block.sp"));
    BOOST_CHECK(!fs::exists(ideal.setup.folder / "driver_logic_segmented" / "typ_1p20V_25C" / "codes255_18.6ps" / "block.data"));
}

BOOST_AUTO_TEST_CASE(an_ngspice_error_fails_the_study) {
    const IdealRoot ideal(inverting_slice, "no_such_cell");
    check_refused([&] { study::study(ideal.setup); }, {"driver_logic_segmented_kit typ_1p20V_25C", "block.sp"});
}

BOOST_AUTO_TEST_CASE(a_block_whose_gates_never_move_fails_the_study) {
    const IdealRoot ideal("Rp GATE_P VDD 1k\nRn GATE_N VSS 1k\n");
    check_refused([&] { study::study(ideal.setup); }, {"block.data", "does not cross 50 %"});
}

BOOST_AUTO_TEST_CASE(a_missing_netlist_fails_before_any_run) {
    const IdealRoot ideal;
    fs::remove(ideal.setup.extracted / "driver_logic_segmented_kit" / "driver_logic_segmented_kit.spice");
    check_refused([&] { study::study(ideal.setup); }, {"driver_logic_segmented_kit.spice", "no extracted netlist"});
    BOOST_CHECK(!fs::exists(ideal.setup.folder / "driver_logic_segmented" / "typ_1p20V_25C"));
}

// One reader for the codes of the configuration and of --codes: 0 and 255 are taken, -1 and 256
// (just past each end), a fraction and a word are refused.
BOOST_AUTO_TEST_CASE(calibration_codes_within_their_range) {
    BOOST_TEST(study::calibration_code("0", "--codes") == 0);
    BOOST_TEST(study::calibration_code("255", "--codes") == 255);
    for (const std::string text : {"-1", "256", "24.5", "x", ""})
        BOOST_CHECK_EXCEPTION(study::calibration_code(text, "--codes"), StudyError, [&](const StudyError& error) {
            return std::string(error.what()) == "--codes: " + text + " is not a whole number from 0 to 255";
        });
}
