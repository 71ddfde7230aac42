import argparse
import sys

from slice_liberty import (CELL, BenchError, bench_setup, edge_measures, excess, number, parse_measures,
                           print_entries, run_ngspice, run_sta, subckt_ports, worst_first)

# GATE_N follows GLOBAL_EN with DATA_IN and ODT_EN low and BIT_CAL_N high, in either state of BIT_CAL_P.
PIN, OUTPUT = "GLOBAL_EN", "GATE_N"
TIES = {"DATA_IN": 0, "ODT_EN": 0, "BIT_CAL_N": 1}
STATES = (0, 1)  # BIT_CAL_P
SLEW_PS = 329.4
GATE_P_FF = 60.0  # the greatest leg load, as the Liberty header holds it
LOADS_FF = (0.247, 16.0, 24.0)  # GATE_N: the least, the nominal and the greatest
SETTLED = 0.1  # of vdd, at the end of each half
LEAD_PS = 100.0
HOLD_PS = 6000.0


def copies():
    return [(state, load) for state in STATES for load in LOADS_FF]


# DECK

def deck(header, netlist, ports, vdd):
    ramp = SLEW_PS / 0.6
    rise_end = LEAD_PS + ramp
    fall_start = rise_end + HOLD_PS
    stop = fall_start + ramp + HOLD_PS
    lines = [f"Slice enable check: {CELL} {OUTPUT} from {PIN}, slew {SLEW_PS} ps",
             f".include {header}", f".include {netlist}", "",
             f"Vvdd vdd 0 {vdd}", f"Vhigh high 0 {vdd}",
             f"Ven global_en 0 PWL(0 0 {LEAD_PS}p 0 {rise_end:.4f}p {vdd} {fall_start:.4f}p {vdd} "
             f"{fall_start + ramp:.4f}p 0)"]
    measures = []
    for index, (state, load) in enumerate(copies(), 1):
        levels = {name: "high" if level else "0" for name, level in TIES.items()}
        levels.update({PIN: "global_en", "BIT_CAL_P": "high" if state else "0", "VDD": "vdd", "VSS": "0",
                       "GATE_P": f"gate_p_{index}", "GATE_N": f"gate_n_{index}"})
        lines += [f"X{index} {' '.join(levels[port] for port in ports)} {CELL}",
                  f"Cload_gate_p_{index} gate_p_{index} 0 {GATE_P_FF}f",
                  f"Cload_gate_n_{index} gate_n_{index} 0 {load}f"]
        measures += edge_measures(f"gate_n_{index}", "global_en", vdd, fall_start, stop, positive=True)
    lines += ["", ".option method=gear reltol=1e-4 chgtol=1e-16",
              f".tran 1p {stop:.4f}p 0 {HOLD_PS}p", *measures, ".end", ""]
    return "\n".join(lines)


def measure_names():
    return [f"gate_n_{index}_{what}" for index in range(1, len(copies()) + 1)
            for what in ("fall_delay", "fall_transition", "rise_delay", "rise_transition", "low", "high")]


def simulated(values, vdd):
    """(load_ff, edge) -> the greatest delay and the greatest transition over BIT_CAL_P's states in ps,
    and the state of each."""
    out = {}
    for index, (state, load) in enumerate(copies(), 1):
        name = f"gate_n_{index}"
        if values[f"{name}_high"] < (1 - SETTLED) * vdd or values[f"{name}_low"] > SETTLED * vdd:
            raise BenchError(f"{name} has not settled at the end of an edge: {values[f'{name}_high']:.3f} V "
                             f"after {PIN} rises, {values[f'{name}_low']:.3f} V after it falls")
        for edge in ("rise", "fall"):
            delay = (values[f"{name}_{edge}_delay"] * 1e12, state)
            transition = (values[f"{name}_{edge}_transition"] * 1e12, state)
            key = (load, edge)
            if key in out:
                delay, transition = max(out[key][0], delay), max(out[key][1], transition)
            out[key] = (delay, transition)
    return out


# OPENSTA

