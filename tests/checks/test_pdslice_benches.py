import dataclasses
import math
import os
import re
import subprocess

import pytest

from project import ROOT, kit_root

BENCHES = ROOT / "benches"
DEADTIME = BENCHES / "pdslice_deadtime.sp"
CROSSLEG = BENCHES / "pdslice_crossleg.sp"
STAND_IN = ROOT / "tests" / "cases" / "pdslice_bench_stand_in.spice"
SLICE_PORTS = "GATE_P GATE_N DATA_IN GLOBAL_EN ODT_EN BIT_CAL_P BIT_CAL_N VDD VSS"

VDD = 1.2
FAST = 18.6e-12
SLOW = 2.5074e-9
ON_CURRENT = 1e-3  # of an ideal leg device at full gate drive
PS = 1e-12
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.meas\w*\s+\w+\s+(\w+)\b.*failed!)", re.I)
ERROR = re.compile(r"^\s*(error\b|fatal\b)|interrupted due to error|timestep too small|undefined parameter|"
                   r"unable to open|no such command|is not a valid", re.I)


def ps(expected):
    # The dead times and delays must sit within 1 ps of the hand calculation.
    return pytest.approx(expected, abs=1.0, rel=0)


def within_2_percent(expected):
    return pytest.approx(expected, rel=0.02, abs=0)


# IDEAL STAND-INS
# An ideal slice inverts DATA_IN through matched delay lines. The larger of two delayed copies
# rises with the shorter delay and falls with the longer one, the smaller the other way round,
# so each gate edge has its own delay and the same linear ramp as DATA_IN.

@dataclasses.dataclass(frozen=True)
class Slice:
    p_rise: float  # DATA_IN 50 % falling to GATE_P 50 % rising
    p_fall: float
    n_rise: float
    n_fall: float
    obeys_bits: bool = True  # False: the gates move whatever BIT_CAL_P and BIT_CAL_N say
    stuck_n: bool = False  # GATE_N never leaves VSS
    output_ohms: float = 0  # each gate driven through this resistance, so its load adds R C of delay


def follower(delays, rise, fall):
    """DATA_IN, delayed by delays[rise] on its rising edge and by delays[fall] on its falling edge."""
    pick = "max" if delays[rise] <= delays[fall] else "min"
    return f"2*{pick}(v(far_{rise},VSS), v(far_{fall},VSS))"


def ideal_slice(name, timing):
    delays = {"p_rise": timing.p_rise, "p_fall": timing.p_fall, "n_rise": timing.n_rise, "n_fall": timing.n_fall}
    lines = [f".subckt {name} {SLICE_PORTS}"]
    for label, delay in delays.items():
        lines += [f"Rsend_{label} DATA_IN send_{label} 50",
                  f"T{label} send_{label} VSS far_{label} VSS Z0=50 TD={delay:.6e}",
                  f"Rfar_{label} far_{label} VSS 50"]
    half = "0.5*v(VDD,VSS)"
    drive = f"v(GLOBAL_EN,VSS) > {half} && v(ODT_EN,VSS) < {half}"
    bit_p, bit_n = (f"v(BIT_CAL_P,VSS) > {half}", f"v(BIT_CAL_N,VSS) > {half}") if timing.obeys_bits else ("1", "1")
    gate_p = f"v(VDD,VSS)-{follower(delays, 'p_fall', 'p_rise')}"
    gate_n = f"v(VDD,VSS)-{follower(delays, 'n_fall', 'n_rise')}"
    pins = ("drive_p", "drive_n") if timing.output_ohms else ("GATE_P", "GATE_N")
    lines.append(f"Bgate_p {pins[0]} VSS V=({drive} && {bit_p}) ? {gate_p} : v(VDD,VSS)")
    lines.append(f"Bgate_n {pins[1]} VSS V=0" if timing.stuck_n else f"Bgate_n {pins[1]} VSS V=({drive} && {bit_n}) ? {gate_n} : 0")
    if timing.output_ohms:
        lines += [f"Rout_p drive_p GATE_P {timing.output_ohms:g}", f"Rout_n drive_n GATE_N {timing.output_ohms:g}"]
    lines.append(f".ends {name}")
    return "\n".join(lines)


