import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CELL = "ag_pdslice_2"
OUTPUTS = ("GATE_P", "GATE_N")
CALIBRATION = {"GATE_P": "BIT_CAL_P", "GATE_N": "BIT_CAL_N"}
GREATEST_FF = {"GATE_P": 60.0, "GATE_N": 24.0}
# Leg loads (GATE_P, GATE_N): the nominal, one between index points and the greatest
LEGS_FF = ((40.0, 16.0), (50.0, 20.0), (60.0, 24.0))
SLEWS_PS = (18.6, 400.0, 2507.4)  # 400 ps lies between index points
RELATIVE = 0.05
ABSOLUTE_PS = 2.0
SETTLED = 0.1  # of vdd, at the end of each half
LEAD_PS = 100.0
HOLD_PS = 6000.0
ERROR = re.compile(r"\berror\b|\bfatal\b|aborted|timestep too small|no such command|unable to open|"
                   r"could not find|undefined|unknown", re.I)
MEASURED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Copy:
    loads_ff: tuple  # (GATE_P, GATE_N)
    calibration: tuple  # (BIT_CAL_P, BIT_CAL_N)
    measured: tuple  # outputs read in this copy

    def load(self, output):
        return self.loads_ff[OUTPUTS.index(output)]


# COPIES
# The slice as a leg drives it, each pair of leg loads in every calibration state that lets an
# output follow DATA_IN

def copies():
    out = []
    for loads in LEGS_FF:
        for calibration in ((1, 1), (1, 0), (0, 1)):
            following = tuple(output for output in OUTPUTS if calibration[OUTPUTS.index(output)])
            out.append(Copy(loads, calibration, following))
    return out


# DECK

def subckt_ports(netlist_text):
    found = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", netlist_text, re.M | re.I)
    if not found:
        raise BenchError(f"the netlist has no .subckt {CELL}")
    ports = found.group(1).split()
    expected = set(OUTPUTS) | {"DATA_IN", "GLOBAL_EN", "ODT_EN", "BIT_CAL_P", "BIT_CAL_N", "VDD", "VSS"}
    if set(ports) != expected:
        raise BenchError(f"{CELL}'s ports are {' '.join(ports)}, not {' '.join(sorted(expected))}")
    return ports


def node(output, index):
    return f"{output.lower()}_{index}"


def deck(header, netlist, ports, slew_ps, vdd):
    ramp = slew_ps / 0.6
    rise_end = LEAD_PS + ramp
    fall_start = rise_end + HOLD_PS
    stop = fall_start + ramp + HOLD_PS
    lines = [f"Slice Liberty check: {CELL} from DATA_IN, slew {slew_ps} ps",
             f".include {header}", f".include {netlist}", "",
             f"Vvdd vdd 0 {vdd}", f"Vhigh high 0 {vdd}",
             f"Vdata data_in 0 PWL(0 0 {LEAD_PS}p 0 {rise_end:.4f}p {vdd} {fall_start:.4f}p {vdd} "
             f"{fall_start + ramp:.4f}p 0)"]
    measures = []
    for index, copy in enumerate(copies(), 1):
        levels = {"DATA_IN": "data_in", "GLOBAL_EN": "high", "ODT_EN": "0", "VDD": "vdd", "VSS": "0",
                  "BIT_CAL_P": "high" if copy.calibration[0] else "0",
                  "BIT_CAL_N": "high" if copy.calibration[1] else "0"}
        levels.update({output: node(output, index) for output in OUTPUTS})
        lines.append(f"X{index} {' '.join(levels[port] for port in ports)} {CELL}")
        for output in OUTPUTS:
            lines.append(f"Cload_{node(output, index)} {node(output, index)} 0 {copy.load(output)}f")
        for output in copy.measured:
            measures += edge_measures(node(output, index), "data_in", vdd, fall_start, stop)
    lines += ["", ".option method=gear reltol=1e-4 chgtol=1e-16",
              f".tran 1p {stop:.4f}p 0 {HOLD_PS}p", *measures, ".end", ""]
    return "\n".join(lines)


