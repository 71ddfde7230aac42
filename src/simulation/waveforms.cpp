#include "simulation/simulation.hpp"
#include "text/text.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace aglo::simulation {

namespace {

using text::lower;

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;) words.push_back(word);
    return words;
}

bool number_of(const std::string& word, double& value) {
    errno = 0;
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && errno != ERANGE && std::isfinite(value);
}

}  // namespace

Waveforms Waveforms::read(const fs::path& file, const Supplies& supplies) {
    std::ifstream in(file);
    if (!in) throw SimulationError(file.string() + ": no waveform file");
    Waveforms waveforms;
    waveforms.file_ = file;
    auto refuse = [&](int line, const std::string& what) {
        throw SimulationError(file.string() + ":" + std::to_string(line) + ": " + what);
    };

    // HEADER
    std::string line;
    int number = 0;
    std::vector<std::string> header;
    while (header.empty() && std::getline(in, line)) {
        ++number;
        header = words_of(line);
    }
    if (header.empty()) throw SimulationError(file.string() + ": empty waveform file");
    double ignored;
    if (number_of(header.front(), ignored))
        refuse(number, "no header of vector names (the deck must `set wr_vecnames`)");
    if (header.size() % 2 != 0) refuse(number, "the header has an odd number of names, not scale and vector pairs");
    const std::string scale = lower(header.front());
    for (std::size_t pair = 0; pair < header.size(); pair += 2) {
        if (lower(header[pair]) != scale)
            refuse(number, "column " + std::to_string(pair + 1) + " is " + header[pair] + ", not the scale " + scale);
        waveforms.names_.push_back(lower(header[pair + 1]));
    }
    waveforms.columns_.resize(waveforms.names_.size());

    // ROWS
    while (std::getline(in, line)) {
        ++number;
        const auto words = words_of(line);
        if (words.empty()) continue;
        if (words.size() != header.size())
            refuse(number, std::to_string(words.size()) + " columns, not " + std::to_string(header.size()));
        std::vector<double> values(words.size());
        for (std::size_t column = 0; column < words.size(); ++column)
            if (!number_of(words[column], values[column]))
                refuse(number, "column " + std::to_string(column + 1) + " is not a number: " + words[column]);
        for (std::size_t pair = 2; pair < values.size(); pair += 2)
            if (values[pair] != values[0])
                refuse(number, "the scale of " + header[pair + 1] + " differs from that of " + header[1]);
        if (!waveforms.time_.empty() && values[0] < waveforms.time_.back()) refuse(number, "time runs backwards");
        waveforms.time_.push_back(values[0]);
        for (std::size_t pair = 0; pair < values.size(); pair += 2) waveforms.columns_[pair / 2].push_back(values[pair + 1]);
    }
    if (waveforms.time_.size() < 2) throw SimulationError(file.string() + ": fewer than two rows of waveform");

    // SUPPLY CURRENTS
    waveforms.drawn_ = waveforms.current(supplies.vdd_source);
    for (double& value : waveforms.drawn_) value = -value;
    waveforms.returned_ = waveforms.current(supplies.vss_source);
    return waveforms;
}

const std::vector<double>* Waveforms::find(const std::vector<std::string>& candidates) const {
    for (const auto& candidate : candidates) {
        const auto at = std::find(names_.begin(), names_.end(), lower(candidate));
        if (at != names_.end()) return &columns_[at - names_.begin()];
    }
    return nullptr;
}

const std::vector<double>& Waveforms::voltage(const std::string& node) const {
    if (const auto* column = find({"v(" + node + ")", node})) return *column;
    std::string known;
    for (const auto& name : names_) known += " " + name;
    throw SimulationError(file_.string() + ": no vector v(" + lower(node) + "); it holds" + known);
}

const std::vector<double>& Waveforms::current(const std::string& source) const {
    if (const auto* column = find({"i(" + source + ")", source + "#branch", source})) return *column;
    std::string known;
    for (const auto& name : names_) known += " " + name;
    throw SimulationError(file_.string() + ": no vector i(" + lower(source) + "); it holds" + known);
}

}  // namespace aglo::simulation
