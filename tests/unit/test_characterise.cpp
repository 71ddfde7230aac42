#define BOOST_TEST_MODULE characterise
#include <boost/test/unit_test.hpp>

#include "files.hpp"

#include "cells/description.hpp"
#include "characterise/characterise.hpp"
#include "measure/measure.hpp"
#include "score/score.hpp"
#include "simulation/simulation.hpp"
#include "text/config.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using aglo::test::TempFolder;
using aglo::test::write_file;
using namespace aglo;
using namespace aglo::characterise;

namespace {

const fs::path source = AGLO_SOURCE_DIR;

fs::path pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

// An inverter's pins around the given subcircuit body
Cell inverter(const fs::path& folder, const std::string& body) {
    Cell cell;
    cell.name = "t_inv";
    cell.drive = 1;
    cell.inputs = {"A"};
    cell.outputs = {{"Y", "!A"}};
    cell.netlist = folder / "t_inv.spice";
    if (!body.empty()) write_file(cell.netlist, ".subckt t_inv Y A VDD VSS\n" + body);
    return cell;
}

const Corner typical{"typ_1p20V_25C", "tt", 1.2, 25};

bool says(const std::exception& error, const std::string& words) {
    const bool found = std::string(error.what()).find(words) != std::string::npos;
    if (!found) BOOST_TEST_MESSAGE("message: " << error.what());
    return found;
}

}  // namespace

// ARCS
BOOST_AUTO_TEST_CASE(side_states_follow_the_function) {
    Cell cell;
    cell.name = "t_a21oi";
    cell.inputs = {"A1", "A2", "B1"};
    cell.outputs = {{"Y", "!(A1&A2 | B1)"}};
    const auto found = arcs(cell);
    BOOST_TEST(found.size() == 3u);
    BOOST_TEST(found[0].states.size() == 1u);  // A1: A2=1 B1=0
    BOOST_TEST(found[2].pin == "B1");
    BOOST_TEST(found[2].states.size() == 3u);  // B1: A1 A2 not both 1
    BOOST_TEST(!found[2].positive);
}

BOOST_AUTO_TEST_CASE(corners_of_the_configuration) {
    const auto corners = corners_of(source, fs::path("signoff") / "ag.toml");
    BOOST_TEST(corners.size() == 3u);
    BOOST_TEST(corners[1].name == "slow_1p08V_125C");
    BOOST_TEST(corners[1].process == "ss");
    BOOST_TEST(corners[1].vdd == 1.08);
    BOOST_TEST(corners[2].temperature == -40);
}

// A corner that only names a Liberty adds to the corner of that name; one of a new name must
// bring its process and VDD.
BOOST_AUTO_TEST_CASE(corner_of_a_new_name_needs_its_process) {
    const TempFolder scratch("aglo_characterise");
    write_file(scratch.path / "corners.toml", "[[corner]]\nname = \"odd\"\nlib = [\"odd.lib\"]\n");
    BOOST_CHECK_EXCEPTION(corners_of(scratch.path, "corners.toml"), CharacteriseError,
                          [](const auto& error) { return says(error, "lacks its name, process or vdd"); });
}

// REFUSALS
BOOST_AUTO_TEST_CASE(missing_netlist_stops) {
    const TempFolder scratch("aglo_characterise");
    const Cell cell = inverter(scratch.path, "");
    BOOST_CHECK_EXCEPTION(netlist_ports(cell), CharacteriseError,
                          [](const auto& error) { return says(error, "no extracted netlist of t_inv"); });
}

BOOST_AUTO_TEST_CASE(garbled_netlist_stops) {
    const TempFolder scratch("aglo_characterise");
    const Cell cell = inverter(scratch.path, "X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n");  // no .ends
    BOOST_CHECK_EXCEPTION(netlist_ports(cell), CharacteriseError,
                          [](const auto& error) { return says(error, "garbled"); });
    write_file(cell.netlist, ".subckt t_inv Y A VSS\nR1 Y VSS 1k\n.ends\n");
    BOOST_CHECK_EXCEPTION(netlist_ports(cell), CharacteriseError,
                          [](const auto& error) { return says(error, "not the cell's pins"); });
}

