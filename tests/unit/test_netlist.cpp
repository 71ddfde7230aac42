#define BOOST_TEST_MODULE netlist
#include <boost/test/unit_test.hpp>

#include "block/netlist.hpp"
#include "kit/kit.hpp"
#include "support.hpp"

#include <boost/json.hpp>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
namespace json = boost::json;
using aglo::block::Instance;
using aglo::block::NetlistError;
using aglo::block::read_netlist;
using aglo::test::read_text;

namespace {

const std::string block_name = "driver_logic_segmented";
const fs::path fixture = fs::path(AGLO_SOURCE_DIR) / "tests" / "fixtures" / (block_name + ".json");

// A folder of its own under the system's temporary folder, removed afterwards
struct TempFolder {
    fs::path path;
    TempFolder() {
        std::string pattern = (fs::temp_directory_path() / "aglo_netlist_XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a temporary folder");
        path = pattern;
    }
    ~TempFolder() {
        std::error_code ignored;
        fs::remove_all(path, ignored);
    }
};

json::object fixture_document() { return json::parse(read_text(fixture)).as_object(); }

json::object& object_at(json::object& document, std::initializer_list<const char*> keys) {
    json::object* at = &document;
    for (const char* key : keys) at = &at->at(key).as_object();
    return *at;
}

void write_file(const fs::path& file, const std::string& text) {
    std::ofstream out(file, std::ios::binary);
    out << text;
}

// The edited copy must be refused with a message naming the copy and each of `words`
void check_refused(const std::string& text, const std::vector<std::string>& words) {
    const TempFolder folder;
    const fs::path copy = folder.path / (block_name + ".json");
    write_file(copy, text);
    try {
        read_netlist(copy, block_name);
        BOOST_ERROR("accepted the copy that should name " << words.front());
    } catch (const NetlistError& error) {
        const std::string message = error.what();
        BOOST_TEST_MESSAGE(message);
        BOOST_CHECK_MESSAGE(message.find(copy.string()) != std::string::npos, "no file in: " << message);
        for (const auto& word : words)
            BOOST_CHECK_MESSAGE(message.find(word) != std::string::npos, "no '" << word << "' in: " << message);
    }
}

void check_refused(const json::object& document, const std::vector<std::string>& words) {
    check_refused(json::serialize(document), words);
}

const Instance* find_instance(const std::vector<Instance>& instances, const std::string& name) {
    const auto found =
        std::find_if(instances.begin(), instances.end(), [&](const Instance& i) { return i.name == name; });
    return found == instances.end() ? nullptr : &*found;
}

}  // namespace

// MAPPING
BOOST_AUTO_TEST_CASE(fixture_gives_four_slices_and_one_inverter) {
    const auto netlist = read_netlist(fixture, block_name);
    BOOST_TEST(netlist.instances.size() == 5u);
    const auto slices = std::count_if(netlist.instances.begin(), netlist.instances.end(),
                                      [](const Instance& i) { return i.cell == "ag_pdslice_2"; });
    BOOST_TEST(slices == 4);
    for (int leg = 0; leg < 4; ++leg) {
        const std::string name = "LEG_" + std::to_string(leg) + "_PREDRV";
        const std::string bit = "[" + std::to_string(leg) + "]";
        BOOST_TEST_CONTEXT(name) {
            const auto* slice = find_instance(netlist.instances, name);
            BOOST_REQUIRE(slice);
            BOOST_TEST(slice->cell == "ag_pdslice_2");
            const std::vector<std::pair<std::string, std::string>> expected = {
                {"DATA_IN", "OUT"},           {"GLOBAL_EN", "EN"},          {"ODT_EN", "ODT_EN"},
                {"BIT_CAL_P", "CAL_PCODE" + bit}, {"BIT_CAL_N", "CAL_NCODE" + bit}, {"GATE_P", "PMOS_OUT" + bit},
                {"GATE_N", "NMOS_OUT" + bit}};
            BOOST_TEST((slice->pins == expected));
        }
    }
    const auto* leg_2 = find_instance(netlist.instances, "LEG_2_PREDRV");
    BOOST_REQUIRE(leg_2);
    BOOST_TEST((leg_2->pins[4] == std::pair<std::string, std::string>{"BIT_CAL_N", "CAL_NCODE[2]"}));

    const auto* inverter = find_instance(netlist.instances, "M_RX");
    BOOST_REQUIRE(inverter);
    BOOST_TEST(inverter->cell == "sg13g2_inv_1");
    BOOST_TEST((inverter->pins == std::vector<std::pair<std::string, std::string>>{{"A", "FET_IN"}, {"Y", "IN"}}));
    BOOST_TEST(!find_instance(netlist.instances, "M_RX_P"));
    BOOST_TEST(!find_instance(netlist.instances, "M_RX_N"));
}

