#pragma once

#include <filesystem>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglo::simulation {

class SimulationError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// NGSPICE RUNS

// One batch run of `deck` in `folder`, which must leave every file of `outputs` (relative to
// the folder) behind.
struct Batch {
    std::filesystem::path folder;
    std::filesystem::path deck;
    std::vector<std::filesystem::path> outputs;
};

// Makes the folder and writes into it the kit's .spiceinit with num_threads=1 ahead of it.
void prepare_folder(const std::filesystem::path& folder, const std::filesystem::path& pdk_root);

// Runs `ngspice -b` in the prepared folder, with PDK=ihp-sg13g2 and one thread, and returns its
// log (also written to DECK.log there). A non-zero exit, an error line in the log or a missing
// output throws with the log's name.
std::string run(const Batch& batch);

// The first line of an ngspice log that reports an error, or "" if none does
std::string error_line(const std::string& log);

// WAVEFORMS

// The supply sources by name, each written with its rail node first (Vvdd vdd 0 1.2, Vvss vss 0 0).
// ngspice gives a source's current as flowing into its first node, so the current drawn out of
// VDD is -i(vdd_source) and the current returned into VSS is +i(vss_source).
struct Supplies {
    std::string vdd_source;
    std::string vss_source;
};

// A file written by `wrdata` with `set wr_vecnames`: a header of vector names, then rows in
// which every vector follows its own copy of the scale (time v1 time v2 ...).
class Waveforms {
public:
    static Waveforms read(const std::filesystem::path& file, const Supplies& supplies);

    const std::filesystem::path& file() const { return file_; }
    const std::vector<double>& time() const { return time_; }
    const std::vector<double>& drawn() const { return drawn_; }        // out of VDD, positive
    const std::vector<double>& returned() const { return returned_; }  // into VSS, positive

    // v(NODE), or a vector given by its full name
    const std::vector<double>& voltage(const std::string& node) const;
    // i(SOURCE) or SOURCE#branch as ngspice gives it, or a vector given by its full name
    const std::vector<double>& current(const std::string& source) const;
    std::vector<std::string> names() const { return names_; }

private:
    const std::vector<double>* find(const std::vector<std::string>& candidates) const;

    std::filesystem::path file_;
    std::vector<double> time_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
    std::vector<double> drawn_;
    std::vector<double> returned_;
};

// PARALLEL RUNS
struct Task {
    std::string name;
    std::function<void()> work;
};

// Workers take tasks in order, and after a failure no new task starts. Gives the failures as
// "name: message" lines, empty when every task ran.
std::string run_tasks(std::vector<Task>& tasks, int jobs);

}  // namespace aglo::simulation
