import argparse
import collections
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
VERDICT = "Circuits match uniquely."
UNITS = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


class Mismatch(Exception):
    pass


def readable(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise Mismatch(f"{path} is missing or empty")
    return path


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise Mismatch("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2"


# CDL
# Subcircuits as {name: (pins, device count)}. The kit's netgen setup knows its MOS devices as
# four-pin subcircuit calls, as Magic writes them, so the M lines are read as X lines.

def read_cdl(path):
    cells, name, text = {}, None, []
    lines = readable(path).read_text(errors="replace").replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            name = words[1]
            cells[name] = (words[2:], 0)
        elif keyword == ".ends":
            name = None
        elif name and keyword[:1] in ("m", "x", "r", "c", "d", "q"):
            cells[name] = (cells[name][0], cells[name][1] + 1)
        text.append(("X" + line) if name and keyword[:1] == "m" else line)
    if not cells:
        raise Mismatch(f"{path} holds no .SUBCKT")
    return cells, "\n".join(text) + "\n"


# VERILOG
# OpenROAD's netlist leaves the supplies out. Every instance gets VDD and VSS, and instances of
# cells without devices (the fill cells) are dropped, since Magic writes no instance for them.

INSTANCE = re.compile(r"(\w+)\s+(\\\S+\s|\w+)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\s*\.(\w+)\s*\(([^()]*)\)\s*(,|$)")


def powered_verilog(text, design, cells):
    text = re.sub(r"/\*.*?\*/", "", re.sub(r"//[^\n]*", "", text), flags=re.S)
    found = re.search(rf"\bmodule\s+{re.escape(design)}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise Mismatch(f"the Verilog has no module {design}")
    header, body = found.groups()
    ports = [port.strip() for port in header.split(",")]
    if "VDD" not in ports or "VSS" not in ports:
        raise Mismatch(f"module {design} has no VDD and VSS ports")

    kept, dropped, used = [], collections.Counter(), set()
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        if re.match(r"(input|output|inout|wire)\b", statement):
            kept.append(statement + " ;")  # an escaped name ends at white space
            continue
        instance = INSTANCE.fullmatch(statement)
        if not instance:
            raise Mismatch(f"cannot read the Verilog statement {statement[:80]!r}")
        cell, name, connections = instance.groups()
        if cell not in cells:
            raise Mismatch(f"no CDL defines {cell}, the cell of {name.strip()}")
        pins, devices = cells[cell]
        pairs = CONNECTION.findall(connections)
        named = {pin: net for pin, net, _ in pairs}
        if "".join(match.group(0) for match in CONNECTION.finditer(connections)).strip() != connections.strip() \
                or len(named) != len(pairs):
            raise Mismatch(f"cannot read the connections of {name.strip()}")
        if devices == 0 and not named:
            dropped[cell] += 1
            continue
        if not {"VDD", "VSS"} <= set(pins):
            raise Mismatch(f"{cell} has no VDD and VSS pins in its CDL")
        if unknown := sorted(set(named) - set(pins)):
            raise Mismatch(f"{name.strip()} connects {', '.join(unknown)}, which {cell} lacks")
        named.setdefault("VDD", "VDD")
        named.setdefault("VSS", "VSS")
        used.add(cell)
        joined = ", ".join(f".{pin}({net})" for pin, net in named.items())
        kept.append(f"{cell} {name.rstrip()} ({joined}) ;")
    if not used:
        raise Mismatch(f"module {design} holds no instance with devices")
    lines = [f"module {design} ({', '.join(ports)});", *kept, "endmodule"]
    return "\n".join(lines) + "\n", dropped, used


# NETGEN

SETUP = """source {kit_setup}
# Magic's parasitic capacitors have no counterpart in the CDL.
ignore class c
"""

SCRIPT = """set layout [readnet spice {layout}]
set reference [readnet spice {kit_cdl}]
{our_cdl}readnet verilog {verilog} $reference
lvs "$layout {design}" "$reference {design}" setup.tcl report.txt -json
"""


def write_reference(design, verilog, out):
    """The files netgen reads for the reference, in out/reference; returns (paths, dropped cells)."""
    folder = out / "reference"
    folder.mkdir(parents=True, exist_ok=True)
    kit_cells, kit_text = read_cdl(kit() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl")
    cells, ours = dict(kit_cells), {}
    text = readable(verilog).read_text(errors="replace")
    # Cells that the kit lacks come from our drawn views.
    for cell in sorted(set(re.findall(r"^\s*(\w+)\s+(?:\\\S+|\w+)\s*\(", text, re.M)) - {"module"} - set(cells)):
        path = ROOT / "build" / "views" / "cdl" / f"{cell}.cdl"
        if not path.is_file():
            continue
        found, converted = read_cdl(path)
        if cell not in found:
            raise Mismatch(f"{path} does not define {cell}")
        cells.update(found)
        ours[cell] = converted
    powered, dropped, _used = powered_verilog(text, design, cells)

    paths = {"kit_cdl": folder / "sg13g2_stdcell.cdl", "verilog": folder / f"{design}.v",
             "ours": [folder / f"{cell}.cdl" for cell in ours]}
    paths["kit_cdl"].write_text(kit_text)
    for cell, converted in ours.items():
        (folder / f"{cell}.cdl").write_text(converted)
    paths["verilog"].write_text(powered)
    return paths, dropped


def run_netgen(design, layout, paths, out):
    setup = kit() / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
    readable(setup)
    (out / "setup.tcl").write_text(SETUP.format(kit_setup=setup))
    our_cdl = "".join(f"readnet spice {path} $reference\n" for path in paths["ours"])
    (out / "lvs.tcl").write_text(SCRIPT.format(layout=Path(layout).resolve(), kit_cdl=paths["kit_cdl"],
                                               our_cdl=our_cdl, verilog=paths["verilog"], design=design))
    for name in ("report.txt", "report.json", "netgen.log"):
        (out / name).unlink(missing_ok=True)
    try:
        result = subprocess.run(["netgen", "-batch", "source", "lvs.tcl"], cwd=out, capture_output=True, text=True)
    except OSError as error:
        raise Mismatch(f"cannot run netgen: {error}") from None
    (out / "netgen.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Mismatch(f"netgen exited with {result.returncode}; see {out / 'netgen.log'}")
    return out / "report.txt", out / "report.json"


def read_report(text_path, json_path, design):
    """netgen's verdict and the top cell's counts; anything but a unique match raises Mismatch."""
    text = readable(text_path).read_text(errors="replace")
    finals = [match.start() for match in re.finditer(r"^Final result:", text, re.M)]
    if len(finals) != 1:
        raise Mismatch(f"{text_path} has {len(finals)} 'Final result' lines, not one")
    closing = text[finals[0] + len("Final result:"):].split()
    verdict = " ".join(word for word in closing if word != ".")
    if verdict != VERDICT:
        raise Mismatch(f"netgen says: {verdict or 'nothing'} ({text_path})")

    try:
        cells = json.loads(readable(json_path).read_text(errors="replace"))
        named = [cell for cell in cells if "name" in cell]
        top = named[-1]
        if top["name"] != [design, design]:
            raise Mismatch(f"{json_path} ends with {top['name']}, not {design}")
        for cell in named:
            if cell["badnets"] or cell["badelements"]:
                raise Mismatch(f"{json_path}: {cell['name'][0]} has mismatched nets or devices")
        devices = [sorted(map(tuple, side)) for side in top["devices"]]
        nets = top["nets"]
        pins = [sorted(side) for side in top["pins"]]
    except (json.JSONDecodeError, KeyError, IndexError, TypeError) as error:
        raise Mismatch(f"cannot read {json_path}: {error!r}") from None
    if devices[0] != devices[1] or nets[0] != nets[1] or pins[0] != pins[1] or not devices[0]:
        raise Mismatch(f"{json_path} gives unequal counts for {design}: devices {devices}, nets {nets}")
    return {"verdict": verdict, "top_devices": dict(devices[0]), "top_nets": nets[0], "top_pins": len(pins[0])}


# EXTRACTED NETLIST

def capacitance(value):
    found = re.fullmatch(r"(-?[0-9.]+(?:e[+-]?\d+)?)([a-z]?)", value.lower())
    if not found or found[2] not in UNITS:
        raise Mismatch(f"cannot read the capacitance {value!r}")
    return float(found[1]) * UNITS[found[2]]


def read_spice(path):
    subcircuits, current = {}, None
    text = readable(path).read_text(errors="replace").replace("\n+", " ")
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = subcircuits[words[1]] = {"ports": words[2:], "caps": [], "calls": []}
        elif keyword == ".ends":
            current = None
        elif current is None and keyword != ".end":
            raise Mismatch(f"{path}:{number}: {words[0]} outside a subcircuit")
        elif keyword.startswith("c") and len(words) == 4:
            current["caps"].append((words[1], words[2], capacitance(words[3])))
        elif keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            current["calls"].append((words[0], nets[:-1], nets[-1]))
        else:
            raise Mismatch(f"{path}:{number}: cannot read {line[:80]!r}")
    return subcircuits


def spice_summary(path, design):
    """Flat counts of the extracted netlist; fails on an unknown leaf, a node of negative capacitance
    and a node that no device reaches."""
    subcircuits = read_spice(path)
    if design not in subcircuits:
        raise Mismatch(f"{path} has no .subckt {design}")
    models, caps, nets, terminals = collections.Counter(), [], set(), set()
    total = collections.Counter()

    def walk(name, prefix, mapping):
        cell = subcircuits[name]

        def net(local):
            return mapping.get(local) or prefix + local

        for first, second, value in cell["caps"]:
            caps.append(value)
            total[net(first)] += value
            total[net(second)] += value
        for call, connections, target in cell["calls"]:
            nets.update(map(net, connections))
            if target in MODELS:
                models[target] += 1
                terminals.update(map(net, connections))
            elif target in subcircuits:
                inner = subcircuits[target]
                if len(inner["ports"]) != len(connections):
                    raise Mismatch(f"{call} in {name} has {len(connections)} nets for {len(inner['ports'])} ports")
                walk(target, f"{prefix}{call}.", {port: net(local) for port, local in zip(inner["ports"], connections)})
            else:
                raise Mismatch(f"{call} in {name} calls {target}, which is neither defined nor a kit MOS model")

    walk(design, "", {port: port for port in subcircuits[design]["ports"]})
    if not models:
        raise Mismatch(f"{path} holds no MOS device under {design}")
    if negative := sorted(node for node, value in total.items() if value < 0):
        raise Mismatch(f"{path}: nodes with negative capacitance in all: {', '.join(negative[:5])}")
    # ngspice finds no DC path to a node that only capacitors reach.
    ports = subcircuits[design]["ports"]
    if floating := sorted(node for node in total if node not in terminals and node not in ports):
        raise Mismatch(f"{path}: {len(floating)} nodes reach no device: {', '.join(floating[:5])}")
    return {"ports": ports, "mos": dict(sorted(models.items())), "nets": len(nets),
            "capacitors": len(caps), "capacitance_fF": round(sum(caps), 3),
            "negative_capacitors": sum(value < 0 for value in caps),
            "negative_fF": round(sum(value for value in caps if value < 0), 3)}


# RUN

def match(design, spice, verilog, gds, out):
    out.mkdir(parents=True, exist_ok=True)
    (out / "match.json").unlink(missing_ok=True)
    summary = spice_summary(readable(spice), design)
    paths, dropped = write_reference(design, verilog, out)
    report = read_report(*run_netgen(design, spice, paths, out), design)
    # The digests tie the result to its inputs, so that a later build shows it stale.
    result = {"design": design, "spice": str(spice), "spice_sha256": digest(spice), "verilog": str(verilog),
              "verilog_sha256": digest(verilog), "gds": str(gds), "gds_sha256": digest(readable(gds)),
              "dropped": dict(dropped), **report, **summary}
    (out / "match.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("design")
    parser.add_argument("--spice", type=Path, help="default build/block/DESIGN/DESIGN.spice")
    parser.add_argument("--verilog", type=Path, help="default build/block/DESIGN/DESIGN.v")
    parser.add_argument("--gds", type=Path, help="the extracted layout, default build/block/DESIGN/DESIGN.gds")
    parser.add_argument("--out", type=Path, help="default build/block/DESIGN/extract")
    arguments = parser.parse_args()
    folder = ROOT / "build" / "block" / arguments.design
    spice = arguments.spice or folder / f"{arguments.design}.spice"
    verilog = arguments.verilog or folder / f"{arguments.design}.v"
    gds = arguments.gds or folder / f"{arguments.design}.gds"
    out = (arguments.out or folder / "extract").resolve()
    try:
        result = match(arguments.design, spice, verilog, gds, out)
    except Mismatch as error:
        print(f"MATCH FAILED {arguments.design}: {error}")
        sys.exit(1)
    mos = ", ".join(f"{count} {model}" for model, count in result["mos"].items())
    dropped = ", ".join(f"{count} {cell}" for cell, count in result["dropped"].items()) or "none"
    print(f"MATCH {arguments.design}: {result['verdict']} {mos}, {result['nets']} nets, "
          f"{result['capacitors']} capacitors of {result['capacitance_fF']} fF "
          f"({result['negative_capacitors']} negative, {result['negative_fF']} fF); "
          f"fill cells left out of the reference: {dropped}; wrote {out / 'match.json'}")


if __name__ == "__main__":
    main()
