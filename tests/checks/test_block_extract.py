import hashlib
import importlib.util
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from project import ROOT, kit_root

SPEC = importlib.util.spec_from_file_location("extract_match", ROOT / "block" / "extract_match.py")
matcher = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(matcher)

BLOCKS = ("driver_logic_segmented", "driver_logic_segmented_kit")
LEGS = 4
TIMEOUT = 120
VDD = 1.2


def block_file(design, name):
    return ROOT / "build" / "block" / design / name


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def expected_ports(design):
    """The header of the netlist before place and route, buses from their low index, then the supplies."""
    text = (ROOT / "build" / "netlist" / f"{design}.v").read_text()
    header = re.search(rf"module\s+{design}\s*\(([^)]*)\)", text)[1]
    ports = []
    for name in (word.strip() for word in header.split(",")):
        declared = re.search(rf"(?:input|output)\s*(?:\[(\d+):(\d+)\])?\s*{name}\s*;", text)
        if declared[1] is None:
            ports.append(name)
        else:
            low, high = sorted(map(int, declared.groups()))
            ports += [f"{name}[{bit}]" for bit in range(low, high + 1)]
    return ports + ["VDD", "VSS"]


def routed_instances(design):
    text = block_file(design, f"{design}.v").read_text()
    cells = re.findall(r"^\s*(sg13g2_\w+|ag_\w+)\s+\S+\s*\(", text, re.M)
    return {cell: cells.count(cell) for cell in set(cells) if not cell.startswith("sg13g2_fill_")}


def run_match(design, tmp_path, *arguments, env=None):
    try:
        result = subprocess.run(["python3", str(ROOT / "block" / "extract_match.py"), design, "--out", str(tmp_path / "out"),
                                 *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT, env=env)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"the match step did not finish: {error!r}")
    return result.returncode, result.stdout + result.stderr


# RESULTS OF make block-extract

@pytest.mark.parametrize("design", BLOCKS)
def test_extracted_block_matches(design):
    result_file = block_file(design, "extract/match.json")
    if not result_file.is_file():
        pytest.fail(f"{result_file} is missing; run make block-extract")
    result = json.loads(result_file.read_text())
    spice = block_file(design, f"{design}.spice")
    assert spice.is_file() and spice.stat().st_size > 0, f"{spice} is missing or empty"
    assert result["verdict"] == "Circuits match uniquely."
    for name, path in (("spice", spice), ("verilog", block_file(design, f"{design}.v")),
                       ("gds", block_file(design, f"{design}.gds"))):
        assert result[f"{name}_sha256"] == digest(path), f"{result_file} is older than {path}; run make block-extract"
    assert result["ports"] == expected_ports(design)
    assert set(result["mos"]) == {"sg13_lv_nmos", "sg13_lv_pmos"} and min(result["mos"].values()) > 0
    assert result["top_devices"] == routed_instances(design)
    assert result["capacitors"] > 0 and result["capacitance_fF"] > 0


def calls(design):
    """{instance: (nets, subcircuit)} of the top subcircuit, and the ports of every subcircuit."""
    subcircuits = matcher.read_spice(block_file(design, f"{design}.spice"))
    return {call: (nets, target) for call, nets, target in subcircuits[design]["calls"]}, subcircuits


def test_slices_stay_instances():
    top, subcircuits = calls("driver_logic_segmented")
    ports = subcircuits["ag_pdslice_2"]["ports"]
    for leg in range(LEGS):
        nets, target = top[f"XLEG_{leg}_PREDRV"]
        assert target == "ag_pdslice_2"
        pins = dict(zip(ports, nets))
        assert (pins["GATE_P"], pins["GATE_N"], pins["DATA_IN"]) == (f"PMOS_OUT[{leg}]", f"NMOS_OUT[{leg}]", "OUT")


def test_kit_gates_keep_their_leg_names():
    top, subcircuits = calls("driver_logic_segmented_kit")
    for leg in range(LEGS):
        for gate, cell, output in (("gate_p_aoi", "sg13g2_a21oi_2", "PMOS_OUT"), ("gate_n_oai", "sg13g2_o21ai_1", "NMOS_OUT")):
            nets, target = top[f"XLEG_{leg}_PREDRV_{gate}"]
            assert target == cell
            pins = dict(zip(subcircuits[cell]["ports"], nets))
            assert (pins["Y"], pins["A1"]) == (f"{output}[{leg}]", "OUT")


