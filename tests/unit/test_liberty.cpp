#define BOOST_TEST_MODULE liberty
#include <boost/test/unit_test.hpp>

#include "views/liberty.hpp"
#include "views/views.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

namespace fs = std::filesystem;
using aglo::views::LibertyError;
using aglo::views::PathDelay;

namespace {

fs::path kit_typ() {
    const char* root = std::getenv("PDK_ROOT");
    BOOST_REQUIRE(root != nullptr);
    return fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
}

struct Temporary {
    fs::path folder;
    Temporary() {
        std::string pattern = (fs::temp_directory_path() / "aglo-liberty-XXXXXX").string();
        BOOST_REQUIRE(mkdtemp(pattern.data()) != nullptr);
        folder = pattern;
    }
    ~Temporary() {
        std::error_code error;
        fs::remove_all(folder, error);
    }
    fs::path write(const std::string& text) const {
        std::ofstream out(folder / "test.lib");
        out << text;
        return folder / "test.lib";
    }
};

std::function<bool(const LibertyError&)> says(const std::string& part) {
    return [part](const LibertyError& error) {
        BOOST_TEST_MESSAGE(error.what());
        return std::string(error.what()).find(part) != std::string::npos;
    };
}

// A cell with two timing groups from A, their middle entries given in that order
std::string two_arcs(double first_rise, double second_rise, const std::string& time_unit = "\"1ns\"") {
    auto table = [](double middle) {
        return "values (\"1, 2, 3\", \"4, " + std::to_string(middle) + ", 6\", \"7, 8, 9\");";
    };
    return "library (test) {\n  time_unit : " + time_unit + ";\n  cell (x) {\n    pin (Y) {\n      direction : output;\n"
           "      timing () { related_pin : \"A\"; when : \"B\"; cell_rise (t) { " + table(first_rise) +
           " } cell_fall (t) { " + table(0.5) + " } }\n"
           "      timing () { related_pin : \"A\"; when : \"!B\"; cell_rise (t) { " + table(second_rise) +
           " } cell_fall (t) { " + table(0.25) + " } }\n    }\n  }\n}\n";
}

}  // namespace

// The kit's sg13g2_nand2_1, A to Y: row 4, column 4 of cell_rise and cell_fall
BOOST_AUTO_TEST_CASE(kit_middle_entries) {
    const auto delays = aglo::views::path_delays(aglo::views::read_liberty(kit_typ()), "kit");
    const auto found = std::find_if(delays.begin(), delays.end(), [](const PathDelay& path) {
        return path.cell == "sg13g2_nand2_1" && path.input == "A" && path.output == "Y";
    });
    BOOST_REQUIRE(found != delays.end());
    BOOST_TEST(found->rise == 0.36541, boost::test_tools::tolerance(1e-9));
    BOOST_TEST(found->fall == 0.455491, boost::test_tools::tolerance(1e-9));
}

// The slowest timing group of a path, whichever comes first
BOOST_AUTO_TEST_CASE(slowest_group_in_both_orders) {
    const Temporary folder;
    for (const auto& [first, second] : {std::pair{0.3, 0.7}, std::pair{0.7, 0.3}}) {
        const auto delays = aglo::views::path_delays(aglo::views::read_liberty(folder.write(two_arcs(first, second))), "test");
        BOOST_REQUIRE(delays.size() == 1u);
        BOOST_TEST(delays[0].rise == 0.7, boost::test_tools::tolerance(1e-9));
        BOOST_TEST(delays[0].fall == 0.5, boost::test_tools::tolerance(1e-9));
    }
}

BOOST_AUTO_TEST_CASE(picoseconds_become_nanoseconds) {
    const Temporary folder;
    const auto delays = aglo::views::path_delays(aglo::views::read_liberty(folder.write(two_arcs(300, 700, "\"1ps\""))), "test");
    BOOST_TEST(delays[0].rise == 0.7, boost::test_tools::tolerance(1e-9));
}

