#pragma once

// Small string helpers shared by the simulation, score, characterisation and study modules

#include <algorithm>
#include <cctype>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglo::text {

// ngspice writes node and source names in lower case.
inline std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

inline std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

// Six significant digits, as decks and Liberty tables are written
inline std::string number(double value) {
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

// The number at the start of `text`; `used` is how many characters it took, 0 where there is none
inline double leading_number(const std::string& text, std::size_t& used) {
    used = 0;
    try {
        return std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
        return 0;
    }
}

inline std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> found;
    for (std::string word; in >> word;) found.push_back(word);
    return found;
}

// SPICE lines with continuations joined
inline std::vector<std::string> spice_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }
    return lines;
}

}  // namespace aglo::text