BOOST_AUTO_TEST_CASE(verilog_has_buses_and_no_supplies) {
    const auto netlist = read_netlist(fixture, block_name);
    const std::string text = aglo::block::verilog(netlist, "tests/fixtures/driver_logic_segmented.json");
    BOOST_TEST(text.rfind("// driver_logic_segmented, written by aglo netlist from "
                          "tests/fixtures/driver_logic_segmented.json",
                          0) == 0u);
    for (const char* line : {"  input [3:0] CAL_PCODE;\n", "  input [3:0] CAL_NCODE;\n", "  output [3:0] PMOS_OUT;\n",
                             "  output [3:0] NMOS_OUT;\n", "  input FET_IN;\n", "  output IN;\n",
                             "    .BIT_CAL_N(CAL_NCODE[2]),\n"})
        BOOST_TEST_CONTEXT(line) { BOOST_TEST(text.find(line) != std::string::npos); }
    BOOST_TEST(text.find("(VDD)") == std::string::npos);
    BOOST_TEST(text.find("(VSS)") == std::string::npos);
    BOOST_TEST(text.find("wire") == std::string::npos);
}

BOOST_AUTO_TEST_CASE(params_are_tcl_set_lines) {
    const auto netlist = read_netlist(fixture, block_name);
    const std::string text = aglo::block::pnr_params_tcl(netlist, "tests/fixtures/driver_logic_segmented.json");
    for (const char* line : {"set rows 4\n", "set max_signal_metal 3\n", "set corridor_tracks 4\n",
                             "set io_buffer_tracks 2\n", "set rail_h 1.2\n", "set pin_sides {\n",
                             "    CAL_PCODE[0] left\n", "    CAL_NCODE[3] right\n", "    FET_IN top\n",
                             "    OUT bottom\n"})
        BOOST_TEST_CONTEXT(line) { BOOST_TEST(text.find(line) != std::string::npos); }
    BOOST_TEST(std::count(text.begin(), text.end(), '\n') == 1 + 6 + 21 + 1);
}

// Port names and directions come from the committed ag_cells.v and the kit's Liberty; the kit's
// Verilog models hold primitives that Yosys does not read.
BOOST_AUTO_TEST_CASE(verilog_reads_back_in_yosys) {
    const TempFolder folder;
    const fs::path file = folder.path / (block_name + ".v");
    write_file(file, aglo::block::verilog(read_netlist(fixture, block_name), "test"));
    const fs::path kit_cells = aglo::kit::pdk_root_from_environment() / "ihp-sg13g2" / "libs.ref" /
                               "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib";
    const fs::path log = folder.path / "yosys.log";
    const std::string script = "read_verilog -lib " + (fs::path(AGLO_SOURCE_DIR) / "verilog" / "ag_cells.v").string() +
                               "; read_liberty -lib " + kit_cells.string() + "; read_verilog " + file.string() +
                               "; hierarchy -check -top " + block_name + "; check -assert";
    const std::string command = "yosys -q -p '" + script + "' > " + log.string() + " 2>&1";
    const int status = std::system(command.c_str());
    BOOST_TEST(status == 0, "yosys failed: " << read_text(log));
}