def ideal_device(match):
    """A leg transistor as a current that is linear in its gate drive, 0 at VDD/2 and ON_CURRENT at VDD."""
    name, drain, gate, source, bulk, kind = match.groups()
    drive = f"v({gate},{source})" if kind.lower() == "n" else f"v({source},{gate})"
    current = f"{ON_CURRENT:g}*max(0, 2*{drive}/{VDD}-1)"
    ends = f"{drain} {source}" if kind.lower() == "n" else f"{source} {drain}"
    # The resistor holds the pad at DC without passing through a sense source.
    return f"B{name} {ends} I={current}\nR{name} {drain} {bulk} 1k"


# DECKS AS SIGNOFF RUNS THEM

def deck_text(deck, params, slices=None, cells=""):
    """The deck with signoff's parameters before and after it. With slices, ideal slices and legs replace the kit's."""
    title, *body = deck.read_text().split("\n")
    body = [line for line in body if line.strip().lower() != ".end"]
    text = "\n".join(body)
    text = re.sub(r"(?im)^(\.include\s+)(\S+)$", lambda match: f"{match[1]}{(deck.parent / match[2]).resolve()}", text)
    if slices is not None:
        text = re.sub(r"(?im)^\.lib\s.*$", "", text)
        instances = re.findall(r"(?im)^x\S*\s.*\sag_pdslice_2\s*$", text)
        assert len(instances) == len(slices), f"{deck.name} has {len(instances)} slices"
        for index, line in enumerate(instances):
            text = text.replace(line, re.sub(r"ag_pdslice_2\s*$", f"ideal_slice{index}", line), 1)
        pattern = r"(?im)^(xm\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_([np])mos\b.*$"
        assert len(re.findall(pattern, text)) == 2, f"{deck.name} should define one leg replica of two devices"
        text = re.sub(pattern, ideal_device, text)
        cells = "\n".join(ideal_slice(f"ideal_slice{index}", timing) for index, timing in enumerate(slices))
    settings = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([title, ".option seed=1", ".temp 25", *settings, cells, text, *settings, ".end"]) + "\n"


@dataclasses.dataclass
class Run:
    values: dict
    failed: set
    errors: list
    log: str


def simulate(folder, text):
    folder.mkdir(parents=True)
    kit_lines = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text().split("\n")
    init = [line for line in kit_lines if line.strip() and not line.lstrip().startswith("*")]
    (folder / ".spiceinit").write_text("\n".join([*init, "set num_threads=1"]) + "\n")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    lines = log.split("\n")
    failed = {(match[1] or match[2]).lower() for match in map(FAILED.match, lines) if match}
    values = {}
    for name, word in FIGURE.findall(log):
        if word.lower() == "failed":
            failed.add(name.lower())
        else:
            try:
                values[name.lower()] = float(word)
            except ValueError:
                pass
    # A figure that rests on a failed measure reports it as an undefined parameter.
    follow_on = {f"undefined parameter [{name}]" for name in failed}
    errors = [line.strip() for line in lines if ERROR.search(line) and not FAILED.match(line)
              and line.strip().lower() not in follow_on]
    if done.returncode != 0:
        errors.append(f"ngspice exit code {done.returncode}")
    return Run(values, failed, errors, log)


def figures(run, names):
    assert not run.errors, "\n".join(run.errors)
    missing = [name for name in names if name in run.failed or name not in run.values]
    assert not missing, f"no value for {missing}"
    return {name: run.values[name] for name in names}


DEAD_TIMES = ["pullup_ps", "pulldown_ps"]
DELAYS = ["delay_p_fall_ps", "delay_p_rise_ps", "delay_n_rise_ps", "delay_n_fall_ps"]
CROWBAR = ["crowbar_fall_fc", "crowbar_rise_fc", "crowbar_fc"]
TURN_ONS = ["turn_on_pullup_ps", "turn_on_pulldown_ps"]


# HAND CALCULATIONS
# DATA_IN runs rail to rail in slew/0.6. A gate delayed by d crosses 80 % at d + 0.3 edge and 20 % at
# d - 0.3 edge from DATA_IN's own 50 % crossing, so each dead time is a difference of delays less slew.

