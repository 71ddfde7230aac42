#pragma once

// Small string helpers shared by the simulation, score and characterisation modules

#include <algorithm>
#include <cctype>
#include <string>

namespace aglo::text {

// ngspice writes node and source names in lower case.
inline std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

}  // namespace aglo::text