BOOST_AUTO_TEST_CASE(ngspice_error_stops) {
    const TempFolder scratch("aglo_characterise");
    const Cell cell = inverter(scratch.path, "X0 Y A VSS VSS no_such_model w=1u l=0.13u\n.ends\n");
    Setup setup{pdk_root(), scratch.path / "runs", 1, false};
    Count count;
    BOOST_CHECK_EXCEPTION(characterise::characterise({cell}, typical, setup, count), CharacteriseError,
                          [](const auto& error) { return says(error, "typ_1p20V_25C t_inv") && says(error, "ngspice"); });
}

BOOST_AUTO_TEST_CASE(unmeasurable_run_stops) {
    // The output never leaves VSS.
    const TempFolder scratch("aglo_characterise");
    const Cell cell = inverter(scratch.path, "R1 Y VSS 1k\nC1 A VSS 1f\nR2 VDD VSS 1meg\n.ends\n");
    Setup setup{pdk_root(), scratch.path / "runs", 1, false};
    Count count;
    BOOST_CHECK_EXCEPTION(characterise::characterise({cell}, typical, setup, count), CharacteriseError,
                          [](const auto& error) { return says(error, "does not cross 50 % of VDD"); });
}

// AGAINST THE SCORE BENCH
// ag_nand3_4's arc from A at the least slew and the second load, by the characteriser's deck and by
// the score bench with that load, on netlists that `signoff extract` writes here from the drawn
// cell (build/gds, so this case runs after make draw: ctest label `drawn`) and its kit reference.
// A failed extraction fails the case.
BOOST_AUTO_TEST_CASE(delay_agrees_with_the_score_bench) {
    const TempFolder scratch("aglo_characterise");
    const auto description = cells::Description::load(source / "cells" / "ag_nand3_4.json");
    const fs::path extracted = scratch.path / "extracted";
    score::extract(source, {"ag_nand3_4", "sg13g2_nand3_1"}, extracted);
    const double load = loads_of(description.drive)[1];

    // Characteriser
    Cell cell;
    cell.name = "ag_nand3_4";
    cell.drive = description.drive;
    cell.inputs = {"A", "B", "C"};
    cell.outputs = {{"Y", "!(A&B&C)"}};
    cell.netlist = extracted / "ag_nand3_4.spice";
    cell.ports = netlist_ports(cell);
    const Arc arc = arcs(cell).front();
    const ArcRun run{&cell, &arc, arc.states.front(), kit_slews.front(), {load}};
    const fs::path ours = scratch.path / "characterise";
    simulation::prepare_folder(ours, pdk_root());
    write_file(ours / "arc.sp", arc_deck(run, typical, pdk_root(), "arc.data"));
    simulation::run({ours, ours / "arc.sp", {"arc.data"}});
    const Point point = measure_arc(ours / "arc.data", run, typical.vdd).front();

    // Score bench, its load set to the grid's
    auto pair = score::pair_of(description, source);
    const auto netlists = score::read_netlists(pair, extracted);
    std::ifstream in(pair.deck, std::ios::binary);
    std::stringstream text;
    text << in.rdbuf();
    std::string bench = text.str();
    const std::string fixed = "load_Y='4*drive*cin_inv_1'";
    BOOST_REQUIRE(bench.find(fixed) != std::string::npos);
    bench.replace(bench.find(fixed), fixed.size(), "load_Y=" + std::to_string(load * 1e15) + "f");
    const auto score_run = score::runs(pair).front();
    BOOST_REQUIRE(score_run.pin == "A");
    const fs::path theirs = scratch.path / "score";
    simulation::prepare_folder(theirs, pdk_root());
    write_file(theirs / "score.sp", score::edge_deck(pair, netlists, bench, score_run, "score.data"));
    simulation::run({theirs, theirs / "score.sp", {"score.data"}});
    const auto figures = score::measure_run(theirs / "score.data", score_run, score::Side::ours, typical.vdd);

    const double fall = figures.edges[0].delay;  // input rises, Y falls
    const double rise = figures.edges[1].delay;
    BOOST_TEST_MESSAGE("fall " << point.fall_delay * 1e12 << " ps against " << fall * 1e12 << " ps; rise "
                               << point.rise_delay * 1e12 << " ps against " << rise * 1e12 << " ps");
    BOOST_TEST_MESSAGE("rise plus fall energy beyond the load's CV2: "
                       << (point.rise_energy + point.fall_energy - load * 1.44) * 1e15 << " fJ");
    BOOST_TEST(std::abs(point.fall_delay - fall) <= 0.02 * fall);
    BOOST_TEST(std::abs(point.rise_delay - rise) <= 0.02 * rise);
}

