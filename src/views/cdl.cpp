#include "views/views.hpp"

#include "cells/generator.hpp"

#include <sstream>

namespace aglo::views {

namespace {

const char* pin_code(const layout::Pin& pin) {
    switch (pin.direction) {
    case layout::Direction::input: return "I";
    case layout::Direction::output: return "O";
    default: return "B";
    }
}

std::string size(double um) {
    std::ostringstream text;
    text.precision(6);
    text << um << "u";
    return text.str();
}

std::string header(const cells::Description& description) {
    std::ostringstream out;
    out << "* " << description.name << ", written by aglo from cells/" << description.file.filename().string()
        << "; do not edit\n";
    out << ".SUBCKT " << description.name;
    for (const auto& pin : description.pins) out << " " << pin.name;
    out << "\n*.PININFO";
    for (const auto& pin : description.pins) out << " " << pin.name << ":" << pin_code(pin);
    out << "\n";
    return out.str();
}

// Devices of one network between two nodes, series parts listed from the upper node.
struct NetworkWriter {
    const cells::Description& description;
    const std::map<std::string, double>& sizing;
    std::string model;
    std::string bulk;
    std::string prefix;
    std::string minimum_length;
    std::ostringstream& out;
    int devices = 0;
    int nodes = 0;

    void write(const cells::Network& network, const std::string& upper, const std::string& lower,
               const std::string& stage) {
        using Kind = cells::Network::Kind;
        if (network.kind == Kind::device) {
            const std::string length = network.length.empty()
                                           ? minimum_length
                                           : size(cells::parameter(description, sizing, network.length));
            out << prefix << devices++ << " " << upper << " " << network.gate << " " << lower << " " << bulk << " "
                << model << " w=" << size(cells::parameter(description, sizing, network.width)) << " l=" << length
                << "\n";
        } else if (network.kind == Kind::parallel) {
            for (const auto& part : network.parts) write(part, upper, lower, stage);
        } else {
            std::string top = upper;
            for (std::size_t i = 0; i < network.parts.size(); ++i) {
                const bool last = i + 1 == network.parts.size();
                const std::string bottom = last ? lower : stage + "_" + prefix.substr(1) + std::to_string(nodes++);
                write(network.parts[i], top, bottom, stage);
                top = bottom;
            }
        }
    }
};

std::string stage_cdl(const cells::Description& description, const std::map<std::string, double>& sizing,
                      geometry::Coord gate_length) {
    std::ostringstream out;
    out << header(description);
    const std::string length = size(gate_length / 1000.0);
    NetworkWriter nmos{description, sizing, "sg13_lv_nmos", "VSS", "MN", length, out};
    NetworkWriter pmos{description, sizing, "sg13_lv_pmos", "VDD", "MP", length, out};
    for (const auto& stage : description.stages) {
        out << "* " << stage.name << "\n";
        nmos.write(stage.nmos, stage.output, "VSS", stage.name);
        pmos.write(stage.pmos, stage.output, "VDD", stage.name);
    }
    for (const auto& capacitor : description.capacitors) {
        const bool n = capacitor.model == "nmos";
        const std::string rail = n ? "VSS" : "VDD";
        out << "* " << capacitor.name << "\n";
        out << (n ? "MNC" : "MPC") << capacitor.name << " " << rail << " " << capacitor.net << " " << rail << " "
            << rail << " " << (n ? "sg13_lv_nmos" : "sg13_lv_pmos")
            << " w=" << size(cells::parameter(description, sizing, capacitor.width))
            << " l=" << size(cells::parameter(description, sizing, capacitor.length)) << "\n";
    }
    out << ".ENDS\n";
    return out.str();
}

}  // namespace

// Written from the description's topology and the sizing, never from the layout.
std::string cdl(const cells::Description& description, const std::map<std::string, double>& sizing,
                geometry::Coord gate_length) {
    if (!description.stages.empty()) return stage_cdl(description, sizing, gate_length);
    const auto& topology = description.topology;
    const bool series_down = topology.series_network == "pulldown";
    const std::string series_model = series_down ? "sg13_lv_nmos" : "sg13_lv_pmos";
    const std::string parallel_model = series_down ? "sg13_lv_pmos" : "sg13_lv_nmos";
    const std::string series_rail = series_down ? "VSS" : "VDD";
    const std::string parallel_rail = series_down ? "VDD" : "VSS";
    const double series_width = sizing.at(series_down ? "wn_um" : "wp_um");
    const double parallel_width = sizing.at(series_down ? "wp_um" : "wn_um");
    const std::string length = size(gate_length / 1000.0);
    const std::string output = "Y";

    std::ostringstream out;
    out << header(description);

    const std::string parallel_prefix = series_down ? "MP" : "MN";
    const std::string series_prefix = series_down ? "MN" : "MP";

    const std::string shared = topology.shunt.empty() ? output : "n";

    // PARALLEL NETWORK
    int device = 0;
    // A shunt input's fingers have widths of their own: in the chains of a split topology and
    // where they bridge the output to the series rail.
    const bool shunt_sized = topology.split && !topology.shunt.empty();
    auto shunt_width = [&](const std::string& input, const std::string& position, double network_width) {
        return shunt_sized ? cells::parameter(description, sizing, cells::shunt_width_key(input, position))
                           : network_width;
    };
    auto parallel_device = [&](const std::string& drain, const std::string& gate, const std::string& source,
                               double width) {
        out << parallel_prefix << device++ << " " << drain << " " << gate << " " << source << " " << parallel_rail
            << " " << parallel_model << " w=" << size(width) << " l=" << length << "\n";
    };
    auto shunt_chain = [&](const std::string& start, const std::string& prefix) {
        std::string lower = start;
        for (std::size_t i = 0; i < topology.shunt.size(); ++i) {
            const bool last = i + 1 == topology.shunt.size();
            const std::string upper = last ? output : prefix + "_" + std::to_string(i);
            parallel_device(upper, topology.shunt[i], lower,
                            shunt_width(topology.shunt[i], "series", parallel_width));
            lower = upper;
        }
    };
    for (int branch = 0; branch < topology.branches; ++branch) {
        const std::string b = std::to_string(branch);
        for (std::size_t p = 0; p < topology.parallel.size(); ++p) {
            const std::string node = topology.split ? "p" + b + "_" + std::to_string(p) : shared;
            parallel_device(node, topology.parallel[p], parallel_rail, parallel_width);
            if (topology.split) shunt_chain(node, "s" + b + "_" + std::to_string(p));
        }
        if (!topology.split) shunt_chain(shared, "s" + b);
    }

    // SERIES BRANCHES
    device = 0;
    for (int branch = 0; branch < topology.branches; ++branch) {
        std::string upper = output;
        for (std::size_t i = 0; i < topology.series.size(); ++i) {
            const bool last = i + 1 == topology.series.size();
            const std::string lower = last ? series_rail : "n" + std::to_string(branch) + "_" + std::to_string(i);
            out << series_prefix << device++ << " " << upper << " " << topology.series[i] << " " << lower << " "
                << series_rail << " " << series_model << " w=" << size(series_width) << " l=" << length << "\n";
            upper = lower;
        }
        const std::size_t repeats = topology.split ? topology.parallel.size() : 1;
        for (std::size_t r = 0; r < repeats; ++r)
            for (const auto& input : topology.shunt)
                out << series_prefix << device++ << " " << output << " " << input << " " << series_rail << " "
                    << series_rail << " " << series_model << " w=" << size(shunt_width(input, "shunt", series_width))
                    << " l=" << length << "\n";
    }
    out << ".ENDS\n";
    return out.str();
}

}  // namespace aglo::views
