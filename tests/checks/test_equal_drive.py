import importlib.util
import json
import textwrap

import pytest

from project import ROOT

SPEC = importlib.util.spec_from_file_location("equal_drive", ROOT / "benches" / "equal_drive.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.2
RAMP = 60e-12
FUNCTION = "!(A1&A2 | B1)"


# IDEAL STAND-INS
# Y is the inverted input, delayed by a matched line, so the 50 % to 50 % delay is the line's delay.
# The supply source draws C dV/dt of the input from VDD and returns it into VSS, so its peak is C VDD / T.

def stand_in(name, input_farad, supply_farad, delay, rectified=False, ports="Y A1 A2 B1 VDD VSS"):
    slope = "abs(ddt(v(A1)))" if rectified else "ddt(v(A1))"
    return textwrap.dedent(f"""\
        * {name}, ideal elements
        .subckt {name} {ports}
        Cinput A1 0 {input_farad}
        Bsupply VDD VSS I={supply_farad}*{slope}
        Bdrive drive 0 V=v(VDD)-v(A1)
        Rsend drive send 50
        Tline send 0 far 0 Z0=50 TD={delay}
        Rfar far 0 50
        Eout out 0 far 0 2
        Rout out Y 1
        .ends {name}
        """)


def write_stand_ins(folder, **options):
    (folder / "ideal_cell.spice").write_text(stand_in("ideal_cell", "20f", "100f", "50p", **options))
    (folder / "ideal_reference.spice").write_text(stand_in("ideal_reference", "5f", "25f", "25p", **options))


def within_1_percent(expected):
    # pytest's default absolute tolerance of 1e-12 would pass any femtofarad or picosecond figure.
    return pytest.approx(expected, rel=0.01, abs=0)


PAIR = bench.Pair("ideal_cell", "ideal_reference", 2, ("A1", "A2", "B1"), FUNCTION)


def arc(pin, edge):
    found = [candidate for candidate in bench.arcs(PAIR) if candidate.pin == pin and candidate.edge == edge]
    assert len(found) == 1
    return found[0]


def models():
    return bench.kit_folder() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


@pytest.fixture
def extracted(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    write_stand_ins(folder)
    return folder


def run(tmp_path, extracted, which):
    folder = tmp_path / "worker_1"
    bench.prepare_folder(folder)
    return bench.run_arc(which, folder, extracted, models())


# HAND CALCULATIONS

def test_rising_input_against_hand_calculation(tmp_path, extracted):
    sides = run(tmp_path, extracted, arc("A1", "rise"))
    ours, reference = sides["ours"], sides["reference"]

    assert ours["input_capacitance"] == within_1_percent(20e-15)
    assert reference["input_capacitance"] == within_1_percent(2 * 5e-15)
    assert ours["delay"] == within_1_percent(50e-12)
    assert reference["delay"] == within_1_percent(25e-12)

    # 100 fF x 1.2 V / 60 ps = 2.0 mA; the reference is two copies of 25 fF
    assert ours["vdd_peak"] == within_1_percent(100e-15 * VDD / RAMP)
    assert ours["vss_peak"] == within_1_percent(100e-15 * VDD / RAMP)
    assert reference["vdd_peak"] == within_1_percent(2 * 25e-15 * VDD / RAMP)
    assert reference["vss_peak"] == within_1_percent(2 * 25e-15 * VDD / RAMP)


def test_falling_input_reverses_the_supply_current(tmp_path, extracted):
    sides = run(tmp_path, extracted, arc("A1", "fall"))
    ours = sides["ours"]

    # The stand-in now pushes current into VDD, so neither rail sees any drawn or returned.
    assert abs(ours["vdd_peak"]) < 0.01 * 100e-15 * VDD / RAMP
    assert abs(ours["vss_peak"]) < 0.01 * 100e-15 * VDD / RAMP
    assert ours["input_capacitance"] == within_1_percent(20e-15)
    assert ours["delay"] == within_1_percent(50e-12)


# FAILED RUNS

def test_broken_netlist_fails_naming_the_run(tmp_path, extracted):
    (extracted / "ideal_cell.spice").write_text(".subckt ideal_cell Y A1 A2 B1 VDD VSS\nQbroken A1\n.ends\n")
    with pytest.raises(bench.BenchError, match=r"ideal_cell A1 rise \(A2=1 B1=0\)"):
        run(tmp_path, extracted, arc("A1", "rise"))


def test_missing_netlist_fails(tmp_path, extracted):
    (extracted / "ideal_reference.spice").unlink()
    with pytest.raises(bench.BenchError, match="no extracted netlist for ideal_reference"):
        run(tmp_path, extracted, arc("A1", "rise"))


def good_log():
    values = {name: "1.0e-12" for name in bench.MEASURES}
    values["supply"] = "1.2"
    return "\n".join(f"{name} = {value} at= 2.0e-10" for name, value in values.items()) + "\n"


def test_log_reads_every_measure():
    values = bench.parse_log(good_log(), "run 1")
    assert values["supply"] == 1.2
    assert set(values) == set(bench.MEASURES)


def test_empty_log_fails():
    with pytest.raises(bench.BenchError, match="run 1: supply is printed 0 times"):
        bench.parse_log("", "run 1")


def test_truncated_log_fails():
    text = good_log()
    with pytest.raises(bench.BenchError, match="run 1: y_end_reference is printed 0 times"):
        bench.parse_log(text[: text.index("y_end_reference")], "run 1")


def test_garbled_value_fails():
    text = good_log().replace("vss_most_ours = 1.0e-12", "vss_most_ours = 1.0e-1#2")
    with pytest.raises(bench.BenchError, match=r"run 1: vss_most_ours = '1.0e-1#2' is not a number"):
        bench.parse_log(text, "run 1")


def test_repeated_value_fails():
    with pytest.raises(bench.BenchError, match="delay_ours is printed 2 times"):
        bench.parse_log(good_log() + "delay_ours = 3e-12\n", "run 1")


def test_failed_measure_fails():
    text = good_log() + "Error: measure  delay_ours  trig(TARG) : out of interval\n"
    with pytest.raises(bench.BenchError, match="run 1: ngspice reports: Error: measure"):
        bench.parse_log(text, "run 1")


def describe(folder, function, inputs):
    folder.mkdir()
    pins = [{"name": "Y", "direction": "output", "function": function}]
    pins += [{"name": name, "direction": "input"} for name in inputs]
    (folder / "ideal_cell.json").write_text(json.dumps({"kit_reference": {"cell": "ideal_reference", "parallel": 2},
                                                        "pins": pins}))
    return folder


def run_main(tmp_path, extracted, function=FUNCTION, inputs=("A1", "A2", "B1")):
    cells = describe(tmp_path / "cells", function, inputs)
    return bench.main(["ideal_cell", "--cells-folder", str(cells), "--extracted", str(extracted),
                       "--out", str(tmp_path / "out"), "--report", str(tmp_path / "report.md"), "--jobs", "2"])


def test_main_writes_the_table(tmp_path, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    write_stand_ins(extracted, rectified=True, ports="Y A1 VDD VSS")
    assert run_main(tmp_path, extracted, "!A1", ("A1",)) == 0
    report = (tmp_path / "report.md").read_text().splitlines()
    assert len([line for line in report if line.startswith("| ideal_cell | A1 |")]) == 2
    assert report[-1].startswith("Worst peak-current ratio on the rail that drives Y's edge: 2.00, ideal_cell ")
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["worker_1", "worker_2"]


def test_main_exits_non_zero_on_a_failed_run(tmp_path, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    write_stand_ins(extracted, ports="Y A1 VDD VSS")
    (extracted / "ideal_cell.spice").write_text(".subckt ideal_cell Y A1 VDD VSS\nQbroken A1\n.ends\n")
    assert run_main(tmp_path, extracted, "!A1", ("A1",)) == 1
    error = capsys.readouterr().err
    assert "equal_drive: ideal_cell A1 rise in " in error
    assert "2 of 2 runs failed" in error
    assert not (tmp_path / "report.md").exists()


# SETTLING LIMIT

def settled_values(y_end_ours):
    values = {name: 0.0 for name in bench.MEASURES}
    values.update(supply=VDD, y_start_ours=VDD, y_start_reference=VDD, y_end_ours=y_end_ours)
    return values


def test_output_just_inside_the_settling_limit_passes():
    bench.check_settled(arc("A1", "rise"), settled_values(0.0199 * VDD), "run 1")


def test_output_just_past_the_settling_limit_fails():
    with pytest.raises(bench.BenchError, match="run 1: Y of ours .* at the window's end"):
        bench.check_settled(arc("A1", "rise"), settled_values(0.0201 * VDD), "run 1")


def test_output_at_the_wrong_rail_at_the_start_fails():
    values = settled_values(0.0)
    values["y_start_reference"] = 0.0
    with pytest.raises(bench.BenchError, match="Y of reference .* at the window's start"):
        bench.check_settled(arc("A1", "rise"), values, "run 1")


# WORST RATIO

def sides(vdd_ours, vdd_reference, vss_ours, vss_reference):
    def side(vdd, vss):
        return {"delay": 1e-11, "vdd_peak": vdd, "vss_peak": vss, "input_capacitance": 1e-15}
    return {"ours": side(vdd_ours, vss_ours), "reference": side(vdd_reference, vss_reference)}


def test_worst_ratio_in_either_order():
    falling_y = arc("A1", "rise")
    rising_y = arc("A1", "fall")
    larger = (falling_y, sides(9e-3, 1e-3, 2.0e-3, 1e-3))  # VSS drives Y down, ratio 2.0
    smaller = (rising_y, sides(1.5e-3, 1e-3, 9e-3, 1e-3))  # VDD drives Y up, ratio 1.5
    for results in ([larger, smaller], [smaller, larger]):
        assert bench.worst_ratio(results)[::2] == (pytest.approx(2.0), "VSS")
        assert bench.worst_ratio(results)[1] is falling_y
        assert bench.worst_ratio(results, driving=False)[0] == pytest.approx(9.0)


def test_worst_ratio_needs_a_positive_reference():
    with pytest.raises(bench.BenchError, match="no ratio"):
        bench.worst_ratio([(arc("A1", "rise"), sides(1e-3, 1e-3, 1e-3, 0.0))])
    assert bench.worst_ratio([(arc("A1", "rise"), sides(1e-3, 1e-3, 1e-3, 1e-12))])[0] == pytest.approx(1e9)


# ARCS

def test_every_sensitising_state():
    found = {(item.pin, item.edge, item.state_text, item.y_after) for item in bench.arcs(PAIR)}
    assert ("B1", "rise", "A1=1 A2=0", 0) in found
    assert ("A1", "fall", "A2=1 B1=0", 1) in found
    assert len(found) == 10

    oai = bench.Pair("oai", "reference", 4, ("A1", "A2", "B1"), "!((A1|A2)&B1)")
    states = {item.state_text for item in bench.arcs(oai) if item.pin == "B1"}
    assert states == {"A1=0 A2=1", "A1=1 A2=0", "A1=1 A2=1"}


def test_unreadable_function_fails():
    with pytest.raises(bench.BenchError, match="cannot read '\\^'"):
        bench.arcs(bench.Pair("xor", "reference", 1, ("A", "B"), "A^B"))
