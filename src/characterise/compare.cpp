#include "characterise/compare.hpp"
#include "text/text.hpp"
#include "views/liberty.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <iomanip>
#include <limits>
#include <map>
#include <ostream>
#include <sstream>

namespace aglo::characterise {

namespace {

using views::LibertyError;
using views::LibertyGroup;

const char* const unit_names[] = {"time_unit", "capacitive_load_unit", "leakage_power_unit", "voltage_unit",
                                  "current_unit"};

bool time_table(const std::string& kind) {
    return kind == "cell_rise" || kind == "cell_fall" || kind == "rise_transition" || kind == "fall_transition";
}

// READING
struct Item {
    std::string kind;
    std::string parent;  // the cell, pin or arc holding it
    bool table = false;
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;  // a single value as one row of one
};

// A cell, pin or arc
struct Holder {
    std::string level;
    std::string parent;
};

struct Content {
    std::string file;
    std::map<std::string, std::string> units;
    double time_limit = 0;  // 0.5 ps in the file's time unit
    std::map<std::string, Holder> holders;
    std::map<std::string, Item> items;  // by location
};

class Reader {
public:
    Reader(const LibertyGroup& library, std::string file) : library_(library) { content_.file = std::move(file); }

    Content read() {
        for (const char* name : unit_names) {
            if (const auto* value = library_.attribute(name)) content_.units[name] = *value;
            if (const auto* value = library_.complex_attribute(name)) {
                std::string joined;
                for (const auto& part : *value) joined += (joined.empty() ? "" : ",") + part;
                content_.units[name] = joined;
            }
        }
        content_.time_limit = time_limit_seconds / seconds_of_time_unit();

        for (const auto& group : library_.groups) {
            const auto& type = group.type;
            if (type.size() > 9 && type.compare(type.size() - 9, 9, "_template") == 0 && !group.arguments.empty())
                templates_[group.arguments.front()] = &group;
        }
        for (const auto& group : library_.groups)
            if (group.type == "cell") cell(group);
        return std::move(content_);
    }

private:
    [[noreturn]] void fail(int line, const std::string& what) const {
        throw LibertyError(content_.file + ":" + std::to_string(line) + ": " + what);
    }

    double seconds_of_time_unit() const {
        const auto found = content_.units.find("time_unit");
        if (found == content_.units.end()) throw LibertyError(content_.file + ": no time_unit");
        const std::string& text = found->second;
        std::size_t used = 0;
        const double count = text::leading_number(text, used);
        const std::string unit = text.substr(used);
        const std::map<std::string, double> scales = {{"s", 1}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}};
        const auto scale = scales.find(unit);
        if (used == 0 || scale == scales.end() || !(count > 0))
            throw LibertyError(content_.file + ": time_unit " + text + " is not a time");
        return count * scale->second;
    }

    double number(const std::string& text, int line, const std::string& where) const {
        std::size_t used = 0;
        const double value = text::leading_number(text, used);
        const bool blank_after = text.find_first_not_of(" \t\r\n", used) == std::string::npos;
        if (used == 0 || !blank_after || !std::isfinite(value))
            fail(line, where + ": '" + text + "' is not a number");
        return value;
    }

    std::vector<double> numbers(const std::string& text, int line, const std::string& where) const {
        if (text.find_first_not_of(" \t\r\n") == std::string::npos) fail(line, where + ": an empty row");
        std::vector<double> out;
        std::stringstream in(text);
        for (std::string item; std::getline(in, item, ',');) out.push_back(number(item, line, where));
        if (!text.empty() && text.back() == ',') fail(line, where + ": a row ends in a comma");
        return out;
    }

    void hold(const std::string& key, const std::string& level, const std::string& parent, int line) {
        if (!content_.holders.emplace(key, Holder{level, parent}).second) fail(line, level + " " + key + " appears twice");
    }

    void add(const std::string& key, Item item, int line) {
        if (!content_.items.emplace(key, std::move(item)).second) fail(line, key + " appears twice");
    }

    void value(const std::string& key, const std::string& kind, const std::string& parent, const std::string& text,
               int line) {
        Item item;
        item.kind = kind;
        item.parent = parent;
        item.values = {{number(text, line, key)}};
        add(key, std::move(item), line);
    }

