import importlib.util
import re
from collections import defaultdict

import pytest

from project import ROOT, listed_cells

CELLS, CELLS_ERROR = listed_cells()
NETLIST = ROOT / "tests" / "cases" / "library_block.v"
DEF = ROOT / "build" / "block" / "library_block" / "library_block.def"
FACING_NORTH = {"N", "FN"}
FLIPPED = {"S", "FS"}
KIT_PREFIX = "sg13g2_"


def generator():
    spec = importlib.util.spec_from_file_location("library_block", ROOT / "tests" / "cases" / "library_block.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# NETLIST

def read_netlist(text):
    """Instances as (cell, name, {pin: net}), and the module's inputs and outputs."""
    inputs = set(re.findall(r"^\s*input\s+([^;]+);", text, re.MULTILINE))
    outputs = set(re.findall(r"^\s*output\s+([^;]+);", text, re.MULTILINE))
    ports = {kind: {name.strip() for group in found for name in group.split(",")}
             for kind, found in (("inputs", inputs), ("outputs", outputs))}
    instances = []
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$", text, re.MULTILINE):
        if cell in ("module", "input", "output", "wire"):
            continue
        pins = dict(re.findall(r"\.(\w+)\((\w+)\)", body))
        if not pins:
            raise ValueError(f"instance {name} has no connections")
        instances.append((cell, name, pins))
    if not instances or not ports["inputs"] or not ports["outputs"]:
        raise ValueError("no instances, inputs or outputs")
    return instances, ports


def output_pins():
    """The kit gates' outputs and every output of our row cells, some of which have two."""
    pins = {"Y", "X", "Q"}
    for _, _, outputs, _ in generator().row_cells():
        pins.update(outputs)
    return pins


OUTPUT_PINS = output_pins()


def netlist_findings(text):
    try:
        instances, ports = read_netlist(text)
    except ValueError as error:
        return [f"cannot read the netlist: {error}"]
    findings = []
    drivers, readers = {}, defaultdict(list)
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                if net in drivers:
                    findings.append(f"{net} has two drivers")
                drivers[net] = (cell, name)
            else:
                readers[net].append((cell, name))
    for net, (cell, name) in sorted(drivers.items()):
        if not readers[net] and net not in ports["outputs"]:
            findings.append(f"{name} ({cell}) drives {net}, which nothing reads")
    for net in sorted(ports["inputs"]):
        if not readers[net]:
            findings.append(f"input {net} is not read")

    # Combinational loops: a path from a gate back to itself that passes no flip-flop
    after = defaultdict(set)
    for cell, name, pins in instances:
        if cell.startswith("sg13g2_df"):
            continue
        for pin, net in pins.items():
            if pin not in OUTPUT_PINS and net in drivers and not drivers[net][0].startswith("sg13g2_df"):
                after[drivers[net][1]].add(name)
    state = {}

    def visit(node, path):
        state[node] = "open"
        for following in sorted(after[node]):
            if state.get(following) == "open":
                findings.append("combinational loop through " + " ".join(path + [following]))
            elif following not in state:
                visit(following, path + [following])
        state[node] = "done"

    for node in sorted(after):
        if node not in state:
            visit(node, [node])
    return findings


def test_netlist_is_generated():
    assert NETLIST.read_text() == generator().netlist(), (
        "tests/cases/library_block.v differs from what tests/cases/library_block.py writes")


def test_netlist_holds_every_row_cell_at_least_twice():
    assert CELLS, CELLS_ERROR
    instances, _ = read_netlist(NETLIST.read_text())
    counts = defaultdict(int)
    for cell, _, _ in instances:
        counts[cell] += 1
    assert {cell: counts[cell] for cell in CELLS if counts[cell] < 2} == {}


def test_netlist_has_no_loop_and_reads_every_output():
    assert netlist_findings(NETLIST.read_text()) == []


LOOP = """module t (a, y);
  input a;
  output y;
  sg13g2_nand2_1 g_0 (.A(a), .B(n_1), .Y(n_0));
  sg13g2_inv_1 g_1 (.A(n_0), .Y(n_1));
  sg13g2_inv_1 g_2 (.A(n_1), .Y(y));
endmodule
"""


# A slice drives two nets; the second is left unread.
TWO_OUTPUTS = """module t (a, y);
  input a;
  output y;
  ag_pdslice_2 g_0 (.DATA_IN(a), .GLOBAL_EN(a), .ODT_EN(a), .BIT_CAL_P(a), .BIT_CAL_N(a), .GATE_P(n_0), .GATE_N(n_1));
  sg13g2_nand2_1 g_1 (.A(a), .B(n_0), .Y(y));
endmodule
"""


@pytest.mark.parametrize("text, expected", [
    (LOOP, "combinational loop"),
    (LOOP.replace(".A(n_0), .Y(n_1)", ".A(a), .Y(n_1)").replace(".B(n_1)", ".B(a)"), "nothing reads"),
    (LOOP.replace("g_2 (.A(n_1)", "g_2 (.A(n_0)").replace(".B(n_1)", ".B(a)"), "nothing reads"),
    ("module t;\nendmodule\n", "cannot read"),
    (LOOP.replace("input a;", "input a, b;"), "input b is not read"),
    (TWO_OUTPUTS, "g_0 (ag_pdslice_2) drives n_1, which nothing reads"),
    (TWO_OUTPUTS.replace(".B(n_0)", ".B(n_1)").replace(".ODT_EN(a)", ".ODT_EN(y)"), "combinational loop"),
])
def test_netlist_findings_on_bad_netlists(text, expected):
    findings = netlist_findings(text)
    assert any(expected in finding for finding in findings), findings


# A loop through a flip-flop is a register, not a loop.
def test_loop_through_flip_flop_passes():
    text = LOOP.replace("sg13g2_inv_1 g_1 (.A(n_0), .Y(n_1));",
                        "sg13g2_dfrbpq_1 g_1 (.CLK(a), .RESET_B(a), .D(n_0), .Q(n_1));")
    assert netlist_findings(text) == []


# PLACEMENT

def read_placement(text):
    """Placed components as (name, cell, x, y, orientation), and each cell's width in DEF units."""
    found = re.findall(r"^\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)\s*;",
                       text, re.MULTILINE)
    if not found:
        raise ValueError("no placed components")
    return [(name, cell, int(x), int(y), orientation) for name, cell, x, y, orientation in found]


def neighbours(components, widths):
    """Each component's left and right neighbours in its row, where they touch."""
    by_row = defaultdict(list)
    for component in components:
        by_row[component[3]].append(component)
    touching = defaultdict(set)
    for row in by_row.values():
        row.sort(key=lambda component: component[2])
        for left, right in zip(row, row[1:]):
            if left[2] + widths[left[1]] == right[2]:
                touching[left[0]].add(right[1])
                touching[right[0]].add(left[1])
    return touching


def lef_widths(dbu=1000):
    widths = {}
    lefs = [ROOT / "build" / "views" / "lef" / f"{cell}.lef" for cell in CELLS]
    from project import kit_root
    lefs.append(kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef")
    for path in lefs:
        text = path.read_text()
        for macro, width in re.findall(r"^MACRO\s+(\S+).*?^\s*SIZE\s+([0-9.]+)\s+BY", text, re.MULTILINE | re.DOTALL):
            widths[macro] = round(float(width) * dbu)
    return widths


def placement_findings(components, widths, cells):
    findings = []
    touching = neighbours(components, widths)
    for cell in cells:
        mine = [component for component in components if component[1] == cell]
        orientations = {component[4] for component in mine}
        if not orientations & FACING_NORTH:
            findings.append(f"{cell} sits in no row facing north")
        if not orientations & FLIPPED:
            findings.append(f"{cell} sits in no flipped row")
        beside = set().union(*(touching[component[0]] for component in mine)) if mine else set()
        if not any(name.startswith(KIT_PREFIX) and not name.startswith("sg13g2_fill") for name in beside):
            findings.append(f"{cell} abuts no kit gate")
        if not any(name in cells for name in beside):
            findings.append(f"{cell} abuts none of our cells")
    return findings


def test_row_cells_in_both_orientations_beside_kit_gates_and_each_other():
    assert CELLS, CELLS_ERROR
    if not DEF.is_file():
        pytest.fail(f"{DEF} is missing; `make library_block` writes it")
    components = read_placement(DEF.read_text())
    assert placement_findings(components, lef_widths(), CELLS) == []


WIDTHS = {"ag_a": 1000, "ag_b": 1000, "sg13g2_inv_1": 500}


@pytest.mark.parametrize("components, expected", [
    ([("a0", "ag_a", 0, 0, "N"), ("b0", "ag_b", 1000, 0, "N"), ("k0", "sg13g2_inv_1", 2000, 0, "N"),
      ("a1", "ag_a", 0, 10, "FS"), ("b1", "ag_b", 1000, 10, "FS"), ("k1", "sg13g2_inv_1", 2000, 10, "FS")],
     ["ag_a abuts no kit gate"]),
    ([("k0", "sg13g2_inv_1", 0, 0, "N"), ("a0", "ag_a", 500, 0, "N"), ("b0", "ag_b", 1500, 0, "N"),
      ("k1", "sg13g2_inv_1", 2500, 0, "FN"), ("a1", "ag_a", 3000, 10, "N")],
     ["ag_a sits in no flipped row", "ag_b sits in no flipped row"]),
    ([("k0", "sg13g2_inv_1", 0, 0, "S"), ("a0", "ag_a", 500, 0, "S"), ("b0", "ag_b", 1510, 0, "FS"),
      ("k1", "sg13g2_inv_1", 2510, 0, "FS")],
     ["ag_a sits in no row facing north", "ag_a abuts none of our cells",
      "ag_b sits in no row facing north", "ag_b abuts none of our cells"]),
])
def test_placement_findings_on_bad_placements(components, expected):
    assert placement_findings(components, WIDTHS, ["ag_a", "ag_b"]) == expected


def test_unplaced_def_fails():
    with pytest.raises(ValueError):
        read_placement("COMPONENTS 1 ;\n- g_0 sg13g2_inv_1 ;\nEND COMPONENTS\n")