def pullup(slices, slew, enabled_p=None, enabled_n=None):
    enabled_p = range(len(slices)) if enabled_p is None else enabled_p
    enabled_n = range(len(slices)) if enabled_n is None else enabled_n
    return (min(slices[j].n_rise for j in enabled_n) - max(slices[i].p_rise for i in enabled_p) - slew) / PS


def pulldown(slices, slew, enabled_p=None, enabled_n=None):
    enabled_p = range(len(slices)) if enabled_p is None else enabled_p
    enabled_n = range(len(slices)) if enabled_n is None else enabled_n
    return (min(slices[i].p_fall for i in enabled_p) - max(slices[j].n_fall for j in enabled_n) - slew) / PS


def turn_on_pullup(slices, enabled_p=None):
    enabled_p = range(len(slices)) if enabled_p is None else enabled_p
    return max(slices[i].p_fall for i in enabled_p) / PS


def turn_on_pulldown(slices, enabled_n=None):
    enabled_n = range(len(slices)) if enabled_n is None else enabled_n
    return max(slices[j].n_rise for j in enabled_n) / PS


def overlap_charge(overlap, slew, turning_on=1, turning_off=1):
    """fC through both sides while `turning_off` equal devices stop as `turning_on` equal devices start.

    Each device's current ramps between 0 and ON_CURRENT over half an edge, so its slope is
    s = 2 ON_CURRENT / edge. The lesser of the two sums is a triangle over the overlap, whose apex
    lies where a s (o - u) = b s u, for a devices turning off and b turning on.
    """
    slope = 2 * ON_CURRENT / (slew / 0.6)
    a, b = turning_off, turning_on
    apex = a * overlap / (a + b)
    return 0.5 * overlap * b * slope * apex * 1e15


# DEAD TIME BENCH

def run_deadtime(tmp_path, name, timing, slew=FAST):
    params = {"vdd": VDD, "data_slew": f"{slew:.6e}"}
    return simulate(tmp_path / name, deck_text(DEADTIME, params, [timing]))


@pytest.mark.parametrize("slew", [FAST, SLOW], ids=["fast", "slow"])
def test_gate_p_first_on_both_edges(tmp_path, slew):
    # GATE_P leaves before GATE_N arrives when DATA_IN falls, and GATE_N leaves first when it rises.
    timing = Slice(p_rise=30 * PS, p_fall=140 * PS, n_rise=110 * PS, n_fall=50 * PS)
    if slew == SLOW:
        timing = Slice(p_rise=100 * PS, p_fall=2800 * PS, n_rise=2900 * PS, n_fall=150 * PS)
    found = figures(run_deadtime(tmp_path, "worker", timing, slew), DEAD_TIMES + DELAYS)
    assert found["pullup_ps"] == ps(pullup([timing], slew))
    assert found["pulldown_ps"] == ps(pulldown([timing], slew))
    assert found["pullup_ps"] > 0 and found["pulldown_ps"] > 0
    assert found["delay_p_rise_ps"] == ps(timing.p_rise / PS)
    assert found["delay_p_fall_ps"] == ps(timing.p_fall / PS)
    assert found["delay_n_rise_ps"] == ps(timing.n_rise / PS)
    assert found["delay_n_fall_ps"] == ps(timing.n_fall / PS)


def test_gate_p_last_on_both_edges(tmp_path):
    # GATE_N arrives before GATE_P leaves, and GATE_P arrives before GATE_N leaves: both dead times negative.
    timing = Slice(p_rise=120 * PS, p_fall=45 * PS, n_rise=35 * PS, n_fall=125 * PS)
    found = figures(run_deadtime(tmp_path, "worker", timing), DEAD_TIMES + DELAYS)
    assert found["pullup_ps"] == ps(-103.6)
    assert found["pulldown_ps"] == ps(-98.6)
    assert found["delay_p_rise_ps"] == ps(120)
    assert found["delay_n_fall_ps"] == ps(125)


