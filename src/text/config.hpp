#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglo::text {

class ConfigError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One line of a signoff configuration: a table header ([library], [[corner]]) with an empty key, or
// a `key = value` line of the table above it, the value trimmed and its quotes kept. Included files
// are read in place; comments, blank lines and the body of a multi-line string are left out.
struct ConfigLine {
    std::string table;
    std::string key;
    std::string value;
    std::string where;  // file:line
};

// `relative` and included paths are relative to root; a file that cannot be read throws.
std::vector<ConfigLine> config_lines(const std::filesystem::path& root, const std::filesystem::path& relative);

// A quoted value without its quotes, or the value as it is
std::string unquoted(const std::string& value);

}  // namespace aglo::text
