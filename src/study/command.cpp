#include "kit/kit.hpp"
#include "score/score.hpp"
#include "study/study.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <iostream>
#include <thread>

namespace fs = std::filesystem;

namespace aglo::study {

namespace {

void write_text(const fs::path& file, const std::string& text) {
    fs::create_directories(file.parent_path());
    std::ofstream out(file, std::ios::binary);
    out << text;
    if (!out) throw StudyError(file.string() + ": cannot be written");
}

// The subset named on the command line, each a member of the row's list
template <typename Value, typename Read, typename Same>
std::vector<Value> chosen(const std::vector<std::string>& names, const std::vector<Value>& row, const std::string& option,
                          Read read, Same same) {
    if (names.empty()) return row;
    std::vector<Value> found;
    for (const auto& name : names) {
        const Value value = read(name);
        const auto match = std::find_if(row.begin(), row.end(), [&](const Value& other) { return same(value, other); });
        if (match == row.end()) throw StudyError(option + ": " + name + " is not in the cross-leg rows of signoff/ag.toml");
        found.push_back(*match);
    }
    return found;
}

}  // namespace

int command(const Command& options) {
    if (!options.names.empty()) throw StudyError("study: takes no names; it runs " + std::string(our_block) + " and " + kit_block);
    const auto started = std::chrono::steady_clock::now();
    const fs::path configuration = fs::path("signoff") / "ag.toml";

    Setup setup;
    setup.root = options.root;
    setup.pdk_root = kit::pdk_root_from_environment();
    setup.extracted = options.extracted.empty() ? options.root / "build" / "block" : options.extracted;
    setup.folder = options.root / "build" / "study";
    setup.keep = options.keep;
    const int cores = static_cast<int>(std::thread::hardware_concurrency());
    setup.jobs = options.jobs > 0 ? options.jobs : std::clamp(cores / 2, 1, 4);

    // CORNERS AND CONFIGURATIONS
    const auto all = characterise::corners_of(options.root, configuration);
    if (all.empty()) throw StudyError("signoff/ag.toml: no [[corner]]");
    setup.corners = chosen(
        options.corners, all, "--corner",
        [&](const std::string& name) {
            const auto found = std::find_if(all.begin(), all.end(), [&](const auto& corner) { return corner.name == name; });
            if (found == all.end()) throw StudyError("--corner: no corner " + name + " in signoff/ag.toml");
            return *found;
        },
        [](const characterise::Corner& a, const characterise::Corner& b) { return a.name == b.name; });
    auto row = cross_leg_row(options.root, configuration);
    row.codes = chosen(
        options.codes, row.codes, "--codes",
        [](const std::string& text) { return calibration_code(text, "--codes"); },
        [](int a, int b) { return a == b; });
    row.slews = chosen(
        options.slews, row.slews, "--slews",
        [](const std::string& text) { return spice_number(text, "--slews"); },
        [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::fabs(b); });
    setup.configurations = configurations(row);

    // RUNS
    const auto result = study(setup);
    Provenance provenance;
    provenance.command = options.line;
    provenance.build = score::build_of(options.root);
    provenance.jobs = setup.jobs;
    provenance.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    const fs::path out = options.out.empty() ? fs::path("build") / "reports" / "block.md" : options.out;
    write_text(options.root / out, report(result, provenance));

    // SUMMARY
    std::cout << "aglo study: " << result.simulations << " simulations (" << result.blocks.size() << " blocks, "
              << setup.corners.size() << " corners, " << setup.configurations.size() << " configurations, "
              << result.simulations - static_cast<int>(result.blocks.size() * setup.corners.size() * setup.configurations.size())
              << " skew copies) in " << static_cast<int>(provenance.seconds + 0.5) << " s on " << setup.jobs << " jobs\n";
    const auto misses = kit_misses(result);
    if (misses.empty())
        std::cout << "kit copy: every dead time at least 5 ps, fit to serve as the reference\n";
    else
        std::cout << "kit copy: " << misses.size() << " dead times below 5 ps, not fit to serve as the reference\n";
    const auto rows = pending_rows(result);
    std::cout << "ours is worse than the kit copy on " << rows.size() << " figures:\n";
    for (const auto& row_text : rows) std::cout << "  " << row_text.first << "\n";
    std::cout << "wrote " << (options.root / out).string() << "\n";

    std::string failed;
    for (const auto& check : result.skew)
        if (!check.passed())
            failed += "\n  leg " + std::to_string(check.leg) + (check.gate_p ? " PMOS_OUT" : " NMOS_OUT") + ", OUT " +
                      (check.out == measure::Direction::rise ? "rising" : "falling") + ": expected " +
                      std::to_string(check.expected * 1e12) + " ps, measured " + std::to_string(check.measured * 1e12) + " ps";
    if (!failed.empty()) throw StudyError("the skew check missed by more than 1 ps:" + failed);
    std::cout << "skew check: " << result.skew.size() << " skews within 1 ps of the known delay\n";
    return 0;
}

}  // namespace aglo::study