    void cell(const LibertyGroup& group) {
        if (group.arguments.empty()) fail(group.line, "a cell without a name");
        const std::string name = group.arguments.front();
        hold(name, "cell", "", group.line);

        if (const auto* total = group.attribute("cell_leakage_power"))
            value(name + " cell_leakage_power", "leakage", name, *total, group.line);
        for (const auto& leakage : group.groups) {
            if (leakage.type != "leakage_power") continue;
            std::string key = name + " leakage_power";
            if (const auto* when = leakage.attribute("when")) key += " when \"" + *when + "\"";
            if (const auto* rail = leakage.attribute("related_pg_pin")) key += " related_pg_pin " + *rail;
            const auto* power = leakage.attribute("value");
            if (!power) fail(leakage.line, key + ": no value");
            value(key, "leakage", name, *power, leakage.line);
        }
        pins(group, name);
    }

    // Pins of the cell and of its buses and bundles
    void pins(const LibertyGroup& group, const std::string& cell_name) {
        for (const auto& member : group.groups) {
            if (member.type == "bus" || member.type == "bundle") pins(member, cell_name);
            if (member.type != "pin") continue;
            if (member.arguments.empty()) fail(member.line, cell_name + ": a pin without a name");
            std::string name;
            for (const auto& part : member.arguments) name += (name.empty() ? "" : ",") + part;
            const std::string key = cell_name + " " + name;
            hold(key, "pin", cell_name, member.line);

            for (const char* attribute : {"capacitance", "rise_capacitance", "fall_capacitance"})
                if (const auto* text = member.attribute(attribute))
                    value(key + " " + attribute, "capacitance", key, *text, member.line);
            for (const auto& arc : member.groups)
                if (arc.type == "timing" || arc.type == "internal_power") tables(arc, key);
        }
    }

    void tables(const LibertyGroup& arc, const std::string& pin_key) {
        std::string key = pin_key + " " + arc.type;
        if (const auto* related = arc.attribute("related_pin")) key += " from " + *related;
        if (const auto* when = arc.attribute("when")) key += " when \"" + *when + "\"";
        if (const auto* type = arc.attribute("timing_type"); type && *type != "combinational")
            key += " timing_type " + *type;
        if (const auto* rail = arc.attribute("related_pg_pin")) key += " related_pg_pin " + *rail;
        hold(key, "arc", pin_key, arc.line);

        for (const auto& group : arc.groups) {
            const std::string where = key + " " + group.type;
            Item item;
            item.kind = group.type;
            item.parent = key;
            item.table = true;
            item.index_1 = index(group, "index_1", where);
            item.index_2 = index(group, "index_2", where);
            const auto* rows = group.complex_attribute("values");
            if (!rows || rows->empty()) fail(group.line, where + ": no values");
            for (const auto& row : *rows) item.values.push_back(numbers(row, group.line, where));
            check_shape(item, group.line, where);
            add(where, std::move(item), group.line);
        }
    }

    // The table's own index, else its template's
    std::vector<double> index(const LibertyGroup& table, const char* name, const std::string& where) const {
        const std::vector<std::string>* texts = table.complex_attribute(name);
        int line = table.line;
        if (!texts && !table.arguments.empty() && table.arguments.front() != "scalar") {
            const auto found = templates_.find(table.arguments.front());
            if (found == templates_.end()) fail(table.line, where + ": template " + table.arguments.front() + " is not defined");
            texts = found->second->complex_attribute(name);
            line = found->second->line;
        }
        std::vector<double> out;
        if (!texts) return out;
        for (const auto& text : *texts)
            for (const double item : numbers(text, line, where + " " + name)) out.push_back(item);
        return out;
    }

    void check_shape(const Item& item, int line, const std::string& where) const {
        std::size_t rows = item.values.size();
        std::size_t columns = item.values.front().size();
        if (!item.index_2.empty()) {
            rows = item.index_1.size();
            columns = item.index_2.size();
        } else if (!item.index_1.empty()) {
            rows = 1;
            columns = item.index_1.size();
        }
        if (item.values.size() != rows)
            fail(line, where + ": " + std::to_string(item.values.size()) + " rows, not " + std::to_string(rows));
        for (std::size_t r = 0; r < rows; ++r)
            if (item.values[r].size() != columns)
                fail(line, where + ": row " + std::to_string(r + 1) + " holds " + std::to_string(item.values[r].size()) +
                               " values, not " + std::to_string(columns));
    }