// NOMINAL LOADS
namespace {

// A two-output cell whose outputs state their greatest loads, Y also its nominal one
Cell paired_cell(const fs::path& folder) {
    Cell cell = inverter(folder, "");
    cell.name = "t_pair";
    cell.outputs = {{"Y", "!A"}, {"Z", "A"}};
    cell.ports = {"Y", "Z", "A", "VDD", "VSS"};
    cell.max_load = {{"Y", 60e-15}, {"Z", 24e-15}};
    cell.nominal_load = {{"Y", 40e-15}};
    return cell;
}

bool near(double value, double expected) { return std::abs(value - expected) < 1e-21; }

}  // namespace

// The index is the total load on the pin: the kit's proportions up to the nominal load as the middle
// point, then three equal steps to the greatest. An output with a greatest load and no nominal
// one takes the kit's proportions up to the greatest, and one with neither the kit's by drive.
BOOST_AUTO_TEST_CASE(load_index_with_the_nominal_load_in_the_middle) {
    const TempFolder scratch("aglo_characterise");
    Cell cell = paired_cell(scratch.path);
    const auto y = loads_of(cell, "Y");
    BOOST_TEST(near(y[1], 40e-15 * kit_loads[1] / kit_loads[3]));
    BOOST_TEST(near(y[3], 40e-15));
    BOOST_TEST(near(y[4], 40e-15 + 20e-15 / 3));
    BOOST_TEST(near(y.back(), 60e-15));
    for (std::size_t l = 1; l < grid; ++l) BOOST_TEST(y[l] > y[l - 1]);
    const auto z = loads_of(cell, "Z");
    BOOST_TEST(near(z[1], 24e-15 * kit_loads[1] / kit_loads.back()));
    BOOST_TEST(near(z.back(), 24e-15));
    cell.max_load.erase("Z");
    cell.drive = 2;
    BOOST_TEST(loads_of(cell, "Z").back() == 2 * kit_loads.back());
}

// A nominal load at the greatest, just past it, of no size or without a greatest is refused.
BOOST_AUTO_TEST_CASE(nominal_load_outside_its_range_is_refused) {
    const TempFolder scratch("aglo_characterise");
    Cell cell = paired_cell(scratch.path);
    cell.nominal_load["Y"] = 60e-15;
    BOOST_CHECK_EXCEPTION(loads_of(cell, "Y"), CharacteriseError,
                          [](const auto& error) { return says(error, "not between zero and its greatest"); });
    cell.nominal_load["Y"] = 60.001e-15;
    BOOST_CHECK_THROW(loads_of(cell, "Y"), CharacteriseError);
    cell.nominal_load["Y"] = 0;
    BOOST_CHECK_THROW(loads_of(cell, "Y"), CharacteriseError);
    cell.nominal_load["Y"] = 59.999e-15;
    BOOST_TEST(near(loads_of(cell, "Y")[3], 59.999e-15));
    cell.max_load.erase("Y");
    BOOST_CHECK_EXCEPTION(loads_of(cell, "Y"), CharacteriseError,
                          [](const auto& error) { return says(error, "no stated greatest load"); });
}

