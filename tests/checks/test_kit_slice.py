import itertools
import re
import shutil
import subprocess

import pytest

from project import ROOT, kit_root

NETLIST = ROOT / "block" / "kit_slice.v"
MODULE = "kit_pdslice"
INPUTS = ["ODT_EN", "GLOBAL_EN", "DATA_IN", "BIT_CAL_P", "BIT_CAL_N"]
OUTPUTS = ["GATE_P", "GATE_N"]
SETTLE_NS = 10
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)")
BEHAVIOUR = re.compile(r"\b(assign|always|initial)\b")


class CheckError(Exception):
    pass


def gate_p(odt_en, global_en, data_in, bit_cal_p, bit_cal_n):
    return int(not (bit_cal_p and (odt_en or (global_en and data_in))))


def gate_n(odt_en, global_en, data_in, bit_cal_p, bit_cal_n):
    return int(bit_cal_n and (odt_en or (global_en and not data_in)))


def kit_models():
    folder = kit_root() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def kit_cells():
    lef = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    sizes = re.findall(r"^MACRO\s+(\w+)\s.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.M | re.S)
    return {cell: (float(width), float(height)) for cell, width, height in sizes}


def read_netlist(path):
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    body = re.search(rf"\bmodule\s+{MODULE}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise CheckError(f"{path} has no module {MODULE} ending in endmodule")
    ports = [port.strip() for port in body[1].split(",")]
    instances = [(cell, name, dict(CONNECTION.findall(pins)))
                 for cell, name, pins in INSTANCE.findall(body[2])
                 if cell not in ("input", "output", "wire")]
    return ports, instances, BEHAVIOUR.findall(body[2])


def bench_text():
    """Every vector from a fixed start, then each turn-on with the other side or its replica held on."""
    inputs = "{" + ", ".join(INPUTS) + "}"
    lines = ["`timescale 1ns/1ps", "module bench;",
             f"  reg {', '.join(INPUTS)};",
             f"  wire {', '.join(OUTPUTS)};",
             f"  {MODULE} slice (" + ", ".join(f".{port}({port})" for port in OUTPUTS + INPUTS) + ");",
             "  integer vector;",
             "  initial begin"]

    # SETTLING
    lines += ["    for (vector = 0; vector < 32; vector = vector + 1) begin",
              f"      {inputs} = 5'b00000;",
              f"      #{SETTLE_NS};",
              f"      {inputs} = vector;",
              f"      #{SETTLE_NS};",
              '      $display("settled %0d %b %b", vector, GATE_P, GATE_N);',
              "    end"]

    # INTERLOCK
    # DATA_IN falling turns GATE_N on only once GATE_P and p_replica are high; rising is the mirror.
    holds = [("fall", "GATE_N", "GATE_P", "1'b0"), ("fall", "GATE_N", "p_replica", "1'b0"),
             ("rise", "GATE_P", "GATE_N", "1'b1"), ("rise", "GATE_P", "n_replica", "1'b1")]
    for edge, turning_on, held, level in holds:
        before, after = ("1", "0") if edge == "fall" else ("0", "1")
        for bit_cal_p, bit_cal_n in itertools.product("01", repeat=2):
            lines += [f"    {inputs} = 5'b01{before}{bit_cal_p}{bit_cal_n};",
                      f"    #{SETTLE_NS};",
                      f"    force slice.{held} = {level};",
                      f"    DATA_IN = 1'b{after};",
                      f"    #{SETTLE_NS};",
                      f'    $display("held {edge} {held} {bit_cal_p}{bit_cal_n} %b", {turning_on});',
                      f"    release slice.{held};",
                      f"    #{SETTLE_NS};",
                      f'    $display("released {edge} {held} {bit_cal_p}{bit_cal_n} %b", {turning_on});']
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(netlist, folder):
    """Lines that the bench printed, after compiling the netlist with the kit's models."""
    if not netlist.is_file():
        raise CheckError(f"{netlist} is missing")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CheckError(f"{tool} is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "bench.v"
    bench.write_text(bench_text())
    program = folder / "bench.vvp"
    command = ["iverilog", "-g2005", "-Wimplicit", "-Wportbind", "-s", "bench", "-o", str(program),
               str(bench), str(netlist), *map(str, kit_models())]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=120)
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines() if line.strip()]

    # Warnings on the kit's own models are theirs; any on the netlist or the bench fail it.
    kit_folder = str(kit_models()[0].parent)
    ours = [line for line in messages if not line.startswith(kit_folder)]
    if compiled.returncode != 0 or ours:
        raise CheckError(f"iverilog does not accept {netlist}:\n" + "\n".join((ours or messages)[:10]))

    # A loop that never settles keeps vvp at one time step.
    try:
        run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{netlist} did not settle: vvp still ran after 60 s") from None
    if run.returncode != 0:
        raise CheckError(f"vvp failed on {netlist}:\n{run.stdout}{run.stderr}")
    return run.stdout.splitlines()


def check(netlist, folder):
    """Every way in which the netlist departs from the slice, as messages."""
    problems = []

    # STRUCTURE
    ports, instances, behaviour = read_netlist(netlist)
    if sorted(ports) != sorted(OUTPUTS + INPUTS):
        problems.append(f"ports are {ports}, expected {OUTPUTS + INPUTS}")
    if behaviour:
        problems.append(f"{netlist} is not structural: it has {', '.join(sorted(set(behaviour)))}")
    cells = kit_cells()
    for cell, name, _ in instances:
        if cell not in cells:
            problems.append(f"instance {name} is a {cell}, which is not an sg13g2_stdcell cell")
    if not instances:
        problems.append(f"{netlist} has no instances")

    # SETTLING
    lines = simulate(netlist, folder)
    settled = {}
    for line in lines:
        words = line.split()
        if words[:1] == ["settled"] and len(words) == 4:
            settled[int(words[1])] = (words[2], words[3])
    if len(settled) != 32:
        problems.append(f"the bench printed {len(settled)} of 32 vectors")
    for vector, (found_p, found_n) in sorted(settled.items()):
        values = [(vector >> (4 - index)) & 1 for index in range(5)]
        expected = (str(gate_p(*values)), str(gate_n(*values)))
        if (found_p, found_n) != expected:
            row = ", ".join(f"{name}={value}" for name, value in zip(INPUTS, values))
            problems.append(f"{row}: GATE_P={found_p} GATE_N={found_n}, expected "
                            f"GATE_P={expected[0]} GATE_N={expected[1]}")

    # INTERLOCK
    held_rows = 0
    for line in lines:
        words = line.split()
        if words[:1] not in (["held"], ["released"]) or len(words) != 5:
            continue
        state, edge, held, bits, found = words
        bit_cal_p, bit_cal_n = int(bits[0]), int(bits[1])
        turning_on = "GATE_N" if edge == "fall" else "GATE_P"
        off, on = ("0", str(bit_cal_n)) if edge == "fall" else ("1", str(1 - bit_cal_p))
        expected = off if state == "held" else on
        held_rows += state == "held"
        if found != expected:
            direction = "falling" if edge == "fall" else "rising"
            when = f"while {held} was held on" if state == "held" else f"after {held} was released"
            problems.append(f"DATA_IN {direction}, BIT_CAL_P={bit_cal_p} BIT_CAL_N={bit_cal_n}: "
                            f"{turning_on}={found} {when}, expected {expected}")
    if held_rows != 16:
        problems.append(f"the bench printed {held_rows} of 16 interlock rows")
    return problems


# MUTANTS

def tie(text, net, level, where=lambda cell, name, pins: True):
    """The netlist with every input connection to net replaced by a constant in the chosen instances."""
    count = 0

    def replace(match):
        nonlocal count
        cell, name, pins = match[1], match[2], match[3]
        if cell == "module" or not where(cell, name, dict(CONNECTION.findall(pins))):
            return match[0]
        changed, found = re.subn(rf"\.(?!Y\b|X\b)(\w+)\s*\(\s*{net}\s*\)", rf".\1({level})", pins)
        count += found
        return match[0].replace(pins, changed)

    mutated = INSTANCE.sub(replace, re.sub(r"//[^\n]*", "", text))
    return mutated, count


@pytest.fixture(scope="module")
def slice_problems(tmp_path_factory):
    return check(NETLIST, tmp_path_factory.mktemp("kit_slice"))


def test_kit_slice_settles_and_interlocks(slice_problems):
    assert not slice_problems, "\n".join(slice_problems)


def test_force_gates_without_odt_fail(tmp_path):
    def forcing(cell, name, pins):
        return any("force" in net for pin, net in pins.items() if pin in ("Y", "X"))

    text, count = tie(NETLIST.read_text(), "ODT_EN", "1'b0", forcing)
    assert count == 2, f"ODT_EN reaches {count} force gates, two expected"
    mutant = tmp_path / "kit_slice_no_odt.v"
    mutant.write_text(text)
    problems = check(mutant, tmp_path / "run")
    assert any(problem.startswith("ODT_EN=1") for problem in problems), problems


def test_open_sense_loop_fails(tmp_path):
    text, count = tie(NETLIST.read_text(), "n_ok", "1'b1")
    assert count >= 1, "no gate reads n_ok"
    mutant = tmp_path / "kit_slice_open_loop.v"
    mutant.write_text(text)
    problems = check(mutant, tmp_path / "run")
    assert any("while GATE_N was held on" in problem for problem in problems), problems
    assert any("while n_replica was held on" in problem for problem in problems), problems


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        check(tmp_path / "kit_slice.v", tmp_path / "run")


def test_garbled_netlist_fails(tmp_path):
    text = NETLIST.read_text()
    garbled = tmp_path / "kit_slice.v"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(CheckError, match="no module kit_pdslice"):
        check(garbled, tmp_path / "run")
    garbled.write_text(text.replace("(.A(GATE_P),", "(.A(GATE_P,", 1))
    with pytest.raises(CheckError, match="iverilog does not accept"):
        check(garbled, tmp_path / "run_2")


def test_undriven_input_fails(tmp_path):
    # B1 on a declared wire that nothing drives leaves GATE_P unknown wherever the AND term is low.
    text = NETLIST.read_text()
    undriven = re.sub(r"(sg13g2_a21oi_\d+\s+\w+\s*\([^;]*?\.B1\()\s*\w+\s*\)", r"\1spare)", text, count=1)
    assert undriven != text, "no a21oi with B1 in the netlist"
    mutant = tmp_path / "kit_slice_undriven.v"
    mutant.write_text(undriven.replace("  wire ", "  wire spare;\n  wire ", 1))
    problems = check(mutant, tmp_path / "run")
    assert any("GATE_P=x" in problem for problem in problems), problems
