#define BOOST_TEST_MODULE kit
#include <boost/test/unit_test.hpp>

#include "kit/kit.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

namespace fs = std::filesystem;
using aglo::geometry::LayerKey;
using aglo::kit::Kit;
using aglo::kit::KitError;

namespace {

const std::string rules_file = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const std::string layers_file = "libs.tech/klayout/tech/sg13g2.lyp";
const std::string cells_file = "libs.ref/sg13g2_stdcell/doc/sg13g2_stdcell.celllist";
const std::string tech_file = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
const std::string cell_lef_file = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";

const std::string good_rules = R"({
  "drc_rules": {
    "grid": 0.005,
    "Gat_a": 0.13,
    "M1_b": 0.18
  }
})";

const std::string good_layers = R"(<?xml version='1.0' encoding='UTF-8'?>
<layer-properties>
  <properties>
    <name>Metal1.drawing</name>
    <source>8/0</source>
  </properties>
  <properties>
    <name>Metal1.pin</name>
    <source>8/2@1</source>
  </properties>
</layer-properties>
)";

const std::string good_cells = "sg13g2_inv_1\n\nsg13g2_nor4_2\n";

const std::string good_tech = R"(LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
  WIDTH 0.16 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 0.48 ;
  WIDTH 0.20 ;
END Metal2
)";

const std::string good_cell_lef = R"(VERSION 5.8 ;

SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1
)";

// The good LEF with its SIZE statement replaced.
std::string cell_lef_sized(const std::string& size) {
    std::string text = good_cell_lef;
    const std::string good = "SIZE        0.48 BY 3.78 ;";
    return text.replace(text.find(good), good.size(), size);
}

std::function<bool(const KitError&)> names(const fs::path& file, const std::string& key) {
    return [file, key](const KitError& error) {
        const std::string message = error.what();
        BOOST_TEST_MESSAGE(message);
        return message.find(file.string()) != std::string::npos &&
               message.find(key) != std::string::npos;
    };
}

// FIXTURE

// A kit tree under a fresh temporary folder, holding small well-formed files.
struct SmallKit {
    fs::path pdk_root;

    SmallKit() {
        std::string pattern = (fs::temp_directory_path() / "aglo-kit-XXXXXX").string();
        BOOST_REQUIRE(mkdtemp(pattern.data()) != nullptr);
        pdk_root = pattern;

        write(rules_file, good_rules);
        write(layers_file, good_layers);
        write(cells_file, good_cells);
        write(tech_file, good_tech);
        write(cell_lef_file, good_cell_lef);
    }

    ~SmallKit() {
        std::error_code error;
        fs::remove_all(pdk_root, error);
    }

    fs::path file(const std::string& relative) const { return pdk_root / "ihp-sg13g2" / relative; }

    void write(const std::string& relative, const std::string& text) const {
        fs::create_directories(file(relative).parent_path());
        std::ofstream out(file(relative), std::ios::binary);
        out << text;
        BOOST_REQUIRE(out.good());
    }

    Kit open() const { return Kit::open(pdk_root, "ihp-sg13g2"); }
};

}  // namespace

// REAL KIT

BOOST_AUTO_TEST_CASE(real_kit_values) {
    const Kit kit = Kit::open(aglo::kit::pdk_root_from_environment(), "ihp-sg13g2");

    BOOST_TEST(kit.rules.grid().step() == 5);
    BOOST_TEST(kit.rules.um("Gat_a") == 0.13);
    BOOST_TEST(kit.rules.dbu("Gat_a") == 130);
    BOOST_TEST(kit.rules.um("M1_b") == 0.18);

    BOOST_TEST((kit.layers.get("Metal1.drawing") == LayerKey{8, 0}));
    BOOST_TEST((kit.layers.get("Metal1.pin") == LayerKey{8, 2}));
    BOOST_TEST((kit.layers.get("Metal1.text") == LayerKey{8, 25}));
    BOOST_TEST((kit.layers.get("prBoundary.boundary") == LayerKey{189, 4}));

    BOOST_TEST(kit.tech.layer("Metal2").pitch == 0.48);
    BOOST_TEST(kit.tech.layer("Metal2").direction == "VERTICAL");
    BOOST_TEST(kit.tech.layer("Metal1").pitch == 0.42);
    BOOST_TEST(kit.tech.layer("Metal1").direction == "HORIZONTAL");

    BOOST_TEST(kit.cells.contains("sg13g2_nor4_2"));
    BOOST_TEST(kit.cells.contains("sg13g2_inv_1"));

    BOOST_TEST(kit.site.name == "CoreSite");
    BOOST_TEST(kit.site.width == 480);
    BOOST_TEST(kit.site.height == 3780);
}

BOOST_AUTO_TEST_CASE(unknown_kit_is_named) {
    const fs::path root = aglo::kit::pdk_root_from_environment();
    BOOST_CHECK_EXCEPTION(Kit::open(root, "nokit"), KitError, names(root, "nokit"));
}

// SMALL KIT

BOOST_AUTO_TEST_CASE(small_kit_opens) {
    const SmallKit small;
    const Kit kit = small.open();

    BOOST_TEST(kit.rules.dbu("M1_b") == 180);
    BOOST_TEST((kit.layers.get("Metal1.pin") == LayerKey{8, 2}));
    BOOST_TEST(kit.tech.layer("Metal1").offset == 0.0);
    BOOST_TEST(kit.tech.layer("Metal2").width == 0.20);
    BOOST_TEST(kit.cells.names().size() == 2u);
    BOOST_TEST(kit.site.width == 480);
    BOOST_TEST(kit.site.height == 3780);
}

