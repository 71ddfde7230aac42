#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglo::views {

class LibertyError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A Liberty group with its simple attributes (name : value) and complex ones (name (args)),
// quotes taken off every value.
struct LibertyGroup {
    std::string type;
    std::vector<std::string> arguments;
    std::vector<std::pair<std::string, std::string>> attributes;
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;
    std::vector<LibertyGroup> groups;
    int line = 0;

    const std::string* attribute(const std::string& name) const;
    const std::vector<std::string>* complex_attribute(const std::string& name) const;
};

LibertyGroup read_liberty(const std::filesystem::path& file);

// The delay of one input-to-output path in ns: each table's entry at the middle slew and the
// middle load, the slowest over the arc's timing groups
struct PathDelay {
    std::string cell;
    std::string input;
    std::string output;
    double rise = 0;
    double fall = 0;
};

std::vector<PathDelay> path_delays(const LibertyGroup& library, const std::string& where);

}  // namespace aglo::views
