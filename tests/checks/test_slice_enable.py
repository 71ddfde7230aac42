import importlib.util
import subprocess
import sys

import pytest

from project import ROOT

sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("slice_enable", ROOT / "benches" / "slice_enable.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.2
PORTS = ".subckt ag_pdslice_2 GATE_P GATE_N DATA_IN GLOBAL_EN ODT_EN BIT_CAL_P BIT_CAL_N VDD VSS\n.ends\n"


def measures(delay=100e-12, **changed):
    lines = []
    for index in range(1, len(bench.copies()) + 1):
        name = f"gate_n_{index}"
        for what in ("fall_delay", "fall_transition", "rise_delay", "rise_transition"):
            lines.append(f"{name}_{what} = {changed.get(f'{name}_{what}', delay):e} targ= 1e-9 trig= 1e-10")
        lines += [f"{name}_low = {changed.get(f'{name}_low', 0.01):e}",
                  f"{name}_high = {changed.get(f'{name}_high', 1.19):e}"]
    return "\n".join(lines) + "\n"


def values(**changed):
    return bench.parse_measures(measures(**changed), bench.measure_names(), "run")


# DECK

def test_deck_ties_each_copy_to_its_state_and_loads():
    text = bench.deck("h", "n", bench.subckt_ports(PORTS), VDD)
    assert "X1 gate_p_1 gate_n_1 0 global_en 0 0 high vdd 0 ag_pdslice_2" in text
    assert "X6 gate_p_6 gate_n_6 0 global_en 0 high high vdd 0 ag_pdslice_2" in text
    assert "Cload_gate_p_6 gate_p_6 0 60.0f" in text and "Cload_gate_n_6 gate_n_6 0 24.0f" in text


def test_gate_n_follows_global_en():
    # GATE_N rises on GLOBAL_EN's rise, is high before the fall and low at the end.
    text = bench.deck("h", "n", bench.subckt_ports(PORTS), VDD)
    assert "gate_n_1_rise_delay TRIG v(global_en) VAL=0.6 RISE=1 TARG v(gate_n_1) VAL=0.6 RISE=1" in text
    assert "gate_n_1_fall_delay TRIG v(global_en) VAL=0.6 FALL=1 TARG v(gate_n_1) VAL=0.6 FALL=1" in text
    high_at = float(text.split("gate_n_1_high FIND v(gate_n_1) AT=")[1].split("p")[0])
    low_at = float(text.split("gate_n_1_low FIND v(gate_n_1) AT=")[1].split("p")[0])
    assert high_at < low_at


# NGSPICE

def test_the_greatest_delay_and_transition_are_kept_in_either_order():
    # Copies 2 and 5 are BIT_CAL_P low and high at 16 fF.
    for slow, long_edge in ((2, 5), (5, 2)):
        got = bench.simulated(values(**{f"gate_n_{slow}_fall_delay": 680e-12, f"gate_n_{slow}_fall_transition": 428e-12,
                                        f"gate_n_{long_edge}_fall_delay": 650e-12,
                                        f"gate_n_{long_edge}_fall_transition": 452e-12}), VDD)
        (delay, delay_state), (transition, transition_state) = got[(16.0, "fall")]
        assert (round(delay, 6), round(transition, 6)) == (680.0, 452.0)
        assert delay_state == bench.copies()[slow - 1][0] and transition_state == bench.copies()[long_edge - 1][0]


@pytest.mark.parametrize("level, value", [("gate_n_3_low", 0.13), ("gate_n_3_high", 1.07)])
def test_an_output_that_has_not_settled_fails(level, value):
    with pytest.raises(bench.BenchError):
        bench.simulated(values(**{level: value}), VDD)


@pytest.mark.parametrize("text", [measures().replace("gate_n_4_rise_delay", "gate_n_4_other"),
                                  measures().replace("gate_n_4_rise_delay = 1.000000e-10", "gate_n_4_rise_delay = x")])
def test_a_missing_or_garbled_measure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_measures(text, bench.measure_names(), "run")


# OPENSTA

def sta_text(skip=None, delay="0.6"):
    lines = []
    for load in bench.LOADS_FF:
        lines.append(f"CASE {load}")
        for edge in ("^", "v"):
            if (load, edge) != skip:
                lines += [f"GLOBAL_EN {edge} -> GATE_N {edge}", f"Delay = {delay}", "Slew = 0.4"]
    return "\n".join(lines) + "\n"


def test_opensta_lines_give_every_entry():
    assert bench.parse_sta(sta_text())[16.0]["fall"] == pytest.approx((600.0, 400.0))


@pytest.mark.parametrize("text", [sta_text(skip=(16.0, "v")), sta_text(delay="x"), "",
                                  sta_text().replace("GATE_N v", "GATE_P v")])
def test_a_missing_or_garbled_opensta_report_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_sta(text)


def test_the_worst_entry_comes_first_in_either_order():
    measured = {(16.0, "rise"): ((500.0, 1), (200.0, 0)), (16.0, "fall"): ((675.0, 1), (452.0, 0))}
    for worse in ("rise", "fall"):
        tables = {16.0: {"rise": (500.0, 200.0), "fall": (675.0, 452.0)}}
        delay, transition = tables[16.0][worse]
        tables[16.0][worse] = (delay, transition * 0.94)
        entries = bench.compare(measured, tables)
        assert entries[0][0] == pytest.approx(1.2) and f"{worse}_transition" in entries[0][1]


def test_opensta_reads_the_committed_typical_liberty(tmp_path):
    (tmp_path / "slice_enable.v").write_text(bench.STA_NETLIST)
    for name in ("ag_typ_1p20V_25C.lib", "dls_typ_1p20V_25C.lib"):
        script = tmp_path / "slice_enable.tcl"
        script.write_text(bench.sta_script(ROOT / "lib" / name, tmp_path / "slice_enable.v"))
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, check=True)
        assert sorted(bench.parse_sta(result.stdout)) == sorted(bench.LOADS_FF)


def test_a_run_outside_signoff_or_without_its_liberty_fails(monkeypatch, tmp_path):
    for name in ("CORNER", "VDD", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(bench.BenchError):
        bench.main(["--lib", "lib/ag_{corner}.lib"])
    for name, value in (("CORNER", "nokit_corner"), ("VDD", "1.2"), ("HEADER", "h"), ("NETLIST", "n"),
                        ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.main(["--lib", str(tmp_path / "ag_{corner}.lib")])