# MATCH STEP ON EDITED INPUTS
# Each swap exchanges the nets on two pins of one instance that are not interchangeable.
SWAPS = {"driver_logic_segmented": ("LEG_0_PREDRV ", "BIT_CAL_P", "BIT_CAL_N"),
         "driver_logic_segmented_kit": ("\\LEG_0_PREDRV/gate_p_aoi ", "A1", "B1")}


def swap_nets(text, instance, first, second):
    start = text.index(instance)
    end = text.index(";", start)
    statement = text[start:end]
    nets = {pin: re.search(rf"\.{pin}\(([^()]*)\)", statement)[1] for pin in (first, second)}
    assert nets[first] != nets[second]
    for pin, other in ((first, second), (second, first)):
        statement = statement.replace(f".{pin}({nets[pin]})", f".{pin}\0({nets[other]})")
    return text[:start] + statement.replace("\0", "") + text[end:]


def test_match_passes_on_a_copy(tmp_path):
    design = "driver_logic_segmented"
    copy = tmp_path / f"{design}.v"
    shutil.copy(block_file(design, f"{design}.v"), copy)
    status, output = run_match(design, tmp_path, "--verilog", copy)
    assert status == 0, output
    assert output.startswith(f"MATCH {design}: Circuits match uniquely.")


@pytest.mark.parametrize("design", BLOCKS)
def test_swapped_ports_fail(design, tmp_path):
    copy = tmp_path / f"{design}.v"
    copy.write_text(swap_nets(block_file(design, f"{design}.v").read_text(), *SWAPS[design]))
    status, output = run_match(design, tmp_path, "--verilog", copy)
    assert status != 0 and "MATCH FAILED" in output and "netgen says" in output, output


def test_missing_extraction_fails(tmp_path):
    status, output = run_match("driver_logic_segmented", tmp_path, "--spice", tmp_path / "none.spice")
    assert status != 0 and "none.spice is missing or empty" in output, output
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    status, output = run_match("driver_logic_segmented", tmp_path, "--spice", empty)
    assert status != 0 and "empty.spice is missing or empty" in output, output


def test_missing_kit_fails(tmp_path):
    status, output = run_match("driver_logic_segmented", tmp_path, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert status != 0 and "nokit" in output and "MATCH FAILED" in output, output


def test_extraction_without_layout_fails():
    rc = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "block/extract.tcl"], cwd=ROOT,
                                env={**os.environ, "BLOCK": "nokit"}, capture_output=True, text=True,
                                timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"magic did not finish: {error!r}")
    assert result.returncode != 0 and "EXTRACT FAILED" in result.stdout and "nokit.gds" in result.stdout, result.stdout


# NETGEN REPORT

@pytest.fixture
def report(tmp_path):
    """A copy of the report that make block-extract left for driver_logic_segmented."""
    paths = []
    for name in ("report.txt", "report.json"):
        source = block_file("driver_logic_segmented", f"extract/{name}")
        if not source.is_file():
            pytest.fail(f"{source} is missing; run make block-extract")
        paths.append(shutil.copy(source, tmp_path / name))
    return [tmp_path / "report.txt", tmp_path / "report.json"]


def test_report_reads(report):
    result = matcher.read_report(*report, "driver_logic_segmented")
    assert result["top_devices"] == {"ag_pdslice_2": LEGS, "sg13g2_inv_1": 1}


def edit_text(report, change):
    report[0].write_text(change(report[0].read_text()))


def edit_json(report, change):
    cells = json.loads(report[1].read_text())
    change(cells[-1])
    report[1].write_text(json.dumps(cells))


