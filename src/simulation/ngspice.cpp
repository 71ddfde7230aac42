#include "simulation/simulation.hpp"

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cstring>
#include <fstream>
#include <regex>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace fs = std::filesystem;

namespace aglo::simulation {

namespace {

const char* kit_name = "ihp-sg13g2";

std::string read_all(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// Names that the run sets itself are dropped from the inherited environment.
std::vector<std::string> run_environment(const fs::path& folder) {
    const std::vector<std::string> set = {"PDK=" + std::string(kit_name), "OMP_NUM_THREADS=1",
                                          "SPICE_USERINIT_DIR=" + folder.string()};
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry) {
        const std::string text = *entry;
        const std::string name = text.substr(0, text.find('='));
        if (name != "PDK" && name != "OMP_NUM_THREADS" && name != "SPICE_USERINIT_DIR") environment.push_back(text);
    }
    environment.insert(environment.end(), set.begin(), set.end());
    return environment;
}

// Returns the exit status, or -signal for a run that was killed.
int spawn(const fs::path& folder, const fs::path& deck, const fs::path& log) {
    std::vector<std::string> arguments = {"ngspice", "-b", deck.string()};
    std::vector<std::string> environment = run_environment(folder);
    std::vector<char*> argv, envp;
    for (auto& argument : arguments) argv.push_back(argument.data());
    argv.push_back(nullptr);
    for (auto& entry : environment) envp.push_back(entry.data());
    envp.push_back(nullptr);
    const std::string folder_text = folder.string();
    const std::string log_text = log.string();

    const pid_t child = fork();
    if (child < 0) throw SimulationError("cannot start ngspice: " + std::string(std::strerror(errno)));
    if (child == 0) {
        const int out = open(log_text.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0 || chdir(folder_text.c_str()) != 0 || dup2(out, 1) < 0 || dup2(out, 2) < 0) _exit(126);
        execvpe("ngspice", argv.data(), envp.data());
        const char message[] = "aglo: cannot run ngspice\n";
        [[maybe_unused]] auto written = write(2, message, sizeof message - 1);
        _exit(127);
    }
    int status = 0;
    while (waitpid(child, &status, 0) < 0)
        if (errno != EINTR) throw SimulationError("cannot wait for ngspice: " + std::string(std::strerror(errno)));
    if (WIFSIGNALED(status)) return -WTERMSIG(status);
    return WEXITSTATUS(status);
}

}  // namespace

void prepare_folder(const fs::path& folder, const fs::path& pdk_root) {
    const fs::path kit_init = pdk_root / kit_name / "libs.tech" / "ngspice" / ".spiceinit";
    std::ifstream in(kit_init, std::ios::binary);
    if (!in) throw SimulationError(kit_init.string() + ": cannot be read");
    std::stringstream text;
    text << in.rdbuf();

    fs::create_directories(folder);
    const fs::path copy = folder / ".spiceinit";
    std::ofstream out(copy, std::ios::binary);
    out << "set num_threads=1\n" << text.str();
    if (!out) throw SimulationError(copy.string() + ": cannot be written");
}

std::string error_line(const std::string& log) {
    static const std::regex error(
        R"(\berror\b|\bfatal\b|\bfailed\b|aborted|timestep too small|no such command|unable to open|could not find|undefined|unknown)",
        std::regex::icase);
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line))
        if (std::regex_search(line, error)) return line;
    return "";
}

std::string run(const Batch& batch) {
    const fs::path deck = fs::absolute(batch.deck);
    if (!fs::is_regular_file(deck)) throw SimulationError(deck.string() + ": no such deck");
    if (!fs::is_regular_file(batch.folder / ".spiceinit"))
        throw SimulationError(deck.string() + ": " + batch.folder.string() + " holds no .spiceinit; it is not prepared");

    // Stale outputs
    for (const auto& output : batch.outputs) fs::remove(batch.folder / output);

    const fs::path log = batch.folder / (deck.stem().string() + ".log");
    const int status = spawn(fs::absolute(batch.folder), deck, log);
    const std::string text = read_all(log);
    const std::string where = deck.string() + " (log " + log.string() + ")";
    if (status != 0)
        throw SimulationError(status < 0 ? "ngspice was killed by signal " + std::to_string(-status) + " on " + where
                                         : "ngspice exited with " + std::to_string(status) + " on " + where);
    if (const std::string line = error_line(text); !line.empty())
        throw SimulationError("ngspice reports \"" + line + "\" on " + where);
    for (const auto& output : batch.outputs)
        if (!fs::is_regular_file(batch.folder / output))
            throw SimulationError(where + " left no " + (batch.folder / output).string());
    return text;
}

std::string run_tasks(std::vector<Task>& tasks, int jobs) {
    std::atomic<std::size_t> next{0};
    std::atomic<bool> failed{false};
    std::vector<std::string> errors(tasks.size());
    auto worker = [&] {
        while (!failed) {
            const std::size_t index = next++;
            if (index >= tasks.size()) return;
            try {
                tasks[index].work();
            } catch (const std::exception& error) {
                errors[index] = tasks[index].name + ": " + error.what();
                failed = true;
            }
        }
    };
    std::vector<std::thread> workers;
    for (int j = 0; j < std::max(1, std::min<int>(jobs, static_cast<int>(tasks.size()))); ++j)
        workers.emplace_back(worker);
    for (auto& thread : workers) thread.join();
    std::string out;
    for (const auto& error : errors)
        if (!error.empty()) out += (out.empty() ? "" : "\n") + error;
    return out;
}

}  // namespace aglo::simulation
