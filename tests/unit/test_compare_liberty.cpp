#define BOOST_TEST_MODULE compare_liberty
#include <boost/test/unit_test.hpp>

#include "characterise/compare.hpp"
#include "files.hpp"

#include <filesystem>
#include <sstream>
#include <string>

namespace fs = std::filesystem;
using aglo::characterise::Difference;
using aglo::characterise::LibertyComparison;

namespace {

// Every number below is written once, so a case can change one entry by its text.
const std::string cell_x =
    "  cell (x) {\n"
    "    cell_leakage_power : 120.5;\n"
    "    leakage_power () { value : 100.25; when : \"A\"; }\n"
    "    leakage_power () { value : 140.75; when : \"!A\"; }\n"
    "    pin (A) { direction : input; capacitance : 0.00412; rise_capacitance : 0.00408; fall_capacitance : 0.00416; }\n"
    "    pin (Y) {\n"
    "      direction : output;\n"
    "      timing () {\n"
    "        related_pin : \"A\";\n"
    "        cell_rise (delay_2x3) { values (\"0.0201, 0.0502, 0.2003\", \\\n"
    "                                        \"0.0304, 0.0605, 0.2106\"); }\n"
    "        cell_fall (delay_2x3) { values (\"1.0007, 1.1008, 1.2009\", \"1.3001, 1.4002, 1.5003\"); }\n"
    "      }\n"
    "      internal_power () {\n"
    "        related_pin : \"A\";\n"
    "        rise_power (power_2x3) { values (\"0.00511, 0.00522, 0.00533\", \"0.00544, 0.00555, 0.00566\"); }\n"
    "      }\n"
    "    }\n"
    "  }\n";

const std::string cell_y =
    "  cell (y) {\n"
    "    cell_leakage_power : 80.5;\n"
    "    pin (A) { direction : input; capacitance : 0.00213; }\n"
    "    pin (Y) {\n"
    "      direction : output;\n"
    "      timing () {\n"
    "        related_pin : \"A\";\n"
    "        cell_rise (delay_2x3) { values (\"0.0711, 0.0722, 0.0733\", \"0.0744, 0.0755, 0.0766\"); }\n"
    "      }\n"
    "    }\n"
    "  }\n";

std::string library(bool y_first = false) {
    return "library (test) {\n"
           "  time_unit : \"1ns\";\n"
           "  capacitive_load_unit (1,pf);\n"
           "  leakage_power_unit : \"1pW\";\n"
           "  lu_table_template (delay_2x3) {\n"
           "    variable_1 : input_net_transition;\n"
           "    variable_2 : total_output_net_capacitance;\n"
           "    index_1 (\"0.01, 0.1\");\n"
           "    index_2 (\"0.001, 0.01, 0.1\");\n"
           "  }\n"
           "  power_lut_template (power_2x3) {\n"
           "    variable_1 : input_transition_time;\n"
           "    variable_2 : total_output_net_capacitance;\n"
           "    index_1 (\"0.02, 0.2\");\n"
           "    index_2 (\"0.002, 0.02, 0.2\");\n"
           "  }\n" +
           (y_first ? cell_y + cell_x : cell_x + cell_y) + "}\n";
}

// The text with its one occurrence of `from` replaced
std::string changed(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    BOOST_REQUIRE_MESSAGE(at != std::string::npos, from + " is not in the text");
    BOOST_REQUIRE_MESSAGE(text.find(from, at + 1) == std::string::npos, from + " is in the text twice");
    return text.replace(at, from.size(), to);
}

struct Run {
    int status = -1;
    std::string out;
    std::string error;
    bool has(const std::string& part) const { return out.find(part) != std::string::npos; }
};

// aglo compare-liberty on the two texts, written to a scratch folder
Run compare(const std::string& committed, const std::string& fresh) {
    const aglo::test::TempFolder folder("aglo_compare");
    aglo::test::write_file(folder.path / "committed.lib", committed);
    aglo::test::write_file(folder.path / "new.lib", fresh);
    std::ostringstream out, error;
    Run run;
    run.status = aglo::characterise::compare_liberty_command(folder.path / "committed.lib", folder.path / "new.lib",
                                                             out, error);
    run.out = out.str();
    run.error = error.str();
    BOOST_TEST_MESSAGE(run.out + run.error);
    return run;
}

bool matches(const Run& run) {
    return run.status == 0 && run.has("\nLIBERTY MATCH\n") && !run.has("FAIL") && !run.has("LIBERTY DIFFER");
}

bool differs(const Run& run) {
    return run.status == 1 && run.has("LIBERTY DIFFER\n") && !run.has("LIBERTY MATCH");
}

bool refused(const Run& run, const std::string& part) {
    return run.status == 2 && run.out.find("LIBERTY MATCH") == std::string::npos &&
           run.error.find(part) != std::string::npos;
}

}  // namespace

