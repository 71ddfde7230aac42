#pragma once

#include <cstddef>
#include <filesystem>
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

namespace aglo::characterise {

// LIBERTY COMPARISON
// A time table entry passes within max(1 %, 0.5 ps) of the committed value, every other entry within 1 %.
constexpr double relative_limit = 0.01;
constexpr double time_limit_seconds = 0.5e-12;
constexpr double index_tolerance = 1e-9;  // relative

// One table entry, capacitance or leakage value in the file's units
struct Difference {
    std::string kind;   // the table group's name, capacitance or leakage
    std::string where;  // cell, pin, arc, table, and row and column counted from 1
    double committed = 0;
    double fresh = 0;   // the new file's
    double limit = 0;   // greatest passing |fresh - committed|

    double absolute() const { return fresh - committed; }
    double relative() const;  // of |committed|, infinite where committed is 0 and fresh is not
    bool passes() const;
};

// Orders by |relative|, then |absolute|, then location, so the largest of a kind is the same
// whatever order the entries are read in
bool larger(const Difference& a, const Difference& b);

struct KindSummary {
    std::size_t entries = 0;  // compared, present in both files
    std::string unit;         // as the committed file gives it, empty for energy
    Difference largest;
};

struct LibertyComparison {
    std::map<std::string, KindSummary> kinds;
    std::vector<std::string> failures;
    bool match() const { return failures.empty(); }
};

// Throws views::LibertyError, naming the file, when either file cannot be read, is garbled, or
// the committed one holds nothing to compare.
LibertyComparison compare_liberty(const std::filesystem::path& committed, const std::filesystem::path& fresh);

// One line per kind, the failures, then LIBERTY MATCH or LIBERTY DIFFER
std::string comparison_report(const LibertyComparison& comparison);

// aglo compare-liberty: 0 on a match, 1 on a difference, 2 when the files cannot be compared
int compare_liberty_command(const std::filesystem::path& committed, const std::filesystem::path& fresh,
                            std::ostream& out, std::ostream& error);

}  // namespace aglo::characterise