// Every copy holds the other output at its greatest load, and the arc's output has the index load alone.
BOOST_AUTO_TEST_CASE(deck_holds_the_other_output_at_its_greatest_load) {
    const TempFolder scratch("aglo_characterise");
    Cell cell = paired_cell(scratch.path);
    const auto found = arcs(cell);
    const Arc& z_arc = found.back();
    BOOST_REQUIRE(z_arc.output == "Z");
    const ArcRun run{&cell, &z_arc, z_arc.states.front(), kit_slews.front(), {1e-15, 2e-15}};
    const std::string deck = arc_deck(run, typical, pdk_root(), "arc.data");
    for (const std::string line : {"Cheld_y_1 y_1 0 6e-14", "Cheld_y_2 y_2 0 6e-14", "Cload_1 z_1 0 1e-15",
                                   "Cload_2 z_2 0 2e-15"})
        BOOST_TEST(deck.find(line) != std::string::npos, line);
    BOOST_TEST(deck.find("Cheld_z") == std::string::npos);
    BOOST_TEST(deck.find("Cfixture") == std::string::npos);
}

// The Liberty states the index and the held loads, gives each output that states its loads its own
// template, and the greatest load as max_capacitance.
BOOST_AUTO_TEST_CASE(liberty_states_the_held_loads) {
    const TempFolder scratch("aglo_characterise");
    CellTables tables;
    tables.cell = paired_cell(scratch.path);
    tables.arcs.push_back({arcs(tables.cell).front()});
    const std::string text = liberty({tables}, typical, "dls");
    BOOST_TEST(text.find("library (dls_typ_1p20V_25C)") != std::string::npos);
    BOOST_TEST(text.find("t_pair's load index is the total capacitance on each output pin") != std::string::npos);
    BOOST_TEST(text.find("greatest load (60 fF on Y and 24 fF on Z). During each arc the other output") != std::string::npos);
    BOOST_TEST(text.find("lu_table_template (TIMING_DELAY_7x7_t_pair_Y)") != std::string::npos);
    BOOST_TEST(text.find("lu_table_template (TIMING_DELAY_7x7_t_pair_Z)") != std::string::npos);
    BOOST_TEST(text.find("max_capacitance : 0.06;") != std::string::npos);
    BOOST_TEST(text.find("max_capacitance : 0.024;") != std::string::npos);
    BOOST_TEST(text.find("7x7ds") == std::string::npos);
}

// SCREENING
namespace {

// Both edges' delays as given, no transition
std::vector<Point> screened(const std::vector<double>& delays) {
    std::vector<Point> points(delays.size());
    for (std::size_t p = 0; p < delays.size(); ++p) points[p].fall_delay = points[p].rise_delay = delays[p];
    return points;
}

}  // namespace

// A state that is the slowest at one corner of the grid only is run as well, whichever state comes first.
BOOST_AUTO_TEST_CASE(every_state_slowest_at_a_corner_is_kept) {
    const auto one = screened({2e-10, 2e-10, 2e-10, 2e-10});
    const auto other = screened({1e-10, 1e-10, 2.1e-10, 1e-10});
    BOOST_TEST((slowest_states({one, other}) == std::set<std::size_t>{0, 1}));
    BOOST_TEST((slowest_states({other, one}) == std::set<std::size_t>{0, 1}));
    BOOST_TEST((slowest_states({one, screened({1e-10, 1e-10, 1.9e-10, 1e-10})}) == std::set<std::size_t>{0}));
    BOOST_TEST((slowest_states({screened({1e-10, 1e-10, 1.9e-10, 1e-10}), one}) == std::set<std::size_t>{1}));
    // Equal figures everywhere: the first state alone
    BOOST_TEST((slowest_states({one, one}) == std::set<std::size_t>{0}));
}

