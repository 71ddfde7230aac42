#define BOOST_TEST_MODULE slice_layout
#include <boost/test/unit_test.hpp>

#include "cells/description.hpp"
#include "cells/generator.hpp"
#include "cells/stick.hpp"
#include "views/views.hpp"
#include "support.hpp"

#include <boost/json.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <string>

namespace fs = std::filesystem;
namespace json = boost::json;
using aglo::cells::Description;
using aglo::cells::DescriptionError;
using aglo::cells::Sizing;
using aglo::kit::Kit;

using aglo::test::read_text;
using aglo::test::real_kit;

namespace {

const fs::path slice_file = fs::path(AGLO_SOURCE_DIR) / "cells" / "ag_pdslice_2.json";

Sizing start_sizing(const Description& description) {
    return aglo::cells::sizing_of(description, slice_file.parent_path() / "no.sizing.json");
}

std::function<bool(const DescriptionError&)> says(const std::string& part) {
    return [part](const DescriptionError& error) {
        const std::string message = error.what();
        BOOST_TEST_MESSAGE(message);
        return message.find(part) != std::string::npos;
    };
}

// A broken copy of the slice's description in a folder of its own
struct Copy {
    fs::path folder;
    fs::path file;

    explicit Copy(const std::function<void(json::object&)>& change) {
        std::string pattern = (fs::temp_directory_path() / "aglo-slice-XXXXXX").string();
        BOOST_REQUIRE(mkdtemp(pattern.data()) != nullptr);
        folder = pattern;
        file = folder / "ag_pdslice_2.json";
        json::value root = json::parse(read_text(slice_file));
        change(root.as_object());
        std::ofstream out(file);
        out << json::serialize(root);
        BOOST_REQUIRE(out.good());
    }

    ~Copy() {
        std::error_code error;
        fs::remove_all(folder, error);
    }

    void draw() const {
        const Description d = Description::load(file);
        aglo::cells::draw(real_kit(), d, start_sizing(d));
    }
};

json::object& leaf(json::object& root, const std::string& name) {
    for (auto& item : root["leaves"].as_array())
        if (item.as_object().at("name").as_string() == name) return item.as_object();
    throw std::logic_error("no leaf " + name);
}

json::object inverter(const std::string& name, const std::string& input, const std::string& output) {
    json::object column{{"gate", input}, {"n", "static_wn"}, {"p", "static_wp"}};
    return json::object{{"name", name}, {"output", output}, {"columns", json::array{column}}, {"nmos", "or"}, {"pmos", "or"}};
}

}  // namespace

// DRAWING

BOOST_AUTO_TEST_CASE(slice_draws_with_every_port) {
    const Description d = Description::load(slice_file);
    const auto cell = aglo::cells::draw(real_kit(), d, start_sizing(d));
    std::set<std::string> pins;
    for (const auto& pin : cell->pins()) pins.insert(pin.name);
    for (const auto& pin : d.pins) BOOST_TEST(pins.count(pin.name) == 1u, pin.name);
    BOOST_TEST(cell->width() % cell->row().site == 0);
    BOOST_TEST(cell->upper_nets().at(2).count("DATA_IN") == 1u);
    BOOST_TEST(cell->upper_nets().at(3).count("GATE_P") == 1u);
}

// The router of a block must see the slice's cuts, or it lands a Via1 half over one of them.
BOOST_AUTO_TEST_CASE(slice_lef_lists_its_cuts) {
    const Description d = Description::load(slice_file);
    const auto cell = aglo::cells::draw(real_kit(), d, start_sizing(d));
    const std::string lef = aglo::views::lef(*cell, "cells/ag_pdslice_2.json");
    const auto pin = lef.find("  PIN DATA_IN");
    const auto pin_end = lef.find("  END DATA_IN");
    const auto obstruction = lef.find("  OBS");
    BOOST_REQUIRE(pin != std::string::npos && pin_end != std::string::npos && obstruction != std::string::npos);
    for (const std::string layer : {"LAYER Via1 ;", "LAYER Via2 ;", "LAYER Metal2 ;", "LAYER Metal3 ;"}) {
        const auto in_pin = lef.find(layer, pin);
        BOOST_TEST((in_pin != std::string::npos && in_pin < pin_end), "DATA_IN's pin lacks " << layer);
        BOOST_TEST(lef.find(layer, obstruction) != std::string::npos, "OBS lacks " << layer);
    }
}

// Every sizing parameter at its least and greatest value, one at a time and all together
BOOST_AUTO_TEST_CASE(slice_draws_at_sizing_extremes) {
    const Description d = Description::load(slice_file);
    const Sizing start = start_sizing(d);
    std::vector<std::pair<std::string, Sizing>> points;
    Sizing least = start, greatest = start;
    for (const auto& [name, range] : d.sizing) {
        Sizing low = start, high = start;
        low[name] = range.minimum;
        high[name] = range.maximum;
        least[name] = range.minimum;
        greatest[name] = range.maximum;
        points.emplace_back(name + " least", low);
        points.emplace_back(name + " greatest", high);
    }
    points.emplace_back("all least", least);
    points.emplace_back("all greatest", greatest);
    for (const auto& [label, sizing] : points) {
        try {
            aglo::cells::draw(real_kit(), d, sizing);
        } catch (const DescriptionError& error) {
            BOOST_ERROR(label << ": " << error.what());
        }
    }
}

// REFUSALS

BOOST_AUTO_TEST_CASE(leaves_missing) {
    const Copy copy([](json::object& root) { root.erase("leaves"); });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("leaves: missing"));
}

