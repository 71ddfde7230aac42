import importlib.util
import subprocess

import pytest

from project import ROOT

SPEC = importlib.util.spec_from_file_location("slice_liberty", ROOT / "benches" / "slice_liberty.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.2
PORTS = ".subckt ag_pdslice_2 GATE_P GATE_N DATA_IN GLOBAL_EN ODT_EN BIT_CAL_P BIT_CAL_N VDD VSS\n.ends\n"


def measures(delay=100e-12, low=0.01, high=1.19, **changed):
    """ngspice's lines for every copy, each delay and transition `delay` unless `changed` names it."""
    lines = []
    for index, copy in enumerate(bench.copies(), 1):
        for output in copy.measured:
            name = bench.node(output, index)
            for what in ("fall_delay", "fall_transition", "rise_delay", "rise_transition"):
                lines.append(f"{name}_{what} = {changed.get(f'{name}_{what}', delay):e} targ= 1e-9 trig= 1e-10")
            lines += [f"{name}_low = {changed.get(f'{name}_low', low):e}",
                      f"{name}_high = {changed.get(f'{name}_high', high):e}"]
    return "\n".join(lines) + "\n"


def names():
    return [f"{bench.node(output, index)}_{what}" for index, copy in enumerate(bench.copies(), 1)
            for output in copy.measured
            for what in ("fall_delay", "fall_transition", "rise_delay", "rise_transition", "low", "high")]


# ALLOWANCE

@pytest.mark.parametrize("table, simulated, within", [
    (104.9, 100.0, True), (105.1, 100.0, False), (94.9, 100.0, False),
    (21.9, 20.0, True), (22.1, 20.0, False), (17.9, 20.0, False)])
def test_five_percent_or_two_ps(table, simulated, within):
    assert (bench.excess(table, simulated) <= 1) == within


# COPIES AND DECK

def test_every_leg_load_in_every_state_that_lets_an_output_follow():
    seen = {(output, copy.loads_ff, copy.calibration) for copy in bench.copies() for output in copy.measured}
    assert seen == {(output, loads, calibration) for loads in ((40.0, 16.0), (50.0, 20.0), (60.0, 24.0))
                    for output, calibration in (("GATE_P", (1, 1)), ("GATE_P", (1, 0)),
                                                ("GATE_N", (1, 1)), ("GATE_N", (0, 1)))}


def test_deck_loads_and_ports_follow_the_subckt_line():
    text = bench.deck("header.spice", "cells.spice", bench.subckt_ports(PORTS), 329.4, VDD)
    assert "X1 gate_p_1 gate_n_1 data_in high 0 high high vdd 0 ag_pdslice_2" in text
    assert "Cload_gate_p_7 gate_p_7 0 60.0f" in text and "Cload_gate_n_7 gate_n_7 0 24.0f" in text
    assert "X8 gate_p_8 gate_n_8 data_in high 0 high 0 vdd 0 ag_pdslice_2" in text
    reordered = PORTS.replace("GATE_P GATE_N", "GATE_N GATE_P")
    text = bench.deck("header.spice", "cells.spice", bench.subckt_ports(reordered), 329.4, VDD)
    assert "X1 gate_n_1 gate_p_1 data_in" in text


@pytest.mark.parametrize("netlist", ["", PORTS.replace(" BIT_CAL_N", ""), PORTS.replace("ag_pdslice_2", "other")])
def test_a_netlist_without_the_slice_or_its_ports_fails(netlist):
    with pytest.raises(bench.BenchError):
        bench.subckt_ports(netlist)


# NGSPICE

def test_the_greatest_delay_and_transition_are_kept_in_either_order():
    # Copies 1 and 2 are GATE_P of the nominal legs in two side states.
    for slow, fast in ((1, 2), (2, 1)):
        values = bench.parse_measures(measures(**{f"gate_p_{slow}_fall_delay": 300e-12,
                                                  f"gate_p_{slow}_fall_transition": 150e-12,
                                                  f"gate_p_{fast}_fall_delay": 200e-12,
                                                  f"gate_p_{fast}_fall_transition": 250e-12}), names(), "run")
        delay, transition = bench.simulated(values, VDD)[("GATE_P", (40.0, 16.0), "fall")]
        assert (round(delay, 6), round(transition, 6)) == (300.0, 250.0)


@pytest.mark.parametrize("text", [
    measures().replace("gate_p_1_fall_delay = ", "gate_p_1_other = "),
    measures() + "gate_p_1_fall_delay = 1e-10\n",
    measures().replace("gate_p_1_fall_delay = 1.000000e-10", "gate_p_1_fall_delay = failed"),
    measures().replace("gate_p_1_fall_delay = 1.000000e-10", "gate_p_1_fall_delay = nan"),
    measures() + "Error: no such vector gate_p_9\n"])
def test_a_missing_repeated_garbled_or_failed_measure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_measures(text, names(), "run")


@pytest.mark.parametrize("level", ["gate_n_3_low", "gate_n_3_high"])
def test_an_output_that_has_not_settled_fails(level):
    value = 0.13 if level.endswith("low") else 1.07
    values = bench.parse_measures(measures(**{level: value}), names(), "run")
    with pytest.raises(bench.BenchError):
        bench.simulated(values, VDD)
    inside = 0.11 if level.endswith("low") else 1.09
    bench.simulated(bench.parse_measures(measures(**{level: inside}), names(), "run"), VDD)


# OPENSTA

def sta_text(skip=None, limit_pin="GATE_P", delay=0.25):
    lines = []
    for slew_ps, loads in bench.table_cases():
        lines.append(f"CASE {slew_ps} {loads[0]} {loads[1]}")
        for output in bench.OUTPUTS:
            for source, sink in (("^", "v"), ("v", "^")):
                if (slew_ps, loads, output, sink) == skip:
                    continue
                lines += [f"DATA_IN {source} -> {output} {sink}", "Table value = 0.2", f"Delay = {delay}",
                          "Table value = 0.3", "Slew = 0.3"]
    for pin, value in (("GATE_P", "0.060000"), ("GATE_N", "0.024000")):
        lines += [f"LIMIT {pin}", "max capacitance", f"Pin u1/{limit_pin if pin == 'GATE_P' else pin} ^",
                  f"max capacitance    {value}", "capacitance        0.06"]
    return "\n".join(lines) + "\n"


def test_opensta_lines_give_every_arc_and_limit():
    tables, limits = bench.parse_sta(sta_text(), bench.table_cases())
    assert tables[(400.0, (50.0, 20.0))][("GATE_N", "rise")] == pytest.approx((250.0, 300.0))
    assert limits == pytest.approx({"GATE_P": 60.0, "GATE_N": 24.0})


@pytest.mark.parametrize("text", [sta_text(skip=(2507.4, (60.0, 24.0), "GATE_N", "^")), sta_text(limit_pin="GATE_N"),
                                  sta_text(delay="x"), sta_text().split("LIMIT")[0], ""])
def test_a_missing_or_garbled_opensta_report_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_sta(text, bench.table_cases())


def test_the_worst_entry_comes_first_in_either_order():
    legs = (40.0, 16.0)
    simulated = {329.4: {("GATE_P", legs, "fall"): (100.0, 100.0), ("GATE_N", legs, "fall"): (100.0, 100.0)}}
    for worse in ("GATE_P", "GATE_N"):
        tables = {(329.4, (40.0, 16.0)): {("GATE_P", "fall"): (103.0, 100.0), ("GATE_N", "fall"): (103.0, 100.0)}}
        tables[(329.4, (40.0, 16.0))][(worse, "fall")] = (112.0, 100.0)
        entries = bench.compare(simulated, tables)
        assert entries[0][0] == pytest.approx(2.4) and entries[0][1].startswith(worse)


def test_nothing_to_compare_fails():
    with pytest.raises(bench.BenchError):
        bench.compare({}, {})


def test_opensta_reads_the_committed_typical_liberty(tmp_path):
    cases = bench.table_cases()
    (tmp_path / "slice.v").write_text(bench.STA_NETLIST)
    script = tmp_path / "slice.tcl"
    script.write_text(bench.sta_script(ROOT / "lib" / "ag_typ_1p20V_25C.lib", tmp_path / "slice.v", cases))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, check=True)
    tables, limits = bench.parse_sta(result.stdout, cases)
    assert len(tables) == len(cases) and set(limits) == {"GATE_P", "GATE_N"}


def test_a_run_outside_signoff_fails(monkeypatch):
    for name in ("CORNER", "VDD", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(bench.BenchError):
        bench.main(["--lib", "lib/ag_{corner}.lib"])


def test_a_missing_liberty_fails(monkeypatch, tmp_path):
    for name, value in (("CORNER", "nokit_corner"), ("VDD", "1.2"), ("HEADER", "h"), ("NETLIST", "n"),
                        ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.main(["--lib", str(tmp_path / "ag_{corner}.lib")])
