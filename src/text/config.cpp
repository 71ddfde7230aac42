#include "text/config.hpp"
#include "text/text.hpp"

#include <fstream>

namespace fs = std::filesystem;

namespace aglo::text {

std::string unquoted(const std::string& value) {
    if (value.size() >= 2 && value.front() == '"' && value.back() == '"') return value.substr(1, value.size() - 2);
    return value;
}

std::vector<ConfigLine> config_lines(const fs::path& root, const fs::path& relative) {
    const fs::path file = root / relative;
    std::ifstream in(file, std::ios::binary);
    if (!in) throw ConfigError(file.string() + ": cannot be read");
    std::vector<ConfigLine> lines;
    std::string table;
    bool in_string = false;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        const std::string where = file.string() + ":" + std::to_string(number);

        // Multi-line strings, such as a fixture's SPICE lines
        if (in_string) {
            if (line.find("\"\"\"") != std::string::npos) in_string = false;
            continue;
        }
        line = trim(line.substr(0, line.find('#')));
        if (line.empty()) continue;
        if (line[0] == '[') {
            table = line;
            lines.push_back({table, "", "", where});
            continue;
        }
        const auto equals = line.find('=');
        if (equals == std::string::npos) continue;
        ConfigLine entry{table, trim(line.substr(0, equals)), trim(line.substr(equals + 1)), where};
        if (entry.value.rfind("\"\"\"", 0) == 0 && entry.value.find("\"\"\"", 3) == std::string::npos) in_string = true;

        // Includes
        if (table.empty() && entry.key == "include") {
            for (auto& included : config_lines(root, unquoted(entry.value))) lines.push_back(std::move(included));
            continue;
        }
        lines.push_back(std::move(entry));
    }
    return lines;
}

}  // namespace aglo::text
