#!/usr/bin/env python3
import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import math
import os
import re
import shlex
import shutil
import string
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "equal_drive.sp"
CONFIG = "signoff/ag.toml"
CELLS = ["ag_a21oi_4", "ag_o21ai_4"]
SETTLED = 0.02  # of vdd, at the start and the end of the window
SIDES = ("ours", "reference")
MEASURES = ["supply"] + [f"{name}_{side}" for side in SIDES for name in
                         ("delay", "vdd_least", "vss_most", "input_integral", "y_start", "y_end")]
ERROR = re.compile(r"\berror\b|\bfatal\b|\bfailed\b|aborted|timestep too small|no such command|"
                   r"unable to open|could not find|undefined|unknown", re.I)


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Pair:
    cell: str
    reference: str
    copies: int
    inputs: tuple
    function: str


@dataclasses.dataclass(frozen=True)
class Arc:
    pair: Pair
    pin: str
    edge: str  # of the input: rise or fall
    state: tuple  # (pin, level) of every other input
    y_before: int
    y_after: int

    @property
    def state_text(self):
        return " ".join(f"{pin}={level}" for pin, level in self.state)

    @property
    def name(self):
        state = f" ({self.state_text})" if self.state else ""
        return f"{self.pair.cell} {self.pin} {self.edge}{state}"

    @property
    def file_name(self):
        return "_".join([self.pair.cell, self.pin, self.edge] + [f"{pin}{level}" for pin, level in self.state])


# CELL DESCRIPTIONS

def read_pair(cell, cells_folder=ROOT / "cells"):
    path = Path(cells_folder) / f"{cell}.json"
    try:
        description = json.loads(path.read_text())
        reference = description["kit_reference"]
        pins = description["pins"]
        outputs = [pin for pin in pins if pin["direction"] == "output"]
        inputs = tuple(pin["name"] for pin in pins if pin["direction"] == "input")
        pair = Pair(cell, reference["cell"], int(reference["parallel"]), inputs, outputs[0]["function"])
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        raise BenchError(f"cannot read the kit reference, pins and function of {cell} from {path}: {error!r}")
    if len(outputs) != 1 or pair.copies < 1:
        raise BenchError(f"{path}: the bench takes one output and at least one reference copy")
    return pair


def logic(function, inputs):
    """A Liberty function of ! & | and parentheses, as a callable on a dict of 0/1 levels."""
    operators = {"!": "not", "&": "and", "|": "or", "(": "(", ")": ")"}
    python = []
    for token in re.findall(r"[A-Za-z_]\w*|\S", function):
        if token in inputs:
            python.append(f"levels[{token!r}]")
        elif token in operators:
            python.append(operators[token])
        else:
            raise BenchError(f"function {function!r}: cannot read {token!r} (the bench reads ! & | and the inputs)")
    code = compile(" ".join(python), "<function>", "eval")
    return lambda levels: int(bool(eval(code, {"__builtins__": {}}, {"levels": levels})))


def arcs(pair):
    value = logic(pair.function, pair.inputs)
    found = []
    for pin in pair.inputs:
        others = [name for name in pair.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = tuple(zip(others, levels))
            low = value({**dict(state), pin: 0})
            high = value({**dict(state), pin: 1})
            if low == high:
                continue
            found.append(Arc(pair, pin, "rise", state, low, high))
            found.append(Arc(pair, pin, "fall", state, high, low))
    return found


# NETLISTS

def subcircuit_ports(path, cell):
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"no extracted netlist for {cell}: {error}")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        raise BenchError(f"{path} holds no subcircuit {cell}")
    return match[1].split()


