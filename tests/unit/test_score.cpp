#define BOOST_TEST_MODULE score
#include <boost/test/unit_test.hpp>

#include "files.hpp"

#include "cells/description.hpp"
#include "score/score.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using aglo::test::read_text;
using aglo::test::TempFolder;
using aglo::test::write_file;
namespace score = aglo::score;
using aglo::score::ScoreError;
using aglo::score::Side;

namespace {

const fs::path source = AGLO_SOURCE_DIR;
const double vdd = 1.2;

fs::path pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

score::Pair pair_of(const std::string& cell) {
    return score::pair_of(aglo::cells::Description::load(source / "cells" / (cell + ".json")), source);
}

bool near(double value, double expected, double tolerance) {
    return std::fabs(value - expected) <= tolerance * std::fabs(expected);
}

void check_refused(const std::function<void()>& step, const std::vector<std::string>& words) {
    try {
        step();
        BOOST_ERROR("not refused");
    } catch (const ScoreError& error) {
        const std::string message = error.what();
        BOOST_TEST_MESSAGE(message);
        for (const auto& word : words)
            BOOST_CHECK_MESSAGE(message.find(word) != std::string::npos, "no '" << word << "' in: " << message);
    }
}

// IDEAL NAND3
// Ideal switches and capacitors in place of extracted netlists, so that every figure has a hand
// calculation. Each pull-up switch conducts while its input is below VDD/2, the series pull-down
// while all three are above. Pin A also couples to VDD, which draws current while A moves but no
// energy over a cycle.
struct Ideal {
    double pullup;    // ohms, one branch
    double pulldown;  // ohms, the whole chain
    double a, a_to_vdd, b, c;  // farads
};

std::string ideal_nand3(const std::string& name, const Ideal& cell) {
    auto value = [](double number) {
        std::ostringstream text;
        text << number;
        return text.str();
    };
    return "* " + name + " drawn with ideal switches\n"
           ".subckt " + name + " Y A B C VDD VSS\n"
           ".model up sw vt=-0.6 vh=0 ron=" + value(cell.pullup) + " roff=1e12\n"
           ".model down sw vt=0.6 vh=0 ron=" + value(cell.pulldown / 3) + " roff=1e12\n"
           "Sup_a VDD Y VSS A up\nSup_b VDD Y VSS B up\nSup_c VDD Y VSS C up\n"
           "Sdown_a Y n1 A VSS down\nSdown_b n1 n2 B VSS down\nSdown_c n2 VSS C VSS down\n"
           "Ca A 0 " + value(cell.a) + "\nCa_vdd A VDD " + value(cell.a_to_vdd) + "\n"
           "Cb B 0 " + value(cell.b) + "\nCc C 0 " + value(cell.c) + "\n"
           ".ends " + name + "\n";
}

const Ideal ours = {1000, 1500, 4e-15, 2e-15, 7e-15, 9e-15};
const Ideal kit = {8000, 3000, 1e-15, 0, 2e-15, 3e-15};  // four in parallel

score::Setup setup_in(const fs::path& folder) {
    score::Setup setup;
    setup.pdk_root = pdk_root();
    setup.extracted = folder / "extracted";
    setup.folder = folder / "runs";
    setup.jobs = 2;
    fs::create_directories(setup.extracted);
    return setup;
}

}  // namespace

// LOGIC
BOOST_AUTO_TEST_CASE(functions_at_levels) {
    const std::map<std::string, bool> levels = {{"A1", true}, {"A2", false}, {"B1", false}};
    BOOST_TEST(score::evaluate("!(A1&A2 | B1)", levels, "test"));
    BOOST_TEST(!score::evaluate("!((A1|A2)&!B1)", levels, "test"));
    check_refused([&] { score::evaluate("!(A1&C)", levels, "test"); }, {"no level for C"});
    check_refused([&] { score::evaluate("!(A1&A2", levels, "test"); }, {"missing ')'"});
}