def edge_measures(name, source, vdd, fall_start, stop, positive=False):
    """Delays and 20 to 80 % transitions of an output that falls as `source` rises and rises as it
    falls (or, if positive, follows it), and its level at the end of each half."""
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    fall_trigger, rise_trigger = ("FALL", "RISE") if positive else ("RISE", "FALL")
    low_at, high_at = (stop - 10, fall_start) if positive else (fall_start, stop - 10)
    return [
        f".meas tran {name}_fall_delay TRIG v({source}) VAL={middle} {fall_trigger}=1 TARG v({name}) VAL={middle} FALL=1",
        f".meas tran {name}_fall_transition TRIG v({name}) VAL={high} FALL=1 TARG v({name}) VAL={low} FALL=1",
        f".meas tran {name}_rise_delay TRIG v({source}) VAL={middle} {rise_trigger}=1 TARG v({name}) VAL={middle} RISE=1",
        f".meas tran {name}_rise_transition TRIG v({name}) VAL={low} RISE=1 TARG v({name}) VAL={high} RISE=1",
        f".meas tran {name}_low FIND v({name}) AT={low_at:.4f}p",
        f".meas tran {name}_high FIND v({name}) AT={high_at:.4f}p"]


def signoff_environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in ("CORNER", "VDD", "HEADER", "NETLIST", "DIR")}
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; signoff runs this bench") from None


def bench_setup(patterns):
    """signoff's environment, vdd, the run folder, the corner's Liberty files, each of which must
    exist, and the netlist's text."""
    environment = signoff_environment()
    libraries = [Path(pattern.format(corner=environment["CORNER"])).resolve() for pattern in patterns]
    for liberty in libraries:
        if not liberty.is_file():
            raise BenchError(f"{liberty} is missing")
    try:
        netlist_text = Path(environment["NETLIST"]).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}")
    return environment, float(environment["VDD"]), Path(environment["DIR"]), libraries, netlist_text


def run_sta(folder, stem, script_text, liberty):
    """OpenSTA's output for a script, which must run without an error or a warning."""
    script = folder / f"{stem}.tcl"
    script.write_text(script_text)
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run OpenSTA: {error}")
    (folder / f"{stem}.sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|Warning)", result.stdout + result.stderr, re.M):
        raise BenchError(f"OpenSTA fails or warns reading {liberty}; see {stem}.sta.log")
    return result.stdout


def kit_spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        return "set num_threads=1\n" + path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's {path}: {error}")


# NGSPICE

def parse_measures(text, names, run):
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise BenchError(f"{run}: ngspice reports: {bad[0]}")
    found = {}
    for name, value in MEASURED.findall(text):
        found.setdefault(name.lower(), []).append(value)
    values = {}
    for name in names:
        printed = found.get(name, [])
        if len(printed) != 1:
            raise BenchError(f"{run}: {name} is printed {len(printed)} times, not once")
        try:
            values[name] = float(printed[0])
        except ValueError:
            raise BenchError(f"{run}: {name} = {printed[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{run}: {name} = {printed[0]} is not finite")
    return values


def simulated(values, vdd):
    """(output, loads_ff, edge) -> the greatest delay and the greatest transition over the side states, in ps."""
    out = {}
    for index, copy in enumerate(copies(), 1):
        for output in copy.measured:
            name = node(output, index)
            # Each half must have settled before the next edge, or its figures are not the table's.
            if values[f"{name}_low"] > SETTLED * vdd or values[f"{name}_high"] < (1 - SETTLED) * vdd:
                raise BenchError(f"{name} has not settled at the end of an edge: {values[f'{name}_low']:.3f} V "
                                 f"after DATA_IN rises, {values[f'{name}_high']:.3f} V after it falls")
            for edge in ("rise", "fall"):
                delay = values[f"{name}_{edge}_delay"] * 1e12
                transition = values[f"{name}_{edge}_transition"] * 1e12
                key = (output, copy.loads_ff, edge)
                if key in out:
                    delay, transition = max(delay, out[key][0]), max(transition, out[key][1])
                out[key] = (delay, transition)
    return out