def test_dead_time_just_either_side_of_zero(tmp_path):
    # 18.6 ps of slew takes the dead time from the delay difference, so these land 0.5 ps apart across zero.
    timing = Slice(p_rise=40 * PS, p_fall=68.35 * PS, n_rise=58.85 * PS, n_fall=30 * PS)
    found = figures(run_deadtime(tmp_path, "worker", timing), DEAD_TIMES)
    assert found["pullup_ps"] == pytest.approx(0.25, abs=0.1)
    assert found["pulldown_ps"] == pytest.approx(19.75, abs=0.1)
    timing = dataclasses.replace(timing, n_rise=58.35 * PS)
    found = figures(run_deadtime(tmp_path, "worker_2", timing), DEAD_TIMES)
    assert found["pullup_ps"] == pytest.approx(-0.25, abs=0.1)


def test_gate_loads_through_one_kilohm(tmp_path):
    # On the slow edge a 1 kOhm driver lags its ramp by R C, 40 ps into GATE_P's 40 fF and 16 ps into GATE_N's 16 fF.
    timing = Slice(p_rise=100 * PS, p_fall=2800 * PS, n_rise=2900 * PS, n_fall=150 * PS, output_ohms=1000)
    found = figures(run_deadtime(tmp_path, "worker", timing, SLOW), DEAD_TIMES + DELAYS)
    assert found["delay_p_rise_ps"] == ps(140)
    assert found["delay_p_fall_ps"] == ps(2840)
    assert found["delay_n_rise_ps"] == ps(2916)
    assert found["delay_n_fall_ps"] == ps(166)
    assert found["pullup_ps"] == ps(2916 - 140 - 2507.4)
    assert found["pulldown_ps"] == ps(2840 - 166 - 2507.4)


def test_gate_that_never_moves_gives_no_dead_time(tmp_path):
    run = run_deadtime(tmp_path, "worker", Slice(30 * PS, 140 * PS, 110 * PS, 50 * PS, stuck_n=True))
    assert not run.errors, "\n".join(run.errors)
    for name in DEAD_TIMES + ["delay_n_rise_ps", "delay_n_fall_ps", "turn_on_pulldown_ps"]:
        assert name in run.failed and name not in run.values
    assert run.values["turn_on_pullup_ps"] == ps(140)


@pytest.mark.parametrize("slew", [FAST, SLOW], ids=["fast", "slow"])
def test_turn_on_in_one_slice(tmp_path, slew):
    # Unequal turn-ons, each side's the later one in turn, so a swapped edge or gate shows.
    for name, (p_fall, n_rise) in {"p_later": (260, 180), "n_later": (170, 290)}.items():
        timing = Slice(p_rise=30 * PS, p_fall=p_fall * PS, n_rise=n_rise * PS, n_fall=50 * PS)
        found = figures(run_deadtime(tmp_path, name, timing, slew), TURN_ONS)
        assert found["turn_on_pullup_ps"] == ps(p_fall)
        assert found["turn_on_pulldown_ps"] == ps(n_rise)


def test_turn_on_just_either_side_of_400_ps(tmp_path):
    timing = Slice(p_rise=30 * PS, p_fall=399.75 * PS, n_rise=400.25 * PS, n_fall=50 * PS)
    found = figures(run_deadtime(tmp_path, "worker", timing), TURN_ONS)
    assert found["turn_on_pullup_ps"] == pytest.approx(399.75, abs=0.1)
    assert found["turn_on_pulldown_ps"] == pytest.approx(400.25, abs=0.1)
    timing = dataclasses.replace(timing, p_fall=400.25 * PS, n_rise=399.75 * PS)
    found = figures(run_deadtime(tmp_path, "worker_2", timing), TURN_ONS)
    assert found["turn_on_pullup_ps"] == pytest.approx(400.25, abs=0.1)
    assert found["turn_on_pulldown_ps"] == pytest.approx(399.75, abs=0.1)


@pytest.mark.parametrize("fall_overlap, rise_overlap", [(12, 8), (8, 12)], ids=["fall_larger", "rise_larger"])
def test_crowbar_takes_the_larger_edge(tmp_path, fall_overlap, rise_overlap):
    # The overlaps stay under half the 31 ps edge, where both currents are still on their ramps.
    timing = Slice(p_rise=60 * PS, p_fall=50 * PS, n_rise=(60 - fall_overlap) * PS, n_fall=(50 + rise_overlap) * PS)
    found = figures(run_deadtime(tmp_path, "worker", timing), CROWBAR)
    expected_fall = overlap_charge(fall_overlap * PS, FAST)
    expected_rise = overlap_charge(rise_overlap * PS, FAST)
    assert expected_fall == pytest.approx({12: 2.3226, 8: 1.0323}[fall_overlap], rel=1e-3)
    assert found["crowbar_fall_fc"] == within_2_percent(expected_fall)
    assert found["crowbar_rise_fc"] == within_2_percent(expected_rise)
    assert found["crowbar_fc"] == within_2_percent(max(expected_fall, expected_rise))


