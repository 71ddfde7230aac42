#define BOOST_TEST_MODULE characterise
#include <boost/test/unit_test.hpp>

#include "cells/description.hpp"
#include "characterise/characterise.hpp"
#include "score/score.hpp"
#include "simulation/simulation.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace aglo;
using namespace aglo::characterise;

namespace {

const fs::path source = AGLO_SOURCE_DIR;

struct Scratch {
    fs::path folder;
    Scratch() {
        std::string pattern = (fs::temp_directory_path() / "aglo_characterise_XXXXXX").string();
        folder = mkdtemp(pattern.data());
    }
    ~Scratch() { fs::remove_all(folder); }
};

fs::path pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

void write(const fs::path& file, const std::string& text) { std::ofstream(file, std::ios::binary) << text; }

// An inverter's pins around the given subcircuit body
Cell inverter(const fs::path& folder, const std::string& body) {
    Cell cell;
    cell.name = "t_inv";
    cell.drive = 1;
    cell.inputs = {"A"};
    cell.outputs = {{"Y", "!A"}};
    cell.netlist = folder / "t_inv.spice";
    if (!body.empty()) write(cell.netlist, ".subckt t_inv Y A VDD VSS\n" + body);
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
    Scratch scratch;
    write(scratch.folder / "corners.toml", "[[corner]]\nname = \"odd\"\nlib = [\"odd.lib\"]\n");
    BOOST_CHECK_EXCEPTION(corners_of(scratch.folder, "corners.toml"), CharacteriseError,
                          [](const auto& error) { return says(error, "lacks its name, process or vdd"); });
}

// REFUSALS
BOOST_AUTO_TEST_CASE(missing_netlist_stops) {
    Scratch scratch;
    const Cell cell = inverter(scratch.folder, "");
    BOOST_CHECK_EXCEPTION(netlist_ports(cell), CharacteriseError,
                          [](const auto& error) { return says(error, "no extracted netlist of t_inv"); });
}

BOOST_AUTO_TEST_CASE(garbled_netlist_stops) {
    Scratch scratch;
    const Cell cell = inverter(scratch.folder, "X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n");  // no .ends
    BOOST_CHECK_EXCEPTION(netlist_ports(cell), CharacteriseError,
                          [](const auto& error) { return says(error, "garbled"); });
    write(cell.netlist, ".subckt t_inv Y A VSS\nR1 Y VSS 1k\n.ends\n");
    BOOST_CHECK_EXCEPTION(netlist_ports(cell), CharacteriseError,
                          [](const auto& error) { return says(error, "not the cell's pins"); });
}

BOOST_AUTO_TEST_CASE(ngspice_error_stops) {
    Scratch scratch;
    const Cell cell = inverter(scratch.folder, "X0 Y A VSS VSS no_such_model w=1u l=0.13u\n.ends\n");
    Setup setup{pdk_root(), scratch.folder / "runs", 1, false};
    Count count;
    BOOST_CHECK_EXCEPTION(characterise::characterise({cell}, typical, setup, count), CharacteriseError,
                          [](const auto& error) { return says(error, "typ_1p20V_25C t_inv") && says(error, "ngspice"); });
}

BOOST_AUTO_TEST_CASE(unmeasurable_run_stops) {
    // The output never leaves VSS.
    Scratch scratch;
    const Cell cell = inverter(scratch.folder, "R1 Y VSS 1k\nC1 A VSS 1f\nR2 VDD VSS 1meg\n.ends\n");
    Setup setup{pdk_root(), scratch.folder / "runs", 1, false};
    Count count;
    BOOST_CHECK_EXCEPTION(characterise::characterise({cell}, typical, setup, count), CharacteriseError,
                          [](const auto& error) { return says(error, "does not cross 50 % of VDD"); });
}

// AGAINST THE SCORE BENCH
// ag_nand3_4's arc from A at the least slew and the second load, by the characteriser's deck and by
// the score bench with that load, on the netlists of `aglo score` (build/score/extracted).
BOOST_AUTO_TEST_CASE(delay_agrees_with_the_score_bench) {
    const fs::path extracted = source / "build" / "score" / "extracted";
    if (!fs::is_regular_file(extracted / "ag_nand3_4.spice") || !fs::is_regular_file(extracted / "sg13g2_nand3_1.spice")) {
        BOOST_TEST_MESSAGE("skipped: no build/score/extracted; run make score first");
        return;
    }
    Scratch scratch;
    const auto description = cells::Description::load(source / "cells" / "ag_nand3_4.json");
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
    const fs::path ours = scratch.folder / "characterise";
    simulation::prepare_folder(ours, pdk_root());
    write(ours / "arc.sp", arc_deck(run, typical, pdk_root(), "arc.data"));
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
    const fs::path theirs = scratch.folder / "score";
    simulation::prepare_folder(theirs, pdk_root());
    write(theirs / "score.sp", score::edge_deck(pair, netlists, bench, score_run, "score.data"));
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