// A state that is the slowest at a corner by less than 1 % or 1 ps, whichever is larger, is covered
// by a state kept already; just past either margin it is run as well, whichever state comes first.
BOOST_AUTO_TEST_CASE(a_state_within_the_margin_is_not_run) {
    const auto slow = screened({300e-12, 300e-12, 300e-12, 300e-12});
    const auto just_inside = screened({100e-12, 100e-12, 302.9e-12, 100e-12});
    const auto just_past = screened({100e-12, 100e-12, 303.1e-12, 100e-12});
    BOOST_TEST((slowest_states({slow, just_inside}) == std::set<std::size_t>{0}));
    BOOST_TEST((slowest_states({just_inside, slow}) == std::set<std::size_t>{1}));
    BOOST_TEST((slowest_states({slow, just_past}) == std::set<std::size_t>{0, 1}));
    BOOST_TEST((slowest_states({just_past, slow}) == std::set<std::size_t>{0, 1}));
    // Below 100 ps the 1 ps margin is the larger one.
    const auto short_slow = screened({50e-12, 50e-12, 50e-12, 50e-12});
    BOOST_TEST((slowest_states({short_slow, screened({10e-12, 10e-12, 50.9e-12, 10e-12})}) == std::set<std::size_t>{0}));
    BOOST_TEST((slowest_states({short_slow, screened({10e-12, 10e-12, 51.1e-12, 10e-12})}) ==
                std::set<std::size_t>{0, 1}));
}

// A state whose transition is the greatest at a corner, by more than the margin, is run as well
// although its delay is not the greatest, whichever state comes first, on either edge.
BOOST_AUTO_TEST_CASE(a_state_with_the_greatest_transition_is_kept) {
    auto slow = screened({300e-12, 300e-12, 300e-12, 300e-12});
    auto long_edge = screened({200e-12, 200e-12, 200e-12, 200e-12});
    for (auto* points : {&slow, &long_edge})
        for (auto& point : *points) point.fall_transition = point.rise_transition = 400e-12;
    long_edge[1].fall_transition = 404.1e-12;
    BOOST_TEST((slowest_states({slow, long_edge}) == std::set<std::size_t>{0, 1}));
    BOOST_TEST((slowest_states({long_edge, slow}) == std::set<std::size_t>{0, 1}));
    long_edge[1].fall_transition = 400e-12;
    long_edge[2].rise_transition = 404.1e-12;
    BOOST_TEST((slowest_states({slow, long_edge}) == std::set<std::size_t>{0, 1}));
    BOOST_TEST((slowest_states({long_edge, slow}) == std::set<std::size_t>{0, 1}));
    // Within 1 % of the kept state's transition: not run
    long_edge[2].rise_transition = 403.9e-12;
    BOOST_TEST((slowest_states({slow, long_edge}) == std::set<std::size_t>{0}));
    BOOST_TEST((slowest_states({long_edge, slow}) == std::set<std::size_t>{1}));
}

// A state kept for the greatest delay of one edge covers the other edge wherever it comes within
// the margin there, whichever edge it was kept for.
BOOST_AUTO_TEST_CASE(a_state_kept_for_one_edge_covers_the_other) {
    auto rising = screened({300e-12, 300e-12, 300e-12, 300e-12});
    auto other = screened({300e-12, 300e-12, 300e-12, 300e-12});
    for (auto& point : rising) point.rise_delay = 500e-12;
    other[3].fall_delay = 302.9e-12;
    BOOST_TEST((slowest_states({rising, other}) == std::set<std::size_t>{0}));
    BOOST_TEST((slowest_states({other, rising}) == std::set<std::size_t>{1}));
    other[3].fall_delay = 303.1e-12;
    BOOST_TEST((slowest_states({rising, other}) == std::set<std::size_t>{0, 1}));
    BOOST_TEST((slowest_states({other, rising}) == std::set<std::size_t>{0, 1}));
    // The same with the edges swapped
    for (auto* points : {&rising, &other})
        for (auto& point : *points) std::swap(point.rise_delay, point.fall_delay);
    BOOST_TEST((slowest_states({rising, other}) == std::set<std::size_t>{0, 1}));
    other[3].rise_delay = 302.9e-12;
    BOOST_TEST((slowest_states({other, rising}) == std::set<std::size_t>{1}));
}

// One state near the greatest at both points is enough, where taking the greatest at each point
// would run two.
BOOST_AUTO_TEST_CASE(the_fewest_states_are_kept) {
    const auto first = screened({300e-12, 100e-12});
    const auto middle = screened({299e-12, 299e-12});
    const auto last = screened({100e-12, 300e-12});
    BOOST_TEST((slowest_states({first, middle, last}) == std::set<std::size_t>{1}));
    BOOST_TEST((slowest_states({last, middle, first}) == std::set<std::size_t>{1}));
    BOOST_TEST((slowest_states({first, screened({296e-12, 296e-12}), last}) == std::set<std::size_t>{0, 2}));
}