BOOST_AUTO_TEST_CASE(same_file_matches_with_every_kind) {
    const Run run = compare(library(), library());
    BOOST_TEST(matches(run), run.out);
    BOOST_TEST(run.has("cell_rise: 12 entries, largest 0 ns (0 %)"), run.out);
    BOOST_TEST(run.has("cell_fall: 6 entries"), run.out);
    BOOST_TEST(run.has("rise_power: 6 entries, largest 0 (0 %)"), run.out);
    BOOST_TEST(run.has("capacitance: 4 entries, largest 0 pf (0 %)"), run.out);
    BOOST_TEST(run.has("leakage: 4 entries, largest 0 pW (0 %)"), run.out);
}

// 1 % of each kind, on a time entry where 1 % is more than 0.5 ps
BOOST_AUTO_TEST_CASE(one_percent_limit) {
    const std::vector<std::tuple<std::string, std::string, std::string>> cases = {
        {"0.00544", "0.0054950", "0.0054939"},  // rise_power, 1.010 % and 0.990 %
        {"0.00412", "0.0041617", "0.0041608"},  // capacitance
        {"140.75", "142.17", "142.15"},         // leakage_power
        {"120.5", "121.72", "121.70"},          // cell_leakage_power
        {"1.4002", "1.4144", "1.4140"},         // cell_fall, 1 % is 14 ps
    };
    for (const auto& [committed, past, inside] : cases) {
        const Run failing = compare(library(), changed(library(), committed, past));
        BOOST_TEST(differs(failing), committed + " to " + past + "\n" + failing.out);
        const Run passing = compare(library(), changed(library(), committed, inside));
        BOOST_TEST(matches(passing), committed + " to " + inside + "\n" + passing.out);
    }
    const Run failing = compare(library(), changed(library(), "1.4002", "1.4144"));
    BOOST_TEST(failing.has("FAIL cell_fall x Y timing from A cell_fall row 2 column 2: 1.4002 committed, 1.4144 new, "
                           "+0.0142 ns (+1.014 %), limit 0.014002 ns\n"),
               failing.out);
    BOOST_TEST(matches(compare(library(), changed(library(), "1.4002", "1.414202"))));  // exactly 1 %
}

// 1 % of 20.1 ps is 0.2 ps, so the 0.5 ps floor holds
BOOST_AUTO_TEST_CASE(half_picosecond_limit) {
    const Run failing = compare(library(), changed(library(), "0.0201", "0.02061"));
    BOOST_TEST(differs(failing), failing.out);
    BOOST_TEST(failing.has("FAIL cell_rise x Y timing from A cell_rise row 1 column 1: 0.0201 committed, 0.02061 new, "
                           "+0.00051 ns (+2.537 %), limit 0.0005 ns\n"),
               failing.out);
    BOOST_TEST(matches(compare(library(), changed(library(), "0.0201", "0.02059"))));
    BOOST_TEST(differs(compare(library(), changed(library(), "0.0201", "0.01959"))));
    BOOST_TEST(matches(compare(library(), changed(library(), "0.0201", "0.01961"))));

    // Power tables have no such floor
    BOOST_TEST(differs(compare(library(), changed(library(), "0.00511", "0.00517"))));
}

