#include "score/score.hpp"

#include "simulation/simulation.hpp"

#include <algorithm>
#include <atomic>
#include <fstream>
#include <functional>
#include <iomanip>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>

#include <sys/wait.h>

namespace fs = std::filesystem;

namespace aglo::score {

namespace {

std::string read_bench(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    if (!in) throw ScoreError(file.string() + ": no bench");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_deck(const fs::path& file, const std::string& text) {
    std::ofstream out(file, std::ios::binary);
    out << text;
    if (!out) throw ScoreError(file.string() + ": cannot be written");
}

std::string folder_name(std::size_t index, const std::string& pin) {
    std::ostringstream name;
    name << std::setw(2) << std::setfill('0') << index + 1 << "_" << pin;
    return name.str();
}

// One ngspice run and its measurement
using simulation::Task;

}  // namespace

std::vector<Result> score(const std::vector<Pair>& pairs, const Setup& setup) {
    // Everything that can be refused before a run starts
    std::vector<Result> results(pairs.size());
    std::vector<Netlists> netlists(pairs.size());
    std::vector<std::string> benches(pairs.size());
    for (std::size_t p = 0; p < pairs.size(); ++p) {
        Result& result = results[p];
        result.pair = pairs[p];
        netlists[p] = read_netlists(pairs[p], setup.extracted);
        benches[p] = read_bench(pairs[p].deck);
        result.runs = runs(pairs[p]);
        result.held = held_outputs(pairs[p], result.runs);
        for (const auto& cell : pairs[p].kit_cells) {
            const auto lengths = gate_lengths(netlists[p].folder / (cell + ".spice"), cell);
            const std::set<double> distinct(lengths.begin(), lengths.end());
            result.reference_gate_lengths[cell].assign(distinct.begin(), distinct.end());
        }
        for (const Side side : {Side::ours, Side::reference}) {
            result.figures[side].resize(result.runs.size());
            result.on_current[side].clear();
        }
    }

    // TASKS
    std::vector<Task> tasks;
    for (std::size_t p = 0; p < pairs.size(); ++p) {
        const fs::path cell_folder = setup.folder / pairs[p].cell;
        fs::remove_all(cell_folder);
        for (std::size_t r = 0; r < results[p].runs.size(); ++r) {
            const fs::path folder = cell_folder / folder_name(r, results[p].runs[r].pin);
            tasks.push_back({pairs[p].cell + " " + results[p].runs[r].label(), [&, p, r, folder] {
                                 Result& result = results[p];
                                 const Run& run = result.runs[r];
                                 simulation::prepare_folder(folder, setup.pdk_root);
                                 write_deck(folder / "score.sp",
                                            edge_deck(pairs[p], netlists[p], benches[p], run, "score.data"));
                                 simulation::run({folder, folder / "score.sp", {"score.data"}});
                                 for (const Side side : {Side::ours, Side::reference})
                                     result.figures[side][r] = measure_run(folder / "score.data", run, side, setup.vdd);
                                 if (!setup.keep) fs::remove(folder / "score.data");
                             }});
        }
        const fs::path folder = cell_folder / "held";
        tasks.push_back({pairs[p].cell + " held outputs", [&, p, folder] {
                             Result& result = results[p];
                             simulation::prepare_folder(folder, setup.pdk_root);
                             write_deck(folder / "score.sp",
                                        held_deck(pairs[p], netlists[p], benches[p], result.held, "score.data"));
                             simulation::run({folder, folder / "score.sp", {"score.data"}});
                             for (const Side side : {Side::ours, Side::reference})
                                 result.on_current[side] = measure_held(folder / "score.data", result.held, side);
                             if (!setup.keep) fs::remove(folder / "score.data");
                         }});
    }

    // RUNS
    const std::string failures = simulation::run_tasks(tasks, setup.jobs);
    if (!failures.empty()) throw ScoreError(failures);

    for (auto& result : results)
        for (const Side side : {Side::ours, Side::reference})
            result.summary[side] = summarise(result.runs, result.figures[side]);
    return results;
}

// TOOLS

namespace {

// Runs a command through the shell in `folder` and returns its exit status and output.
std::pair<int, std::string> command_output(const std::string& command, const fs::path& folder) {
    const std::string line = "cd '" + folder.string() + "' && " + command + " 2>&1";
    FILE* pipe = popen(line.c_str(), "r");
    if (!pipe) throw ScoreError("cannot start " + command);
    std::string text;
    char buffer[4096];
    while (const std::size_t read = fread(buffer, 1, sizeof buffer, pipe)) text.append(buffer, read);
    const int status = pclose(pipe);
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, text};
}

}  // namespace

void extract(const fs::path& root, const std::vector<std::string>& cells, const fs::path& folder) {
    fs::remove_all(folder);
    fs::create_directories(folder);
    std::string command = "signoff extract signoff/ag.toml";
    for (const auto& cell : cells) command += " " + cell;
    command += " --to '" + fs::absolute(folder).string() + "'";
    const auto [status, output] = command_output(command, root);
    const fs::path log = folder.string() + ".log";
    std::ofstream(log, std::ios::binary) << output;
    if (status != 0)
        throw ScoreError(command + " exited with " + std::to_string(status) + " (log " + log.string() + ")");
}

std::string build_of(const fs::path& root) {
    const auto [status, commit] = command_output("git rev-parse --short=12 HEAD", root);
    if (status != 0 || commit.empty()) return "no git commit";
    std::string build = "commit " + commit.substr(0, commit.find('\n'));
    const auto [listed, changes] =
        command_output("git status --porcelain -- cells src benches block signoff CMakeLists.txt", root);
    std::istringstream lines(changes);
    std::vector<std::string> files;
    for (std::string line; std::getline(lines, line);)
        if (line.size() > 3) files.push_back(line.substr(3));
    if (listed != 0 || files.empty()) return build;
    build += " with uncommitted changes in ";
    for (std::size_t i = 0; i < files.size() && i < 6; ++i) build += (i ? ", " : "") + files[i];
    if (files.size() > 6) build += " and " + std::to_string(files.size() - 6) + " more files";
    return build;
}

}  // namespace aglo::score
