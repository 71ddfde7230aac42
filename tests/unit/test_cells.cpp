#define BOOST_TEST_MODULE cells
#include <boost/test/unit_test.hpp>

#include "cells/description.hpp"
#include "cells/generator.hpp"
#include "views/views.hpp"

#include <boost/json.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
namespace json = boost::json;
using aglo::cells::Description;
using aglo::cells::DescriptionError;
using aglo::cells::Sizing;
using aglo::kit::Kit;

namespace {

const fs::path nand_file = fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_nand3_4.json";
const fs::path nor_file = fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_nor3_4.json";
const fs::path aoi_file = fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_a21oi_4.json";
const fs::path oai_file = fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_o21ai_4.json";

const Kit& real_kit() {
    static const Kit kit = Kit::open(aglo::kit::pdk_root_from_environment(), "ihp-sg13g2");
    return kit;
}

std::string read_text(const fs::path& file) {
    std::ifstream in(file);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    return lines;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::function<bool(const DescriptionError&)> names(const std::string& subject, const std::string& key) {
    return [subject, key](const DescriptionError& error) {
        const std::string message = error.what();
        BOOST_TEST_MESSAGE(message);
        return contains(message, subject) && contains(message, key);
    };
}

Sizing start_sizing(const Description& description) {
    return aglo::cells::sizing_of(description, nand_file.parent_path() / "no.sizing.json");
}

// FIXTURE

// A fresh temporary folder for broken copies of the description and for sizing files.
struct Folder {
    fs::path path;

    Folder() {
        std::string pattern = (fs::temp_directory_path() / "aglo-cells-XXXXXX").string();
        BOOST_REQUIRE(mkdtemp(pattern.data()) != nullptr);
        path = pattern;
    }

    ~Folder() {
        std::error_code error;
        fs::remove_all(path, error);
    }

    fs::path write(const std::string& name, const std::string& text) const {
        std::ofstream out(path / name, std::ios::binary);
        out << text;
        BOOST_REQUIRE(out.good());
        return path / name;
    }

    // The description with one change made to its JSON
    fs::path write_changed(const std::string& name, const std::function<void(json::object&)>& change) const {
        json::value root = json::parse(read_text(nand_file));
        change(root.as_object());
        return write(name, json::serialize(root));
    }
};

struct Device {
    std::string name, drain, gate, source, bulk, model, width, length;
};

std::vector<Device> devices(const std::string& netlist, const std::string& model) {
    std::vector<Device> out;
    for (const auto& line : lines_of(netlist)) {
        if (line.empty() || line[0] != 'M') continue;
        std::istringstream fields(line);
        Device device;
        fields >> device.name >> device.drain >> device.gate >> device.source >> device.bulk >> device.model >>
            device.width >> device.length;
        if (device.model == model) out.push_back(device);
    }
    return out;
}

// Five units of a two-high A1 over A2 chain beside two B1 fingers in one network, and in the
// other each A finger into a node of its own that B1 joins to Y.
void check_split_networks(const std::string& netlist, const std::string& chain_model, const std::string& chain_rail,
                          const std::string& split_model, const std::string& split_rail) {
    const auto chain_devices = devices(netlist, chain_model);
    const auto split_devices = devices(netlist, split_model);
    BOOST_TEST_REQUIRE(chain_devices.size() == 20u);
    BOOST_TEST_REQUIRE(split_devices.size() == 20u);

    // SPLIT NETWORK
    std::map<std::string, std::string> a_of_node;
    for (const auto& device : split_devices)
        if (device.source == split_rail && (device.gate == "A1" || device.gate == "A2"))
            a_of_node[device.drain] = device.gate;
    BOOST_TEST(a_of_node.size() == 10u);
    int split_chains = 0;
    for (const auto& device : split_devices)
        if (device.gate == "B1" && device.drain == "Y" && a_of_node.count(device.source)) ++split_chains;
    BOOST_TEST(split_chains == 10);

    // CHAIN NETWORK
    int chains = 0;
    int shunts = 0;
    for (const auto& top : chain_devices) {
        if (top.drain == "Y" && top.gate == "B1" && top.source == chain_rail) ++shunts;
        if (top.drain != "Y" || top.gate != "A1") continue;
        for (const auto& below : chain_devices)
            if (below.drain == top.source && below.gate == "A2" && below.source == chain_rail) ++chains;
    }
    BOOST_TEST(chains == 5);
    BOOST_TEST(shunts == 10);
}

}  // namespace

// DESCRIPTION

BOOST_AUTO_TEST_CASE(load_nand) {
    const Description d = Description::load(nand_file);

    BOOST_TEST(d.name == "ag_nand3_4");
    BOOST_TEST(d.pin("Y").function == "!(A&B&C)");
    BOOST_TEST(d.family == "nand");
    BOOST_TEST(d.drive == 4);

    BOOST_TEST_REQUIRE(d.pins.size() == 6u);
    const std::vector<std::string> order = {"Y", "A", "B", "C", "VDD", "VSS"};
    for (std::size_t i = 0; i < order.size(); ++i) BOOST_TEST(d.pins[i].name == order[i]);
    BOOST_TEST((d.pin("Y").direction == aglo::layout::Direction::output));
    BOOST_TEST((d.pin("A").direction == aglo::layout::Direction::input));
    BOOST_TEST((d.pin("VDD").use == aglo::layout::Use::power));
    BOOST_TEST((d.pin("VSS").use == aglo::layout::Use::ground));

    BOOST_TEST(d.topology.series_network == "pulldown");
    BOOST_TEST((d.topology.series == std::vector<std::string>{"A", "B", "C"}));
    BOOST_TEST((d.topology.parallel == std::vector<std::string>{"A", "B", "C"}));
    BOOST_TEST(d.topology.branches == 4);
    BOOST_TEST(d.sizing.at("wn_um").start == 0.74);
}

BOOST_AUTO_TEST_CASE(missing_file) {
    const Folder folder;
    const fs::path file = folder.path / "ag_nand3_4.json";
    BOOST_CHECK_EXCEPTION(Description::load(file), DescriptionError, names(file.string(), "cannot be read"));
}

BOOST_AUTO_TEST_CASE(garbled_json) {
    const Folder folder;
    const std::string text = read_text(nand_file);
    const fs::path file = folder.write("ag_nand3_4.json", text.substr(0, text.size() / 2));
    BOOST_CHECK_EXCEPTION(Description::load(file), DescriptionError, names(file.string(), "not valid JSON"));
}

BOOST_AUTO_TEST_CASE(missing_field) {
    const Folder folder;
    const fs::path file = folder.write_changed("ag_nand3_4.json", [](json::object& root) { root.erase("family"); });
    BOOST_CHECK_EXCEPTION(Description::load(file), DescriptionError, names(file.string(), "family"));
}

BOOST_AUTO_TEST_CASE(start_outside_range) {
    const Folder folder;
    const fs::path file = folder.write_changed("ag_nand3_4.json", [](json::object& root) {
        root["sizing"].as_object()["wn_um"].as_object()["start"] = 0.9;
    });
    BOOST_CHECK_EXCEPTION(Description::load(file), DescriptionError, names(file.string(), "sizing.wn_um"));
}

// DRIVE CHECK

BOOST_AUTO_TEST_CASE(drive_the_kit_has) {
    BOOST_CHECK_EXCEPTION(aglo::cells::check_drive("ag_nor4_2", real_kit().cells), DescriptionError,
                          names("ag_nor4_2", "sg13g2_nor4_2"));
    BOOST_CHECK_NO_THROW(aglo::cells::check_drive("ag_nand3_4", real_kit().cells));
}

// SIZING

BOOST_AUTO_TEST_CASE(sizing_from_start_points) {
    const Description d = Description::load(nand_file);
    const Sizing sizing = start_sizing(d);
    BOOST_TEST(sizing.size() == 2u);
    BOOST_TEST(sizing.at("wn_um") == 0.74);
    BOOST_TEST(sizing.at("wp_um") == 1.08);
}

BOOST_AUTO_TEST_CASE(sizing_from_file) {
    const Folder folder;
    const fs::path file = folder.write("ag_nand3_4.sizing.json", R"({"values": {"wn_um": 0.7, "wp_um": 1.0}})");
    const Sizing sizing = aglo::cells::sizing_of(Description::load(nand_file), file);
    BOOST_TEST(sizing.at("wn_um") == 0.7);
    BOOST_TEST(sizing.at("wp_um") == 1.0);
}

BOOST_AUTO_TEST_CASE(sizing_file_out_of_range) {
    const Folder folder;
    const fs::path file = folder.write("ag_nand3_4.sizing.json", R"({"values": {"wn_um": 0.9, "wp_um": 1.0}})");
    BOOST_CHECK_EXCEPTION(aglo::cells::sizing_of(Description::load(nand_file), file), DescriptionError,
                          names(file.string(), "wn_um"));
}

BOOST_AUTO_TEST_CASE(sizing_file_missing_key) {
    const Folder folder;
    const fs::path file = folder.write("ag_nand3_4.sizing.json", R"({"values": {"wn_um": 0.7}})");
    BOOST_CHECK_EXCEPTION(aglo::cells::sizing_of(Description::load(nand_file), file), DescriptionError,
                          names(file.string(), "wp_um"));
}

// DRAWING

BOOST_AUTO_TEST_CASE(draw_nand) {
    const Description d = Description::load(nand_file);
    const auto cell = aglo::cells::draw(real_kit(), d, start_sizing(d));

    BOOST_TEST(cell->width() == 7680);
    BOOST_TEST_REQUIRE(cell->pins().size() == d.pins.size());
    for (std::size_t i = 0; i < d.pins.size(); ++i) {
        BOOST_TEST(cell->pins()[i].name == d.pins[i].name);
        BOOST_TEST(cell->metal1_nets().count(d.pins[i].name) == 1u, "no Metal1 on " << d.pins[i].name);
    }

    const aglo::geometry::Grid grid(5);
    for (const auto& layer : cell->shapes().layer_keys())
        for (const auto& rect : cell->shapes().rectangles(layer))
            BOOST_TEST((grid.on_grid(rect.x0) && grid.on_grid(rect.y0) && grid.on_grid(rect.x1) &&
                        grid.on_grid(rect.y1)),
                       "off grid on " << layer.layer << "/" << layer.datatype << ": " << rect.x0 << " " << rect.y0
                                      << " " << rect.x1 << " " << rect.y1);
    for (const auto& label : cell->shapes().labels())
        BOOST_TEST((grid.on_grid(label.at.x) && grid.on_grid(label.at.y)), "label " << label.text << " off grid");
}

BOOST_AUTO_TEST_CASE(wide_pmos_refused) {
    const Description d = Description::load(nand_file);
    const Sizing sizing = {{"wn_um", 0.74}, {"wp_um", 1.24}};
    BOOST_CHECK_EXCEPTION(aglo::cells::draw(real_kit(), d, sizing), DescriptionError,
                          names(nand_file.string(), "wp_um"));
}

BOOST_AUTO_TEST_CASE(family_without_generator) {
    Description d = Description::load(nand_file);
    d.family = "xor";
    BOOST_CHECK_EXCEPTION(aglo::cells::draw(real_kit(), d, start_sizing(d)), DescriptionError,
                          names(nand_file.string(), "xor"));
}

// VIEWS

BOOST_AUTO_TEST_CASE(cdl_netlist) {
    const Description d = Description::load(nand_file);
    const std::string netlist = aglo::views::cdl(d, start_sizing(d), 130);
    const auto lines = lines_of(netlist);

    BOOST_TEST_REQUIRE(lines.size() > 2u);
    BOOST_TEST(lines[0].rfind("* ", 0) == 0u);
    BOOST_TEST(contains(lines[0], "written by aglo"));
    BOOST_TEST(lines[1] == ".SUBCKT ag_nand3_4 Y A B C VDD VSS");

    const auto pmos = devices(netlist, "sg13_lv_pmos");
    const auto nmos = devices(netlist, "sg13_lv_nmos");
    BOOST_TEST(pmos.size() == 12u);
    BOOST_TEST_REQUIRE(nmos.size() == 12u);
    for (const auto& device : pmos) {
        BOOST_TEST(device.width == "w=1.08u");
        BOOST_TEST(device.length == "l=0.13u");
    }
    for (const auto& device : nmos) {
        BOOST_TEST(device.width == "w=0.74u");
        BOOST_TEST(device.length == "l=0.13u");
    }

    // BRANCHES FROM Y TO VSS
    std::map<std::string, const Device*> by_drain;
    for (const auto& device : nmos)
        if (device.drain != "Y") by_drain[device.drain] = &device;
    int branches = 0;
    for (const auto& top : nmos) {
        if (top.drain != "Y") continue;
        ++branches;
        std::vector<std::string> gates = {top.gate};
        std::string node = top.source;
        while (node != "VSS" && gates.size() <= nmos.size()) {
            const auto below = by_drain.find(node);
            BOOST_TEST_REQUIRE((below != by_drain.end()), "nothing below " << node);
            gates.push_back(below->second->gate);
            node = below->second->source;
        }
        BOOST_TEST((gates == std::vector<std::string>{"A", "B", "C"}));
    }
    BOOST_TEST(branches == 4);
}

BOOST_AUTO_TEST_CASE(lef_macro) {
    const Description d = Description::load(nand_file);
    const auto cell = aglo::cells::draw(real_kit(), d, start_sizing(d));
    const std::string lef = aglo::views::lef(*cell, "cells/ag_nand3_4.json");

    BOOST_TEST(contains(lef, "  SIZE 7.680 BY 3.780 ;\n"));
    BOOST_TEST(contains(lef, "  SITE CoreSite ;\n"));

    std::size_t last = 0;
    for (const auto& pin : d.pins) {
        const std::size_t at = lef.find("  PIN " + pin.name + "\n");
        BOOST_TEST_REQUIRE(at != std::string::npos);
        BOOST_TEST(at > last, pin.name << " out of order");
        last = at;
    }

    auto block = [&](const std::string& pin) {
        const std::size_t from = lef.find("  PIN " + pin + "\n");
        return lef.substr(from, lef.find("  END " + pin + "\n", from) - from);
    };
    BOOST_TEST(contains(block("VDD"), "USE POWER ;"));
    BOOST_TEST(contains(block("VSS"), "USE GROUND ;"));
    BOOST_TEST(contains(block("A"), "USE SIGNAL ;"));
}

BOOST_AUTO_TEST_CASE(micrometres_text) {
    BOOST_TEST(aglo::views::micrometres(1234) == "1.234");
    BOOST_TEST(aglo::views::micrometres(5) == "0.005");
    BOOST_TEST(aglo::views::micrometres(-70) == "-0.070");
    BOOST_TEST(aglo::views::micrometres(0) == "0.000");
}

BOOST_AUTO_TEST_CASE(dump_is_json) {
    const Description d = Description::load(nand_file);
    const auto cell = aglo::cells::draw(real_kit(), d, start_sizing(d));

    const json::value root = json::parse(aglo::views::dump(*cell));
    BOOST_TEST(root.at("cell").as_string() == "ag_nand3_4");
    BOOST_TEST(root.at("units").at("user_per_db").as_double() == 0.001);
    BOOST_TEST(root.at("units").at("metres_per_db").as_double() == 1e-9);
    BOOST_TEST(!root.at("layers").as_object().empty());
    BOOST_TEST(root.at("labels").as_array().size() == d.pins.size());
}

// NOR3

BOOST_AUTO_TEST_CASE(draw_nor) {
    const Description d = Description::load(nor_file);
    const auto cell = aglo::cells::draw(real_kit(), d, start_sizing(d));
    BOOST_TEST(cell->width() == 8640);
    BOOST_TEST_REQUIRE(cell->pins().size() == d.pins.size());
    for (std::size_t i = 0; i < d.pins.size(); ++i) BOOST_TEST(cell->pins()[i].name == d.pins[i].name);
}

BOOST_AUTO_TEST_CASE(nor_too_wide_refused) {
    const Description d = Description::load(nor_file);
    const Sizing sizing = {{"wn_um", 0.64}, {"wp_um", 0.95}};
    BOOST_CHECK_EXCEPTION(aglo::cells::draw(real_kit(), d, sizing), DescriptionError,
                          names(nor_file.string(), "wp_um"));
}

BOOST_AUTO_TEST_CASE(cdl_nor_branches) {
    const Description d = Description::load(nor_file);
    const std::string netlist = aglo::views::cdl(d, start_sizing(d), 130);
    const auto pmos = devices(netlist, "sg13_lv_pmos");
    const auto nmos = devices(netlist, "sg13_lv_nmos");
    BOOST_TEST(nmos.size() == 15u);
    BOOST_TEST_REQUIRE(pmos.size() == 15u);
    for (const auto& device : nmos) BOOST_TEST((device.drain == "Y" && device.source == "VSS"));

    std::map<std::string, const Device*> by_drain;
    for (const auto& device : pmos)
        if (device.drain != "Y") by_drain[device.drain] = &device;
    int branches = 0;
    for (const auto& top : pmos) {
        if (top.drain != "Y") continue;
        ++branches;
        std::vector<std::string> gates = {top.gate};
        std::string node = top.source;
        while (node != "VDD" && gates.size() <= pmos.size()) {
            const auto below = by_drain.find(node);
            BOOST_TEST_REQUIRE((below != by_drain.end()), "nothing below " << node);
            gates.push_back(below->second->gate);
            node = below->second->source;
        }
        BOOST_TEST((gates == std::vector<std::string>{"C", "B", "A"}));
    }
    BOOST_TEST(branches == 5);
}

// VERILOG

BOOST_AUTO_TEST_CASE(verilog_expressions) {
    using aglo::views::verilog_expression;
    BOOST_TEST(verilog_expression("!(A&B&C)", "t") == "~(A & B & C)");
    BOOST_TEST(verilog_expression("A1 A2 | B1'", "t") == "A1 & A2 | ~B1");
    BOOST_TEST(verilog_expression("!(A | B) ^ C + 0", "t") == "~(A | B) ^ C | 1'b0");
    for (const char* garbled : {"", "A &", "(A | B", "A | | B", "A # B", "A)"})
        BOOST_CHECK_EXCEPTION(verilog_expression(garbled, "where"), DescriptionError,
                              names("where", "function"));
}

BOOST_AUTO_TEST_CASE(verilog_modules) {
    const std::vector<Description> cells = {Description::load(nand_file), Description::load(nor_file)};
    const std::string text = aglo::views::verilog(cells);
    BOOST_TEST(contains(lines_of(text)[0], "written by aglo verilog"));
    BOOST_TEST(contains(text, "module ag_nand3_4 (Y, A, B, C);"));
    BOOST_TEST(contains(text, "assign Y = ~(A & B & C);"));
    BOOST_TEST(contains(text, "module ag_nor3_4 (Y, A, B, C);"));
    BOOST_TEST(contains(text, "assign Y = ~(A | B | C);"));
    BOOST_TEST(!contains(text, "VDD"));
}

// A21OI

BOOST_AUTO_TEST_CASE(draw_aoi) {
    const Description d = Description::load(aoi_file);
    BOOST_TEST((d.topology.shunt == std::vector<std::string>{"B1"}));
    BOOST_TEST(d.topology.split);
    const auto cell = aglo::cells::draw(real_kit(), d, start_sizing(d));
    BOOST_TEST(cell->width() == 11040);
}

BOOST_AUTO_TEST_CASE(aoi_needs_split) {
    Description d = Description::load(aoi_file);
    d.topology.split = false;
    BOOST_CHECK_EXCEPTION(aglo::cells::draw(real_kit(), d, start_sizing(d)), DescriptionError,
                          names(aoi_file.string(), "split"));
}

BOOST_AUTO_TEST_CASE(cdl_aoi_networks) {
    const Description d = Description::load(aoi_file);
    check_split_networks(aglo::views::cdl(d, start_sizing(d), 130), "sg13_lv_nmos", "VSS", "sg13_lv_pmos", "VDD");
}

BOOST_AUTO_TEST_CASE(cdl_shared_node_without_split) {
    Description d = Description::load(aoi_file);
    d.topology.split = false;
    const auto pmos = devices(aglo::views::cdl(d, start_sizing(d), 130), "sg13_lv_pmos");
    int into_n = 0;
    int n_to_y = 0;
    for (const auto& device : pmos) {
        if (device.drain == "n" && device.source == "VDD") ++into_n;
        if (device.drain == "Y" && device.source == "n" && device.gate == "B1") ++n_to_y;
    }
    BOOST_TEST(into_n == 10);
    BOOST_TEST(n_to_y == 5);
}

// O21AI

BOOST_AUTO_TEST_CASE(draw_oai) {
    const Description d = Description::load(oai_file);
    BOOST_TEST(d.topology.split);
    const auto cell = aglo::cells::draw(real_kit(), d, start_sizing(d));
    BOOST_TEST(cell->width() == 11040);
}

BOOST_AUTO_TEST_CASE(oai_needs_split) {
    Description d = Description::load(oai_file);
    d.topology.split = false;
    BOOST_CHECK_EXCEPTION(aglo::cells::draw(real_kit(), d, start_sizing(d)), DescriptionError,
                          names(oai_file.string(), "split"));
}

BOOST_AUTO_TEST_CASE(cdl_oai_networks) {
    const Description d = Description::load(oai_file);
    check_split_networks(aglo::views::cdl(d, start_sizing(d), 130), "sg13_lv_pmos", "VDD", "sg13_lv_nmos", "VSS");
}

// SIZING RANGES

// Every parameter range in a description must be drawable at both ends, the others at their
// start points, so a sizing loop can reach what the description allows.
BOOST_AUTO_TEST_CASE(ranges_are_drawable) {
    for (const auto& file : {nand_file, nor_file, aoi_file, oai_file}) {
        const Description d = Description::load(file);
        for (const auto& [name, range] : d.sizing) {
            for (double value : {range.minimum, range.maximum}) {
                Sizing sizing = start_sizing(d);
                sizing[name] = value;
                BOOST_CHECK_NO_THROW(aglo::cells::draw(real_kit(), d, sizing));
                BOOST_TEST_MESSAGE(d.name << " " << name << " = " << value);
            }
        }
    }
}