def run_ngspice(folder, text, run):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit_spiceinit())
    deck_path = folder / f"{run}.sp"
    deck_path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{run}: cannot run ngspice: {error}")
    log = result.stdout + result.stderr
    (folder / f"{run}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{run}: ngspice exits with {result.returncode}")
    return log


# OPENSTA
# The tables as a timing tool reads them: the pin's total load, interpolated by OpenSTA.

def sta_script(liberty, netlist_path, cases):
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist_path}", "link_design slice_liberty"]
    for slew_ps, loads in cases:
        lines += [f"set_input_transition {slew_ps / 1000:.6f} [get_ports data_in]",
                  f"set_load {loads[0] / 1000:.6f} [get_ports gate_p]",
                  f"set_load {loads[1] / 1000:.6f} [get_ports gate_n]",
                  f'puts "CASE {slew_ps} {loads[0]} {loads[1]}"']
        for output in OUTPUTS:
            lines.append(f"report_dcalc -from u1/DATA_IN -to u1/{output} -digits 6")
    for output, other in (("gate_p", "gate_n"), ("gate_n", "gate_p")):
        # Only the pin whose limit is read is loaded, so that it is the one OpenSTA reports.
        greatest = GREATEST_FF[output.upper()]
        lines += [f"set_load {greatest / 1000:.6f} [get_ports {output}]", f"set_load 0 [get_ports {other}]",
                  f'puts "LIMIT {output.upper()}"', "report_check_types -max_capacitance -verbose -digits 6"]
    return "\n".join(lines) + "\n"


STA_NETLIST = f"""module slice_liberty (data_in, gate_p, gate_n);
  input data_in;
  output gate_p, gate_n;
  {CELL} u1 (.DATA_IN(data_in), .GLOBAL_EN(1'b1), .ODT_EN(1'b0), .BIT_CAL_P(1'b1), .BIT_CAL_N(1'b1),
    .GATE_P(gate_p), .GATE_N(gate_n));
endmodule
"""
ARC = re.compile(r"^DATA_IN ([v^]) -> (GATE_[PN]) ([v^])$")


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"cannot read OpenSTA's line {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"OpenSTA's line {line!r} is not finite")
    return value


def parse_sta(text, cases):
    """(slew_ps, loads) -> {(output, edge): (delay_ps, transition_ps)}, and each output's max_capacitance in fF."""
    tables, limits = {}, {}
    case = arc = limit = None
    pending = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("CASE "):
            words = line.split()
            case = (number(words[1], line), (number(words[2], line), number(words[3], line)))
            tables[case] = {}
        elif line.startswith("LIMIT "):
            case, limit = None, line.split()[1]
        elif (found := ARC.match(line)) and case is not None:
            edge = "rise" if found.group(3) == "^" else "fall"
            arc = (found.group(2), edge)
            pending = {}
        elif line.startswith(("Delay = ", "Slew = ")) and arc is not None:
            kind, value = line.split(" = ")
            pending[kind] = number(value, line) * 1000
            if len(pending) == 2:
                if arc in tables[case]:
                    raise BenchError(f"OpenSTA reports {arc} twice at {case}")
                tables[case][arc] = (pending["Delay"], pending["Slew"])
                arc = None
        elif limit and line.startswith("Pin "):
            if line.split()[1] != f"u1/{limit}":
                raise BenchError(f"OpenSTA's max_capacitance report names {line.split()[1]}, not u1/{limit}")
        elif limit and line.startswith("max capacitance ") and limit not in limits:
            limits[limit] = number(line.split()[-1], line) * 1000
    for slew_ps, loads in cases:
        got = tables.get((float(slew_ps), tuple(float(load) for load in loads)), {})
        for output in OUTPUTS:
            for edge in ("rise", "fall"):
                if (output, edge) not in got:
                    raise BenchError(f"OpenSTA gives no {output} {edge} at slew {slew_ps} ps, loads {loads}")
    for output in OUTPUTS:
        if output not in limits:
            raise BenchError(f"OpenSTA gives no max_capacitance for {output}")
    return tables, limits