BOOST_AUTO_TEST_CASE(screening_with_missing_points_is_refused) {
    BOOST_CHECK_THROW(slowest_states({}), CharacteriseError);
    BOOST_CHECK_THROW(slowest_states({{}, {}}), CharacteriseError);
    BOOST_CHECK_THROW(slowest_states({screened({1e-10, 1e-10}), screened({1e-10})}), CharacteriseError);
    auto garbled = screened({1e-10, 1e-10});
    garbled[1].fall_transition = std::nan("");
    BOOST_CHECK_THROW(slowest_states({screened({1e-10, 1e-10}), garbled}), CharacteriseError);
}

// CONFIGURATION
BOOST_AUTO_TEST_CASE(cells_of_the_block_configuration) {
    BOOST_TEST(library_cells(source, fs::path("signoff") / "dls.toml") == std::vector<std::string>{"ag_pdslice_2"});
    const TempFolder scratch("aglo_characterise");
    BOOST_CHECK_EXCEPTION(library_cells(scratch.path, "none.toml"), CharacteriseError,
                          [](const auto& error) { return says(error, "cannot be read"); });
    const std::vector<std::pair<std::string, std::string>> refused = {
        {"[library]\ncells = [\"a\", b]\n", "cannot read the cell b"},
        {"[library]\ncells = \"a\"\n", "cannot read the cells"},
        {"[library]\ncells = []\n", "no cell"},
        {"[routed]\ncells = [\"a\"]\n", "no cells in [library]"},
    };
    for (const auto& [text, message] : refused) {
        write_file(scratch.path / "c.toml", text);
        BOOST_CHECK_EXCEPTION(library_cells(scratch.path, "c.toml"), CharacteriseError,
                              [&](const auto& error) { return says(error, message); });
    }
}

// SETTLING WINDOW
namespace {

// An inverter whose output settles through a resistor into the 1 fF load, tau = R x 1 fF
Cell slow_inverter(const fs::path& folder, const std::string& resistance) {
    Cell cell = inverter(folder, "X0 m A VSS VSS sg13_lv_nmos w=1u l=0.13u\nX1 m A VDD VDD sg13_lv_pmos w=2u l=0.13u\n"
                                 "R1 m Y " + resistance + "\n.ends\n");
    cell.ports = netlist_ports(cell);
    return cell;
}

std::vector<Point> run_slow(const Cell& cell, const fs::path& folder, int& retried) {
    static const Arc arc = arcs(cell).front();
    const ArcRun run{&cell, &arc, arc.states.front(), kit_slews.front(), {1e-15}};
    const Setup setup{pdk_root(), folder, 1, false};
    return run_arc(run, typical, setup, folder / "run", retried);
}

}  // namespace

// The first window gives 1.05 ns to settle. Through 1 Mohm the output reaches 20 % about 1.9 ns
// after its input (tau about 1.2 ns, read from the waveform) and runs once more; through 1.8 Mohm
// (3.5 ns) it runs twice more, the most allowed; through 3.5 Mohm (6.8 ns) it fails.
BOOST_AUTO_TEST_CASE(unsettled_output_runs_with_a_longer_window) {
    const TempFolder scratch("aglo_characterise");
    int retried = 0;
    const auto once = run_slow(slow_inverter(scratch.path, "1meg"), scratch.path, retried);
    BOOST_TEST(retried == 1);
    BOOST_TEST(once.front().fall_delay > 0.5e-9);
    retried = 0;
    run_slow(slow_inverter(scratch.path, "1.8meg"), scratch.path, retried);
    BOOST_TEST(retried == retries);
    retried = 0;
    BOOST_CHECK_EXCEPTION(run_slow(slow_inverter(scratch.path, "3.5meg"), scratch.path, retried),
                          measure::MeasureError, [](const auto& error) { return says(error, "does not reach"); });
    BOOST_TEST(retried == retries);
}