@pytest.mark.parametrize("overlap", [4, -4], ids=["overlapping", "apart"])
def test_crowbar_just_either_side_of_overlap(tmp_path, overlap):
    timing = Slice(p_rise=60 * PS, p_fall=50 * PS, n_rise=(60 - overlap) * PS, n_fall=40 * PS)
    found = figures(run_deadtime(tmp_path, "worker", timing), CROWBAR)
    expected = overlap_charge(overlap * PS, FAST) if overlap > 0 else 0
    # 0.02 fC allows for the straight lines that the measure draws across the triangle's corners.
    assert found["crowbar_fall_fc"] == pytest.approx(expected, abs=0.02 if overlap > 0 else 1e-6)
    assert found["crowbar_rise_fc"] == pytest.approx(0, abs=1e-6)


def test_crowbar_on_the_slow_edge(tmp_path):
    timing = Slice(p_rise=900 * PS, p_fall=300 * PS, n_rise=300 * PS, n_fall=400 * PS)
    found = figures(run_deadtime(tmp_path, "worker", timing, SLOW), CROWBAR)
    assert found["crowbar_fall_fc"] == within_2_percent(overlap_charge(600 * PS, SLOW))
    assert found["crowbar_rise_fc"] == within_2_percent(overlap_charge(100 * PS, SLOW))


@pytest.mark.parametrize("params", [
    {"vdd": VDD, "data_slew": "0"},
    {"vdd": VDD, "data_slew": "-1p"},
    {"vdd": VDD, "data_slew": "fast"},
    {"vdd": VDD},
    {"data_slew": "18.6p"},
], ids=["zero_slew", "negative_slew", "word_slew", "no_slew", "no_vdd"])
def test_deadtime_refuses_bad_conditions(tmp_path, params):
    timing = Slice(30 * PS, 140 * PS, 110 * PS, 50 * PS)
    run = simulate(tmp_path / "worker", deck_text(DEADTIME, params, [timing]))
    assert run.errors
    assert not set(DEAD_TIMES + CROWBAR + TURN_ONS) & set(run.values)


# CROSS-LEG BENCH

def run_crossleg(tmp_path, name, slices, codes, slew=FAST):
    params = {"vdd": VDD, "data_slew": f"{slew:.6e}", "codes": codes}
    return simulate(tmp_path / name, deck_text(CROSSLEG, params, slices))


def least_pair_last():
    # Slice 0 holds the last GATE_P to rise and the first to fall, slice 3 the first GATE_N to rise and the
    # last to fall, so both least pairs are slices 0 and 3.
    p_rise, n_rise = [90, 40, 50, 60], [200, 180, 170, 150]
    p_fall, n_fall = [130, 150, 160, 170], [40, 50, 60, 80]
    return [Slice(p_rise[k] * PS, p_fall[k] * PS, n_rise[k] * PS, n_fall[k] * PS) for k in range(4)]


@pytest.mark.parametrize("order", ["pair_at_ends", "pair_at_ends_reversed"])
def test_least_pair_over_four_slices(tmp_path, order):
    slices = least_pair_last()
    if order == "pair_at_ends_reversed":
        slices = slices[::-1]
    found = figures(run_crossleg(tmp_path, "worker", slices, 255), DEAD_TIMES)
    assert found["pullup_ps"] == ps(pullup(slices, FAST))
    assert found["pulldown_ps"] == ps(pulldown(slices, FAST))
    assert pullup(slices, FAST) == pytest.approx(41.4)
    assert pulldown(slices, FAST) == pytest.approx(31.4)


