import argparse
import itertools
import re
import sys

from slice_liberty import (BenchError, bench_setup, edge_measures, excess, number, parse_measures, print_entries,
                           run_ngspice, run_sta, worst_first)

# The arcs whose output follows the input in more than one state of the other inputs
ARCS = {
    "ag_a21oi_4": ("B1", "Y", "not ((A1 and A2) or B1)"),
    "ag_o21ai_4": ("B1", "Y", "not ((A1 or A2) and B1)"),
}
SLEWS_PS = (18.6, 2507.4)
LOADS_FF = (4.0, 259.2)  # the least and the middle of the index at drive 4
SETTLED = 0.1  # of vdd, at the end of each half
LEAD_PS = 100.0
HOLD_PS = 20000.0


def inputs_of(function):
    return sorted(set(re.findall(r"\b[A-Z]\w*\b", function)))


def evaluate(function, levels):
    return bool(eval(function, {"__builtins__": {}}, dict(levels)))


def side_states(cell):
    """Every state of the other inputs in which the output follows the arc's input."""
    pin, _, function = ARCS[cell]
    others = [name for name in inputs_of(function) if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if evaluate(function, {**state, pin: 0}) != evaluate(function, {**state, pin: 1}):
            states.append(state)
    return states


def copies(cell):
    return [(state, load) for state in side_states(cell) for load in LOADS_FF]


# DECK

def subckt_ports(netlist_text, cell):
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist_text, re.M | re.I)
    if not found:
        raise BenchError(f"the netlist has no .subckt {cell}")
    ports = found.group(1).split()
    pin, output, function = ARCS[cell]
    expected = set(inputs_of(function)) | {output, "VDD", "VSS"}
    if set(ports) != expected:
        raise BenchError(f"{cell}'s ports are {' '.join(ports)}, not {' '.join(sorted(expected))}")
    return ports


def deck(cell, header, netlist, ports, slew_ps, vdd):
    pin, output, _ = ARCS[cell]
    ramp = slew_ps / 0.6
    rise_end = LEAD_PS + ramp
    fall_start = rise_end + HOLD_PS
    stop = fall_start + ramp + HOLD_PS
    lines = [f"Side-state check: {cell} from {pin}, slew {slew_ps} ps",
             f".include {header}", f".include {netlist}", "",
             f"Vvdd vdd 0 {vdd}", f"Vhigh high 0 {vdd}",
             f"Vin in 0 PWL(0 0 {LEAD_PS}p 0 {rise_end:.4f}p {vdd} {fall_start:.4f}p {vdd} "
             f"{fall_start + ramp:.4f}p 0)"]
    measures = []
    for index, (state, load) in enumerate(copies(cell), 1):
        name = f"y_{index}"
        levels = {pin: "in", output: name, "VDD": "vdd", "VSS": "0"}
        levels.update({other: "high" if level else "0" for other, level in state.items()})
        lines += [f"X{index} {' '.join(levels[port] for port in ports)} {cell}", f"Cload_{index} {name} 0 {load}f"]
        # The arcs are negative unate: the output falls on the input's rise.
        measures += edge_measures(name, "in", vdd, fall_start, stop)
    lines += ["", ".option method=gear reltol=1e-4 chgtol=1e-16",
              f".tran 1p {stop:.4f}p 0 {HOLD_PS}p", *measures, ".end", ""]
    return "\n".join(lines)


def measure_names(cell):
    return [f"y_{index}_{what}" for index in range(1, len(copies(cell)) + 1)
            for what in ("fall_delay", "fall_transition", "rise_delay", "rise_transition", "low", "high")]


def simulated(cell, values, vdd):
    """(load_ff, edge) -> the greatest delay and transition over the side states in ps, and the state of that delay."""
    out = {}
    for index, (state, load) in enumerate(copies(cell), 1):
        name = f"y_{index}"
        if values[f"{name}_low"] > SETTLED * vdd or values[f"{name}_high"] < (1 - SETTLED) * vdd:
            raise BenchError(f"{cell} copy {index} has not settled at the end of an edge")
        for edge in ("rise", "fall"):
            delay = values[f"{name}_{edge}_delay"] * 1e12
            transition = values[f"{name}_{edge}_transition"] * 1e12
            key = (load, edge)
            if key in out:
                transition = max(transition, out[key][1])
                if delay < out[key][0]:
                    delay, state = out[key][0], out[key][2]
            out[key] = (delay, transition, state)
    return out


# OPENSTA