def extract(cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "extract", CONFIG, *cells, "--to", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{shlex.join(command)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")


# DECK

def instance_lines(side, cell, copies, ports, arc):
    nodes = []
    for port in ports:
        if port == arc.pin:
            nodes.append(f"in_{side}")
        elif port in dict(arc.state) or port in ("Y", "VDD", "VSS"):
            nodes.append(f"{port.lower()}_{side}")
        else:
            raise BenchError(f"{cell} has a port {port} that the bench cannot connect")
    return [f"X{side}{copy} {' '.join(nodes)} {cell}" for copy in range(1, copies + 1)]


def static_lines(side, arc):
    return [f"V{pin.lower()}_{side} {pin.lower()}_{side} 0 {'vdd' if level else '0'}" for pin, level in arc.state]


def deck_text(arc, extracted, models):
    pair = arc.pair
    netlist = Path(extracted) / f"{pair.cell}.spice"
    reference_netlist = Path(extracted) / f"{pair.reference}.spice"
    ports = subcircuit_ports(netlist, pair.cell)
    reference_ports = subcircuit_ports(reference_netlist, pair.reference)
    wanted = set(pair.inputs) | {"Y", "VDD", "VSS"}
    if set(ports) != wanted or set(reference_ports) != wanted:
        raise BenchError(f"{arc.name}: ports {ports} of {pair.cell} and {reference_ports} of {pair.reference} "
                         f"are not the description's {sorted(wanted)}")
    rise = arc.edge == "rise"
    fields = {
        "cell": pair.cell, "reference": pair.reference, "copies": pair.copies,
        "pin": arc.pin, "edge": arc.edge, "state": arc.state_text,
        "models": models, "netlist": netlist.resolve(), "reference_netlist": reference_netlist.resolve(),
        "from": "0" if rise else "vdd", "to": "vdd" if rise else "0",
        "in_edge": "RISE" if rise else "FALL", "out_edge": "RISE" if arc.y_after else "FALL",
        "statics_ours": "\n".join(static_lines("ours", arc)),
        "statics_reference": "\n".join(static_lines("reference", arc)),
        "instances_ours": "\n".join(instance_lines("ours", pair.cell, 1, ports, arc)),
        "instances_reference": "\n".join(instance_lines("reference", pair.reference, pair.copies, reference_ports, arc)),
    }
    return string.Template(DECK.read_text()).substitute(fields)


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2"


def prepare_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    kit_init = kit_folder() / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        lines = kit_init.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's {kit_init}: {error}")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + lines)


# RUN

def parse_log(text, run):
    """The measured values by name; a missing, repeated or unreadable one, or any error line, fails the run."""
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise BenchError(f"{run}: ngspice reports: {bad[0]}")
    values = {}
    for name in MEASURES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{run}: {name} is printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{run}: {name} = {found[0]!r} is not a number")
        if not math.isfinite(value):
            raise BenchError(f"{run}: {name} = {found[0]} is not finite")
        values[name] = value
    return values


def check_settled(arc, values, run):
    supply = values["supply"]
    for side in SIDES:
        for when, level in (("start", arc.y_before), ("end", arc.y_after)):
            measured = values[f"y_{when}_{side}"]
            if abs(measured - level * supply) > SETTLED * supply:
                raise BenchError(f"{run}: Y of {side} is {measured:.4g} V at the window's {when}, "
                                 f"not within {SETTLED:.0%} of {level * supply:.4g} V")


def figures(arc, values):
    """Each side's figures in SI units, each rail's current by its own sign rule."""
    step = values["supply"] if arc.edge == "rise" else -values["supply"]
    result = {}
    for side in SIDES:
        result[side] = {
            "delay": values[f"delay_{side}"],
            # A source's current is positive from its + node through it, so VDD's is negative while it supplies.
            "vdd_peak": -values[f"vdd_least_{side}"],
            "vss_peak": values[f"vss_most_{side}"],
            "input_capacitance": -values[f"input_integral_{side}"] / step,
        }
    return result


def run_arc(arc, folder, extracted, models):
    run = f"{arc.name} in {folder}"
    deck = folder / f"{arc.file_name}.sp"
    log = folder / f"{arc.file_name}.log"
    deck.write_text(deck_text(arc, extracted, models))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{run}: ngspice exited with {done.returncode} (log {log})")
    values = parse_log(done.stdout + done.stderr, run)
    check_settled(arc, values, run)
    return figures(arc, values)


def run_worker(work, folder, extracted, models):
    prepare_folder(folder)
    outcomes = []
    for arc in work:
        try:
            outcomes.append((arc, run_arc(arc, folder, extracted, models), None))
        except BenchError as error:
            outcomes.append((arc, None, str(error)))
    return outcomes


def run_all(all_arcs, out, extracted, models, jobs):
    jobs = max(1, min(jobs, len(all_arcs)))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(run_worker, all_arcs[index::jobs], out / f"worker_{index + 1}", extracted, models)
                   for index in range(jobs)]
        outcomes = [outcome for future in futures for outcome in future.result()]
    order = {arc: index for index, arc in enumerate(all_arcs)}
    return sorted(outcomes, key=lambda outcome: order[outcome[0]])


# REPORT

def ratio(ours, reference, what):
    if reference <= 0:
        raise BenchError(f"{what}: the reference's figure is {reference:.4g}, so no ratio")
    return ours / reference


def rail(arc, driving):
    """The rail that charges or discharges the load on this arc, or the other one."""
    return "VDD" if bool(arc.y_after) == driving else "VSS"


def worst_ratio(results, driving=True):
    """The greatest ours/reference peak-current ratio over every arc, as (ratio, arc, rail)."""
    worst = None
    for arc, sides in results:
        name = rail(arc, driving)
        key = f"{name.lower()}_peak"
        value = ratio(sides["ours"][key], sides["reference"][key], f"{arc.name} {name}")
        if worst is None or value > worst[0]:
            worst = (value, arc, name)
    if worst is None:
        raise BenchError("no arc was measured")
    return worst


COLUMNS = [("delay", "Delay", "ps", 1e12), ("vdd_peak", "I(VDD) peak", "mA", 1e3),
           ("vss_peak", "I(VSS) peak", "mA", 1e3), ("input_capacitance", "Cin", "fF", 1e15)]


def table(results):
    head = ["Cell", "Pin", "Edge", "Others"]
    for _, label, unit, _ in COLUMNS:
        head += [f"{label} ours ({unit})", "ref", "ratio"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for arc, sides in results:
        row = [arc.pair.cell, arc.pin, arc.edge, arc.state_text]
        for key, _, _, scale in COLUMNS:
            ours, reference = sides["ours"][key], sides["reference"][key]
            row += [f"{ours * scale:#.3g}".rstrip("."), f"{reference * scale:#.3g}".rstrip("."),
                    f"{ours / reference:.2f}" if reference > 0 else "n/a"]
        lines.append("| " + " | ".join(row) + " |")
    value, arc, name = worst_ratio(results, driving=False)
    lines += ["", f"On the rail that does not drive Y's edge, the worst ratio is {value:.2f} ({arc.name}, {name})."]
    value, arc, name = worst_ratio(results)
    lines += [f"Worst peak-current ratio on the rail that drives Y's edge: {value:.2f}, {arc.name}, {name}."]
    return "\n".join(lines)


def conditions():
    text = DECK.read_text()
    lines = [re.search(pattern, text, re.M) for pattern in (r"^\.lib \S+ (\w+)$", r"^\.temp .*$", r"^\.param .*$")]
    if not all(lines):
        raise BenchError(f"{DECK} lacks its .lib, .temp or .param line")
    return f"`{lines[0][1]}`, `{lines[1][0]}`, `{lines[2][0]}`"


def report_text(results, pairs, command):
    references = ", ".join(f"{pair.cell} against {pair.copies} x {pair.reference}" for pair in pairs)
    return "\n".join([
        "# Equal-drive bench", "",
        f"We compare {references}, with the copies' inputs and outputs tied, on extracted netlists. "
        f"The deck sets {conditions()}, and the input ramp runs from 0 % to 100 % of vdd in `ramp`. "
        f"Ratios are ours over the reference. Made by `{command}`.", "",
        table(results), ""])


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="equal_drive.py")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--extracted", type=Path, help="a folder of CELL.spice already extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "equal_drive")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "reports" / "equal_drive.md")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--cells-folder", type=Path, default=ROOT / "cells")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        models = kit_folder() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
        pairs = [read_pair(cell, arguments.cells_folder) for cell in arguments.cells]
        for folder in arguments.out.glob("worker_*"):
            shutil.rmtree(folder)
        extracted = arguments.extracted
        if extracted is None:
            extracted = arguments.out / "extracted"
            shutil.rmtree(extracted, ignore_errors=True)
            extract(sorted({name for pair in pairs for name in (pair.cell, pair.reference)}), extracted)
        all_arcs = [arc for pair in pairs for arc in arcs(pair)]
        outcomes = run_all(all_arcs, arguments.out, extracted, models, arguments.jobs)
    except BenchError as error:
        print(f"equal_drive: {error}", file=sys.stderr)
        return 1

    failed = [message for _, result, message in outcomes if message]
    for message in failed:
        print(f"equal_drive: {message}", file=sys.stderr)
    if failed:
        print(f"equal_drive: {len(failed)} of {len(outcomes)} runs failed", file=sys.stderr)
        return 1

    results = [(arc, result) for arc, result, _ in outcomes]
    command = shlex.join(["python3", "benches/equal_drive.py", *(argv if argv is not None else sys.argv[1:])])
    try:
        text = report_text(results, pairs, command)
    except BenchError as error:
        print(f"equal_drive: {error}", file=sys.stderr)
        return 1
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(text)
    print(text)
    print(f"{len(outcomes)} ngspice runs in {time.monotonic() - started:.1f} s; report {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