def test_disabled_slices_take_no_part(tmp_path):
    # CAL_PCODE 1011 leaves out slice 2's pull-up and CAL_NCODE 0111 slice 3's pull-down. Both slices
    # switch anyway and would set the least pair, so only the decoded bits can leave them out.
    slices = least_pair_last()
    slices[2] = Slice(400 * PS, 20 * PS, 300 * PS, 30 * PS, obeys_bits=False)
    slices[3] = Slice(60 * PS, 170 * PS, 60 * PS, 300 * PS, obeys_bits=False)
    found = figures(run_crossleg(tmp_path, "worker", slices, 0b1011 * 16 + 0b0111), DEAD_TIMES)
    assert found["pullup_ps"] == ps(pullup(slices, FAST, [0, 1, 3], [0, 1, 2]))
    assert found["pulldown_ps"] == ps(pulldown(slices, FAST, [0, 1, 3], [0, 1, 2]))
    assert found["pullup_ps"] == ps(71.4)
    assert found["pulldown_ps"] == ps(61.4)


@pytest.mark.parametrize("codes, enabled_p, enabled_n", [(24, [0], [3]), (129, [3], [0])], ids=["24", "129"])
def test_single_legs_at_opposite_ends(tmp_path, codes, enabled_p, enabled_n):
    # The rows' codes 24 and 129 each enable one pull-up and one pull-down, in the outer slices.
    slices = [Slice(30 * PS, 140 * PS, 110 * PS, 50 * PS), Slice(35 * PS, 150 * PS, 120 * PS, 45 * PS),
              Slice(40 * PS, 130 * PS, 100 * PS, 60 * PS), Slice(45 * PS, 160 * PS, 90 * PS, 55 * PS)]
    expected = {24: (41.4, 66.4), 129: (46.4, 91.4)}[codes]
    assert (pullup(slices, FAST, enabled_p, enabled_n), pulldown(slices, FAST, enabled_p, enabled_n)) == pytest.approx(expected)
    found = figures(run_crossleg(tmp_path, "worker", slices, codes), DEAD_TIMES)
    assert found["pullup_ps"] == ps(expected[0])
    assert found["pulldown_ps"] == ps(expected[1])


@pytest.mark.parametrize("codes", [0x0F, 0xF0], ids=["no_pull_up", "no_pull_down"])
def test_no_leg_on_a_side_gives_no_dead_time(tmp_path, codes):
    slices = [dataclasses.replace(timing, obeys_bits=False) for timing in least_pair_last()]
    run = run_crossleg(tmp_path, "worker", slices, codes)
    assert not run.errors, "\n".join(run.errors)
    for name in DEAD_TIMES:
        assert name in run.failed and name not in run.values


@pytest.mark.parametrize("codes", [256, -1, 24.5, None], ids=["above_255", "negative", "fraction", "missing"])
def test_crossleg_refuses_bad_codes(tmp_path, codes):
    params = {"vdd": VDD, "data_slew": "18.6p"} | ({} if codes is None else {"codes": codes})
    run = simulate(tmp_path / "worker", deck_text(CROSSLEG, params, least_pair_last()))
    assert run.errors
    assert not set(DEAD_TIMES + CROWBAR + TURN_ONS) & set(run.values)


def last_on_in_slice_0():
    # Slice 0 has the last GATE_P to fall and the last GATE_N to rise, each by 10 ps or more.
    p_fall, n_rise = [230, 150, 210, 180], [260, 240, 200, 220]
    return [Slice(40 * PS, p_fall[k] * PS, n_rise[k] * PS, 50 * PS) for k in range(4)]


@pytest.mark.parametrize("order", ["last_in_slice_0", "last_in_slice_3"])
def test_turn_on_waits_for_the_last_gate(tmp_path, order):
    slices = last_on_in_slice_0()
    if order == "last_in_slice_3":
        slices = slices[::-1]
    found = figures(run_crossleg(tmp_path, "worker", slices, 255), TURN_ONS)
    assert (turn_on_pullup(slices), turn_on_pulldown(slices)) == pytest.approx((230, 260))
    assert found["turn_on_pullup_ps"] == ps(230)
    assert found["turn_on_pulldown_ps"] == ps(260)