BOOST_AUTO_TEST_CASE(leaves_not_a_list) {
    const Copy copy([](json::object& root) { root["leaves"] = "run"; });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("leaves: not a list"));
}

BOOST_AUTO_TEST_CASE(diffusion_count_wrong) {
    const Copy copy([](json::object& root) { leaf(root, "run")["nmos"] = "o"; });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("one entry per diffusion"));
}

BOOST_AUTO_TEST_CASE(garbled_stick) {
    const Copy copy([](json::object& root) { leaf(root, "run")["pmos"] = "ox"; });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("'x' is not one of"));
}

BOOST_AUTO_TEST_CASE(none_beside_a_finger) {
    const Copy copy([](json::object& root) { leaf(root, "run")["nmos"] = "o."; });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("cannot be '.'"));
}

BOOST_AUTO_TEST_CASE(contact_where_no_finger) {
    const Copy copy([](json::object& root) { leaf(root, "p_replica_pullup")["nmos"] = "o.."; });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("must be '.'"));
}

BOOST_AUTO_TEST_CASE(chain_where_the_diffusion_ends) {
    const Copy copy([](json::object& root) { leaf(root, "gate_p_pullup")["nmos"] = "o-....."; });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("cannot be '-'"));
}

BOOST_AUTO_TEST_CASE(rail_under_the_output_column) {
    const Copy copy([](json::object& root) { leaf(root, "run_b")["pmos"] = "roo"; });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("must be 'o' or '.'"));
}

BOOST_AUTO_TEST_CASE(output_in_a_leaf_without_one) {
    const Copy copy([](json::object& root) { leaf(root, "replica_loads")["nmos"] = "..ror"; });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("the leaf has no output"));
}

BOOST_AUTO_TEST_CASE(column_without_a_finger) {
    const Copy copy([](json::object& root) {
        auto& column = leaf(root, "run")["columns"].as_array()[0].as_object();
        column.erase("n");
        column.erase("p");
    });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("a column without a finger"));
}

BOOST_AUTO_TEST_CASE(unknown_width_key) {
    const Copy copy([](json::object& root) { leaf(root, "run")["columns"].as_array()[0].as_object()["n"] = "nowhere_wn"; });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("nowhere_wn"));
}

// Four gate rows leave 1.16 um for both rows, short of the 0.64 um and 0.69 um that two
// contact bands need in each.
BOOST_AUTO_TEST_CASE(four_gate_rows_do_not_fit) {
    const Copy copy([](json::object& root) {
        auto& columns = leaf(root, "p_force_b")["columns"].as_array();
        columns.push_back(json::object{{"gate", "GLOBAL_EN"}, {"n", "static_wn"}, {"p", "static_wp"}});
        columns.push_back(json::object{{"gate", "BIT_CAL_N"}, {"n", "static_wn"}, {"p", "static_wp"}});
        leaf(root, "p_force_b")["nmos"] = "o-r-o";
        leaf(root, "p_force_b")["pmos"] = "ororo";
    });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("do not fit the row template"));
}

BOOST_AUTO_TEST_CASE(port_on_no_leaf) {
    const Copy copy([](json::object& root) {
        auto& leaves = root["leaves"].as_array();
        for (auto it = leaves.begin(); it != leaves.end();)
            it = it->as_object().at("name").as_string() == "odt" ? leaves.erase(it) : it + 1;
        for (auto& item : leaves)
            for (auto& column : item.as_object()["columns"].as_array())
                if (column.as_object()["gate"].as_string() == "ODT_EN") column.as_object()["gate"] = "GLOBAL_EN";
        leaf(root, "run_b")["columns"].as_array()[1].as_object()["gate"] = "GLOBAL_EN";
    });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("no leaf has the pin ODT_EN"));
}

// Leaves of inverters only: each of `across` nets runs from an inverter in the first half to one
// in the second, and each port stands on one leaf of its own.
json::array crossing_leaves(int across) {
    json::array leaves;
    for (int k = 0; k < across; ++k)
        leaves.push_back(inverter("first_" + std::to_string(k), "in_" + std::to_string(k), "across_" + std::to_string(k)));
    for (int k = 0; k < across; ++k)
        leaves.push_back(inverter("last_" + std::to_string(k), "across_" + std::to_string(k), "end_" + std::to_string(k)));
    const std::vector<std::pair<std::string, std::string>> ports = {
        {"ODT_EN", "GATE_P"}, {"GLOBAL_EN", "GATE_N"}, {"DATA_IN", "spare_0"}, {"BIT_CAL_P", "spare_1"},
        {"BIT_CAL_N", "spare_2"}};
    for (const auto& [input, output] : ports) leaves.push_back(inverter("port_" + input, input, output));
    return leaves;
}

// Nine nets across the middle of the row need nine Metal3 tracks, one more than the row holds,
// while eight fit, so the refusal is the ninth track and nothing else.
BOOST_AUTO_TEST_CASE(nine_nets_across_need_a_ninth_track) {
    const Copy copy([](json::object& root) { root["leaves"] = crossing_leaves(9); });
    BOOST_CHECK_EXCEPTION(copy.draw(), DescriptionError, says("no free Metal3 track"));
}

BOOST_AUTO_TEST_CASE(eight_nets_across_fit) {
    const Copy copy([](json::object& root) { root["leaves"] = crossing_leaves(8); });
    BOOST_CHECK_NO_THROW(copy.draw());
}