    const LibertyGroup& library_;
    Content content_;
    std::map<std::string, const LibertyGroup*> templates_;
};

Content read_content(const std::filesystem::path& file) {
    const auto library = views::read_liberty(file);
    return Reader(library, file.string()).read();
}

// COMPARING
bool same_index(const std::vector<double>& a, const std::vector<double>& b) {
    if (a.size() != b.size()) return false;
    for (std::size_t i = 0; i < a.size(); ++i)
        if (std::abs(a[i] - b[i]) > index_tolerance * std::max(std::abs(a[i]), std::abs(b[i]))) return false;
    return true;
}

std::string listed(const std::vector<double>& values) {
    std::ostringstream text;
    text.precision(10);
    text << "(";
    for (std::size_t i = 0; i < values.size(); ++i) text << (i ? ", " : "") << values[i];
    text << ")";
    return text.str();
}

// "1ns" and "1,pf" print as ns and pf
std::string unit_label(const std::string& unit) {
    if (unit.size() > 1 && unit[0] == '1' && !std::isdigit(static_cast<unsigned char>(unit[1])) && unit[1] != '.')
        return unit.substr(unit[1] == ',' ? 2 : 1);
    return unit;
}

std::string unit_of(const std::string& kind, const Content& content) {
    auto label = [&](const char* name) {
        const auto found = content.units.find(name);
        return found == content.units.end() ? std::string() : unit_label(found->second);
    };
    if (time_table(kind)) return label("time_unit");
    if (kind == "capacitance") return label("capacitive_load_unit");
    if (kind == "leakage") return label("leakage_power_unit");
    return "";
}

std::string signed_number(double value) {
    if (value == 0) return "0";
    std::ostringstream text;
    text << std::showpos << std::setprecision(6) << value;
    return text.str();
}

std::string percent(double fraction) {
    if (fraction == 0) return "0 %";
    std::ostringstream text;
    text << std::showpos << std::fixed << std::setprecision(3) << fraction * 100 << " %";
    return text.str();
}

std::string with_unit(const std::string& number, const std::string& unit) {
    return unit.empty() ? number : number + " " + unit;
}

std::string difference_text(const Difference& difference, const std::string& unit) {
    return with_unit(signed_number(difference.absolute()), unit) + " (" + percent(difference.relative()) + ")";
}

}  // namespace

double Difference::relative() const {
    if (committed != 0) return (fresh - committed) / std::abs(committed);
    if (fresh == 0) return 0;
    return std::copysign(std::numeric_limits<double>::infinity(), fresh);
}

bool Difference::passes() const {
    // Values written at exactly the limit in decimal pass despite rounding.
    return std::abs(absolute()) <= limit * (1 + 1e-12);
}

bool larger(const Difference& a, const Difference& b) {
    const double relative_a = std::abs(a.relative());
    const double relative_b = std::abs(b.relative());
    if (relative_a != relative_b) return relative_a > relative_b;
    const double absolute_a = std::abs(a.absolute());
    const double absolute_b = std::abs(b.absolute());
    if (absolute_a != absolute_b) return absolute_a > absolute_b;
    return a.where < b.where;
}