# COMPARISON

def excess(table_ps, simulated_ps):
    """The error over its allowance, 5 % of the simulated value or 2 ps, whichever is larger."""
    return abs(table_ps - simulated_ps) / max(RELATIVE * abs(simulated_ps), ABSOLUTE_PS)


def worst_first(entries):
    if not entries:
        raise BenchError("nothing to compare")
    return sorted(entries, key=lambda entry: (-entry[0], entry[1]))


def print_entries(entries):
    for _, text in entries:
        print(text)
    print(f"worst_error_ratio = {entries[0][0]:.4f}")


def compare(simulations, tables, label=""):
    """Every entry as (ratio, text), worst first; simulations: slew_ps -> simulated()."""
    entries = []
    for slew_ps, measured in simulations.items():
        for (output, loads, edge), (delay, transition) in measured.items():
            table_delay, table_transition = tables[(float(slew_ps), loads)][(output, edge)]
            for kind, table, value in (("cell", table_delay, delay), ("transition", table_transition, transition)):
                name = f"cell_{edge}" if kind == "cell" else f"{edge}_transition"
                ratio = excess(table, value)
                entries.append((ratio, f"{label}{output} from DATA_IN {name}, slew {slew_ps:g} ps, legs {loads[0]:g} "
                                       f"and {loads[1]:g} fF: table {table:.1f} ps, ngspice {value:.1f} ps, "
                                       f"{ratio:.2f} of the allowance"))
    return worst_first(entries)


def table_cases():
    return [(slew_ps, loads) for slew_ps in SLEWS_PS for loads in LEGS_FF]


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{CELL}'s DATA_IN tables, read by OpenSTA at the pin's "
                                                 "load, against ngspice")
    parser.add_argument("--lib", required=True, action="append",
                        help="a Liberty file of the corner, {corner} for SIGNOFF_CORNER; may be repeated")
    args = parser.parse_args(argv)
    environment, vdd, folder, libraries, netlist_text = bench_setup(args.lib)
    ports = subckt_ports(netlist_text)

    cases = table_cases()
    (folder / "slice_liberty.v").write_text(STA_NETLIST)
    read = {}
    for liberty in libraries:
        text = run_sta(folder, liberty.stem, sta_script(liberty, folder / "slice_liberty.v", cases), liberty)
        read[liberty.name] = parse_sta(text, cases)

    simulations = {}
    for slew_ps in SLEWS_PS:
        run = f"slew_{slew_ps:g}ps".replace(".", "p")
        log = run_ngspice(folder, deck(environment["HEADER"], environment["NETLIST"], ports, slew_ps, vdd), run)
        names = [f"{node(output, index)}_{what}" for index, copy in enumerate(copies(), 1) for output in copy.measured
                 for what in ("fall_delay", "fall_transition", "rise_delay", "rise_transition", "low", "high")]
        simulations[slew_ps] = simulated(parse_measures(log, names, run), vdd)

    entries = []
    for name, (tables, limits) in read.items():
        entries += compare(simulations, tables, f"{name}: ")
        for output in OUTPUTS:
            print(f"{output.lower()}_max_capacitance_ff = {limits[output]:.3f}")
    print_entries(worst_first(entries))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"slice_liberty: {error}", file=sys.stderr)
        sys.exit(1)