// Two cell_rise differences within the limits, the larger of either sign in either cell, with the
// cells in either order in the files
BOOST_AUTO_TEST_CASE(largest_whatever_the_sign_and_order) {
    struct Case {
        std::string x_value, y_value, largest;
    };
    const std::vector<Case> cases = {
        {"0.20892", "0.076983", "largest -0.00168 ns (-0.798 %) at x Y timing from A cell_rise row 2 column 3\n"},
        {"0.21228", "0.076217", "largest +0.00168 ns (+0.798 %) at x Y timing from A cell_rise row 2 column 3\n"},
        {"0.211653", "0.07599", "largest -0.00061 ns (-0.796 %) at y Y timing from A cell_rise row 2 column 3\n"},
        {"0.209547", "0.07721", "largest +0.00061 ns (+0.796 %) at y Y timing from A cell_rise row 2 column 3\n"},
    };
    for (const auto& [x_value, y_value, largest] : cases)
        for (const bool y_first : {false, true}) {
            const std::string fresh = changed(changed(library(y_first), "0.2106", x_value), "0.0766", y_value);
            const Run run = compare(library(!y_first), fresh);
            BOOST_TEST(matches(run), run.out);
            BOOST_TEST(run.has("cell_rise: 12 entries, " + largest), run.out);
        }

    // Within one table, the larger first and then second
    const std::vector<Case> in_table = {
        {"0.0199", "0.20050", "largest -0.0002 ns (-0.995 %) at x Y timing from A cell_rise row 1 column 1\n"},
        {"0.02008", "0.19900", "largest -0.0013 ns (-0.649 %) at x Y timing from A cell_rise row 1 column 3\n"},
    };
    for (const auto& [first, second, largest] : in_table) {
        const Run run = compare(library(), changed(changed(library(), "0.0201", first), "0.2003", second));
        BOOST_TEST(matches(run), run.out);
        BOOST_TEST(run.has("cell_rise: 12 entries, " + largest), run.out);
    }
}

// The ordering itself, each pair both ways round
BOOST_AUTO_TEST_CASE(larger_in_both_orders) {
    auto entry = [](double committed, double fresh, const std::string& where) {
        Difference difference;
        difference.kind = "cell_rise";
        difference.where = where;
        difference.committed = committed;
        difference.fresh = fresh;
        return difference;
    };
    const std::vector<std::pair<Difference, Difference>> pairs = {
        {entry(1, 0.98, "b"), entry(1, 1.01, "a")},     // -2 % over +1 %
        {entry(0.1, 0.102, "b"), entry(1, 1.01, "a")},  // relative before absolute
        {entry(2, 2.5, "b"), entry(1, 1.25, "a")},      // equal relative, greater absolute
        {entry(1, 1.25, "a"), entry(1, 0.75, "b")},     // equal size, the earlier location
        {entry(0, 1e-6, "b"), entry(1, 1.5, "a")},      // committed 0
    };
    for (const auto& [greater, lesser] : pairs) {
        BOOST_TEST(aglo::characterise::larger(greater, lesser), greater.where + " over " + lesser.where);
        BOOST_TEST(!aglo::characterise::larger(lesser, greater), lesser.where + " under " + greater.where);
    }
}

BOOST_AUTO_TEST_CASE(missing_in_either_file) {
    const std::string without_fall = changed(
        library(), "        cell_fall (delay_2x3) { values (\"1.0007, 1.1008, 1.2009\", \"1.3001, 1.4002, 1.5003\"); }\n", "");
    Run run = compare(library(), without_fall);
    BOOST_TEST(differs(run), run.out);
    BOOST_TEST(run.has("FAIL table x Y timing from A cell_fall: missing in the new file\n"), run.out);
    run = compare(without_fall, library());
    BOOST_TEST(differs(run), run.out);
    BOOST_TEST(run.has("FAIL table x Y timing from A cell_fall: missing in the committed file\n"), run.out);

    // A cell, named once rather than by its tables
    const std::string without_y = changed(library(), cell_y, "");
    run = compare(library(), without_y);
    BOOST_TEST(differs(run), run.out);
    BOOST_TEST(run.has("FAIL cell y: missing in the new file\n"), run.out);
    BOOST_TEST(run.out.find("FAIL table y") == std::string::npos, run.out);
    run = compare(without_y, library());
    BOOST_TEST(run.has("FAIL cell y: missing in the committed file\n"), run.out);

    // An arc, a pin and a value
    const std::string renamed = changed(library(), "capacitance : 0.00213; }", "capacitance : 0.00213; }\n    pin (B) { direction : input; }");
    BOOST_TEST(compare(library(), renamed).has("FAIL pin y B: missing in the committed file\n"));
    const std::string without_power = changed(library(), "      internal_power () {\n        related_pin : \"A\";\n", "      internal_power () {\n        related_pin : \"B\";\n");
    run = compare(library(), without_power);
    BOOST_TEST(run.has("FAIL arc x Y internal_power from A: missing in the new file\n"), run.out);
    BOOST_TEST(run.has("FAIL arc x Y internal_power from B: missing in the committed file\n"), run.out);
    run = compare(changed(library(), " rise_capacitance : 0.00408;", ""), library());
    BOOST_TEST(differs(run), run.out);
    BOOST_TEST(run.has("FAIL value x A rise_capacitance: missing in the committed file\n"), run.out);
}