GARBLED = {
    "text cut before the verdict": lambda report: edit_text(report, lambda text: text[:text.index("Final result")]),
    "text cut in the verdict": lambda report: edit_text(report, lambda text: text[:text.index("match uniquely")]),
    "mismatch": lambda report: edit_text(report, lambda text: text.replace("Circuits match uniquely.", "Netlists do not match.")),
    "property errors": lambda report: edit_text(report, lambda text: text.rstrip() + "\nProperty errors were found.\n"),
    "two verdicts": lambda report: edit_text(report, lambda text: text + "\nFinal result: Circuits match uniquely.\n"),
    "text empty": lambda report: report[0].write_text(""),
    "json missing": lambda report: report[1].unlink(),
    "json cut in half": lambda report: report[1].write_text(report[1].read_text()[:len(report[1].read_text()) // 2]),
    "json other top": lambda report: edit_json(report, lambda top: top.update(name=["nokit", "nokit"])),
    "json unequal devices": lambda report: edit_json(report, lambda top: top["devices"][1].append(["sg13g2_inv_1", 1])),
    "json unequal nets": lambda report: edit_json(report, lambda top: top.update(nets=[top["nets"][0], top["nets"][0] + 1])),
    "json bad nets": lambda report: edit_json(report, lambda top: top.update(badnets=[["x"]])),
    "json no devices key": lambda report: edit_json(report, lambda top: top.pop("devices")),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_report_fails(report, case):
    GARBLED[case](report)
    with pytest.raises(matcher.Mismatch):
        matcher.read_report(*report, "driver_logic_segmented")


# EXTRACTED NETLIST CHECKS

def spice(tmp_path, lines):
    path = tmp_path / "case.spice"
    path.write_text("* case\n.subckt top A Y VDD VSS\n" + "\n".join(lines) + "\n.ends\n")
    return path


INVERTER = ["X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"]


def test_summary_counts(tmp_path):
    result = matcher.spice_summary(spice(tmp_path, [*INVERTER, "C0 Y VSS 1.5f", "C1 A Y -0.5f", "C2 A VSS 1f"]), "top")
    assert result["mos"] == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1}
    assert (result["capacitors"], result["capacitance_fF"], result["negative_capacitors"]) == (3, 2.0, 1)


def test_negative_node_fails_just_past_zero(tmp_path):
    within = spice(tmp_path, [*INVERTER, "C0 A VSS 1f", "C1 A Y -0.999f", "C2 Y VSS 2f"])
    matcher.spice_summary(within, "top")
    past = spice(tmp_path, [*INVERTER, "C0 A VSS 1f", "C1 A Y -1.001f", "C2 Y VSS 2f"])
    with pytest.raises(matcher.Mismatch, match="negative capacitance in all: A"):
        matcher.spice_summary(past, "top")


BAD_NETLISTS = {
    "floating node": ([*INVERTER, "C0 Y B 1f"], "reach no device: B"),
    "unknown model": ([INVERTER[0], "X1 Y A VDD VDD nokit_pmos w=1u l=0.13u"], "nokit_pmos"),
    "no device": (["C0 A Y 1f"], "no MOS device"),
    "resistor": ([*INVERTER, "R0 A Y 10"], "cannot read"),
    "bad value": ([*INVERTER, "C0 A Y 1x"], "cannot read the capacitance"),
}


@pytest.mark.parametrize("case", BAD_NETLISTS)
def test_bad_netlist_fails(tmp_path, case):
    lines, message = BAD_NETLISTS[case]
    with pytest.raises(matcher.Mismatch, match=message):
        matcher.spice_summary(spice(tmp_path, lines), "top")


def test_missing_top_fails(tmp_path):
    with pytest.raises(matcher.Mismatch, match="no .subckt nokit"):
        matcher.spice_summary(spice(tmp_path, INVERTER), "nokit")


# REFERENCE NETLIST

CELLS = {"sg13g2_inv_1": (["Y", "A", "VDD", "VSS"], 2), "sg13g2_fill_1": (["VDD", "VSS"], 0)}
ROUTED = """module top (A, Y, VSS, VDD);
 input A;
 output Y;
 inout VSS;
 inout VDD;
 sg13g2_fill_1 FILLER_0_0 ();
 {instance}
endmodule
"""


def test_reference_powers_and_drops_fill():
    text, dropped, used = matcher.powered_verilog(ROUTED.format(instance="sg13g2_inv_1 \\u/x  (.Y(Y),\n .A(A));"), "top", CELLS)
    assert dict(dropped) == {"sg13g2_fill_1": 1} and used == {"sg13g2_inv_1"}
    assert "sg13g2_inv_1 \\u/x (.Y(Y), .A(A), .VDD(VDD), .VSS(VSS)) ;" in text


BAD_REFERENCES = {
    "unknown cell": ("sg13g2_nokit_1 u0 (.Y(Y), .A(A));", "no CDL defines sg13g2_nokit_1"),
    "unknown pin": ("sg13g2_inv_1 u0 (.Z(Y), .A(A));", "connects Z"),
    "positional": ("sg13g2_inv_1 u0 (Y, A);", "cannot read the connections"),
    "assign": ("assign Y = A;", "cannot read the Verilog statement"),
    "only fill": ("", "no instance with devices"),
}


@pytest.mark.parametrize("case", BAD_REFERENCES)
def test_bad_reference_fails(case):
    instance, message = BAD_REFERENCES[case]
    with pytest.raises(matcher.Mismatch, match=message):
        matcher.powered_verilog(ROUTED.format(instance=instance), "top", CELLS)


def test_reference_without_supplies_fails():
    text = ROUTED.format(instance="sg13g2_inv_1 u0 (.Y(Y), .A(A));").replace(", VSS, VDD", "")
    with pytest.raises(matcher.Mismatch, match="no VDD and VSS ports"):
        matcher.powered_verilog(text, "top", CELLS)


# NGSPICE SMOKE RUN
# OUT rises at 0.5 ns and falls at 2.05 ns with every calibration bit set, so every leg's gates
# turn both ways. Loads are those of a leg, 40 fF on PMOS_OUT and 16 fF on NMOS_OUT.

def smoke_deck(design):
    outputs = [f"p{leg}" for leg in range(LEGS)] + [f"n{leg}" for leg in range(LEGS)]
    loads = [f"C{name} {name} 0 {'40f' if name[0] == 'p' else '16f'}" for name in outputs]
    measures = [f"meas tran {name}_{edge} when v({name})={VDD / 2} {edge}=1" for name in outputs for edge in ("fall", "rise")]
    nets = ["out", "en", "odt", "fet"] + ["vdd"] * 8 + ["in"] + outputs + ["vdd", "vss"]
    return "\n".join([
        f"* smoke run of the extracted {design}",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {block_file(design, design + '.spice')}",
        f"Vdd vdd 0 {VDD}", "Vss vss 0 0", f"Ven en 0 {VDD}", "Vodt odt 0 0", "Vfet fet 0 0",
        f"Vout out 0 pulse(0 {VDD} 0.5n 50p 50p 1.5n 3n)",
        f"Xdut {' '.join(nets)} {design}", *loads,
        ".tran 5p 3.5n", ".control", "run", *measures, ".endc", ".end", ""])


def smoke_run(design, folder):
    folder.mkdir()
    kit_init = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + kit_init)
    (folder / "smoke.sp").write_text(smoke_deck(design))
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT, env=environment)
    except (OSError, subprocess.TimeoutExpired) as error:
        return None, f"ngspice did not finish: {error!r}"
    return result.returncode, result.stdout + result.stderr


def test_extracted_blocks_simulate(tmp_path):
    for design in BLOCKS:
        if not block_file(design, f"{design}.spice").is_file():
            pytest.fail(f"{design}.spice is missing; run make block-extract")
    with ThreadPoolExecutor(len(BLOCKS)) as pool:
        runs = dict(zip(BLOCKS, pool.map(lambda design: smoke_run(design, tmp_path / design), BLOCKS)))
    for design, (status, log) in runs.items():
        assert status == 0, f"{design}: ngspice exited with {status}\n{log[-2000:]}"
        assert not re.search(r"\berror\b|singular|timestep too small|failed", log, re.I), f"{design}:\n{log[-2000:]}"
        times = {name: float(value) for name, value in re.findall(r"^(\w+_(?:fall|rise))\s*=\s*(\S+)", log, re.M)}
        for leg in range(LEGS):
            for side in "pn":
                fall, rise = times.get(f"{side}{leg}_fall"), times.get(f"{side}{leg}_rise")
                assert fall is not None and rise is not None, f"{design}: {side}{leg} did not toggle\n{log[-2000:]}"
                assert 0.5e-9 < fall < 2.05e-9 < rise < 3.5e-9, f"{design}: {side}{leg} fell at {fall} and rose at {rise}"