// An output that never moves runs again as often, then fails: a measurement cannot tell it from
// one that has not moved yet.
BOOST_AUTO_TEST_CASE(output_that_never_moves_fails_after_the_reruns) {
    const TempFolder scratch("aglo_characterise");
    Cell cell = inverter(scratch.path, "R1 Y VSS 1k\nC1 A VSS 1f\nR2 VDD VSS 1meg\n.ends\n");
    cell.ports = netlist_ports(cell);
    int retried = 0;
    BOOST_CHECK_EXCEPTION(run_slow(cell, scratch.path, retried), measure::MeasureError,
                          [](const auto& error) { return says(error, "does not cross 50 % of VDD"); });
    BOOST_TEST(retried == retries);
}

// Two outputs that follow one input in the same side state run in folders of their own, in
// parallel, and each gets its own tables (the slice's GATE_P and GATE_N from DATA_IN once shared one).
BOOST_AUTO_TEST_CASE(outputs_of_one_input_run_apart) {
    const TempFolder scratch("aglo_characterise");
    Cell cell = inverter(scratch.path, "");
    cell.name = "t_pair";
    cell.outputs = {{"Y", "!A"}, {"Z", "A"}};
    cell.netlist = scratch.path / "t_pair.spice";
    write_file(cell.netlist, ".subckt t_pair Y Z A VDD VSS\n"
                             "X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nX1 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u\n"
                             "X2 Z Y VSS VSS sg13_lv_nmos w=1u l=0.13u\nX3 Z Y VDD VDD sg13_lv_pmos w=2u l=0.13u\n.ends\n");
    Setup setup{pdk_root(), scratch.path / "runs", 2, false};
    Count count;
    const auto tables = characterise::characterise({cell}, typical, setup, count);
    BOOST_REQUIRE(tables.front().arcs.size() == 2u);
    const auto& y = tables.front().arcs[0];
    const auto& z = tables.front().arcs[1];
    BOOST_TEST(y.arc.output == "Y");
    BOOST_TEST(!y.arc.positive);
    BOOST_TEST(z.arc.positive);
    // Z follows Y through a second stage, so at the least load, where Y's own load is Z's gate in
    // both arcs, Z is the later at every slew.
    for (std::size_t s = 0; s < grid; ++s) {
        BOOST_TEST(z.cell_rise[s][0] > y.cell_fall[s][0]);
        BOOST_TEST(z.cell_fall[s][0] > y.cell_rise[s][0]);
    }
}

// Configuration lines: an included file in place, tables and keys in order, and a multi-line
// string's body left out even where a line of it holds "=".
BOOST_AUTO_TEST_CASE(configuration_lines_follow_includes) {
    const TempFolder scratch("aglo_characterise");
    fs::create_directories(scratch.path / "signoff");
    write_file(scratch.path / "signoff" / "part.toml", "[[corner]]\nname = \"a\" # first\nvdd = 1.2\n");
    write_file(scratch.path / "signoff" / "whole.toml",
               "include = \"signoff/part.toml\"\n\n[[cell]]\nname = \"x\"\nfixture = \"\"\"\nV1 a b dc=1\n\"\"\"\n"
               "[library]\ncells = [\"x\"]\n");
    const auto lines = text::config_lines(scratch.path, fs::path("signoff") / "whole.toml");
    std::vector<std::string> seen;
    for (const auto& line : lines) seen.push_back(line.table + " " + line.key + "=" + line.value);
    const std::vector<std::string> wanted = {"[[corner]] =", "[[corner]] name=\"a\"", "[[corner]] vdd=1.2",
                                             "[[cell]] =", "[[cell]] name=\"x\"", "[[cell]] fixture=\"\"\"",
                                             "[library] =", "[library] cells=[\"x\"]"};
    BOOST_TEST(seen == wanted, boost::test_tools::per_element());
    BOOST_TEST(lines[1].where.find("part.toml:2") != std::string::npos);
    write_file(scratch.path / "signoff" / "broken.toml", "include = \"signoff/none.toml\"\n");
    BOOST_CHECK_EXCEPTION(text::config_lines(scratch.path, fs::path("signoff") / "broken.toml"), text::ConfigError,
                          [](const auto& error) { return says(error, "none.toml: cannot be read"); });
}