def test_disabled_last_gate_takes_no_part_in_turn_on(tmp_path):
    # Slice 2 turns on last on both sides but CAL_PCODE 1011 and CAL_NCODE 1011 disable it, and it
    # moves anyway, so only the decoded bits can leave it out.
    slices = last_on_in_slice_0()
    slices[2] = Slice(40 * PS, 330 * PS, 350 * PS, 50 * PS, obeys_bits=False)
    found = figures(run_crossleg(tmp_path, "worker", slices, 0b1011 * 16 + 0b1011), TURN_ONS)
    assert (turn_on_pullup(slices, [0, 1, 3]), turn_on_pulldown(slices, [0, 1, 3])) == pytest.approx((230, 260))
    assert found["turn_on_pullup_ps"] == ps(230)
    assert found["turn_on_pulldown_ps"] == ps(260)


@pytest.mark.parametrize("codes, missing, present, expected", [
    (0x0F, "turn_on_pullup_ps", "turn_on_pulldown_ps", 260),
    (0xF0, "turn_on_pulldown_ps", "turn_on_pullup_ps", 230),
], ids=["no_pull_up", "no_pull_down"])
def test_no_leg_on_a_side_gives_no_turn_on(tmp_path, codes, missing, present, expected):
    # The gates move whatever their bits say, so a disabled side that was measured would print a value.
    slices = [dataclasses.replace(timing, obeys_bits=False) for timing in last_on_in_slice_0()]
    run = run_crossleg(tmp_path, "worker", slices, codes)
    assert not run.errors, "\n".join(run.errors)
    assert missing in run.failed and missing not in run.values
    assert run.values[present] == ps(expected)


def test_slice_0_carries_the_largest_loads(tmp_path):
    # Four equal 1 kOhm slices on the slow edge: slice 0's 60 fF and 24 fF make it the last GATE_P
    # to rise and the last GATE_N to fall, 20 ps and 8 ps behind the others.
    slices = [Slice(100 * PS, 2800 * PS, 2900 * PS, 150 * PS, output_ohms=1000)] * 4
    found = figures(run_crossleg(tmp_path, "worker", slices, 255, SLOW), DEAD_TIMES)
    assert found["pullup_ps"] == ps((2900 + 16) - (100 + 60) - 2507.4)
    assert found["pulldown_ps"] == ps((2800 + 40) - (150 + 24) - 2507.4)


def test_crowbar_sums_the_legs(tmp_path):
    # Slices 0 and 1 drive the pull-up together (CAL_PCODE 0011), slice 2 alone the pull-down (CAL_NCODE 0100).
    # Slices 2 and 3 move their GATE_P 4 ps apart from slices 0 and 1, so a pull-up bit sent to the wrong slice shows.
    slices = [Slice(60 * PS, 50 * PS, 60 * PS, 50 * PS)] * 2 + [Slice(56 * PS, 54 * PS, 48 * PS, 58 * PS)] * 2
    found = figures(run_crossleg(tmp_path, "worker", slices, 0b0011 * 16 + 0b0100), CROWBAR)
    expected_fall = overlap_charge(12 * PS, FAST, turning_on=1, turning_off=2)
    expected_rise = overlap_charge(8 * PS, FAST, turning_on=2, turning_off=1)
    assert expected_fall == pytest.approx(3.0968, rel=1e-3)
    assert found["crowbar_fall_fc"] == within_2_percent(expected_fall)
    assert found["crowbar_rise_fc"] == within_2_percent(expected_rise)
    assert found["crowbar_fc"] == within_2_percent(expected_fall)


# KIT MODELS
# The decks as written, with the behavioural slice, its interlock and the kit's leg transistors.

@pytest.mark.parametrize("deck, params", [
    (DEADTIME, {"vdd": VDD, "data_slew": "18.6p"}),
    (CROSSLEG, {"vdd": VDD, "data_slew": "18.6p", "codes": 255}),
], ids=["deadtime", "crossleg"])
def test_deck_runs_on_the_kit(tmp_path, deck, params):
    text = deck_text(deck, params, cells=f".include {STAND_IN}")
    found = figures(simulate(tmp_path / "worker", text), DEAD_TIMES + CROWBAR + TURN_ONS + DELAYS * (deck == DEADTIME))
    assert all(math.isfinite(value) for value in found.values())
    assert all(found[name] > 0 for name in TURN_ONS)
    assert 0 < found["crowbar_fc"] < 1
    if deck == DEADTIME:
        assert found["pullup_ps"] > 5 and found["pulldown_ps"] > 5
