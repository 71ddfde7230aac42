#include "kit/kit.hpp"

#include <boost/json.hpp>

#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <optional>
#include <sstream>
#include <string_view>
#include <system_error>

namespace aglo::kit {

namespace fs = std::filesystem;
namespace json = boost::json;

namespace {

// TEXT HELPERS

std::string read_text(const fs::path& file, const std::string& key) {
    std::error_code error;
    std::ifstream in(file, std::ios::binary);
    if (!fs::is_regular_file(file, error) || !in) throw KitError(file.string(), key, "cannot open");

    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string_view trim(std::string_view text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string_view::npos) return {};
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::optional<double> parse_number(std::string_view text) {
    double value = 0;
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (text.empty() || error != std::errc() || end != text.data() + text.size() ||
        !std::isfinite(value))
        return std::nullopt;
    return value;
}

std::optional<int> parse_count(std::string_view text) {
    int value = 0;
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (text.empty() || error != std::errc() || end != text.data() + text.size() || value < 0)
        return std::nullopt;
    return value;
}

std::string show(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string in_quotes(std::string_view text) { return "\"" + std::string(text) + "\""; }

// LAYER PROPERTIES TEXT

std::optional<std::string_view> element(std::string_view entry, const std::string& tag) {
    const std::string open = "<" + tag + ">";
    const std::string close = "</" + tag + ">";
    const auto start = entry.find(open);
    if (start == std::string_view::npos) return std::nullopt;

    const auto body = start + open.size();
    const auto end = entry.find(close, body);
    if (end == std::string_view::npos) return std::nullopt;
    return trim(entry.substr(body, end - body));
}

// "8/0", or "8/0@1" naming the layout view
std::optional<geometry::LayerKey> parse_source(std::string_view source) {
    source = trim(source.substr(0, source.find('@')));
    const auto slash = source.find('/');
    if (slash == std::string_view::npos) return std::nullopt;

    const auto layer = parse_count(trim(source.substr(0, slash)));
    const auto datatype = parse_count(trim(source.substr(slash + 1)));
    if (!layer || !datatype) return std::nullopt;
    return geometry::LayerKey{*layer, *datatype};
}

// TECHNOLOGY LEF TEXT

using Words = std::vector<std::string>;

Words lef_words(std::string line) {
    line = line.substr(0, line.find('#'));

    // A semicolon closes a statement even when it touches the last word.
    std::string spaced;
    for (const char c : line) {
        if (c == ';')
            spaced += " ; ";
        else
            spaced += c;
    }

    Words words;
    std::istringstream stream(spaced);
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

std::vector<Words> lef_statements(const Words& body) {
    std::vector<Words> statements;
    Words current;
    for (const auto& word : body) {
        if (word == ";") {
            if (!current.empty()) statements.push_back(current);
            current.clear();
        } else {
            current.push_back(word);
        }
    }
    return statements;
}

// PITCH and OFFSET may give separate x and y values; the first one is kept.
double lef_number(const std::string& file, const std::string& layer, const Words& statement,
                  std::size_t most) {
    const std::string& keyword = statement.front();
    if (statement.size() < 2) throw KitError(file, layer, keyword + " has no value");
    if (statement.size() > most + 1) throw KitError(file, layer, keyword + " has too many values");

    for (std::size_t i = 1; i < statement.size(); ++i)
        if (!parse_number(statement[i]))
            throw KitError(file, layer,
                           keyword + " is not a number: " + in_quotes(statement[i]));
    return *parse_number(statement[1]);
}

std::optional<RoutingLayer> routing_layer(const std::string& file, const std::string& name,
                                          const Words& body) {
    const auto statements = lef_statements(body);

    bool routing = false;
    for (const auto& statement : statements)
        if (statement.size() == 2 && statement[0] == "TYPE" && statement[1] == "ROUTING")
            routing = true;
    if (!routing) return std::nullopt;

    RoutingLayer layer;
    layer.name = name;
    std::optional<double> pitch;
    std::optional<double> width;
    for (const auto& statement : statements) {
        const std::string& keyword = statement.front();
        if (keyword == "DIRECTION" && statement.size() == 2)
            layer.direction = statement[1];
        else if (keyword == "PITCH")
            pitch = lef_number(file, name, statement, 2);
        else if (keyword == "OFFSET")
            layer.offset = lef_number(file, name, statement, 2);
        else if (keyword == "WIDTH")
            width = lef_number(file, name, statement, 1);
    }

    if (layer.direction != "HORIZONTAL" && layer.direction != "VERTICAL")
        throw KitError(file, name, "DIRECTION is not HORIZONTAL or VERTICAL");
    if (!pitch) throw KitError(file, name, "no PITCH");
    if (!width) throw KitError(file, name, "no WIDTH");
    if (*pitch <= 0) throw KitError(file, name, "PITCH is not positive");
    if (*width <= 0) throw KitError(file, name, "WIDTH is not positive");

    layer.pitch = *pitch;
    layer.width = *width;
    return layer;
}

// A size in um as a whole number of nm, or nothing.
std::optional<geometry::Coord> whole_nm(std::string_view text) {
    const auto value = parse_number(text);
    if (!value || *value <= 0) return std::nullopt;
    const geometry::Coord rounded = geometry::nm(*value);
    if (std::abs(*value * 1000.0 - rounded) > 1e-6) return std::nullopt;
    return rounded;
}

}  // namespace

// ERRORS

KitError::KitError(const std::string& file, const std::string& key, const std::string& what)
    : std::runtime_error(file + ": " + key + ": " + what), file_(file), key_(key) {}

// RULE VALUES

Rules Rules::load(const fs::path& file) {
    Rules rules;
    rules.file_ = file.string();
    const std::string text = read_text(file, "drc_rules");

    // Precise parsing, so that 0.13 in the deck equals 0.13 written in code.
    json::parse_options options;
    options.numbers = json::number_precision::precise;
    boost::system::error_code error;
    const json::value document = json::parse(text, error, {}, options);
    if (error) throw KitError(rules.file_, "drc_rules", "not valid JSON: " + error.message());

    const json::object* top = document.if_object();
    const json::value* table = top ? top->if_contains("drc_rules") : nullptr;
    if (!table || !table->is_object()) throw KitError(rules.file_, "drc_rules", "no such object");

    // The deck holds text such as "No value" for rules it leaves open, so a value
    // that is not a number is kept as NaN and reported only when it is asked for.
    for (const auto& entry : table->get_object()) {
        double value = std::numeric_limits<double>::quiet_NaN();
        if (entry.value().is_number()) value = entry.value().to_number<double>();
        if (!std::isfinite(value)) value = std::numeric_limits<double>::quiet_NaN();
        rules.values_[std::string(entry.key())] = value;
    }

    const double step = rules.um("grid");
    if (step <= 0 || std::abs(step * 1000.0 - geometry::nm(step)) > 1e-6)
        throw KitError(rules.file_, "grid", show(step) + " um is not a whole number of nm");
    rules.grid_ = geometry::Grid(geometry::nm(step));
    return rules;
}

double Rules::um(const std::string& name) const {
    const auto found = values_.find(name);
    if (found == values_.end()) throw KitError(file_, name, "no such rule");
    if (std::isnan(found->second)) throw KitError(file_, name, "value is not a number");
    return found->second;
}

geometry::Coord Rules::dbu(const std::string& name) const {
    const double value = um(name);
    const geometry::Coord rounded = geometry::nm(value);
    if (std::abs(value * 1000.0 - rounded) > 1e-6 || !grid_.on_grid(rounded))
        throw KitError(file_, name,
                       show(value) + " um is off the " + std::to_string(grid_.step()) + " nm grid");
    return rounded;
}

// LAYER TABLE

LayerTable LayerTable::load(const fs::path& file) {
    LayerTable table;
    table.file_ = file.string();
    const std::string text = read_text(file, "layer-properties");

    const std::string open = "<properties>";
    const std::string close = "</properties>";
    for (auto start = text.find(open); start != std::string::npos; start = text.find(open, start)) {
        const auto end = text.find(close, start);
        if (end == std::string::npos)
            throw KitError(table.file_, "properties", "entry is not closed");
        const std::string_view entry(text.data() + start, end - start);
        start = end + close.size();

        // Unnamed entries only colour the display and cannot be asked for by name.
        const auto name = element(entry, "name");
        if (!name || name->empty()) continue;

        const std::string key(*name);
        const auto source = element(entry, "source");
        const auto layer = source ? parse_source(*source) : std::nullopt;
        if (!layer)
            throw KitError(table.file_, key,
                           "source is not layer/datatype: " + in_quotes(source.value_or("")));
        if (!table.layers_.emplace(key, *layer).second)
            throw KitError(table.file_, key, "entry appears twice");
    }

    if (table.layers_.empty()) throw KitError(table.file_, "layer-properties", "no named layers");
    return table;
}

geometry::LayerKey LayerTable::get(const std::string& name) const {
    const auto found = layers_.find(name);
    if (found == layers_.end()) throw KitError(file_, name, "no such layer");
    return found->second;
}

// CELL LIST

CellList CellList::load(const fs::path& file) {
    CellList list;
    std::istringstream lines(read_text(file, "cells"));
    for (std::string line; std::getline(lines, line);) {
        const auto name = trim(line);
        if (!name.empty()) list.names_.emplace(name);
    }

    if (list.names_.empty()) throw KitError(file.string(), "cells", "no cell names");
    return list;
}

// TECHNOLOGY LEF

TechLef TechLef::load(const fs::path& file) {
    TechLef tech;
    tech.file_ = file.string();
    std::istringstream lines(read_text(file, "LAYER"));

    // A layer block opens with a bare "LAYER name" line; "LAYER name ;" inside vias
    // and property definitions is a statement, not a block.
    std::optional<std::string> block;
    Words body;
    for (std::string line; std::getline(lines, line);) {
        const Words words = lef_words(line);
        if (!block) {
            if (words.size() == 2 && words[0] == "LAYER") {
                block = words[1];
                body.clear();
            }
            continue;
        }

        if (words.size() == 2 && words[0] == "END" && words[1] == *block) {
            if (auto layer = routing_layer(tech.file_, *block, body))
                tech.layers_[*block] = *layer;
            block.reset();
            continue;
        }
        body.insert(body.end(), words.begin(), words.end());
    }

    if (block) throw KitError(tech.file_, *block, "no END " + *block);
    if (tech.layers_.empty()) throw KitError(tech.file_, "LAYER", "no routing layers");
    return tech;
}

const RoutingLayer& TechLef::layer(const std::string& name) const {
    const auto found = layers_.find(name);
    if (found == layers_.end()) throw KitError(file_, name, "no such routing layer");
    return found->second;
}

// SITE

Site Site::load(const fs::path& file, const std::string& name) {
    Site site;
    site.file = file.string();
    site.name = name;
    std::istringstream lines(read_text(file, name));

    // The site block opens with a bare "SITE name" line; "SITE name ;" inside a macro
    // only refers to it.
    bool found = false;
    bool inside = false;
    Words body;
    for (std::string line; std::getline(lines, line);) {
        const Words words = lef_words(line);
        if (!inside) {
            if (words.size() == 2 && words[0] == "SITE" && words[1] == name) {
                if (found) throw KitError(file.string(), name, "site appears twice");
                found = true;
                inside = true;
            }
            continue;
        }
        if (words.size() == 2 && words[0] == "END" && words[1] == name) {
            inside = false;
            continue;
        }
        body.insert(body.end(), words.begin(), words.end());
    }

    if (!found) throw KitError(file.string(), name, "no such site");
    if (inside) throw KitError(file.string(), name, "no END " + name);

    bool sized = false;
    for (const auto& statement : lef_statements(body)) {
        if (statement.front() != "SIZE") continue;
        if (sized) throw KitError(file.string(), name, "SIZE appears twice");
        std::string text;
        for (const auto& word : statement) text += (text.empty() ? "" : " ") + word;

        const auto width = statement.size() == 4 ? whole_nm(statement[1]) : std::nullopt;
        const auto height = statement.size() == 4 ? whole_nm(statement[3]) : std::nullopt;
        if (statement.size() != 4 || statement[2] != "BY" || !width || !height)
            throw KitError(file.string(), name,
                           "SIZE is not a positive whole-nm width BY height: " + in_quotes(text));
        site.width = *width;
        site.height = *height;
        sized = true;
    }
    if (!sized) throw KitError(file.string(), name, "no SIZE");
    return site;
}

// KIT

Kit Kit::open(const fs::path& pdk_root, const std::string& kit_name) {
    std::error_code error;
    if (!fs::is_directory(pdk_root, error))
        throw KitError(pdk_root.string(), kit_name, "PDK_ROOT is not a directory");

    std::set<std::string> kits;
    for (const auto& entry : fs::directory_iterator(pdk_root, error))
        if (entry.is_directory(error)) kits.insert(entry.path().filename().string());

    if (kits.count(kit_name) == 0) {
        std::string listing;
        for (const auto& kit : kits) listing += (listing.empty() ? "" : ", ") + kit;
        if (listing.empty()) listing = "none";
        throw KitError(pdk_root.string(), kit_name,
                       "no such kit under PDK_ROOT; kits here: " + listing);
    }

    const fs::path root = pdk_root / kit_name;
    if (kit_name != "ihp-sg13g2")
        throw KitError(root.string(), kit_name, "no readers for this kit; only ihp-sg13g2 is read");

    return Kit{kit_name,
               root,
               Rules::load(root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"),
               LayerTable::load(root / "libs.tech/klayout/tech/sg13g2.lyp"),
               CellList::load(root / "libs.ref/sg13g2_stdcell/doc/sg13g2_stdcell.celllist"),
               TechLef::load(root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
               Site::load(root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", "CoreSite")};
}

fs::path pdk_root_from_environment() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || *root == '\0') throw KitError("PDK_ROOT", "PDK_ROOT", "not set");
    return root;
}

}  // namespace aglo::kit
