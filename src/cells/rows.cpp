#include "cells/rows.hpp"

#include <algorithm>

namespace aglo::cells {

Columns uniform_columns(const layout::Rules& rules, const layout::Template& row, int gate_count) {
    const geometry::Grid grid(rules.grid);
    const Coord cut = rules.cont_size;
    const Coord near_pitch = rules.gate_length / 2 + rules.activ_cont_to_poly + cut / 2;
    const Coord pad_half = cut / 2 + rules.metal1_endcap;
    const Coord wide_pitch = std::max(near_pitch, pad_half + rules.metal1_space + cut / 2);

    Columns columns;
    columns.activ_x0 = grid.snap_up(std::max(grid.snap_up((rules.activ_space + 1) / 2),
                                             rules.psd_over_pactiv - row.psd_overhang));
    columns.diffusion_x.resize(gate_count + 1);
    columns.gate_x.resize(gate_count);
    columns.diffusion_x[0] = columns.activ_x0 + rules.activ_over_cont + cut / 2;
    columns.gate_x[0] = columns.diffusion_x[0] + wide_pitch;
    for (int gate = 1; gate < gate_count; ++gate) columns.gate_x[gate] = columns.gate_x[gate - 1] + 2 * near_pitch;
    for (int d = 1; d <= gate_count; ++d) columns.diffusion_x[d] = columns.gate_x[d - 1] + near_pitch;
    columns.activ_x1 = columns.diffusion_x.back() + cut / 2 + rules.activ_over_cont;

    const Coord drawn_width = columns.activ_x1 + columns.activ_x0;
    columns.sites = static_cast<int>((drawn_width + row.site - 1) / row.site);
    const Coord shift = grid.snap_down((columns.sites * row.site - drawn_width) / 2);
    for (auto& x : columns.gate_x) x += shift;
    for (auto& x : columns.diffusion_x) x += shift;
    columns.activ_x0 += shift;
    columns.activ_x1 += shift;
    return columns;
}

std::map<std::string, Rect> gate_rows(layout::CellLayout& lay, const std::vector<std::string>& order,
                                      const std::vector<std::string>& inputs_bottom_up,
                                      const std::vector<Coord>& row_y0, Coord row_height,
                                      const std::vector<Coord>& gate_x) {
    const auto& rules = lay.rules();
    const Coord cut = rules.cont_size;
    const Coord pad_half = cut / 2 + rules.metal1_endcap;
    const int top_row = static_cast<int>(inputs_bottom_up.size()) - 1;

    std::map<std::string, int> row_of;
    for (int r = 0; r <= top_row; ++r) row_of[inputs_bottom_up[r]] = r;
    std::map<std::string, std::pair<int, int>> span;
    for (int gate = 0; gate < static_cast<int>(order.size()); ++gate) {
        const std::string& input = order[gate];
        const int r = row_of.at(input);
        // The top row's cuts sit at its upper edge, the others at their lower edge, so each
        // cut keeps its distance from the diffusion beside it.
        const Coord cut_y = r == top_row ? row_y0[r] + row_height - cut : row_y0[r];
        lay.poly_contact(input, gate_x[gate] - cut / 2, cut_y);
        auto found = span.find(input);
        if (found == span.end()) span[input] = {gate, gate};
        else found->second.second = gate;
    }

    std::map<std::string, Rect> access;
    for (const auto& [input, range] : span) {
        const Coord y = row_y0[row_of.at(input)];
        const Rect bar{gate_x[range.first] - pad_half, y, gate_x[range.second] + pad_half, y + row_height};
        lay.metal1(input, bar);
        access[input] = bar;
    }
    return access;
}

void attach_pins(layout::CellLayout& lay, const Description& description, std::map<std::string, Rect> access) {
    const Coord w = lay.width();
    const Coord h = lay.row().height;
    const Coord rail = lay.row().rail_half;
    access["VDD"] = {0, h - rail, w, h + rail};
    access["VSS"] = {0, -rail, w, rail};
    for (const auto& pin : description.pins) {
        const auto found = access.find(pin.name);
        if (found == access.end())
            throw DescriptionError(description.file.string() + ": pins: the " + description.family +
                                   " generator has no pin " + pin.name);
        lay.pin(pin, found->second);
    }
}

}  // namespace aglo::cells