// ENERGY AND INPUT CHARGE
// Ideal switches charge 100 fF from VDD through 1 kOhm, so the rise draws exactly C VDD^2 and the
// fall draws nothing; the input is 10 fF. The supply's charge comes from the deck's integrators and
// must hold to 0.1 % at the long steps of a slow edge, in both the rise and the input's charge.
BOOST_AUTO_TEST_CASE(energy_and_input_charge_of_an_ideal_cell) {
    const TempFolder scratch("aglo_characterise");
    Cell cell = inverter(scratch.path, "S1 VDD Y VDD A ideal\nS2 Y VSS A VSS ideal\nC1 A VSS 10f\n"
                                       ".model ideal sw vt=0.6 vh=0.05 ron=1k roff=1e15\n.ends\n");
    cell.ports = netlist_ports(cell);
    const Arc arc = arcs(cell).front();
    const double load = 100e-15;
    for (const double slew : {kit_slews.front(), kit_slews[5]}) {
        const ArcRun run{&cell, &arc, arc.states.front(), slew, {load}};
        const Setup setup{pdk_root(), scratch.path, 1, false};
        int retried = 0;
        const Point point = run_arc(run, typical, setup, scratch.path / ("slew" + std::to_string(slew)), retried).front();
        const double vdd = typical.vdd;
        BOOST_TEST_MESSAGE("slew " << slew * 1e12 << " ps: rise " << point.rise_energy * 1e15 << " fJ, fall "
                                   << point.fall_energy * 1e15 << " fJ, input " << point.charge_rising_input * 1e15
                                   << " and " << point.charge_falling_input * 1e15 << " fC");
        BOOST_TEST(std::abs(point.rise_energy - load * vdd * vdd) <= 1e-3 * load * vdd * vdd);
        BOOST_TEST(std::abs(point.fall_energy) <= 1e-3 * load * vdd * vdd);
        BOOST_TEST(std::abs(point.charge_rising_input - 10e-15 * vdd) <= 1e-3 * 10e-15 * vdd);
        BOOST_TEST(std::abs(point.charge_falling_input - 10e-15 * vdd) <= 1e-3 * 10e-15 * vdd);
    }
}

// Ideal switches again, with a second output Z = A held at its greatest load, 30 fF. Z charges from VDD while the input
// rises and Y falls, and that charge is Z's switching energy, so the fall energy of Y stays zero.
BOOST_AUTO_TEST_CASE(energy_leaves_out_the_held_output) {
    const TempFolder scratch("aglo_characterise");
    Cell cell = paired_cell(scratch.path);
    cell.netlist = scratch.path / "t_pair.spice";
    write_file(cell.netlist, ".subckt t_pair Y Z A VDD VSS\nS1 VDD Y VDD A ideal\nS2 Y VSS A VSS ideal\n"
                             "S3 VDD Z A VSS ideal\nS4 Z VSS VDD A ideal\n"
                             ".model ideal sw vt=0.6 vh=0.05 ron=1k roff=1e15\n.ends\n");
    cell.nominal_load = {{"Z", 20e-15}};
    cell.max_load = {{"Z", 30e-15}};
    const Arc arc = arcs(cell).front();
    BOOST_REQUIRE(arc.output == "Y");
    const double load = 100e-15, vdd = typical.vdd;
    const ArcRun run{&cell, &arc, arc.states.front(), kit_slews[3], {load}};
    const Setup setup{pdk_root(), scratch.path, 1, false};
    int retried = 0;
    const Point point = run_arc(run, typical, setup, scratch.path / "held", retried).front();
    BOOST_TEST_MESSAGE("rise " << point.rise_energy * 1e15 << " fJ, fall " << point.fall_energy * 1e15 << " fJ");
    BOOST_TEST(std::abs(point.rise_energy - load * vdd * vdd) <= 1e-3 * load * vdd * vdd);
    BOOST_TEST(std::abs(point.fall_energy) <= 1e-3 * 30e-15 * vdd * vdd);
}