BOOST_AUTO_TEST_CASE(unreadable_liberty_refused) {
    const Temporary folder;
    BOOST_CHECK_EXCEPTION(aglo::views::read_liberty(folder.folder / "missing.lib"), LibertyError, says("cannot be read"));
    BOOST_CHECK_EXCEPTION(aglo::views::read_liberty(folder.write("")), LibertyError, says("empty"));
    BOOST_CHECK_EXCEPTION(aglo::views::read_liberty(folder.write("library (x) {\n cell (y) {\n")), LibertyError,
                          says("is not closed"));
    BOOST_CHECK_EXCEPTION(aglo::views::read_liberty(folder.write("library (x) {\n a : ;\n}\n")), LibertyError,
                          says(":2: a: no value"));
    std::string garbled = two_arcs(0.3, 0.7);
    garbled.replace(garbled.find("4, "), 3, "4, x");
    BOOST_CHECK_EXCEPTION(aglo::views::path_delays(aglo::views::read_liberty(folder.write(garbled)), "test"),
                          LibertyError, says("is not a number"));
    BOOST_CHECK_EXCEPTION(aglo::views::path_delays(aglo::views::read_liberty(folder.write(two_arcs(0.3, 0.7, "\"1us\""))), "test"),
                          LibertyError, says("neither 1ns nor 1ps"));
}

BOOST_AUTO_TEST_CASE(specify_block_written_and_a_missing_path_refused) {
    const auto nand = aglo::cells::Description::load(fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_nand3_4.json");
    std::vector<PathDelay> delays = {{"ag_nand3_4", "A", "Y", 0.1, 0.2}, {"ag_nand3_4", "B", "Y", 0.3, 0.4},
                                     {"ag_nand3_4", "C", "Y", 0.5, 0.6}};
    const std::string text = aglo::views::verilog({nand}, &delays);
    BOOST_TEST(text.find("  specify\n    (A => Y) = (0.1000, 0.2000);\n") != std::string::npos, text);
    delays.pop_back();
    BOOST_CHECK_THROW(aglo::views::verilog({nand}, &delays), std::runtime_error);
    const std::vector<PathDelay> other = {{"ag_nor3_4", "A", "Y", 0.1, 0.2}};
    BOOST_TEST(aglo::views::verilog({nand}, &other).find("specify") == std::string::npos);
}

// The slice's outputs each follow four of its five inputs: a path for each of those, none for the
// calibration bit of the other output, and a missing one refused.
BOOST_AUTO_TEST_CASE(specify_paths_follow_the_function) {
    const auto slice = aglo::cells::Description::load(fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_pdslice_2.json");
    std::vector<PathDelay> delays;
    for (const std::string input : {"DATA_IN", "GLOBAL_EN", "ODT_EN", "BIT_CAL_P"})
        delays.push_back({"ag_pdslice_2", input, "GATE_P", 0.1, 0.2});
    for (const std::string input : {"DATA_IN", "GLOBAL_EN", "ODT_EN", "BIT_CAL_N"})
        delays.push_back({"ag_pdslice_2", input, "GATE_N", 0.3, 0.4});
    const std::string text = aglo::views::verilog({slice}, &delays);
    BOOST_TEST(text.find("(BIT_CAL_P => GATE_P) = (0.1000, 0.2000);") != std::string::npos, text);
    BOOST_TEST(text.find("(BIT_CAL_N => GATE_N) = (0.3000, 0.4000);") != std::string::npos, text);
    BOOST_TEST(text.find("(BIT_CAL_N => GATE_P)") == std::string::npos, text);
    BOOST_TEST(text.find("(BIT_CAL_P => GATE_N)") == std::string::npos, text);
    delays.erase(delays.begin() + 3);  // BIT_CAL_P to GATE_P
    BOOST_CHECK_EXCEPTION(aglo::views::verilog({slice}, &delays), std::runtime_error, [](const std::runtime_error& error) {
        return std::string(error.what()).find("no timing from BIT_CAL_P to GATE_P") != std::string::npos;
    });
}
