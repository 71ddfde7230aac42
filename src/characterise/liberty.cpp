#include "characterise/characterise.hpp"
#include "text/text.hpp"

#include <map>
#include <numeric>
#include <sstream>

namespace aglo::characterise {

namespace {

// Liberty units of the kit: ns, pF, pW for leakage and pJ for internal energy
constexpr double ns = 1e9;
constexpr double pf = 1e12;
constexpr double pw = 1e12;
constexpr double pj = 1e12;

using text::number;

std::string index(const std::array<double, grid>& values, double scale) {
    std::string text;
    for (const double value : values) text += (text.empty() ? "" : ", ") + number(value * scale);
    return "\"" + text + "\"";
}

// The kit writes * and + in functions.
std::string kit_function(std::string function) {
    for (char& c : function) {
        if (c == '&') c = '*';
        else if (c == '|') c = '+';
    }
    std::string text;
    for (const char c : function)
        if (c != ' ') text += c;
    return text;
}

std::string when_of(const State& state) {
    std::string text;
    for (const auto& [pin, level] : state) text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    return text;
}

void table(std::ostringstream& out, const std::string& group, const std::string& templ, const Table& values,
           double scale, const std::string& indent) {
    out << indent << group << " (" << templ << ") {\n";
    out << indent << "  values ( \\\n";
    for (std::size_t s = 0; s < grid; ++s) {
        std::string row;
        for (std::size_t l = 0; l < grid; ++l) row += (l ? ", " : "") + number(values[s][l] * scale);
        out << indent << "    \"" << row << "\"" << (s + 1 < grid ? ", \\\n" : " \\\n");
    }
    out << indent << "  );\n" << indent << "}\n";
}

// Each output's table template: the kit's per drive, or the cell's own where it states its loads
std::string template_suffix(const Cell& cell, const std::string& output) {
    if (cell.max_load.count(output)) return "7x7_" + cell.name + "_" + output;
    return "7x7ds" + std::to_string(cell.drive);
}

std::string femtofarads(double farads) { return number(farads * 1e15) + " fF"; }

}  // namespace

std::string liberty(const std::vector<CellTables>& cells, const Corner& corner, const std::string& prefix) {
    std::ostringstream out;
    const std::string name = prefix + "_" + corner.name;
    out << "/* " << name << ": AGLO cells at " << corner.process << ", " << number(corner.vdd) << " V, "
        << number(corner.temperature) << " C. Written by aglo characterise from ngspice runs on the netlists\n"
        << "   of signoff extract; inputs are driven by straight ramps whose 20 to 80 % time is the slew.";
    // The load held on each other output during an arc is part of the circuit characterised.
    for (const auto& tables : cells) {
        const Cell& cell = tables.cell;
        if (cell.max_load.size() < 2) continue;
        std::string greatest;
        for (const auto& [output, capacitance] : cell.max_load)
            greatest += (greatest.empty() ? "" : " and ") + femtofarads(capacitance) + " on " + output;
        out << "\n   " << cell.name << "'s load index is the total capacitance on each output pin, up to max_capacitance,"
            << "\n   its greatest load (" << greatest << "). During each arc the other output carries its"
            << "\n   greatest load, whose charging energy is left out of the internal power.";
    }
    out << " */\n"
        << "library (" << name << ") {\n"
        << "  delay_model : table_lookup;\n"
        << "  capacitive_load_unit (1,pf);\n"
        << "  current_unit : \"1uA\";\n"
        << "  leakage_power_unit : \"1pW\";\n"
        << "  pulling_resistance_unit : \"1kohm\";\n"
        << "  time_unit : \"1ns\";\n"
        << "  voltage_unit : \"1V\";\n"
        << "  default_cell_leakage_power : 0;\n"
        << "  default_fanout_load : 1;\n"
        << "  default_inout_pin_cap : 0.006;\n"
        << "  default_input_pin_cap : 0.006;\n"
        << "  default_leakage_power_density : 0;\n"
        << "  default_max_transition : " << number(kit_slews.back() * ns) << ";\n"
        << "  default_output_pin_cap : 0;\n"
        << "  input_threshold_pct_fall : 50;\n"
        << "  input_threshold_pct_rise : 50;\n"
        << "  nom_process : 1;\n"
        << "  nom_temperature : " << number(corner.temperature) << ";\n"
        << "  nom_voltage : " << number(corner.vdd) << ";\n"
        << "  output_threshold_pct_fall : 50;\n"
        << "  output_threshold_pct_rise : 50;\n"
        << "  slew_derate_from_library : 1;\n"
        << "  slew_lower_threshold_pct_fall : 20;\n"
        << "  slew_lower_threshold_pct_rise : 20;\n"
        << "  slew_upper_threshold_pct_fall : 80;\n"
        << "  slew_upper_threshold_pct_rise : 80;\n"
        << "  operating_conditions (" << name << ") {\n"
        << "    process : 1;\n"
        << "    temperature : " << number(corner.temperature) << ";\n"
        << "    voltage : " << number(corner.vdd) << ";\n"
        << "  }\n"
        << "  default_operating_conditions : " << name << ";\n";

    // TEMPLATES
    // One pair per drive, the kit's load index scaled by it, and one per output that states its loads
    std::map<std::string, std::array<double, grid>> templates;
    for (const auto& tables : cells)
        for (const auto& [output, function] : tables.cell.outputs)
            templates[template_suffix(tables.cell, output)] = loads_of(tables.cell, output);
    for (const auto& [suffix, loads] : templates) {
        for (const std::string kind : {"power_lut_template (POWER_", "lu_table_template (TIMING_DELAY_"}) {
            const bool power = kind[0] == 'p';
            out << "  " << kind << suffix << ") {\n"
                << "    variable_1 : " << (power ? "input_transition_time" : "input_net_transition") << ";\n"
                << "    variable_2 : total_output_net_capacitance;\n"
                << "    index_1 (" << index(kit_slews, ns) << ");\n"
                << "    index_2 (" << index(loads, pf) << ");\n"
                << "  }\n";
        }
    }

    // CELLS
    for (const auto& tables : cells) {
        const Cell& cell = tables.cell;
        double total = 0;
        for (const auto& [state, power] : tables.leakage) total += power;
        out << "  cell (" << cell.name << ") {\n"
            << "    area : " << number(cell.area_um2) << ";\n"
            << "    cell_leakage_power : " << number(total / tables.leakage.size() * pw) << ";\n";
        for (const auto& [state, power] : tables.leakage)
            out << "    leakage_power () {\n      value : " << number(power * pw) << ";\n      when : \""
                << when_of(state) << "\";\n    }\n";
        for (const auto& [output, function] : cell.outputs) {
            const std::string suffix = template_suffix(cell, output);
            const auto loads = loads_of(cell, output);
            out << "    pin (" << output << ") {\n"
                << "      direction : \"output\";\n"
                << "      function : \"" << kit_function(function) << "\";\n"
                << "      min_capacitance : " << number(loads.front() * pf) << ";\n"
                << "      max_capacitance : " << number(loads.back() * pf) << ";\n";
            for (const auto& arc : tables.arcs) {
                if (arc.arc.output != output) continue;
                // No when: signoff then compares with the slowest side state, which these tables hold.
                out << "      timing () {\n"
                    << "        related_pin : \"" << arc.arc.pin << "\";\n"
                    << "        timing_sense : " << (arc.arc.positive ? "positive_unate" : "negative_unate") << ";\n"
                    << "        timing_type : combinational;\n";
                table(out, "cell_rise", "TIMING_DELAY_" + suffix, arc.cell_rise, ns, "        ");
                table(out, "rise_transition", "TIMING_DELAY_" + suffix, arc.rise_transition, ns, "        ");
                table(out, "cell_fall", "TIMING_DELAY_" + suffix, arc.cell_fall, ns, "        ");
                table(out, "fall_transition", "TIMING_DELAY_" + suffix, arc.fall_transition, ns, "        ");
                out << "      }\n";
            }
            for (const auto& arc : tables.arcs) {
                if (arc.arc.output != output) continue;
                out << "      internal_power () {\n"
                    << "        related_pin : \"" << arc.arc.pin << "\";\n";
                table(out, "rise_power", "POWER_" + suffix, arc.rise_power, pj, "        ");
                table(out, "fall_power", "POWER_" + suffix, arc.fall_power, pj, "        ");
                out << "      }\n";
            }
            out << "    }\n";
        }
        for (const auto& input : cell.inputs) {
            const auto found = tables.capacitance.find(input);
            const PinCapacitance capacitance = found == tables.capacitance.end() ? PinCapacitance{} : found->second;
            out << "    pin (" << input << ") {\n"
                << "      direction : \"input\";\n"
                << "      max_transition : " << number(kit_slews.back() * ns) << ";\n"
                << "      capacitance : " << number((capacitance.rise + capacitance.fall) / 2 * pf) << ";\n"
                << "      rise_capacitance : " << number(capacitance.rise * pf) << ";\n"
                << "      fall_capacitance : " << number(capacitance.fall * pf) << ";\n"
                << "    }\n";
        }
        out << "  }\n";
    }
    out << "}\n";
    return out.str();
}

}  // namespace aglo::characterise
