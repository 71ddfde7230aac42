#define BOOST_TEST_MODULE cells
#include <boost/test/unit_test.hpp>

#include "cells/description.hpp"
#include "cells/generator.hpp"
#include "views/views.hpp"
#include "support.hpp"

#include <boost/json.hpp>

#include <cmath>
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

using aglo::test::read_text;
using aglo::test::real_kit;

namespace {

const fs::path nand_file = fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_nand3_4.json";
const fs::path nor_file = fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_nor3_4.json";
const fs::path aoi_file = fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_a21oi_4.json";
const fs::path oai_file = fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_o21ai_4.json";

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

bool draws(const Description& description, const Sizing& sizing) {
    try {
        aglo::cells::draw(real_kit(), description, sizing);
        return true;
    } catch (const DescriptionError& error) {
        BOOST_TEST_MESSAGE(error.what());
        return false;
    }
}

// Widths of each model and gate, as "model gate" keys
std::map<std::string, std::vector<std::string>> gate_widths(const std::string& netlist) {
    std::map<std::string, std::vector<std::string>> out;
    for (const auto& model : {"sg13_lv_nmos", "sg13_lv_pmos"})
        for (const auto& device : devices(netlist, model))
            out[std::string(model) + " " + device.gate].push_back(device.width);
    return out;
}

aglo::geometry::Rect nmos_row(const aglo::layout::CellLayout& cell) {
    // The NMOS row is the lower of the two device diffusions, between the taps.
    const auto rects = cell.shapes().rectangles(cell.layers().activ);
    aglo::geometry::Rect row{0, 0, 0, 0};
    bool found = false;
    for (const auto& rect : rects) {
        if (rect.y0 <= 0 || rect.y1 >= 1750) continue;
        row = found ? aglo::geometry::Rect{std::min(row.x0, rect.x0), std::min(row.y0, rect.y0),
                                           std::max(row.x1, rect.x1), std::max(row.y1, rect.y1)}
                    : rect;
        found = true;
    }
    BOOST_TEST_REQUIRE(found);
    return row;
}

// Count of drawn gates by width in nm, in the NMOS or the PMOS row
std::map<aglo::geometry::Coord, int> drawn_gates(const aglo::layout::CellLayout& cell, bool nmos) {
    using namespace boost::polygon::operators;
    aglo::geometry::PolygonSet gates = cell.shapes().on(cell.layers().activ);
    gates &= cell.shapes().on(cell.layers().gatpoly);
    std::map<aglo::geometry::Coord, int> out;
    std::vector<aglo::geometry::Rect> pieces = aglo::geometry::to_rects(gates);
    for (const auto& piece : pieces) {
        const bool lower = piece.y1 < 1750;
        if (lower == nmos && piece.y0 > 0 && piece.y1 < 3780) ++out[piece.y1 - piece.y0];
    }
    return out;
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

// One 5 nm grid step past each end of wn_um's range, 0.70 to 0.74 um.
BOOST_AUTO_TEST_CASE(start_outside_range) {
    const Folder folder;
    for (double start : {0.745, 0.695}) {
        const fs::path file = folder.write_changed("ag_nand3_4.json", [start](json::object& root) {
            root["sizing"].as_object()["wn_um"].as_object()["start"] = start;
        });
        BOOST_CHECK_EXCEPTION(Description::load(file), DescriptionError, names(file.string(), "sizing.wn_um"));
    }
}

BOOST_AUTO_TEST_CASE(kit_reference_read) {
    const Description nand = Description::load(nand_file);
    BOOST_TEST(nand.kit_reference.cell == "sg13g2_nand3_1");
    BOOST_TEST(nand.kit_reference.parallel == 4);
    BOOST_TEST(nand.kit_reference.gate_length_um == 0.13);
    const Description oai = Description::load(oai_file);
    BOOST_TEST(oai.kit_reference.cell == "sg13g2_o21ai_1");
    BOOST_TEST(oai.kit_reference.parallel == 4);
    BOOST_TEST(oai.kit_reference.gate_length_um == 0.15);
    for (const auto& file : {nand_file, nor_file, aoi_file, oai_file}) {
        const Description d = Description::load(file);
        BOOST_TEST(real_kit().cells.contains(d.kit_reference.cell), d.name << ": " << d.kit_reference.cell);
        const std::string& cell = d.kit_reference.cell;
        const int kit_drive = std::stoi(cell.substr(cell.rfind('_') + 1));
        BOOST_TEST(d.kit_reference.parallel * kit_drive == d.drive, d.name << ": drive of the kit reference");
    }
}

BOOST_AUTO_TEST_CASE(kit_reference_refused) {
    const Folder folder;
    const std::vector<std::pair<std::string, json::value>> broken = {
        {"parallel", 0}, {"parallel", 1.5}, {"gate_length_um", 0}, {"gate_length_um", "0.13"}};
    for (const auto& [key, value] : broken) {
        const fs::path file = folder.write_changed("ag_nand3_4.json", [&key = key, &value = value](json::object& root) {
            root["kit_reference"].as_object()[key] = value;
        });
        BOOST_CHECK_EXCEPTION(Description::load(file), DescriptionError, names(file.string(), key));
    }
    const fs::path file = folder.write_changed("ag_nand3_4.json", [](json::object& root) {
        root["kit_reference"].as_object().erase("gate_length_um");
    });
    BOOST_CHECK_EXCEPTION(Description::load(file), DescriptionError, names(file.string(), "gate_length_um"));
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
    for (const char* text : {R"({"values": {"wn_um": 0.745, "wp_um": 1.0}})",
                             R"({"values": {"wn_um": 0.695, "wp_um": 1.0}})"}) {
        const fs::path file = folder.write("ag_nand3_4.sizing.json", text);
        BOOST_CHECK_EXCEPTION(aglo::cells::sizing_of(Description::load(nand_file), file), DescriptionError,
                              names(file.string(), "wn_um"));
    }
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

// The refusals sit one 5 nm grid step past the widths that draw.
BOOST_AUTO_TEST_CASE(wide_pmos_refused) {
    const Description d = Description::load(nand_file);
    BOOST_CHECK_NO_THROW(aglo::cells::draw(real_kit(), d, {{"wn_um", 0.74}, {"wp_um", 1.08}}));
    BOOST_CHECK_EXCEPTION(aglo::cells::draw(real_kit(), d, {{"wn_um", 0.74}, {"wp_um", 1.085}}), DescriptionError,
                          names(nand_file.string(), "wp_um"));
}

BOOST_AUTO_TEST_CASE(wide_nmos_refused) {
    const Description d = Description::load(nand_file);
    BOOST_CHECK_NO_THROW(aglo::cells::draw(real_kit(), d, {{"wn_um", 0.74}, {"wp_um", 0.90}}));
    BOOST_CHECK_EXCEPTION(aglo::cells::draw(real_kit(), d, {{"wn_um", 0.745}, {"wp_um", 0.90}}), DescriptionError,
                          names(nand_file.string(), "wn_um"));
}

// With the narrowest NMOS row the output bus lands on a higher track and leaves the VDD
// contacts less room.
BOOST_AUTO_TEST_CASE(narrow_pmos_refused) {
    const Description d = Description::load(nand_file);
    BOOST_CHECK_NO_THROW(aglo::cells::draw(real_kit(), d, {{"wn_um", 0.70}, {"wp_um", 0.76}}));
    BOOST_CHECK_EXCEPTION(aglo::cells::draw(real_kit(), d, {{"wn_um", 0.70}, {"wp_um", 0.755}}), DescriptionError,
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
    BOOST_CHECK_NO_THROW(aglo::cells::draw(real_kit(), d, {{"wn_um", 0.64}, {"wp_um", 0.91}}));
    BOOST_CHECK_EXCEPTION(aglo::cells::draw(real_kit(), d, {{"wn_um", 0.64}, {"wp_um", 0.915}}), DescriptionError,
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

// Every point of each description's sizing grid must draw, so the sizing loop can reach all
// that the description allows.
BOOST_AUTO_TEST_CASE(every_grid_point_draws) {
    for (const auto& file : {nand_file, nor_file, aoi_file, oai_file}) {
        const Description d = Description::load(file);
        std::vector<std::pair<std::string, std::vector<double>>> axes;
        for (const auto& [name, range] : d.sizing) {
            const double steps = (range.maximum - range.minimum) / range.step;
            const double from_start = (range.start - range.minimum) / range.step;
            BOOST_TEST(std::abs(steps - std::round(steps)) < 1e-6, d.name << " " << name << ": max off the grid");
            BOOST_TEST(std::abs(from_start - std::round(from_start)) < 1e-6,
                       d.name << " " << name << ": start off the grid");
            std::vector<double> values;
            for (int k = 0; k <= static_cast<int>(std::round(steps)); ++k)
                values.push_back(std::round((range.minimum + k * range.step) * 1000.0) / 1000.0);
            axes.emplace_back(name, values);
        }

        int points = 0;
        std::function<void(std::size_t, Sizing)> visit = [&](std::size_t axis, Sizing sizing) {
            if (axis == axes.size()) {
                ++points;
                std::ostringstream point;
                for (const auto& [name, value] : sizing) point << " " << name << "=" << value;
                BOOST_CHECK_MESSAGE(draws(d, sizing), d.name << " does not draw at" << point.str());
                return;
            }
            for (double value : axes[axis].second) {
                sizing[axes[axis].first] = value;
                visit(axis + 1, sizing);
            }
        };
        visit(0, {});
        BOOST_TEST_MESSAGE(d.name << ": " << points << " grid points");
    }
}

// B1 SHUNT AND SERIES FINGERS

BOOST_AUTO_TEST_CASE(cdl_shunt_widths) {
    const Description aoi = Description::load(aoi_file);
    const Sizing aoi_sizing = start_sizing(aoi);
    BOOST_TEST(aoi_sizing.at("b1_shunt_um") != aoi_sizing.at("wn_um"));
    const auto aoi_widths = gate_widths(aglo::views::cdl(aoi, aoi_sizing, 130));
    BOOST_TEST(aoi_widths.at("sg13_lv_nmos B1") == std::vector<std::string>(10, "w=0.3u"), boost::test_tools::per_element());
    BOOST_TEST(aoi_widths.at("sg13_lv_pmos B1") == std::vector<std::string>(10, "w=0.9u"), boost::test_tools::per_element());
    BOOST_TEST(aoi_widths.at("sg13_lv_nmos A1") == std::vector<std::string>(5, "w=0.64u"), boost::test_tools::per_element());

    const Description oai = Description::load(oai_file);
    const auto oai_widths = gate_widths(aglo::views::cdl(oai, start_sizing(oai), 130));
    BOOST_TEST(oai_widths.at("sg13_lv_pmos B1") == std::vector<std::string>(10, "w=0.37u"), boost::test_tools::per_element());
    BOOST_TEST(oai_widths.at("sg13_lv_nmos B1") == std::vector<std::string>(10, "w=0.64u"), boost::test_tools::per_element());
    BOOST_TEST(oai_widths.at("sg13_lv_pmos A2") == std::vector<std::string>(5, "w=0.7u"), boost::test_tools::per_element());
    BOOST_TEST(oai_widths.at("sg13_lv_nmos A2") == std::vector<std::string>(5, "w=0.52u"), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(cdl_shunt_width_missing) {
    const Description d = Description::load(aoi_file);
    Sizing sizing = start_sizing(d);
    sizing.erase("b1_shunt_um");
    BOOST_CHECK_EXCEPTION(aglo::views::cdl(d, sizing, 130), DescriptionError, names(aoi_file.string(), "b1_shunt_um"));
}

// The drawn gate widths of each row: a narrow finger under a notch, the row as wide as its
// widest finger, whichever input that is.
BOOST_AUTO_TEST_CASE(drawn_finger_widths) {
    const Description aoi = Description::load(aoi_file);
    Sizing sizing = start_sizing(aoi);
    auto nmos = drawn_gates(*aglo::cells::draw(real_kit(), aoi, sizing), true);
    BOOST_TEST(nmos[300] == 10);
    BOOST_TEST(nmos[640] == 10);

    for (const auto& [wp, series] : std::vector<std::pair<double, double>>{{0.70, 0.90}, {0.90, 0.70}}) {
        sizing["wp_um"] = wp;
        sizing["b1_series_um"] = series;
        auto pmos = drawn_gates(*aglo::cells::draw(real_kit(), aoi, sizing), false);
        BOOST_TEST(pmos.size() == 2u);
        BOOST_TEST(pmos[700] == 10, "wp " << wp << ", b1_series " << series);
        BOOST_TEST(pmos[900] == 10, "wp " << wp << ", b1_series " << series);
    }

    const Description oai = Description::load(oai_file);
    const auto oai_cell = aglo::cells::draw(real_kit(), oai, start_sizing(oai));
    auto pmos = drawn_gates(*oai_cell, false);
    BOOST_TEST(pmos[370] == 10);
    BOOST_TEST(pmos[700] == 10);
    auto oai_nmos = drawn_gates(*oai_cell, true);
    BOOST_TEST(oai_nmos[520] == 10);
    BOOST_TEST(oai_nmos[640] == 10);
}

// Contacts beside a narrow finger sit on the rail side of its notch, whether the finger is to
// their left or to their right.
BOOST_AUTO_TEST_CASE(contacts_clear_of_notches) {
    const Description aoi = Description::load(aoi_file);
    const auto cell = aglo::cells::draw(real_kit(), aoi, start_sizing(aoi));
    const auto& rules = cell->rules();
    const auto activ = cell->shapes().on(cell->layers().activ);
    const auto row = nmos_row(*cell);
    int left = 0;
    int right = 0;
    for (const auto& cut : cell->shapes().rectangles(cell->layers().cont)) {
        if (cut.y0 < row.y0 || cut.y1 > row.y1) continue;
        BOOST_TEST(cut.y1 + rules.activ_over_cont <= row.y0 + 300, "contact at x " << cut.x0 << " in a notch");
        // A notch lies within 0.11 um of the cut on one side.
        using namespace boost::polygon::operators;
        const auto notch_area = [&](aglo::geometry::Coord x0, aglo::geometry::Coord x1) {
            aglo::geometry::PolygonSet beside = aglo::geometry::to_set(aglo::geometry::Rect{x0, row.y1 - 10, x1, row.y1});
            beside -= activ;
            return aglo::geometry::area(beside);
        };
        if (notch_area(cut.x0 - rules.activ_cont_to_poly, cut.x0) > 0) ++left;
        if (notch_area(cut.x1, cut.x1 + rules.activ_cont_to_poly) > 0) ++right;
    }
    BOOST_TEST(left > 0);
    BOOST_TEST(right > 0);
}

BOOST_AUTO_TEST_CASE(narrow_shunt_refused) {
    for (const auto& file : {aoi_file, oai_file}) {
        const Description d = Description::load(file);
        Sizing sizing = start_sizing(d);
        sizing["b1_shunt_um"] = 0.30;
        BOOST_CHECK_NO_THROW(aglo::cells::draw(real_kit(), d, sizing));
        sizing["b1_shunt_um"] = 0.295;
        BOOST_CHECK_EXCEPTION(aglo::cells::draw(real_kit(), d, sizing), DescriptionError,
                              names(file.string(), "b1_shunt_um"));
    }
}

// WIDTH COPIES

namespace {

// One inverter stage whose NMOS is three copies of "wn/3"; `nmos_width` replaces the copies' width.
std::string copies_description(const std::string& nmos_width) {
    const std::string copy = R"({"gate": "A", "w": ")" + nmos_width + R"("})";
    return R"({"name": "ag_copies_1", "family": "stages", "drive": 1, "nearest_kit_cell": "none",
  "pins": [{"name": "Y", "direction": "output", "function": "!A"}, {"name": "A", "direction": "input"},
           {"name": "VDD", "direction": "power"}, {"name": "VSS", "direction": "ground"}],
  "topology": {"stages": [{"name": "inverter", "output": "Y",
    "nmos": {"parallel": [)" + copy + ", " + copy + ", " + copy + R"(]},
    "pmos": {"gate": "A", "w": "wp"}}]},
  "sizing": {"wn": {"start": 1.2, "min": 0.6, "max": 1.8, "step": 0.3},
             "wp": {"start": 1.5, "min": 1.0, "max": 2.0, "step": 0.5}}})";
}

}  // namespace

BOOST_AUTO_TEST_CASE(cdl_width_copies) {
    const Folder folder;
    const fs::path file = folder.write("ag_copies_1.json", copies_description("wn/3"));
    const Description d = Description::load(file);
    const auto widths = gate_widths(aglo::views::cdl(d, start_sizing(d), 130));
    BOOST_TEST(widths.at("sg13_lv_nmos A") == std::vector<std::string>(3, "w=0.4u"), boost::test_tools::per_element());
    BOOST_TEST(widths.at("sg13_lv_pmos A") == std::vector<std::string>(1, "w=1.5u"), boost::test_tools::per_element());
    BOOST_TEST(aglo::cells::parameter(d, start_sizing(d), "wp/2") == 0.75);
}

BOOST_AUTO_TEST_CASE(garbled_width_copies_refused) {
    const Folder folder;
    for (const std::string width : {"wn/", "wn/0", "wn/x", "wn/-3", "wn/3/1", "/3"}) {
        const fs::path file = folder.write("ag_copies_1.json", copies_description(width));
        BOOST_CHECK_EXCEPTION(Description::load(file), DescriptionError, names(file.string(), width));
    }
    // The resolver refuses them too, where a width reaches it unread.
    const Description d = Description::load(folder.write("ag_copies_1.json", copies_description("wn/3")));
    for (const std::string width : {"wn/", "wn/0", "wn/x"})
        BOOST_CHECK_EXCEPTION(aglo::cells::parameter(d, start_sizing(d), width), DescriptionError,
                              names(d.file.string(), width));
}

BOOST_AUTO_TEST_CASE(width_copies_of_unknown_key) {
    const Folder folder;
    const fs::path file = folder.write("ag_copies_1.json", copies_description("wq/3"));
    const Description d = Description::load(file);
    BOOST_CHECK_EXCEPTION(aglo::views::cdl(d, start_sizing(d), 130), DescriptionError,
                          names(file.string(), "sizing: wq: missing"));
}

// PRE-DRIVER SLICE

namespace {

const fs::path slice_file = fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_pdslice_2.json";

// Three-valued switch-level value of one network: 1 conducts, 0 does not, -1 unknown.
int conducts(const aglo::cells::Network& network, const std::map<std::string, int>& nets, bool nmos) {
    using Kind = aglo::cells::Network::Kind;
    if (network.kind == Kind::device) {
        const int gate = nets.count(network.gate) ? nets.at(network.gate) : -1;
        if (gate < 0) return -1;
        return nmos ? gate : 1 - gate;
    }
    const bool series = network.kind == Kind::series;
    bool unknown = false;
    for (const auto& part : network.parts) {
        const int value = conducts(part, nets, nmos);
        if (value < 0) unknown = true;
        else if (series && value == 0) return 0;
        else if (!series && value == 1) return 1;
    }
    return unknown ? -1 : (series ? 1 : 0);
}

// Settles every stage from unknown values; a stage whose networks both or neither conduct once
// settled is a fault.
std::map<std::string, int> settle(const Description& d, std::map<std::string, int> nets) {
    for (const auto& stage : d.stages) nets[stage.output] = -1;
    for (std::size_t pass = 0; pass < 4 * d.stages.size(); ++pass) {
        for (const auto& stage : d.stages) {
            const int down = conducts(stage.nmos, nets, true);
            const int up = conducts(stage.pmos, nets, false);
            if (down == 1 && up == 0) nets[stage.output] = 0;
            else if (up == 1 && down == 0) nets[stage.output] = 1;
            else if (down == 1 && up == 1) nets[stage.output] = 2;
        }
    }
    return nets;
}

}  // namespace

BOOST_AUTO_TEST_CASE(load_slice) {
    const Description d = Description::load(slice_file);
    BOOST_TEST(d.family == "pdslice");
    BOOST_TEST(d.stages.size() == 15u);
    BOOST_TEST(d.capacitors.size() == 2u);
    BOOST_TEST(d.max_load_ff.at("GATE_P") == 60);
    BOOST_TEST(d.max_load_ff.at("GATE_N") == 24);
    BOOST_TEST(d.nominal_load_ff.at("GATE_P") == 40);
    BOOST_TEST(d.nominal_load_ff.at("GATE_N") == 16);
    BOOST_TEST(d.kit_reference.cell.empty());
}

// Every input vector settles to the Liberty functions of the description: the interlock and the
// replicas change nothing in steady state.
BOOST_AUTO_TEST_CASE(slice_settles_to_its_functions) {
    const Description d = Description::load(slice_file);
    const std::vector<std::string> inputs = {"DATA_IN", "GLOBAL_EN", "ODT_EN", "BIT_CAL_P", "BIT_CAL_N"};
    for (int vector = 0; vector < 32; ++vector) {
        std::map<std::string, int> nets = {{"VSS", 0}, {"VDD", 1}};
        for (std::size_t i = 0; i < inputs.size(); ++i) nets[inputs[i]] = (vector >> i) & 1;
        const int data = nets["DATA_IN"], enable = nets["GLOBAL_EN"], odt = nets["ODT_EN"];
        const int bit_p = nets["BIT_CAL_P"], bit_n = nets["BIT_CAL_N"];
        const auto settled = settle(d, nets);
        const int gate_p = !(bit_p && (odt || (enable && data)));
        const int gate_n = bit_n && (odt || (enable && !data));
        BOOST_TEST(settled.at("GATE_P") == gate_p, "vector " << vector);
        BOOST_TEST(settled.at("GATE_N") == gate_n, "vector " << vector);
        for (const auto& stage : d.stages)
            BOOST_TEST((settled.at(stage.output) == 0 || settled.at(stage.output) == 1),
                       "vector " << vector << ": " << stage.output << " does not settle");
    }
}

// The switch-level check sees a termination override tied off.
BOOST_AUTO_TEST_CASE(slice_settle_catches_tied_off_override) {
    Description d = Description::load(slice_file);
    for (auto& stage : d.stages)
        if (stage.output == "p_force_b") {
            stage.nmos.parts[1].gate = "VSS";
            stage.pmos.parts[1].gate = "VSS";
        }
    std::map<std::string, int> nets = {{"DATA_IN", 0}, {"GLOBAL_EN", 0}, {"ODT_EN", 1}, {"BIT_CAL_P", 1},
                                       {"BIT_CAL_N", 1}, {"VSS", 0}};
    BOOST_TEST(settle(d, nets).at("GATE_P") == 1);
}

// The replicas scale with their drivers and their capacitors do not, so a narrower driver gives
// a slower replica, as it gives a slower output into the same leg load.
BOOST_AUTO_TEST_CASE(slice_replicas_follow_the_drivers) {
    const Description d = Description::load(slice_file);
    Sizing sizing = start_sizing(d);
    std::vector<double> loads;
    for (const double pull_up : {2.0, 3.6}) {
        sizing["gp_wp"] = pull_up;
        const Sizing full = aglo::cells::complete_sizing(d, sizing);
        BOOST_TEST(full.at("p_replica_wp") == pull_up / 4);
        BOOST_TEST(full.at("p_replica_wn") == sizing.at("gp_wn") / 4);
        BOOST_TEST(full.at("n_replica_wn") == sizing.at("gn_wn") / 4);
        BOOST_TEST(full.at("n_replica_wp") == sizing.at("gn_wp") / 4);
        loads.push_back(full.at("p_load_w"));
    }
    BOOST_TEST(loads[0] == loads[1]);
    const Description nand = Description::load(nand_file);
    BOOST_TEST(aglo::cells::complete_sizing(nand, start_sizing(nand)).size() == 2u);
}

BOOST_AUTO_TEST_CASE(slice_cdl) {
    const Description d = Description::load(slice_file);
    const std::string netlist = aglo::views::cdl(d, aglo::cells::complete_sizing(d, start_sizing(d)), 130);
    const auto lines = lines_of(netlist);
    BOOST_TEST(lines[1] == ".SUBCKT ag_pdslice_2 GATE_P GATE_N DATA_IN GLOBAL_EN ODT_EN BIT_CAL_P BIT_CAL_N VDD VSS");
    const auto nmos = devices(netlist, "sg13_lv_nmos");
    const auto pmos = devices(netlist, "sg13_lv_pmos");
    BOOST_TEST(nmos.size() == 43u);
    BOOST_TEST(pmos.size() == 45u);
    BOOST_TEST(contains(netlist, "MPCp_load VDD p_replica VDD VDD sg13_lv_pmos w=2.2u l=1u"));
    BOOST_TEST(contains(netlist, "MN14 GATE_P n_ok gate_p_N5 VSS sg13_lv_nmos w=0.666667u l=0.13u"));

    // Each chain of a driver has its own force device at the output.
    int p_force_chains = 0, n_force_chains = 0;
    for (const auto& device : pmos)
        if (device.drain == "GATE_P" && device.gate == "p_force") ++p_force_chains;
    for (const auto& device : nmos)
        if (device.drain == "GATE_N" && device.gate == "n_force_b") ++n_force_chains;
    BOOST_TEST(p_force_chains == 5);
    BOOST_TEST(n_force_chains == 4);

    // No gate is tied to a rail.
    for (const auto& device : nmos) BOOST_TEST((device.gate != "VDD" && device.gate != "VSS"), device.name);
    for (const auto& device : pmos) BOOST_TEST((device.gate != "VDD" && device.gate != "VSS"), device.name);
    // The uncompleted sizing has no replica widths.
    BOOST_CHECK_EXCEPTION(aglo::views::cdl(d, start_sizing(d), 130), DescriptionError,
                          names(slice_file.string(), "p_replica_wn"));
}

// A device drawn as one of several copies stays within one finger (0.96 um NMOS, 1.24 um PMOS)
// over the whole range of its parameter.
BOOST_AUTO_TEST_CASE(slice_copies_within_one_finger) {
    const Description d = Description::load(slice_file);
    int copied = 0;
    std::function<void(const aglo::cells::Network&, double)> check = [&](const aglo::cells::Network& network,
                                                                          double finger) {
        for (const auto& part : network.parts) check(part, finger);
        if (network.kind != aglo::cells::Network::Kind::device) return;
        const auto width = aglo::cells::copy_width(network.width, network.gate);
        if (width.copies == 1) return;
        ++copied;
        BOOST_TEST(d.sizing.at(width.key).maximum / width.copies <= finger, network.width);
    };
    for (const auto& stage : d.stages) {
        check(stage.nmos, 0.96);
        check(stage.pmos, 1.24);
    }
    BOOST_TEST(copied == 9 + 6 + 4 + 9);
}

BOOST_AUTO_TEST_CASE(slice_networks_refused) {
    const Folder folder;
    const std::string text = read_text(slice_file);
    const std::vector<std::pair<std::string, std::string>> broken = {
        {R"({"series": [{"gate": "BIT_CAL_N", "w": "static_wn"}, {"gate": "ODT_EN", "w": "static_wn"}]})",
         R"({"series": [{"gate": "BIT_CAL_N", "w": "static_wn"}]})"},
        {R"({"gate": "run_b", "w": "static_wn"})", R"({"gate": "run_b"})"},
        {R"("model": "nmos")", R"("model": "xmos")"},
        {R"("GATE_P": 60)", R"("GATE_P": 0)"},
        {R"("max_load_ff": {"GATE_P": 60)", R"("max_load_ff": {"DATA_IN": 60)"},
        // A nominal load at its output's maximum, without a maximum, on an input, or of no size
        {R"("GATE_P": 40)", R"("GATE_P": 60)"},
        {R"("GATE_P": 40)", R"("GATE_P": 0)"},
        {R"("nominal_load_ff": {"GATE_P": 40)", R"("nominal_load_ff": {"DATA_IN": 40)"},
        {R"("nominal_load_ff": {"GATE_P": 40, "GATE_N": 16})", R"("nominal_load_ff": [40, 16])"},
    };
    for (const auto& [from, to] : broken) {
        const auto at = text.find(from);
        BOOST_TEST_REQUIRE(at != std::string::npos, from);
        std::string changed = text;
        changed.replace(at, from.size(), to);
        const fs::path file = folder.write("ag_pdslice_2.json", changed);
        BOOST_CHECK_THROW(Description::load(file), DescriptionError);
    }
}
