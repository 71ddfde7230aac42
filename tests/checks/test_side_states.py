import importlib.util
import subprocess
import sys

import pytest

from project import ROOT

sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("side_states", ROOT / "benches" / "side_states.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.2
PORTS = ".subckt ag_a21oi_4 Y A1 A2 B1 VDD VSS\n.ends\n"


def measures(cell="ag_a21oi_4", delay=100e-12, **changed):
    lines = []
    for index in range(1, len(bench.copies(cell)) + 1):
        for what in ("fall_delay", "fall_transition", "rise_delay", "rise_transition"):
            lines.append(f"y_{index}_{what} = {changed.get(f'y_{index}_{what}', delay):e} targ= 1e-9 trig= 1e-10")
        lines += [f"y_{index}_low = {changed.get(f'y_{index}_low', 0.01):e}",
                  f"y_{index}_high = {changed.get(f'y_{index}_high', 1.19):e}"]
    return "\n".join(lines) + "\n"


def values(cell="ag_a21oi_4", **changed):
    return bench.parse_measures(measures(cell, **changed), bench.measure_names(cell), "run")


# STATES AND DECK

def test_the_states_in_which_y_follows_b1():
    assert bench.side_states("ag_a21oi_4") == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert bench.side_states("ag_o21ai_4") == [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}]


def test_deck_ties_each_copy_to_its_state_and_load():
    text = bench.deck("ag_a21oi_4", "h", "n", bench.subckt_ports(PORTS, "ag_a21oi_4"), 2507.4, VDD)
    assert "X1 y_1 0 0 in vdd 0 ag_a21oi_4" in text and "Cload_1 y_1 0 4.0f" in text
    assert "X6 y_6 high 0 in vdd 0 ag_a21oi_4" in text and "Cload_6 y_6 0 259.2f" in text


@pytest.mark.parametrize("netlist", ["", PORTS.replace(" A2", ""), PORTS.replace("ag_a21oi_4", "other")])
def test_a_netlist_without_the_cell_or_its_ports_fails(netlist):
    with pytest.raises(bench.BenchError):
        bench.subckt_ports(netlist, "ag_a21oi_4")


# NGSPICE

def test_the_greatest_delay_and_transition_are_kept_in_either_order():
    # Copies 1 and 3 are two states at 4 fF.
    for slow, fast in ((1, 3), (3, 1)):
        got = bench.simulated("ag_a21oi_4", values(**{f"y_{slow}_fall_delay": 300e-12, f"y_{slow}_fall_transition": 150e-12,
                                                     f"y_{fast}_fall_delay": 200e-12,
                                                     f"y_{fast}_fall_transition": 250e-12}), VDD)
        delay, transition, state = got[(4.0, "fall")]
        assert (round(delay, 6), round(transition, 6)) == (300.0, 250.0)
        assert state == bench.copies("ag_a21oi_4")[slow - 1][0]


@pytest.mark.parametrize("level, value", [("y_2_low", 0.13), ("y_2_high", 1.07)])
def test_an_output_that_has_not_settled_fails(level, value):
    with pytest.raises(bench.BenchError):
        bench.simulated("ag_a21oi_4", values(**{level: value}), VDD)


def test_a_missing_measure_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_measures(measures().replace("y_4_rise_delay", "y_4_other"), bench.measure_names("ag_a21oi_4"), "run")


# OPENSTA

def sta_text(skip=None, delay="0.25"):
    lines = []
    for slew_ps in bench.SLEWS_PS:
        for load in bench.LOADS_FF:
            lines.append(f"CASE {slew_ps} {load}")
            for source, sink in (("^", "v"), ("v", "^")):
                if (slew_ps, load, sink) != skip:
                    lines += [f"B1 {source} -> Y {sink}", f"Delay = {delay}", "Slew = 0.3"]
    return "\n".join(lines) + "\n"


def test_opensta_lines_give_every_entry():
    tables = bench.parse_sta(sta_text(), "ag_a21oi_4")
    assert tables[(2507.4, 4.0)]["fall"] == pytest.approx((250.0, 300.0))


@pytest.mark.parametrize("text", [sta_text(skip=(2507.4, 259.2, "v")), sta_text(delay="x"), ""])
def test_a_missing_or_garbled_opensta_report_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_sta(text, "ag_a21oi_4")


def test_the_worst_entry_comes_first_in_either_order():
    state = {"A1": 0, "A2": 0}
    simulated = {2507.4: {(4.0, "rise"): (100.0, 100.0, state), (4.0, "fall"): (100.0, 100.0, state)}}
    for worse in ("rise", "fall"):
        tables = {(2507.4, 4.0): {"rise": (103.0, 100.0), "fall": (103.0, 100.0)}}
        tables[(2507.4, 4.0)][worse] = (112.0, 100.0)
        entries = bench.compare("ag_a21oi_4", simulated, tables)
        assert entries[0][0] == pytest.approx(2.4) and f"cell_{worse}" in entries[0][1]


def test_opensta_reads_the_committed_typical_liberty(tmp_path):
    for cell in bench.ARCS:
        (tmp_path / "cell.v").write_text(bench.sta_netlist(cell))
        script = tmp_path / "cell.tcl"
        script.write_text(bench.sta_script(cell, ROOT / "lib" / "ag_typ_1p20V_25C.lib", tmp_path / "cell.v"))
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, check=True)
        assert len(bench.parse_sta(result.stdout, cell)) == len(bench.SLEWS_PS) * len(bench.LOADS_FF)


def test_a_run_outside_signoff_or_without_its_liberty_fails(monkeypatch, tmp_path):
    for name in ("CORNER", "VDD", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(bench.BenchError):
        bench.main(["--cell", "ag_a21oi_4", "--lib", "lib/ag_{corner}.lib"])
    for name, value in (("CORNER", "nokit_corner"), ("VDD", "1.2"), ("HEADER", "h"), ("NETLIST", "n"),
                        ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.main(["--cell", "ag_a21oi_4", "--lib", str(tmp_path / "ag_{corner}.lib")])
