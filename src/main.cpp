#include "block/netlist.hpp"
#include "cells/description.hpp"
#include "characterise/characterise.hpp"
#include "characterise/compare.hpp"
#include "cells/generator.hpp"
#include "gds/writer.hpp"
#include "kit/kit.hpp"
#include "measure/measure.hpp"
#include "score/score.hpp"
#include "simulation/simulation.hpp"
#include "study/study.hpp"
#include "text/text.hpp"
#include "views/views.hpp"

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

namespace fs = std::filesystem;
using namespace aglo;

namespace {

const char* usage =
    "usage: aglo draw CELL... [--root DIR] [--kit NAME] [--dump FILE]\n"
    "       aglo verilog CELL... [--root DIR] [--out FILE] [--lib FILE]\n"
    "       aglo schematic CELL... [--root DIR] [--kit NAME] [--out FILE]\n"
    "       aglo netlist BLOCK [--root DIR] [--fixture FILE] [--out FILE] [--params FILE]\n"
    "                   [--slice CELL] [--module NAME]\n"
    "       aglo measure FILE --vdd V --input NODE --outputs NODE[,NODE...] --vdd-source SOURCE\n"
    "                    --vss-source SOURCE [--deck DECK] [--crowbar UP,DOWN]\n"
    "                    [--dead-time P,...:N,...] [--keep]\n"
    "       aglo score CELL... [--root DIR] [--jobs N] [--extracted DIR] [--out FILE] [--keep]\n"
    "       aglo characterise CELL... [--root DIR] [--corner NAME,...] [--jobs N] [--extracted DIR] [--keep]\n"
    "       aglo study [--root DIR] [--corner NAME,...] [--codes N,...] [--slews S,...] [--jobs N]\n"
    "                  [--extracted DIR] [--out FILE] [--keep]\n"
    "       aglo compare-liberty COMMITTED NEW\n"
    "  draw    writes build/gds/CELL.gds and build/views/{cdl,lef,svg}/CELL.* under the project root\n"
    "  verilog writes build/views/verilog/ag_cells.v with each cell's function, and with --lib a\n"
    "          specify block of each path's delays at the Liberty's middle slew and load\n"
    "  schematic writes build/views/cdl/CELL.cdl alone, for a cell that is not drawn yet\n"
    "  netlist writes build/block/BLOCK/BLOCK.v and build/block/BLOCK/pnr_params.tcl from the\n"
    "          JSON netlist tests/fixtures/BLOCK.json (--fixture), mapped onto cells\n"
    "  measure reads FILE, written by wrdata after `set wr_vecnames`, and prints one line per input\n"
    "          edge (edge=rise|fall delay_ps transition_ps peak_vdd_ua peak_vss_ua charge_fc skew_ps)\n"
    "          and energy_fj last. A NODE is the vector v(NODE), a SOURCE i(SOURCE) or SOURCE#branch.\n"
    "          Each supply source is written with its rail node first (Vvdd vdd 0 1.2, Vvss vss 0 0).\n"
    "          FILE is deleted once measured.\n"
    "  score   draws each CELL, extracts it and its kit reference with signoff, simulates them at equal\n"
    "          drive at tt on benches/score.sp (the slice on benches/score_slice.sp) and writes the\n"
    "          comparison to build/reports/score.md; runs go under build/score/CELL\n"
    "  characterise extracts each CELL with signoff (unless --extracted names a folder of CELL.spice),\n"
    "          simulates its arcs, capacitance, leakage and energy at each corner of signoff/ag.toml\n"
    "          and writes build/views/lib/ag_CORNER.lib, and dls_CORNER.lib once it holds every cell of\n"
    "          signoff/dls.toml; runs go under build/characterise/CORNER/CELL\n"
    "  study   simulates the extracted driver_logic_segmented beside driver_logic_segmented_kit on\n"
    "          benches/block.sp at each corner of signoff/ag.toml and each code and slew of its cross-leg\n"
    "          rows, and in receive mode, with a skew check on delayed copies of ours, and writes\n"
    "          build/reports/block.md (--out); runs go under build/study\n"
    "  compare-liberty prints the largest difference of NEW from COMMITTED for each table kind,\n"
    "          capacitance and leakage, then LIBERTY MATCH (exit 0) when every entry is within 1 %\n"
    "          (or 0.5 ps for delays and transitions), else the failing entries and LIBERTY DIFFER\n"
    "          (exit 1); exit 2 when either file cannot be read or is garbled\n"
    "  --corner corners by name (default: every [[corner]] of signoff/ag.toml)\n"
  "  --root project root (default: current folder)\n"
    "  --kit  kit under $PDK_ROOT (default: ihp-sg13g2)\n"
    "  --dump writes the intended shapes of the one CELL as JSON\n"
    "  --out  the file written under the project root (verilog: default build/views/verilog/ag_cells.v;\n"
    "         schematic, one CELL: default build/views/cdl/CELL.cdl; score: build/reports/score.md)\n"
    "  --params the placement and routing settings written by netlist\n"
    "  --slice  the cell each predriver_slice becomes, in place of ag_pdslice_2\n"
    "  --module the module's name, in place of BLOCK\n"
    "  --vdd    supply voltage in volts; thresholds are 1, 20, 50 and 80 % of it\n"
    "  --outputs outputs whose latest arrival gives the delay, and whose spread gives the skew\n"
    "  --deck   runs DECK with ngspice first, in FILE's folder, prepared with the kit's .spiceinit\n"
    "  --crowbar adds crowbar_fc from two branch currents, each positive when its device conducts\n"
    "           from VDD towards VSS\n"
    "  --dead-time adds dead_time_ps from GATE_P and GATE_N nodes: the last gate reaching its off\n"
    "           level (GATE_P 80 %, GATE_N 20 %) to the first reaching its on level, in the direction\n"
    "           every listed gate moves in the edge; negative where they overlap\n"
    "  --keep   keeps FILE after measuring it (score: every waveform file)\n"
    "  --jobs   ngspice runs at once (default: half the cores, at most 4)\n"
    "  --extracted a folder of CELL.spice to simulate, in place of drawing and extracting (study: of\n"
    "           BLOCK/BLOCK.spice, default build/block)\n"
    "  --codes, --slews  a subset of the cross-leg rows' codes and slews (study)\n";

void write_text(const fs::path& file, const std::string& text) {
    fs::create_directories(file.parent_path());
    std::ofstream out(file, std::ios::binary);
    out << text;
    if (!out) throw std::runtime_error(file.string() + ": cannot be written");
}

// The description, checked against the kit's cells, and its sizing with what the generator derives.
std::pair<cells::Description, cells::Sizing> load_cell(const fs::path& root, const std::string& name,
                                                      const kit::Kit& kit) {
    cells::check_drive(name, kit.cells);
    const fs::path source = root / "cells" / (name + ".json");
    auto description = cells::Description::load(source);
    if (description.name != name) throw std::runtime_error(source.string() + ": name: not " + name);
    auto sizing = cells::complete_sizing(description,
                                         cells::sizing_of(description, root / "cells" / (name + ".sizing.json")));
    return {std::move(description), std::move(sizing)};
}

int draw(const std::vector<std::string>& names, const fs::path& root, const std::string& kit_name,
         const std::string& dump_file) {
    if (names.empty()) throw std::runtime_error("draw: no cell named");
    if (!dump_file.empty() && names.size() != 1) throw std::runtime_error("draw: --dump takes one cell");

    const kit::Kit kit = kit::Kit::open(kit::pdk_root_from_environment(), kit_name);
    for (const auto& name : names) {
        const auto [description, sizing] = load_cell(root, name, kit);
        const auto cell = cells::draw(kit, description, sizing);
        const auto library = views::gds_library(*cell);

        const fs::path gds_file = root / "build" / "gds" / (name + ".gds");
        fs::create_directories(gds_file.parent_path());
        gds::write_file(library, gds_file.string());
        const fs::path views = root / "build" / "views";
        const std::string relative = "cells/" + name + ".json";
        write_text(views / "cdl" / (name + ".cdl"), views::cdl(description, sizing, cell->rules().gate_length));
        write_text(views / "lef" / (name + ".lef"), views::lef(*cell, relative));
        write_text(views / "svg" / (name + ".svg"), views::svg(*cell));
        if (!dump_file.empty()) write_text(dump_file, views::dump(*cell));
        std::cout << name << ": " << views::micrometres(cell->width()) << " um wide, "
                  << cell->width() / cell->row().site << " sites\n";
    }
    return 0;
}

int schematic(const std::vector<std::string>& names, const fs::path& root, const std::string& kit_name,
              const fs::path& out) {
    if (names.empty()) throw std::runtime_error("schematic: no cell named");
    if (!out.empty() && names.size() != 1) throw std::runtime_error("schematic: --out takes one cell");
    const kit::Kit kit = kit::Kit::open(kit::pdk_root_from_environment(), kit_name);
    const geometry::Coord gate_length = layout::Rules::from(kit.rules).gate_length;
    for (const auto& name : names) {
        const auto [description, sizing] = load_cell(root, name, kit);
        const fs::path file = out.empty() ? fs::path("build") / "views" / "cdl" / (name + ".cdl") : out;
        write_text(root / file, views::cdl(description, sizing, gate_length));
    }
    return 0;
}

int verilog(const std::vector<std::string>& names, const fs::path& root, const fs::path& out, const fs::path& lib) {
    if (names.empty()) throw std::runtime_error("verilog: no cell named");
    std::vector<cells::Description> descriptions;
    for (const auto& name : names) {
        const fs::path source = root / "cells" / (name + ".json");
        descriptions.push_back(cells::Description::load(source));
        if (descriptions.back().name != name) throw std::runtime_error(source.string() + ": name: not " + name);
    }
    if (lib.empty()) {
        write_text(root / out, views::verilog(descriptions));
        return 0;
    }
    const auto delays = views::path_delays(views::read_liberty(root / lib), lib.string());
    write_text(root / out, views::verilog(descriptions, &delays));
    return 0;
}

struct MeasureOptions {
    measure::Request request;
    simulation::Supplies supplies;
    fs::path deck;
    bool keep = false;
};

std::vector<std::string> split_list(const std::string& text) {
    std::vector<std::string> items;
    std::istringstream in(text);
    for (std::string item; std::getline(in, item, ',');)
        if (!item.empty()) items.push_back(item);
    return items;
}

double volts(const std::string& text) {
    std::size_t used = 0;
    const double value = text::leading_number(text, used);
    if (used == 0 || used != text.size()) throw std::runtime_error("--vdd: " + text + " is not a number");
    return value;
}

std::string figure(double value, double scale) {
    std::ostringstream text;
    text << value * scale;
    return text.str();
}

int measure_file(const std::vector<std::string>& names, const MeasureOptions& options) {
    if (names.size() != 1) throw std::runtime_error("measure: takes one waveform file");
    const fs::path file = names.front();
    const auto& request = options.request;
    if (!(request.vdd > 0)) throw std::runtime_error("measure: --vdd needs a positive voltage");
    if (request.input.empty() || request.outputs.empty() || options.supplies.vdd_source.empty() ||
        options.supplies.vss_source.empty())
        throw std::runtime_error("measure: --input, --outputs, --vdd-source and --vss-source are needed");

    if (!options.deck.empty()) {
        const fs::path folder = file.parent_path().empty() ? fs::path(".") : file.parent_path();
        simulation::prepare_folder(folder, kit::pdk_root_from_environment());
        simulation::run({folder, options.deck, {file.filename()}});
    }
    const auto waveforms = simulation::Waveforms::read(file, options.supplies);
    const auto figures = measure::measure(waveforms, request);
    for (const auto& edge : figures.edges) {
        std::cout << "edge=" << (edge.direction == measure::Direction::rise ? "rise" : "fall")
                  << " delay_ps=" << figure(edge.delay, 1e12) << " transition_ps=" << figure(edge.transition, 1e12)
                  << " peak_vdd_ua=" << figure(edge.peak_vdd, 1e6) << " peak_vss_ua=" << figure(edge.peak_vss, 1e6)
                  << " charge_fc=" << figure(edge.charge, 1e15) << " skew_ps=" << figure(edge.skew, 1e12);
        if (edge.crowbar) std::cout << " crowbar_fc=" << figure(*edge.crowbar, 1e15);
        if (edge.dead_time) std::cout << " dead_time_ps=" << figure(*edge.dead_time, 1e12);
        std::cout << "\n";
    }
    std::cout << "energy_fj=" << figure(figures.energy, 1e15) << "\n";
    if (!options.keep) fs::remove(file);
    return 0;
}

int netlist(const std::vector<std::string>& names, const fs::path& root, fs::path fixture, fs::path out,
            fs::path params, const std::string& slice, const std::string& module) {
    if (names.size() != 1) throw std::runtime_error("netlist: takes one block");
    const std::string& name = names.front();
    const fs::path folder = fs::path("build") / "block" / name;
    if (fixture.empty()) fixture = fs::path("tests") / "fixtures" / (name + ".json");
    if (out.empty()) out = folder / (name + ".v");
    if (params.empty()) params = folder / "pnr_params.tcl";
    auto block = block::read_netlist(root / fixture, name);

    // Another slice cell and module name, for the kit-gate copy of the block
    if (!module.empty()) block.name = module;
    if (!slice.empty())
        for (auto& instance : block.instances)
            if (instance.cell == "ag_pdslice_2") instance.cell = slice;
    write_text(root / out, block::verilog(block, fixture.generic_string()));
    write_text(root / params, block::pnr_params_tcl(block, fixture.generic_string()));
    return 0;
}

struct ScoreOptions {
    int jobs = 0;
    fs::path extracted;
    bool keep = false;
};

int score_cells(const std::vector<std::string>& names, const fs::path& root, const std::string& kit_name,
                fs::path out, const ScoreOptions& options, const std::string& command) {
    if (names.empty()) throw std::runtime_error("score: no cell named");
    const auto started = std::chrono::steady_clock::now();
    const kit::Kit kit = kit::Kit::open(kit::pdk_root_from_environment(), kit_name);
    std::vector<score::Pair> pairs;
    std::vector<std::string> netlists;
    for (const auto& name : names) {
        const auto description = load_cell(root, name, kit).first;
        pairs.push_back(score::pair_of(description, root));
        for (const auto& cell : pairs.back().kit_cells)
            if (std::find(netlists.begin(), netlists.end(), cell) == netlists.end()) netlists.push_back(cell);
    }
    netlists.insert(netlists.begin(), names.begin(), names.end());

    // Fresh layouts and netlists, unless given
    score::Setup setup;
    setup.pdk_root = kit::pdk_root_from_environment();
    setup.extracted = options.extracted;
    if (setup.extracted.empty()) {
        draw(names, root, kit_name, "");
        setup.extracted = root / "build" / "score" / "extracted";
        score::extract(root, netlists, setup.extracted);
    }
    setup.folder = root / "build" / "score";
    setup.keep = options.keep;
    const int cores = static_cast<int>(std::thread::hardware_concurrency());
    setup.jobs = options.jobs > 0 ? options.jobs : std::clamp(cores / 2, 1, 4);

    auto results = score::score(pairs, setup);
    score::add_areas(results, root / "build" / "views" / "lef",
                     kit.root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef");
    score::Provenance provenance;
    provenance.command = command;
    provenance.build = score::build_of(root);
    provenance.jobs = setup.jobs;
    provenance.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    if (out.empty()) out = fs::path("build") / "reports" / "score.md";
    write_text(root / out, score::report(results, provenance));

    for (const auto& result : results) {
        const auto lines = score::worse(result);
        std::cout << result.pair.cell << ": " << result.runs.size() + 1 << " runs, worse than "
                  << result.pair.reference << " on " << lines.size() << " figures\n";
    }
    std::cout << "wrote " << (root / out).string() << " in " << static_cast<int>(provenance.seconds) << " s\n";
    return 0;
}

int characterise_cells(const std::vector<std::string>& names, const fs::path& root, const std::string& kit_name,
                       const std::vector<std::string>& corner_names, const ScoreOptions& options) {
    if (names.empty()) throw std::runtime_error("characterise: no cell named");
    const auto started = std::chrono::steady_clock::now();
    const kit::Kit kit = kit::Kit::open(kit::pdk_root_from_environment(), kit_name);

    // CORNERS
    std::vector<characterise::Corner> corners;
    const auto all = characterise::corners_of(root, fs::path("signoff") / "ag.toml");
    if (all.empty()) throw std::runtime_error("signoff/ag.toml: no [[corner]]");
    if (corner_names.empty()) corners = all;
    for (const auto& name : corner_names) {
        const auto found = std::find_if(all.begin(), all.end(), [&](const auto& corner) { return corner.name == name; });
        if (found == all.end()) throw std::runtime_error("--corner: no corner " + name + " in signoff/ag.toml");
        corners.push_back(*found);
    }

    // NETLISTS
    fs::path extracted = options.extracted;
    if (extracted.empty()) {
        extracted = root / "build" / "extracted";
        std::string command = "cd '" + root.string() + "' && signoff extract signoff/ag.toml";
        for (const auto& name : names) command += " " + name;
        fs::create_directories(root / "build" / "characterise");
        command += " > build/characterise/extract.log 2>&1";
        if (std::system(command.c_str()) != 0)
            throw std::runtime_error("signoff extract failed (log build/characterise/extract.log)");
    }

    // CELLS
    std::vector<characterise::Cell> cells;
    for (const auto& name : names) {
        const auto description = load_cell(root, name, kit).first;
        characterise::Cell cell;
        cell.name = name;
        cell.drive = description.drive;
        for (const auto& pin : description.pins) {
            if (pin.use != layout::Use::signal) continue;
            if (pin.direction == layout::Direction::input) cell.inputs.push_back(pin.name);
            else if (pin.direction == layout::Direction::output) cell.outputs.emplace_back(pin.name, pin.function);
        }
        cell.area_um2 = score::lef_area(root / "build" / "views" / "lef" / (name + ".lef"), name);
        cell.netlist = extracted / (name + ".spice");
        for (const auto& [pin, load] : description.max_load_ff) cell.max_load[pin] = load * 1e-15;
        for (const auto& [pin, load] : description.nominal_load_ff) cell.nominal_load[pin] = load * 1e-15;
        cells.push_back(cell);
    }

    // The cells of the block configuration, written to dls_CORNER.lib when all are characterised
    const auto block_cells = characterise::library_cells(root, fs::path("signoff") / "dls.toml");

    characterise::Setup setup;
    setup.pdk_root = kit::pdk_root_from_environment();
    setup.folder = root / "build" / "characterise";
    setup.keep = options.keep;
    const int cores = static_cast<int>(std::thread::hardware_concurrency());
    setup.jobs = options.jobs > 0 ? options.jobs : std::clamp(cores / 2, 1, 4);

    characterise::Count total;
    for (const auto& corner : corners) {
        const auto corner_started = std::chrono::steady_clock::now();
        characterise::Count count;
        const auto tables = characterise::characterise(cells, corner, setup, count);
        const fs::path out = fs::path("build") / "views" / "lib" / ("ag_" + corner.name + ".lib");
        write_text(root / out, characterise::liberty(tables, corner));
        const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - corner_started).count();
        std::cout << "wrote " << out.string() << ": " << count.total() << " simulations (" << count.screening
                  << " screening, " << count.grid << " grid, " << count.leakage << " leakage; "
                  << count.retried << " run again with a longer window) in "
                  << static_cast<int>(seconds + 0.5) << " s" << std::endl;  // flushed: a corner takes minutes
        // The block configuration's Liberty holds its cells alone, from the same tables (signoff
        // requires every cell of a Liberty file to be one of the configuration's).
        std::vector<characterise::CellTables> block;
        for (const auto& cell : block_cells)
            for (const auto& table : tables)
                if (table.cell.name == cell) block.push_back(table);
        if (!block.empty() && block.size() == block_cells.size()) {
            const fs::path block_out = fs::path("build") / "views" / "lib" / ("dls_" + corner.name + ".lib");
            write_text(root / block_out, characterise::liberty(block, corner, "dls"));
            std::cout << "wrote " << block_out.string() << " with the cells of signoff/dls.toml\n";
        }
        total.screening += count.screening;
        total.grid += count.grid;
        total.leakage += count.leakage;
        total.retried += count.retried;
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::cout << "characterised " << cells.size() << " cells at " << corners.size() << " corners: " << total.total()
              << " simulations in " << static_cast<int>(seconds + 0.5) << " s on " << setup.jobs << " jobs\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty() || args[0] == "help" || args[0] == "--help") {
        std::cout << usage;
        return args.empty() ? 2 : 0;
    }
    try {
        const std::string command = args[0];
        std::vector<std::string> names;
        fs::path root = fs::current_path();
        std::string kit_name = "ihp-sg13g2";
        std::string dump_file;
        fs::path out_file;
        fs::path fixture_file;
        fs::path params_file;
        fs::path lib_file;
        std::string slice_cell;
        std::string module_name;
        MeasureOptions measuring;
        ScoreOptions scoring;
        std::vector<std::string> corner_names;
        std::vector<std::string> study_codes, study_slews;
        for (std::size_t i = 1; i < args.size(); ++i) {
            const std::string& arg = args[i];
            auto value = [&]() {
                if (i + 1 >= args.size()) throw std::runtime_error(arg + ": needs a value");
                return args[++i];
            };
            if (arg == "--root") root = value();
            else if (arg == "--kit") kit_name = value();
            else if (arg == "--dump") dump_file = value();
            else if (arg == "--out") out_file = value();
            else if (arg == "--fixture") fixture_file = value();
            else if (arg == "--params") params_file = value();
            else if (arg == "--lib") lib_file = value();
            else if (arg == "--slice") slice_cell = value();
            else if (arg == "--module") module_name = value();
            else if (arg == "--vdd") measuring.request.vdd = volts(value());
            else if (arg == "--input") measuring.request.input = value();
            else if (arg == "--outputs") measuring.request.outputs = split_list(value());
            else if (arg == "--vdd-source") measuring.supplies.vdd_source = value();
            else if (arg == "--vss-source") measuring.supplies.vss_source = value();
            else if (arg == "--deck") measuring.deck = value();
            else if (arg == "--keep") measuring.keep = scoring.keep = true;
            else if (arg == "--extracted") scoring.extracted = value();
            else if (arg == "--corner") corner_names = split_list(value());
            else if (arg == "--codes") study_codes = split_list(value());
            else if (arg == "--slews") study_slews = split_list(value());
            else if (arg == "--jobs") {
                const std::string text = value();
                if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos || std::stoi(text) < 1)
                    throw std::runtime_error("--jobs: " + text + " is not a whole number of at least 1");
                scoring.jobs = std::stoi(text);
            }
            else if (arg == "--crowbar") {
                const auto branches = split_list(value());
                if (branches.size() != 2) throw std::runtime_error("--crowbar: needs UP,DOWN");
                measuring.request.crowbar = std::make_pair(branches[0], branches[1]);
            }
            else if (arg == "--dead-time") {
                const std::string text = value();
                const auto colon = text.find(':');
                const bool one_colon = colon != std::string::npos && text.find(':', colon + 1) == std::string::npos;
                const auto gate_p = split_list(text.substr(0, colon));
                const auto gate_n = one_colon ? split_list(text.substr(colon + 1)) : std::vector<std::string>{};
                if (gate_p.empty() || gate_n.empty())
                    throw std::runtime_error("--dead-time: needs GATE_P,...:GATE_N,..., not " + text);
                measuring.request.dead_time = std::make_pair(gate_p, gate_n);
            }
            else if (arg.rfind("--", 0) == 0) throw std::runtime_error(arg + ": unknown option");
            else names.push_back(arg);
        }
        if (command == "draw") return draw(names, root, kit_name, dump_file);
        if (command == "verilog")
            return verilog(names, root,
                           out_file.empty() ? fs::path("build") / "views" / "verilog" / "ag_cells.v" : out_file,
                           lib_file);
        if (command == "schematic") return schematic(names, root, kit_name, out_file);
        if (command == "measure") return measure_file(names, measuring);
        if (command == "score") {
            std::string line = "aglo";
            for (const auto& arg : args) line += " " + arg;
            return score_cells(names, root, kit_name, out_file, scoring, line);
        }
        if (command == "characterise") return characterise_cells(names, root, kit_name, corner_names, scoring);
        if (command == "study") {
            std::string line = "aglo";
            for (const auto& arg : args) line += " " + arg;
            return study::command({root, names, corner_names, study_codes, study_slews, scoring.jobs,
                                   scoring.extracted, out_file, scoring.keep, line});
        }
        if (command == "compare-liberty") {
            if (names.size() != 2) {
                std::cerr << "aglo: compare-liberty takes COMMITTED and NEW\n";
                return 2;
            }
            return characterise::compare_liberty_command(root / names[0], root / names[1], std::cout, std::cerr);
        }
        if (command == "netlist") return netlist(names, root, fixture_file, out_file, params_file, slice_cell, module_name);
        std::cerr << "aglo: unknown command " << command << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "aglo: " << error.what() << "\n";
        return 1;
    }
}