// REFUSALS
BOOST_AUTO_TEST_CASE(refuses_garbled_json) {
    std::string text = read_text(fixture);
    check_refused(text.substr(0, text.size() / 2), {"not valid JSON"});
    text[text.find(':')] = ';';
    check_refused(text, {"not valid JSON"});
}

BOOST_AUTO_TEST_CASE(refuses_missing_top_level_key) {
    for (const char* key : {"nets", "instances", "inputs", "outputs", "pnr_params"}) {
        BOOST_TEST_CONTEXT(key) {
            auto document = fixture_document();
            document.erase(key);
            check_refused(document, {std::string(key) + ": missing"});
        }
    }
}

BOOST_AUTO_TEST_CASE(refuses_net_not_in_nets) {
    auto document = fixture_document();
    object_at(document, {"instances", "LEG_2_PREDRV", "nets"})["BIT_CAL_N"] = "CAL_NCODE[7]";
    check_refused(document, {"instances: LEG_2_PREDRV: nets: BIT_CAL_N", "CAL_NCODE[7]"});

    document = fixture_document();
    object_at(document, {"instances", "M_RX_P", "nets"})["gate"] = "FET_OUT";
    check_refused(document, {"instances: M_RX_P: nets: gate", "FET_OUT"});
}

BOOST_AUTO_TEST_CASE(refuses_unknown_type) {
    auto document = fixture_document();
    object_at(document, {"instances", "LEG_1_PREDRV"})["type"] = "predriver_slice_x4";
    check_refused(document, {"instances: LEG_1_PREDRV: type", "predriver_slice_x4"});
}

BOOST_AUTO_TEST_CASE(refuses_transistor_without_partner) {
    auto document = fixture_document();
    object_at(document, {"instances"}).erase("M_RX_N");
    check_refused(document, {"instances: M_RX_P", "no nmos partner"});

    document = fixture_document();
    object_at(document, {"instances"}).erase("M_RX_P");
    check_refused(document, {"instances: M_RX_N", "no pmos partner"});

    // The same nets but not an inverter: the gate moved, or the source off its rail
    document = fixture_document();
    object_at(document, {"instances", "M_RX_N", "nets"})["gate"] = "EN";
    check_refused(document, {"instances: M_RX_P", "no nmos partner"});

    document = fixture_document();
    object_at(document, {"instances", "M_RX_P", "nets"})["source"] = "OUT";
    check_refused(document, {"instances: M_RX_P", "no nmos partner"});
}

BOOST_AUTO_TEST_CASE(refuses_slice_missing_port) {
    for (const char* port :
         {"VDD", "VSS", "DATA_IN", "GLOBAL_EN", "ODT_EN", "BIT_CAL_P", "BIT_CAL_N", "GATE_P", "GATE_N"}) {
        BOOST_TEST_CONTEXT(port) {
            auto document = fixture_document();
            object_at(document, {"instances", "LEG_1_PREDRV", "nets"}).erase(port);
            check_refused(document, {"instances: LEG_1_PREDRV: nets: " + std::string(port), "missing"});
        }
    }
}

BOOST_AUTO_TEST_CASE(refuses_missing_pnr_param) {
    for (const char* key :
         {"num_rows", "y_corridor_tracks", "io_buffer_tracks", "rail_h", "max_signal_metal", "pin_sides"}) {
        BOOST_TEST_CONTEXT(key) {
            auto document = fixture_document();
            object_at(document, {"pnr_params"}).erase(key);
            check_refused(document, {"pnr_params: " + std::string(key) + ": missing"});
        }
    }
}

BOOST_AUTO_TEST_CASE(refuses_pin_side_on_non_port) {
    for (const char* net : {"VDD", "CAL_PCODE[4]", "GATE_P"}) {
        BOOST_TEST_CONTEXT(net) {
            auto document = fixture_document();
            object_at(document, {"pnr_params", "pin_sides"})[net] = "left";
            check_refused(document, {"pnr_params: pin_sides: " + std::string(net), "not an input or output"});
        }
    }
}