LibertyComparison compare_liberty(const std::filesystem::path& committed_file, const std::filesystem::path& fresh_file) {
    const Content committed = read_content(committed_file);
    const Content fresh = read_content(fresh_file);
    if (committed.items.empty())
        throw LibertyError(committed.file + ": no table, capacitance or leakage value to compare");

    LibertyComparison result;
    auto failure = [&](const std::string& text) { result.failures.push_back("FAIL " + text); };

    // UNITS
    for (const char* name : unit_names) {
        const auto old_unit = committed.units.find(name);
        const auto new_unit = fresh.units.find(name);
        const std::string old_text = old_unit == committed.units.end() ? "not given" : old_unit->second;
        const std::string new_text = new_unit == fresh.units.end() ? "not given" : new_unit->second;
        if (old_text != new_text)
            failure(std::string(name) + ": " + old_text + " in the committed file, " + new_text + " in the new one");
    }
    if (!result.failures.empty()) return result;  // values in other units are not compared

    // MISSING
    auto missing = [&](const Content& from, const Content& other, const std::string& side) {
        for (const auto& [key, holder] : from.holders)
            if (!other.holders.count(key) && (holder.parent.empty() || other.holders.count(holder.parent)))
                failure(holder.level + " " + key + ": missing in the " + side + " file");
        for (const auto& [key, item] : from.items)
            if (!other.items.count(key) && other.holders.count(item.parent))
                failure(std::string(item.table ? "table " : "value ") + key + ": missing in the " + side + " file");
    };
    missing(committed, fresh, "new");
    missing(fresh, committed, "committed");

    // ENTRIES
    for (const auto* content : {&committed, &fresh})
        for (const auto& [key, item] : content->items) result.kinds[item.kind].unit = unit_of(item.kind, committed);

    for (const auto& [key, old_item] : committed.items) {
        const auto found = fresh.items.find(key);
        if (found == fresh.items.end()) continue;
        const Item& new_item = found->second;
        KindSummary& summary = result.kinds[old_item.kind];

        if (!same_index(old_item.index_1, new_item.index_1)) {
            failure(key + ": index_1 " + listed(old_item.index_1) + " in the committed file, " +
                    listed(new_item.index_1) + " in the new one");
            continue;
        }
        if (!same_index(old_item.index_2, new_item.index_2)) {
            failure(key + ": index_2 " + listed(old_item.index_2) + " in the committed file, " +
                    listed(new_item.index_2) + " in the new one");
            continue;
        }
        const std::size_t rows = old_item.values.size();
        const std::size_t columns = old_item.values.front().size();
        if (new_item.values.size() != rows || new_item.values.front().size() != columns) {
            failure(key + ": " + std::to_string(rows) + " x " + std::to_string(columns) + " values in the committed file, " +
                    std::to_string(new_item.values.size()) + " x " + std::to_string(new_item.values.front().size()) +
                    " in the new one");
            continue;
        }

        for (std::size_t r = 0; r < rows; ++r)
            for (std::size_t c = 0; c < columns; ++c) {
                Difference difference;
                difference.kind = old_item.kind;
                difference.where = key;
                if (old_item.table) difference.where += " row " + std::to_string(r + 1) + " column " + std::to_string(c + 1);
                difference.committed = old_item.values[r][c];
                difference.fresh = new_item.values[r][c];
                difference.limit = relative_limit * std::abs(difference.committed);
                if (time_table(old_item.kind)) difference.limit = std::max(difference.limit, committed.time_limit);

                if (summary.entries == 0 || larger(difference, summary.largest)) summary.largest = difference;
                ++summary.entries;
                if (!difference.passes())
                    failure(difference.kind + " " + difference.where + ": " + text::number(difference.committed) +
                            " committed, " + text::number(difference.fresh) + " new, " +
                            difference_text(difference, summary.unit) + ", limit " +
                            with_unit(text::number(difference.limit), summary.unit));
            }
    }
    return result;
}

std::string comparison_report(const LibertyComparison& comparison) {
    std::ostringstream out;
    for (const auto& [kind, summary] : comparison.kinds) {
        out << kind << ": ";
        if (summary.entries == 0) {
            out << "no entry present in both files\n";
            continue;
        }
        out << summary.entries << (summary.entries == 1 ? " entry" : " entries") << ", largest "
            << difference_text(summary.largest, summary.unit) << " at " << summary.largest.where << "\n";
    }
    for (const auto& failure : comparison.failures) out << failure << "\n";
    out << (comparison.match() ? "LIBERTY MATCH" : "LIBERTY DIFFER") << "\n";
    return out.str();
}

int compare_liberty_command(const std::filesystem::path& committed, const std::filesystem::path& fresh,
                            std::ostream& out, std::ostream& error) {
    LibertyComparison comparison;
    try {
        comparison = compare_liberty(committed, fresh);
    } catch (const std::exception& failure) {
        error << "compare-liberty: " << failure.what() << "\n";
        return 2;
    }
    out << comparison_report(comparison);
    return comparison.match() ? 0 : 1;
}

}  // namespace aglo::characterise
