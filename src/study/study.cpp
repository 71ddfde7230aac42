#include "simulation/simulation.hpp"
#include "study/study.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace aglo::study {

const char* const our_block = "driver_logic_segmented";
const char* const kit_block = "driver_logic_segmented_kit";

namespace {

std::string read_bench(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    if (!in) throw StudyError(file.string() + ": no bench");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const fs::path& file, const std::string& text) {
    fs::create_directories(file.parent_path());
    std::ofstream out(file, std::ios::binary);
    out << text;
    if (!out) throw StudyError(file.string() + ": cannot be written");
}

// Simulated time over the step ceiling, which sets the step count of these runs
double cost_of(const Configuration& configuration, const std::string& process) {
    const double edge = configuration.slew / 0.6;
    return (2 * edge + 2 * hold_of(configuration, process)) / ceiling_of(configuration);
}

// One run in its own folder, measured as it ends
RunFigures simulate(const std::string& bench, const Run& run, const fs::path& folder, const Setup& setup) {
    simulation::prepare_folder(folder, setup.pdk_root);
    write_text(folder / "block.sp", deck(bench, run, setup.pdk_root, "block.data"));
    simulation::run({folder, folder / "block.sp", {"block.data"}});
    auto figures = measure_run(folder / "block.data", run.configuration, run.corner.vdd);
    if (!setup.keep) fs::remove(folder / "block.data");
    return figures;
}

}  // namespace

Result study(const Setup& setup) {
    if (setup.corners.empty()) throw StudyError("no corner to run");
    if (setup.configurations.empty()) throw StudyError("no configuration to run");

    // Everything that can be refused before a run starts
    Result result;
    result.corners = setup.corners;
    result.configurations = setup.configurations;
    const std::string bench = read_bench(setup.root / "benches" / "block.sp");
    for (const char* name : {our_block, kit_block}) {
        result.blocks.push_back(read_block(setup.extracted / name / (std::string(name) + ".spice"), name));
        const fs::path built = setup.root / "build" / "block" / name;
        result.areas.push_back(area_of(built / (std::string(name) + ".def"), built / "flow.log"));
    }

    // The skew copies run beside the unmodified block at the first corner, codes 255 and the fastest slew.
    std::optional<std::size_t> plain;
    for (std::size_t c = 0; c < setup.configurations.size(); ++c) {
        const auto& configuration = setup.configurations[c];
        if (configuration.receive || configuration.codes != 255) continue;
        if (!plain || configuration.slew < setup.configurations[*plain].slew) plain = c;
    }
    if (!plain) throw StudyError("the skew check needs codes 255 among the configurations");
    const std::array<int, 2> skew_legs = {0, legs - 1};
    std::vector<Block> copies;
    for (const int leg : skew_legs) {
        const fs::path file = setup.folder / our_block / ("skew_leg" + std::to_string(leg)) / (std::string(our_block) + ".spice");
        write_text(file, delayed_copy(result.blocks.front(), leg));
        copies.push_back(read_block(file, our_block, {delayed_port}));
    }

    // TASKS
    // The longest runs go first, so that the last ones to start are short.
    for (const char* name : {our_block, kit_block})
        for (const auto& corner : setup.corners) fs::remove_all(setup.folder / name / corner.name);
    result.figures.assign(result.blocks.size(),
                          std::vector<std::vector<RunFigures>>(setup.corners.size(),
                                                               std::vector<RunFigures>(setup.configurations.size())));
    std::vector<RunFigures> delayed(skew_legs.size());
    // Each (configuration, corner), the costliest first
    std::vector<std::pair<std::size_t, std::size_t>> order;
    for (std::size_t c = 0; c < setup.configurations.size(); ++c)
        for (std::size_t k = 0; k < setup.corners.size(); ++k) order.emplace_back(c, k);
    const auto cost = [&](const std::pair<std::size_t, std::size_t>& run) {
        return cost_of(setup.configurations[run.first], setup.corners[run.second].process);
    };
    std::stable_sort(order.begin(), order.end(), [&](const auto& a, const auto& b) { return cost(a) > cost(b); });

    std::vector<simulation::Task> tasks;
    for (std::size_t s = 0; s < skew_legs.size(); ++s) {
        Run run;
        run.block = &copies[s];
        run.configuration = setup.configurations[*plain];
        run.corner = setup.corners.front();
        run.delayed_leg = skew_legs[s];
        run.delay = setup.skew_delay;
        const fs::path folder = setup.folder / our_block / ("skew_leg" + std::to_string(skew_legs[s])) / "run";
        tasks.push_back({std::string(our_block) + " with leg " + std::to_string(skew_legs[s]) + " delayed",
                         [&, run, folder, s] { delayed[s] = simulate(bench, run, folder, setup); }});
    }
    for (const auto& [configuration, corner] : order)
        for (std::size_t b = 0; b < result.blocks.size(); ++b) {
            const std::size_t c = configuration;
            const std::size_t k = corner;
            Run run;
            run.block = &result.blocks[b];
            run.configuration = setup.configurations[c];
            run.corner = setup.corners[k];
            const fs::path folder =
                setup.folder / result.blocks[b].name / setup.corners[k].name / setup.configurations[c].folder();
            tasks.push_back({result.blocks[b].name + " " + setup.corners[k].name + " " + setup.configurations[c].label(),
                             [&, run, folder, b, k, c] { result.figures[b][k][c] = simulate(bench, run, folder, setup); }});
        }

    // RUNS
    const std::string failures = simulation::run_tasks(tasks, setup.jobs);
    if (!failures.empty()) throw StudyError(failures);
    result.simulations = static_cast<int>(tasks.size());

    for (std::size_t s = 0; s < skew_legs.size(); ++s)
        for (const auto& check : skew_check(result.figures[0][0][*plain], delayed[s], skew_legs[s], setup.skew_delay))
            result.skew.push_back(check);
    return result;
}

}  // namespace aglo::study
