#include "block/netlist.hpp"
#include "cells/description.hpp"
#include "cells/generator.hpp"
#include "gds/writer.hpp"
#include "kit/kit.hpp"
#include "views/views.hpp"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace aglo;

namespace {

const char* usage =
    "usage: aglo draw CELL... [--root DIR] [--kit NAME] [--dump FILE]\n"
    "       aglo verilog CELL... [--root DIR] [--out FILE]\n"
    "       aglo schematic CELL... [--root DIR] [--kit NAME] [--out FILE]\n"
    "       aglo netlist BLOCK [--root DIR] [--fixture FILE] [--out FILE] [--params FILE]\n"
    "                   [--slice CELL] [--module NAME]\n"
    "  draw    writes build/gds/CELL.gds and build/views/{cdl,lef,svg}/CELL.* under the project root\n"
    "  verilog writes build/views/verilog/ag_cells.v with each cell's function\n"
    "  schematic writes build/views/cdl/CELL.cdl alone, for a cell that is not drawn yet\n"
    "  netlist writes build/block/BLOCK/BLOCK.v and build/block/BLOCK/pnr_params.tcl from the\n"
    "          JSON netlist tests/fixtures/BLOCK.json (--fixture), mapped onto cells\n"
    "  --root project root (default: current folder)\n"
    "  --kit  kit under $PDK_ROOT (default: ihp-sg13g2)\n"
    "  --dump writes the intended shapes of the one CELL as JSON\n"
    "  --out  the file written under the project root (verilog: default build/views/verilog/ag_cells.v;\n"
    "         schematic, one CELL: default build/views/cdl/CELL.cdl)\n"
    "  --params the placement and routing settings written by netlist\n"
    "  --slice  the cell each predriver_slice becomes, in place of ag_pdslice_2\n"
    "  --module the module's name, in place of BLOCK\n";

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

int verilog(const std::vector<std::string>& names, const fs::path& root, const fs::path& out) {
    if (names.empty()) throw std::runtime_error("verilog: no cell named");
    std::vector<cells::Description> descriptions;
    for (const auto& name : names) {
        const fs::path source = root / "cells" / (name + ".json");
        descriptions.push_back(cells::Description::load(source));
        if (descriptions.back().name != name) throw std::runtime_error(source.string() + ": name: not " + name);
    }
    write_text(root / out, views::verilog(descriptions));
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
        std::string slice_cell;
        std::string module_name;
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
            else if (arg == "--slice") slice_cell = value();
            else if (arg == "--module") module_name = value();
            else if (arg.rfind("--", 0) == 0) throw std::runtime_error(arg + ": unknown option");
            else names.push_back(arg);
        }
        if (command == "draw") return draw(names, root, kit_name, dump_file);
        if (command == "verilog")
            return verilog(names, root,
                           out_file.empty() ? fs::path("build") / "views" / "verilog" / "ag_cells.v" : out_file);
        if (command == "schematic") return schematic(names, root, kit_name, out_file);
        if (command == "netlist") return netlist(names, root, fixture_file, out_file, params_file, slice_cell, module_name);
        std::cerr << "aglo: unknown command " << command << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "aglo: " << error.what() << "\n";
        return 1;
    }
}