// RUNS
BOOST_AUTO_TEST_CASE(every_sensitising_state_of_a_logic_cell) {
    const auto runs = score::runs(pair_of("ag_a21oi_4"));
    std::vector<std::string> labels;
    for (const auto& run : runs) labels.push_back(run.label());
    const std::vector<std::string> expected = {"A1 (A2=1 B1=0)", "A2 (A1=1 B1=0)", "B1 (A1=0 A2=0)", "B1 (A1=0 A2=1)",
                                               "B1 (A1=1 A2=0)"};
    BOOST_TEST(labels == expected, boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(slice_runs_every_data_state_and_one_state_of_each_control) {
    const auto pair = pair_of("ag_pdslice_2");
    BOOST_TEST(pair.reference == "kit_pdslice");
    BOOST_TEST(pair.deck.filename() == "score_slice.sp");
    std::vector<std::string> labels;
    for (const auto& run : score::runs(pair)) labels.push_back(run.label() + " " + std::to_string(run.outputs.size()));
    const std::vector<std::string> expected = {
        "DATA_IN (GLOBAL_EN=1 ODT_EN=0 BIT_CAL_P=0 BIT_CAL_N=1) 1",
        "DATA_IN (GLOBAL_EN=1 ODT_EN=0 BIT_CAL_P=1 BIT_CAL_N=0) 1",
        "DATA_IN (GLOBAL_EN=1 ODT_EN=0 BIT_CAL_P=1 BIT_CAL_N=1) 2",
        "GLOBAL_EN (DATA_IN=1 ODT_EN=0 BIT_CAL_P=1 BIT_CAL_N=1) 1",
        "ODT_EN (DATA_IN=1 GLOBAL_EN=0 BIT_CAL_P=1 BIT_CAL_N=1) 2",
        "BIT_CAL_P (DATA_IN=1 GLOBAL_EN=1 ODT_EN=1 BIT_CAL_N=1) 1",
        "BIT_CAL_N (DATA_IN=1 GLOBAL_EN=1 ODT_EN=1 BIT_CAL_P=1) 1"};
    BOOST_TEST(labels == expected, boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(held_outputs_after_each_edge) {
    const auto pair = pair_of("ag_nand3_4");
    std::vector<std::string> labels;
    for (const auto& held : score::held_outputs(pair, score::runs(pair))) labels.push_back(held.label());
    const std::vector<std::string> expected = {"A=1 B=1 C=1, Y held high", "A=0 B=1 C=1, Y held low",
                                               "A=1 B=0 C=1, Y held low", "A=1 B=1 C=0, Y held low"};
    BOOST_TEST(labels == expected, boost::test_tools::per_element());
}

// NETLISTS
BOOST_AUTO_TEST_CASE(kit_slice_subcircuit_from_its_verilog) {
    const auto module = score::read_module(source / "block" / "kit_slice.v", "kit_pdslice");
    BOOST_TEST(module.instances.size() == 19u);
    const std::map<std::string, std::vector<std::string>> ports = {
        {"sg13g2_inv_1", {"Y", "A", "VDD", "VSS"}},          {"sg13g2_inv_16", {"Y", "A", "VDD", "VSS"}},
        {"sg13g2_nand2_1", {"Y", "A", "B", "VDD", "VSS"}},   {"sg13g2_nor2_1", {"Y", "A", "B", "VDD", "VSS"}},
        {"sg13g2_and2_1", {"X", "A", "B", "VDD", "VSS"}},    {"sg13g2_or2_1", {"X", "A", "B", "VDD", "VSS"}},
        {"sg13g2_a21oi_2", {"Y", "A1", "A2", "B1", "VDD", "VSS"}},
        {"sg13g2_o21ai_1", {"Y", "A1", "A2", "B1", "VDD", "VSS"}}};
    auto names = module.ports;
    names.push_back("VDD");
    names.push_back("VSS");
    const std::string text = score::subcircuit(module, names, ports);
    BOOST_TEST(text.find(".subckt kit_pdslice GATE_P GATE_N DATA_IN GLOBAL_EN ODT_EN BIT_CAL_P BIT_CAL_N VDD VSS\n") == 0u);
    BOOST_TEST(text.find("Xgate_p_aoi GATE_P DATA_IN p_allow p_force VDD VSS sg13g2_a21oi_2\n") != std::string::npos);
    BOOST_TEST(text.find("Xp_load_inv p_load_inv_Y p_replica VDD VSS sg13g2_inv_16\n") != std::string::npos);

    auto missing = ports;
    missing.erase("sg13g2_or2_1");
    check_refused([&] { score::subcircuit(module, names, missing); }, {"n_allow_b_or", "no netlist of sg13g2_or2_1"});
}

BOOST_AUTO_TEST_CASE(missing_and_garbled_netlists_are_refused) {
    const TempFolder folder("aglo_score");
    const auto pair = pair_of("ag_nand3_4");
    const fs::path netlist = folder.path / "ag_nand3_4.spice";
    check_refused([&] { score::read_netlists(pair, folder.path); }, {netlist.string(), "no extracted netlist of ag_nand3_4"});

    write_file(netlist, "* cut short by a full disk\n.subckt ag_nand3_4 Y A B C VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos\n");
    check_refused([&] { score::read_netlists(pair, folder.path); }, {netlist.string(), "no .ends", "garbled"});

    write_file(netlist, "\x7f" "ELF binary\n");
    check_refused([&] { score::read_netlists(pair, folder.path); }, {netlist.string(), "no subcircuit ag_nand3_4"});

    write_file(netlist, ".subckt ag_nand3_4 Y A B VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos\n.ends\n");
    check_refused([&] { score::read_netlists(pair, folder.path); }, {"has ports Y A B VDD VSS", "not the pins of"});

    write_file(netlist, ideal_nand3("ag_nand3_4", ours));
    check_refused([&] { score::read_netlists(pair, folder.path); }, {"no extracted netlist of sg13g2_nand3_1"});
    write_file(folder.path / "sg13g2_nand3_1.spice", ideal_nand3("sg13g2_nand3_1", kit));
    BOOST_CHECK_NO_THROW(score::read_netlists(pair, folder.path));
}

BOOST_AUTO_TEST_CASE(areas_from_lef_size) {
    const fs::path lef = pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef";
    BOOST_TEST(near(score::lef_area(lef, "sg13g2_nand3_1"), 2.4 * 3.78, 1e-9));
    check_refused([&] { score::lef_area(lef, "sg13g2_nand9_1"); }, {"no SIZE for MACRO sg13g2_nand9_1"});
}

BOOST_AUTO_TEST_CASE(bench_fields) {
    BOOST_TEST(score::fill("a ${x} b", {{"x", "1"}}, "deck") == "a 1 b");
    check_refused([] { score::fill("a ${y} b", {{"x", "1"}}, "deck"); }, {"deck", "unknown field ${y}"});
}

// HAND CALCULATION
// Each output edge is an RC exponential: delay R C ln 2, transition R C ln 4, peak V/R, charge C V,
// so the crest factor is ln 4. Energy per transition is C V^2 / 2 and each pin's input capacitance
// is the sum of its capacitors.
BOOST_AUTO_TEST_CASE(ideal_cell_matches_the_hand_calculation) {
    const TempFolder folder("aglo_score");
    const auto setup = setup_in(folder.path);
    write_file(setup.extracted / "ag_nand3_4.spice", ideal_nand3("ag_nand3_4", ours));
    write_file(setup.extracted / "sg13g2_nand3_1.spice", ideal_nand3("sg13g2_nand3_1", kit));
    const auto pair = pair_of("ag_nand3_4");
    const auto results = score::score({pair}, setup);
    BOOST_TEST_REQUIRE(results.size() == 1u);
    const auto& result = results.front();

    const double load = 4 * 4 * 2.86745e-15;  // benches/score.sp
    struct Expected {
        Side side;
        double pullup, pulldown;
        std::map<std::string, double> input;
    };
    for (const auto& expected : {Expected{Side::ours, ours.pullup, ours.pulldown, {{"A", 6e-15}, {"B", 7e-15}, {"C", 9e-15}}},
                                 Expected{Side::reference, kit.pullup / 4, kit.pulldown / 4,
                                          {{"A", 4e-15}, {"B", 8e-15}, {"C", 12e-15}}}}) {
        const std::string name = score::side_name(expected.side);
        const auto& runs = result.figures.at(expected.side);
        BOOST_TEST_REQUIRE(runs.size() == 3u);
        for (std::size_t r = 0; r < runs.size(); ++r) {
            const auto& pin = result.runs[r].pin;
            BOOST_TEST_CONTEXT(name << " " << pin) {
                BOOST_TEST(near(runs[r].energy, load * vdd * vdd / 2, 0.01));
                for (const auto& edge : runs[r].edges) {
                    const double resistance = edge.input_rises ? expected.pulldown : expected.pullup;
                    const double time_constant = resistance * load;
                    BOOST_TEST(std::fabs(edge.delay - time_constant * std::log(2.0)) < 1e-12);
                    BOOST_TEST(near(edge.transition, time_constant * std::log(4.0), 0.01));
                    BOOST_TEST(near(edge.input_capacitance, expected.input.at(pin), 0.01));
                    if (edge.input_rises) {
                        BOOST_TEST(near(edge.peak_vss, vdd / resistance, 0.02));
                        BOOST_TEST(near(edge.returned, load * vdd, 0.01));
                        BOOST_TEST_REQUIRE(edge.crest_vss.has_value());
                        BOOST_TEST(near(*edge.crest_vss, std::log(4.0), 0.02));
                    } else if (pin != "A") {
                        BOOST_TEST(near(edge.peak_vdd, vdd / resistance, 0.02));
                        BOOST_TEST(near(edge.charge, load * vdd, 0.01));
                        BOOST_TEST_REQUIRE(edge.crest_vdd.has_value());
                        BOOST_TEST(near(*edge.crest_vdd, std::log(4.0), 0.02));
                    }
                }
            }
        }

        // The pull-down's current with Y held high, the pull-up's with Y held low
        for (std::size_t k = 0; k < result.held.size(); ++k) {
            const double resistance = result.held[k].high ? expected.pulldown : expected.pullup;
            BOOST_TEST(near(result.on_current.at(expected.side)[k], vdd / resistance, 1e-3));
        }
    }

    // Waveforms are deleted once measured.
    for (const auto& entry : fs::recursive_directory_iterator(setup.folder))
        BOOST_TEST(entry.path().filename() != "score.data");
}

// FAILED RUNS
BOOST_AUTO_TEST_CASE(ngspice_error_stops_the_score) {
    const TempFolder folder("aglo_score");
    const auto setup = setup_in(folder.path);
    write_file(setup.extracted / "ag_nand3_4.spice",
               ".subckt ag_nand3_4 Y A B C VDD VSS\nM1 Y A VSS VSS no_such_model w=1u l=0.13u\n.ends\n");
    write_file(setup.extracted / "sg13g2_nand3_1.spice", ideal_nand3("sg13g2_nand3_1", kit));
    check_refused([&] { score::score({pair_of("ag_nand3_4")}, setup); },
                  {"ag_nand3_4 A (B=1 C=1): ngspice", "score.log"});
}

BOOST_AUTO_TEST_CASE(measurement_that_cannot_be_taken_stops_the_score) {
    const TempFolder folder("aglo_score");
    const auto setup = setup_in(folder.path);
    write_file(setup.extracted / "ag_nand3_4.spice",
               ".subckt ag_nand3_4 Y A B C VDD VSS\nR1 VDD Y 1k\nCa A 0 1f\nCb B 0 1f\nCc C 0 1f\n.ends\n");
    write_file(setup.extracted / "sg13g2_nand3_1.spice", ideal_nand3("sg13g2_nand3_1", kit));
    check_refused([&] { score::score({pair_of("ag_nand3_4")}, setup); },
                  {"ag_nand3_4 A (B=1 C=1)", "score.data", "y_ours", "does not cross 50 %"});
}