def sta_script(liberty, netlist_path):
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist_path}", "link_design slice_enable",
             f"set_input_transition {SLEW_PS / 1000:.6f} [get_ports global_en]",
             f"set_load {GATE_P_FF / 1000:.6f} [get_ports gate_p]"]
    for load in LOADS_FF:
        lines += [f"set_load {load / 1000:.6f} [get_ports gate_n]", f'puts "CASE {load}"',
                  f"report_dcalc -from u1/{PIN} -to u1/{OUTPUT} -digits 6"]
    return "\n".join(lines) + "\n"


# The side inputs are tied only so that the instance links; the tables have no `when`.
STA_NETLIST = f"""module slice_enable (global_en, gate_p, gate_n);
  input global_en;
  output gate_p, gate_n;
  {CELL} u1 (.DATA_IN(1'b0), .GLOBAL_EN(global_en), .ODT_EN(1'b0), .BIT_CAL_P(1'b1), .BIT_CAL_N(1'b1),
    .GATE_P(gate_p), .GATE_N(gate_n));
endmodule
"""


def parse_sta(text):
    """load_ff -> {edge: (delay_ps, transition_ps)} of GATE_N."""
    arc_line = f"{PIN} ^ -> {OUTPUT} ^", f"{PIN} v -> {OUTPUT} v"
    tables, case, edge, pending = {}, None, None, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("CASE "):
            case = number(line.split()[1], line)
            tables[case] = {}
        elif line in arc_line and case is not None:
            edge, pending = ("rise" if line == arc_line[0] else "fall"), {}
        elif line.startswith(("Delay = ", "Slew = ")) and edge is not None:
            kind, value = line.split(" = ")
            pending[kind] = number(value, line) * 1000
            if len(pending) == 2:
                if edge in tables[case]:
                    raise BenchError(f"OpenSTA reports {OUTPUT} {edge} twice at {case} fF")
                tables[case][edge] = (pending["Delay"], pending["Slew"])
                edge = None
    for load in LOADS_FF:
        for wanted in ("rise", "fall"):
            if wanted not in tables.get(load, {}):
                raise BenchError(f"OpenSTA gives no {OUTPUT} {wanted} at {load} fF")
    return tables


# COMPARISON

def compare(measured, tables, label=""):
    """Every entry as (ratio, text), worst first."""
    entries = []
    for (load, edge), figures in measured.items():
        for name, table, (value, state) in zip((f"cell_{edge}", f"{edge}_transition"), tables[load][edge], figures):
            ratio = excess(table, value)
            entries.append((ratio, f"{label}{OUTPUT} from {PIN} {name}, slew {SLEW_PS:g} ps, GATE_P {GATE_P_FF:g} fF, "
                                   f"GATE_N {load:g} fF: table {table:.1f} ps, ngspice {value:.1f} ps "
                                   f"(greatest with BIT_CAL_P={state}), {ratio:.2f} of the allowance"))
    return worst_first(entries)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{CELL}'s {PIN} to {OUTPUT} tables, read by OpenSTA, against "
                                                 "ngspice in both states of BIT_CAL_P")
    parser.add_argument("--lib", required=True, action="append",
                        help="a Liberty file of the corner, {corner} for SIGNOFF_CORNER; may be repeated")
    args = parser.parse_args(argv)
    environment, vdd, folder, libraries, netlist_text = bench_setup(args.lib)
    ports = subckt_ports(netlist_text)

    (folder / "slice_enable.v").write_text(STA_NETLIST)
    read = {liberty.name: parse_sta(run_sta(folder, liberty.stem, sta_script(liberty, folder / "slice_enable.v"),
                                            liberty))
            for liberty in libraries}
    log = run_ngspice(folder, deck(environment["HEADER"], environment["NETLIST"], ports, vdd), "slice_enable")
    measured = simulated(parse_measures(log, measure_names(), "slice_enable"), vdd)

    entries = []
    for name, tables in read.items():
        entries += compare(measured, tables, f"{name}: ")
    print_entries(worst_first(entries))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"slice_enable: {error}", file=sys.stderr)
        sys.exit(1)
