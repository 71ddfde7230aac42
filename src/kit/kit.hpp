#pragma once

#include "geometry/geometry.hpp"

#include <filesystem>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglo::kit {

// Raised for any fault in the kit's files; the message names the file and the key.
class KitError : public std::runtime_error {
public:
    KitError(const std::string& file, const std::string& key, const std::string& what);
    const std::string& file() const { return file_; }
    const std::string& key() const { return key_; }

private:
    std::string file_;
    std::string key_;
};

// Rule values of the kit's DRC deck, by their names there (M1_b, Cnt_a, Gat_a).
class Rules {
public:
    static Rules load(const std::filesystem::path& file);
    double um(const std::string& name) const;
    geometry::Coord dbu(const std::string& name) const;  // in nm, must lie on the grid
    const geometry::Grid& grid() const { return grid_; }
    const std::string& file() const { return file_; }

private:
    Rules() : grid_(1) {}
    std::string file_;
    std::map<std::string, double> values_;
    geometry::Grid grid_;
};

// Layer and datatype numbers by name and purpose, as in the layer properties file.
class LayerTable {
public:
    static LayerTable load(const std::filesystem::path& file);
    geometry::LayerKey get(const std::string& name) const;  // "Metal1.drawing"
    const std::string& file() const { return file_; }

private:
    std::string file_;
    std::map<std::string, geometry::LayerKey> layers_;
};

class CellList {
public:
    static CellList load(const std::filesystem::path& file);
    bool contains(const std::string& name) const { return names_.count(name) > 0; }
    const std::set<std::string>& names() const { return names_; }

private:
    std::set<std::string> names_;
};

struct RoutingLayer {
    std::string name;
    std::string direction;  // HORIZONTAL or VERTICAL
    double pitch = 0;
    double offset = 0;
    double width = 0;
};

// Routing pitches from the technology LEF.
class TechLef {
public:
    static TechLef load(const std::filesystem::path& file);
    const RoutingLayer& layer(const std::string& name) const;
    const std::string& file() const { return file_; }

private:
    std::string file_;
    std::map<std::string, RoutingLayer> layers_;
};

// A placement site of the cell library's LEF, in nm.
struct Site {
    std::string file;
    std::string name;
    geometry::Coord width = 0;
    geometry::Coord height = 0;

    static Site load(const std::filesystem::path& file, const std::string& name);
};

struct Kit {
    std::string name;
    std::filesystem::path root;  // PDK_ROOT/name
    Rules rules;
    LayerTable layers;
    CellList cells;
    TechLef tech;
    Site site;                   // CoreSite, the row height and the width step of every cell

    // Checks kit_name against the kits under pdk_root, then reads its files.
    static Kit open(const std::filesystem::path& pdk_root, const std::string& kit_name);
};

std::filesystem::path pdk_root_from_environment();

}  // namespace aglo::kit