BOOST_AUTO_TEST_CASE(different_indices) {
    Run run = compare(library(), changed(library(), "index_2 (\"0.001, 0.01, 0.1\")", "index_2 (\"0.001, 0.01, 0.12\")"));
    BOOST_TEST(differs(run), run.out);
    BOOST_TEST(run.has("FAIL x Y timing from A cell_rise: index_2 (0.001, 0.01, 0.1) in the committed file, "
                       "(0.001, 0.01, 0.12) in the new one\n"),
               run.out);
    BOOST_TEST(run.has("FAIL y Y timing from A cell_rise: index_2"), run.out);

    // An index of the table's own, over its template's
    run = compare(library(), changed(library(), "cell_fall (delay_2x3) { values", "cell_fall (delay_2x3) { index_1 (\"0.01, 0.2\"); values"));
    BOOST_TEST(differs(run), run.out);
    BOOST_TEST(run.has("FAIL x Y timing from A cell_fall: index_1 (0.01, 0.1) in the committed file, (0.01, 0.2) in the new one\n"),
               run.out);

    // Written to another digit, within 1e-9
    BOOST_TEST(matches(compare(library(), changed(library(), "index_1 (\"0.02, 0.2\")", "index_1 (\"0.0200000000001, 0.2\")"))));
}

BOOST_AUTO_TEST_CASE(unit_differs) {
    const Run run = compare(library(), changed(library(), "time_unit : \"1ns\"", "time_unit : \"1ps\""));
    BOOST_TEST(differs(run), run.out);
    BOOST_TEST(run.has("FAIL time_unit: 1ns in the committed file, 1ps in the new one\n"), run.out);
}

BOOST_AUTO_TEST_CASE(garbled_and_missing_files_refused) {
    const std::string garbled[] = {
        changed(library(), "  }\n}\n", "  }\n"),                      // a brace short
        changed(library(), "0.0502", "fast"),                       // a word in a row
        changed(library(), "0.0502", "0.05x02"),
        changed(library(), "0.0502", "nan"),
        changed(library(), ", 0.2003", ""),                         // a row short
        changed(library(), "\"0.0304, 0.0605, 0.2106\"", "\"0.0304, 0.0605, 0.2106, 0.3\""),
        changed(library(), "\"0.0304, 0.0605, 0.2106\"", "\"\""),
        changed(library(), "capacitance : 0.00213", "capacitance : small"),
        changed(library(), "time_unit : \"1ns\";\n", ""),
        changed(library(), "lu_table_template (delay_2x3)", "lu_table_template (delay_3x3)"),
    };
    for (const auto& text : garbled) {
        const Run as_new = compare(library(), text);
        BOOST_TEST(refused(as_new, "new.lib"), as_new.out + as_new.error);
        const Run as_committed = compare(text, library());
        BOOST_TEST(refused(as_committed, "committed.lib"), as_committed.out + as_committed.error);
    }

    const aglo::test::TempFolder folder("aglo_compare");
    aglo::test::write_file(folder.path / "test.lib", library());
    for (const auto& [committed, fresh] : {std::pair{"missing.lib", "test.lib"}, std::pair{"test.lib", "missing.lib"}}) {
        std::ostringstream out, error;
        const int status = aglo::characterise::compare_liberty_command(folder.path / committed, folder.path / fresh, out, error);
        BOOST_TEST(status == 2);
        BOOST_TEST(out.str().find("LIBERTY MATCH") == std::string::npos);
        BOOST_TEST(error.str().find("missing.lib: cannot be read") != std::string::npos, error.str());
    }

    // A committed file with nothing to compare
    const std::string empty = "library (test) {\n  time_unit : \"1ns\";\n}\n";
    BOOST_TEST(refused(compare(empty, empty), "no table, capacitance or leakage value"));
}
