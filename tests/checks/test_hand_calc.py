import re
import subprocess

import pytest

from project import ROOT

AGLO = ROOT / "build" / "cmake" / "aglo"
DECK = ROOT / "benches" / "hand_calc.sp"
TOLERANCE = 0.01
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def deck_parameters():
    """The deck's .param values, so that no figure of the bench is typed twice."""
    line = re.search(r"^\.param\s+(.*)$", DECK.read_text(), re.M)
    if not line:
        pytest.fail(f"{DECK} has no .param line")
    values = {}
    for name, number, suffix in re.findall(r"(\w+)=([-+.\deE]+)([a-z]*)", line[1]):
        if suffix not in SUFFIXES and suffix:
            pytest.fail(f"{DECK}: cannot read {name}={number}{suffix}")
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
