import re
import subprocess

import pytest

from project import ROOT

AGLO = ROOT / "build" / "cmake" / "aglo"
DECK = ROOT / "benches" / "hand_calc.sp"
DEAD_TIME_DECK = ROOT / "benches" / "hand_dead_time.sp"
TOLERANCE = 0.01
DEAD_TIME_TOLERANCE_PS = 0.5
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def deck_parameters(deck=DECK):
    """The deck's .param values, so that no figure of the bench is typed twice."""
    line = re.search(r"^\.param\s+(.*)$", deck.read_text(), re.M)
    if not line:
        pytest.fail(f"{deck} has no .param line")
    values = {}
    for name, number, suffix in re.findall(r"(\w+)=([-+.\deE]+)([a-z]*)", line[1]):
        if suffix not in SUFFIXES and suffix:
            pytest.fail(f"{deck}: cannot read {name}={number}{suffix}")
        values[name] = float(number) * SUFFIXES.get(suffix, 1)
    return values


def measure(folder, *extra):
    if not AGLO.is_file():
        pytest.fail(f"{AGLO} is missing; `make aglo` builds it")
    command = [str(AGLO), "measure", str(folder / "hand_calc.data"), "--vdd", "1.2", "--input", "in",
               "--outputs", "out", "--vdd-source", "vvdd", "--vss-source", "vvss", *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(output):
    edges, energy = [], None
    for line in output.splitlines():
        fields = dict(word.split("=", 1) for word in line.split())
        if "edge" in fields:
            edges.append({key: value if key == "edge" else float(value) for key, value in fields.items()})
        elif "energy_fj" in fields:
            energy = float(fields["energy_fj"])
    return edges, energy


def close(value, expected, scale=None):
    return abs(value - expected) <= TOLERANCE * (scale if scale is not None else abs(expected))


def test_ideal_ramp_matches_the_hand_calculation(tmp_path):
    values = deck_parameters()
    if values.get("supply") != 1.2:
        pytest.fail(f"{DECK}: supply is {values.get('supply')}, and the check passes --vdd 1.2")
    supply, load, ramp, lag = values["supply"], values["load"], values["ramp"], values["lag"]
    peak_ua = load * supply / ramp * 1e6
    charge_fc = load * supply * 1e15
    energy_fj = load * supply ** 2 / 2 * 1e15

    done = measure(tmp_path, "--deck", str(DECK))
    assert done.returncode == 0, done.stderr
    edges, energy = figures(done.stdout)
    assert [edge["edge"] for edge in edges] == ["rise", "fall"], done.stdout
    rise, fall = edges

    # The rising edge draws from VDD alone, the falling edge returns into VSS alone.
    assert close(rise["peak_vdd_ua"], peak_ua), done.stdout
    assert close(fall["peak_vss_ua"], peak_ua), done.stdout
    assert close(rise["peak_vss_ua"], 0, peak_ua), done.stdout
    assert close(fall["peak_vdd_ua"], 0, peak_ua), done.stdout
    assert close(rise["charge_fc"], charge_fc), done.stdout
    assert close(fall["charge_fc"], 0, charge_fc), done.stdout
    assert energy is not None and close(energy, energy_fj), done.stdout
    # The B-sources' ddt lags the ramp by a fraction of the 1 ps step.
    for edge in edges:
        assert abs(edge["delay_ps"] - lag * 1e12) <= 0.005 * ramp * 1e12, done.stdout
        assert close(edge["transition_ps"], 0.6 * ramp * 1e12), done.stdout

    # Waveforms are deleted once measured.
    assert not (tmp_path / "hand_calc.data").exists()


def test_unreadable_waveform_is_refused_and_kept(tmp_path):
    waveform = tmp_path / "hand_calc.data"
    waveform.write_text(" time v(in) time v(out) time i(vvdd) time i(vvss)\n 0 0 0 0 0 0 0 0\n 1e-12 0 1e-12 x\n")
    done = measure(tmp_path)
    assert done.returncode != 0
    assert f"{waveform}:3:" in done.stderr, done.stderr
    assert waveform.exists()

    waveform.unlink()
    done = measure(tmp_path)
    assert done.returncode != 0
    assert f"{waveform}: no waveform file" in done.stderr, done.stderr


# DEAD TIME


def measure_dead_time(waveform, *extra):
    if not AGLO.is_file():
        pytest.fail(f"{AGLO} is missing; `make aglo` builds it")
    command = [str(AGLO), "measure", str(waveform), "--vdd", "1.2", "--input", "in", "--outputs", "gate_p,gate_n",
               "--vdd-source", "vvdd", "--vss-source", "vvss", *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def dead_time_parameters():
    values = deck_parameters(DEAD_TIME_DECK)
    if values.get("supply") != 1.2:
        pytest.fail(f"{DEAD_TIME_DECK}: supply is {values.get('supply')}, and the check passes --vdd 1.2")
    return values


def dead_time_mismatches(output, values):
    """Each input edge whose dead time is missing or further than the tolerance from the deck's."""
    expected = {"rise": values["dead_down"] * 1e12, "fall": values["dead_up"] * 1e12}
    edges, _ = figures(output)
    if [edge["edge"] for edge in edges] != ["rise", "fall"]:
        return [f"edges {[edge['edge'] for edge in edges]}, not rise and fall"]
    mismatches = []
    for edge in edges:
        measured = edge.get("dead_time_ps")
        if measured is None or abs(measured - expected[edge["edge"]]) > DEAD_TIME_TOLERANCE_PS:
            mismatches.append(f"{edge['edge']}: {measured} ps, not {expected[edge['edge']]} ps")
    return mismatches


def test_dead_time_of_ideal_ramps_matches_the_deck(tmp_path):
    values = dead_time_parameters()
    waveform = tmp_path / "hand_dead_time.data"
    done = measure_dead_time(waveform, "--deck", str(DEAD_TIME_DECK), "--dead-time", "gate_p:gate_n")
    assert done.returncode == 0, done.stderr
    assert dead_time_mismatches(done.stdout, values) == [], done.stdout
    assert not waveform.exists()


# The check must fail when the gates' roles, and so their levels, are exchanged.
def test_dead_time_with_gates_exchanged_misses(tmp_path):
    values = dead_time_parameters()
    done = measure_dead_time(tmp_path / "hand_dead_time.data", "--deck", str(DEAD_TIME_DECK),
                             "--dead-time", "gate_n:gate_p")
    assert done.returncode == 0, done.stderr
    assert len(dead_time_mismatches(done.stdout, values)) == 2, done.stdout


def edges_swapped(dead_times):
    return {"dead_down": dead_times["dead_up"], "dead_up": dead_times["dead_down"]}


def signs_changed(dead_times):
    return {name: text[1:] if text.startswith("-") else "-" + text for name, text in dead_times.items()}


# The check must fail on a copy of the bench whose dead times are swapped between the edges or
# have their signs changed.
@pytest.mark.parametrize("change", [edges_swapped, signs_changed])
def test_dead_time_of_a_changed_bench_misses(tmp_path, change):
    values = dead_time_parameters()
    text = DEAD_TIME_DECK.read_text()
    line = re.search(r"^\.param\s+.*$", text, re.M)[0]
    new = change({name: re.search(rf"\b{name}=(\S+)", line)[1] for name in ("dead_down", "dead_up")})
    changed_line = re.sub(r"\b(dead_down|dead_up)=\S+", lambda found: f"{found[1]}={new[found[1]]}", line)
    assert changed_line != line
    deck = tmp_path / "hand_dead_time.sp"
    deck.write_text(text.replace(line, changed_line))

    done = measure_dead_time(tmp_path / "hand_dead_time.data", "--deck", str(deck), "--dead-time", "gate_p:gate_n")
    assert done.returncode == 0, done.stderr
    assert len(dead_time_mismatches(done.stdout, values)) == 2, done.stdout


@pytest.mark.parametrize("gates, message", [
    ("gate_p", "--dead-time: needs GATE_P,...:GATE_N,..., not gate_p"),
    ("gate_p:", "--dead-time: needs GATE_P,...:GATE_N,..., not gate_p:"),
    (":gate_n", "--dead-time: needs GATE_P,...:GATE_N,..., not :gate_n"),
    ("gate_p:gate_n:in", "--dead-time: needs GATE_P,...:GATE_N,..., not gate_p:gate_n:in"),
    ("gate_p,in:gate_n", "GATE_P gate_p falls and GATE_P in rises in the window of the rising input edge"),
    ("gate_p:gate_n,in", "GATE_P gate_p falls and GATE_N in rises in the window of the rising input edge"),
    ("gate_p:nowhere", "no vector v(nowhere)"),
])
def test_dead_time_refusals(tmp_path, gates, message):
    waveform = tmp_path / "hand_dead_time.data"
    done = measure_dead_time(waveform, "--deck", str(DEAD_TIME_DECK), "--dead-time", "gate_p:gate_n", "--keep")
    assert done.returncode == 0, done.stderr
    done = measure_dead_time(waveform, "--dead-time", gates)
    assert done.returncode != 0, done.stdout
    assert message in done.stderr, done.stderr
    assert waveform.exists()