def sta_script(cell, liberty, netlist_path):
    pin, output, _ = ARCS[cell]
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist_path}", "link_design side_states"]
    for slew_ps in SLEWS_PS:
        for load in LOADS_FF:
            lines += [f"set_input_transition {slew_ps / 1000:.6f} [get_ports in]",
                      f"set_load {load / 1000:.6f} [get_ports out]", f'puts "CASE {slew_ps} {load}"',
                      f"report_dcalc -from u1/{pin} -to u1/{output} -digits 6"]
    return "\n".join(lines) + "\n"


def sta_netlist(cell):
    pin, output, function = ARCS[cell]
    ties = ", ".join(f".{name}(1'b0)" for name in inputs_of(function) if name != pin)
    # The side inputs are tied only so that the instance links; table lookup does not depend on them.
    return (f"module side_states (in, out);\n  input in;\n  output out;\n"
            f"  {cell} u1 (.{pin}(in), {ties}, .{output}(out));\nendmodule\n")


def parse_sta(text, cell):
    """(slew_ps, load_ff) -> {edge: (delay_ps, transition_ps)} of the output."""
    pin, output, _ = ARCS[cell]
    arc_line = re.compile(rf"^{pin} ([v^]) -> {output} ([v^])$")
    tables, case, edge, pending = {}, None, None, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("CASE "):
            words = line.split()
            case = (number(words[1], line), number(words[2], line))
            tables[case] = {}
        elif (found := arc_line.match(line)) and case is not None:
            edge, pending = ("rise" if found.group(2) == "^" else "fall"), {}
        elif line.startswith(("Delay = ", "Slew = ")) and edge is not None:
            kind, value = line.split(" = ")
            pending[kind] = number(value, line) * 1000
            if len(pending) == 2:
                if edge in tables[case]:
                    raise BenchError(f"OpenSTA reports {cell} {edge} twice at {case}")
                tables[case][edge] = (pending["Delay"], pending["Slew"])
                edge = None
    for slew_ps in SLEWS_PS:
        for load in LOADS_FF:
            for wanted in ("rise", "fall"):
                if wanted not in tables.get((slew_ps, load), {}):
                    raise BenchError(f"OpenSTA gives no {cell} {wanted} at slew {slew_ps} ps, load {load} fF")
    return tables


# COMPARISON

def compare(cell, simulations, tables):
    """Every entry as (ratio, text), worst first; simulations: slew_ps -> simulated()."""
    pin, output, _ = ARCS[cell]
    entries = []
    for slew_ps, measured in simulations.items():
        for (load, edge), (delay, transition, state) in measured.items():
            table_delay, table_transition = tables[(slew_ps, load)][edge]
            states = " ".join(f"{name}={level}" for name, level in state.items())
            for name, table, value in ((f"cell_{edge}", table_delay, delay),
                                       (f"{edge}_transition", table_transition, transition)):
                ratio = excess(table, value)
                entries.append((ratio, f"{cell} {output} from {pin} {name}, slew {slew_ps:g} ps, {load:g} fF: table "
                                       f"{table:.1f} ps, ngspice {value:.1f} ps (slowest state {states}), "
                                       f"{ratio:.2f} of the allowance"))
    return worst_first(entries)


def main(argv=None):
    parser = argparse.ArgumentParser(description="a cell's tables against the slowest side state in ngspice")
    parser.add_argument("--cell", required=True, choices=sorted(ARCS))
    parser.add_argument("--lib", required=True, help="the corner's Liberty, {corner} for SIGNOFF_CORNER")
    args = parser.parse_args(argv)
    environment, vdd, folder, (liberty,), netlist_text = bench_setup([args.lib])
    ports = subckt_ports(netlist_text, args.cell)

    (folder / "side_states.v").write_text(sta_netlist(args.cell))
    tables = parse_sta(run_sta(folder, "side_states", sta_script(args.cell, liberty, folder / "side_states.v"), liberty),
                       args.cell)

    simulations = {}
    for slew_ps in SLEWS_PS:
        run = f"slew_{slew_ps:g}ps".replace(".", "p")
        text = deck(args.cell, environment["HEADER"], environment["NETLIST"], ports, slew_ps, vdd)
        log = run_ngspice(folder, text, run)
        simulations[slew_ps] = simulated(args.cell, parse_measures(log, measure_names(args.cell), run), vdd)

    print_entries(compare(args.cell, simulations, tables))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"side_states: {error}", file=sys.stderr)
        sys.exit(1)