BOOST_AUTO_TEST_CASE(kit_without_readers) {
    const SmallKit small;
    fs::create_directory(small.pdk_root / "nokit");
    BOOST_CHECK_EXCEPTION(Kit::open(small.pdk_root, "nokit"), KitError,
                          names(small.pdk_root / "nokit", "nokit"));
}

// FAULTS

BOOST_AUTO_TEST_CASE(missing_rules_file) {
    const SmallKit small;
    fs::remove(small.file(rules_file));
    BOOST_CHECK_EXCEPTION(small.open(), KitError, names(small.file(rules_file), "drc_rules"));
}

BOOST_AUTO_TEST_CASE(missing_rule_name) {
    const SmallKit small;
    const Kit kit = small.open();
    BOOST_CHECK_EXCEPTION(kit.rules.um("M2_b"), KitError, names(small.file(rules_file), "M2_b"));
}

BOOST_AUTO_TEST_CASE(garbled_rule_value) {
    const SmallKit small;
    small.write(rules_file, R"({"drc_rules": {"grid": 0.005, "Gat_a": "0.1x3"}})");
    const Kit kit = small.open();
    BOOST_CHECK_EXCEPTION(kit.rules.um("Gat_a"), KitError, names(small.file(rules_file), "Gat_a"));
}

BOOST_AUTO_TEST_CASE(off_grid_rule_value) {
    const SmallKit small;
    small.write(rules_file, R"({"drc_rules": {"grid": 0.005, "Gat_a": 0.132}})");
    const Kit kit = small.open();
    BOOST_TEST(kit.rules.um("Gat_a") == 0.132);
    BOOST_CHECK_EXCEPTION(kit.rules.dbu("Gat_a"), KitError, names(small.file(rules_file), "Gat_a"));
}

BOOST_AUTO_TEST_CASE(missing_layer_name) {
    const SmallKit small;
    const Kit kit = small.open();
    BOOST_CHECK_EXCEPTION(kit.layers.get("Metal1.text"), KitError,
                          names(small.file(layers_file), "Metal1.text"));
}

BOOST_AUTO_TEST_CASE(garbled_layer_source) {
    const SmallKit small;
    small.write(layers_file, R"(<layer-properties>
  <properties>
    <name>Metal1.pin</name>
    <source>8/x</source>
  </properties>
</layer-properties>
)");
    BOOST_CHECK_EXCEPTION(small.open(), KitError, names(small.file(layers_file), "Metal1.pin"));
}

BOOST_AUTO_TEST_CASE(empty_cell_list) {
    const SmallKit small;
    small.write(cells_file, "\n\n");
    BOOST_CHECK_EXCEPTION(small.open(), KitError, names(small.file(cells_file), "cells"));
}

BOOST_AUTO_TEST_CASE(garbled_pitch) {
    const SmallKit small;
    small.write(tech_file, R"(LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.4o8 ;
  WIDTH 0.20 ;
END Metal2
)");
    BOOST_CHECK_EXCEPTION(small.open(), KitError, names(small.file(tech_file), "Metal2"));
}

// CORE SITE

BOOST_AUTO_TEST_CASE(missing_cell_lef) {
    const SmallKit small;
    fs::remove(small.file(cell_lef_file));
    BOOST_CHECK_EXCEPTION(small.open(), KitError, names(small.file(cell_lef_file), "CoreSite"));
}

BOOST_AUTO_TEST_CASE(site_only_referred_to) {
    const SmallKit small;
    small.write(cell_lef_file, R"(MACRO sg13g2_inv_1
  SITE CoreSite ;
END sg13g2_inv_1
)");
    BOOST_CHECK_EXCEPTION(small.open(), KitError, names(small.file(cell_lef_file), "CoreSite"));
}

BOOST_AUTO_TEST_CASE(site_without_end) {
    const SmallKit small;
    small.write(cell_lef_file, "SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\n");
    BOOST_CHECK_EXCEPTION(small.open(), KitError, names(small.file(cell_lef_file), "CoreSite"));
}

BOOST_AUTO_TEST_CASE(site_twice) {
    const SmallKit small;
    small.write(cell_lef_file, good_cell_lef + good_cell_lef);
    BOOST_CHECK_EXCEPTION(small.open(), KitError, names(small.file(cell_lef_file), "CoreSite"));
}

BOOST_AUTO_TEST_CASE(site_sizes_accepted) {
    const SmallKit small;
    small.write(cell_lef_file, cell_lef_sized("SIZE 0.481 BY 3.775 ;"));
    const Kit kit = small.open();
    BOOST_TEST(kit.site.width == 481);
    BOOST_TEST(kit.site.height == 3775);

    small.write(cell_lef_file, cell_lef_sized("SIZE 0.001 BY 3.78;"));
    BOOST_TEST(small.open().site.width == 1);
}

BOOST_AUTO_TEST_CASE(garbled_site_size) {
    const SmallKit small;
    for (const std::string size : {"", "SIZE 0.48 ;", "SIZE 0.48 BY ;", "SIZE 0.48 X 3.78 ;",
                                   "SIZE 0.4B BY 3.78 ;", "SIZE 0.48 BY 3.78 0.1 ;",
                                   "SIZE 0.48 BY 3.78", "SIZE 0.4805 BY 3.78 ;", "SIZE 0.48 BY 3.7805 ;",
                                   "SIZE 0 BY 3.78 ;", "SIZE 0.48 BY -3.78 ;",
                                   "SIZE 0.48 BY 3.78 ;\n    SIZE 0.48 BY 3.78 ;"}) {
        BOOST_TEST_CONTEXT("SIZE statement: " << size) {
            small.write(cell_lef_file, cell_lef_sized(size));
            BOOST_CHECK_EXCEPTION(small.open(), KitError, names(small.file(cell_lef_file), "CoreSite"));
        }
    }
}
