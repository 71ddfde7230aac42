import functools
import json
import shutil

import klayout.db as kdb
import pytest

from project import DBU, ROOT, Pin, kit_root, listed_cells, read_gds, read_lef, to_dbu

KIT = kit_root()
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

LEF_FOLDER = ROOT / "build" / "views" / "lef"
GDS_FOLDER = ROOT / "build" / "gds"
METAL1_TEXT = (8, 25)
CELLS, CELLS_ERROR = listed_cells()


# HELPERS

def count_tracks(low, high, pitch, offset, inclusive):
    """Tracks at offset + k * pitch within [low, high], or strictly inside it."""
    if inclusive:
        first, last = -((offset - low) // pitch), (high - offset) // pitch
    else:
        first, last = (low - offset) // pitch + 1, -((offset - high) // pitch) - 1
    return max(0, last - first + 1)


def has_landing(rect, width, height, pitch, offset):
    """A width by height window, centred on a Metal2 track, fits inside the rect either way round."""
    left, bottom, right, top = rect
    for across, along in ((width, height), (height, width)):
        if top - bottom < along:
            continue
        first = -((offset - (left + across // 2)) // pitch)
        if offset + first * pitch + across - across // 2 <= right:
            return True
    return False


def read_tracks(text):
    """PITCH and OFFSET in dbu of each routing layer in a technology LEF."""
    tracks, layer = {}, None
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if words[:1] == ["LAYER"] and len(words) == 2:
            layer = words[1]
            tracks[layer] = {}
        elif words[:1] == ["END"]:
            layer = None
        elif layer and words[:1] in (["PITCH"], ["OFFSET"]) and len(words) == 3:
            tracks[layer][words[0]] = to_dbu(words[1])
    return tracks


# READERS

@functools.cache
def via1_landing():
    """Metal1 under a Via1 with its enclosure, narrow side first, in dbu."""
    path = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        size, side, end = (round(float(rules[key]) / DBU) for key in ("V1_a", "V1_c", "V1_c1"))
    except (OSError, ValueError, KeyError, TypeError) as error:
        pytest.fail(f"cannot read the Via1 rules from {path}: {error!r}")
    return size + 2 * side, size + 2 * end


@functools.cache
def kit_tracks():
    try:
        tracks = read_tracks(TECH_LEF.read_text())
        return {layer: (tracks[layer]["PITCH"], tracks[layer]["OFFSET"])
                for layer in ("Metal1", "Metal2")}
    except (OSError, ValueError, KeyError) as error:
        pytest.fail(f"cannot read the Metal1 and Metal2 tracks from {TECH_LEF}: {error!r}")


@functools.cache
def read_pins(name, folder=LEF_FOLDER):
    path = folder / f"{name}.lef"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    try:
        macro, pins = read_lef(path.read_text())
    except (OSError, ValueError) as error:
        pytest.fail(f"cannot read {path}: {error}")
    if macro != name:
        pytest.fail(f"{path} holds MACRO {macro}, not {name}")
    return pins


def read_labels(name, folder=GDS_FOLDER):
    layout, cell = read_gds(folder / f"{name}.gds", name)

    index = layout.find_layer(*METAL1_TEXT)
    if index is None:
        return []
    texts = kdb.Texts(cell.begin_shapes_rec(index))
    return [(text.string, text.x, text.y) for text in texts.each()]


# FINDINGS

def track_findings(pins, tracks):
    """Signal pins without a RECT over two Metal2 tracks, or without one on a Metal1 track."""
    metal1_pitch, metal1_offset = tracks["Metal1"]
    metal2_pitch, metal2_offset = tracks["Metal2"]

    findings = []
    for pin_name, pin in pins.items():
        if pin.use != "SIGNAL":
            continue
        columns = max((count_tracks(left, right, metal2_pitch, metal2_offset, inclusive=False)
                       for _, left, _, right, _ in pin.rects), default=0)
        rows = max((count_tracks(bottom, top, metal1_pitch, metal1_offset, inclusive=True)
                    for _, _, bottom, _, top in pin.rects), default=0)
        if columns < 2:
            findings.append(f"{pin_name} covers at most {columns} Metal2 track(s) in one RECT")
        if rows < 1:
            findings.append(f"{pin_name} covers no Metal1 track")
    return findings


# A router reaches a Metal1 pin through a Via1 dropped from a Metal2 track, so some RECT of each
# signal pin must hold the via's Metal1 landing on one.
def landing_findings(pins, tracks, landing):
    metal2_pitch, metal2_offset = tracks["Metal2"]
    width, height = landing
    return [f"no Via1 landing on a Metal2 track for {pin_name}" for pin_name, pin in pins.items()
            if pin.use == "SIGNAL" and not any(
                has_landing(rect[1:], width, height, metal2_pitch, metal2_offset) for rect in pin.rects)]


def label_findings(pins, labels):
    labelled = {text for text, _, _ in labels}
    findings = [f"label {text} has no LEF pin" for text in sorted(labelled - set(pins))]
    findings += [f"LEF pin {pin_name} has no label" for pin_name in sorted(set(pins) - labelled)]
    findings += [f"label {text} at ({x * DBU:.3f}, {y * DBU:.3f}) is off the Metal1 of its LEF pin"
                 for text, x, y in labels if text in pins and not any(
                     layer == "Metal1" and left <= x <= right and bottom <= y <= top
                     for layer, left, bottom, right, top in pins[text].rects)]
    return findings


# CHECKS

def test_cells_listed():
    assert not CELLS_ERROR, CELLS_ERROR
    assert CELLS, f"no cells listed under [library] in {ROOT / 'signoff' / 'ag.toml'}"


@pytest.mark.parametrize("name", CELLS)
def test_pins_have_rects(name):
    pins = read_pins(name)
    empty = [pin_name for pin_name, pin in pins.items() if not pin.rects]
    assert pins, f"{name} has no pins"
    assert not empty, f"{name} pins without RECTs: {', '.join(empty)}"


@pytest.mark.parametrize("name", CELLS)
def test_signal_pins_on_tracks(name):
    findings = track_findings(read_pins(name), kit_tracks())
    assert not findings, f"{name}: " + "; ".join(findings)


@pytest.mark.parametrize("name", CELLS)
def test_signal_pins_take_a_via(name):
    findings = landing_findings(read_pins(name), kit_tracks(), via1_landing())
    assert not findings, f"{name}: " + "; ".join(findings)


@pytest.mark.parametrize("name", CELLS)
def test_labels_match_pins(name):
    findings = label_findings(read_pins(name), read_labels(name))
    assert not findings, f"{name}: " + "; ".join(findings)


# HELPER CHECKS

def test_count_tracks_metal2_columns():
    assert count_tracks(to_dbu("0.475"), to_dbu("0.965"), 480, 0, inclusive=False) == 2
    assert count_tracks(to_dbu("0.475"), to_dbu("0.960"), 480, 0, inclusive=False) == 1
    assert count_tracks(to_dbu("-0.485"), to_dbu("0.005"), 480, 0, inclusive=False) == 2


def test_count_tracks_metal1_rows():
    assert count_tracks(to_dbu("0.300"), to_dbu("0.420"), 420, 0, inclusive=True) == 1
    assert count_tracks(to_dbu("0.300"), to_dbu("0.415"), 420, 0, inclusive=True) == 0
    assert count_tracks(to_dbu("0.420"), to_dbu("0.840"), 420, 0, inclusive=True) == 2


LEF_SAMPLE = """\
MACRO sample
  SIZE 0.960 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.475 0.300 0.965 0.460 ;
    END
  END A
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END sample
"""


def test_read_lef():
    macro, pins = read_lef(LEF_SAMPLE)

    assert macro == "sample"
    assert set(pins) == {"A", "VSS"}
    assert (pins["A"].direction, pins["A"].use) == ("INPUT", "SIGNAL")
    assert pins["A"].rects == [("Metal1", 475, 300, 965, 460)]
    assert pins["VSS"].use == "GROUND"
    assert pins["VSS"].rects == [("Metal1", 0, -220, 960, 220)]


@pytest.mark.parametrize("rect", ["RECT 0.475 0.300 0.965 ;", "RECT 0.475 0.300 0.965 0.4x0 ;",
                                  "RECT 0.475 0.300 0.965 0.460"])
def test_read_lef_garbled_rect(rect):
    with pytest.raises(ValueError, match="line 8"):
        read_lef(LEF_SAMPLE.replace("RECT 0.475 0.300 0.965 0.460 ;", rect))


def test_read_lef_reversed_corners():
    for rect in ("RECT 0.965 0.460 0.475 0.300 ;", "RECT 0.475 0.460 0.965 0.300 ;",
                 "RECT 0.965 0.300 0.475 0.460 ;"):
        _, pins = read_lef(LEF_SAMPLE.replace("RECT 0.475 0.300 0.965 0.460 ;", rect))
        assert pins["A"].rects == [("Metal1", 475, 300, 965, 460)], rect


@pytest.mark.parametrize("cut", ["  END A\n", "END sample\n"])
def test_read_lef_truncated(cut):
    with pytest.raises(ValueError, match="has no END"):
        read_lef(LEF_SAMPLE[:LEF_SAMPLE.index(cut)])


def test_read_lef_no_macro():
    with pytest.raises(ValueError):
        read_lef("VERSION 5.8 ;\nEND LIBRARY\n")


# FINDING CHECKS

TRACKS = {"Metal1": (420, 0), "Metal2": (480, 0)}
LANDING = (210, 290)


def signal_pin(*rects):
    return {"A": Pin("INPUT", "SIGNAL", [("Metal1", *rect) for rect in rects])}


def test_track_findings_take_the_most_columns():
    one, two = (475, 300, 960, 460), (475, 300, 965, 460)
    assert track_findings(signal_pin(one, two), TRACKS) == []
    assert track_findings(signal_pin(two, one), TRACKS) == []
    assert track_findings(signal_pin(one, one), TRACKS) == ["A covers at most 1 Metal2 track(s) in one RECT"]


def test_track_findings_take_the_most_rows():
    none, one = (0, 300, 1000, 415), (475, 300, 600, 420)
    assert track_findings(signal_pin(none, one), TRACKS) == []
    assert track_findings(signal_pin(one, none), TRACKS) == []
    assert track_findings(signal_pin(none, none), TRACKS) == ["A covers no Metal1 track"]


def test_track_findings_skip_power():
    pins = {"VDD": Pin("INOUT", "POWER", [("Metal1", 0, 300, 100, 415)])}
    assert track_findings(pins, TRACKS) == []
    pins["VDD"].use = "SIGNAL"
    assert len(track_findings(pins, TRACKS)) == 2


def test_landing_findings_take_any_rect():
    short, landing = (380, 0, 580, 290), (375, 0, 585, 290)
    assert landing_findings(signal_pin(short, landing), TRACKS, LANDING) == []
    assert landing_findings(signal_pin(landing, short), TRACKS, LANDING) == []
    assert landing_findings(signal_pin(short, short), TRACKS, LANDING) == ["no Via1 landing on a Metal2 track for A"]
    assert landing_findings(signal_pin(), TRACKS, LANDING) == ["no Via1 landing on a Metal2 track for A"]


def test_label_findings_on_either_rect():
    pins = signal_pin((0, 0, 100, 100), (200, 0, 300, 100))
    assert label_findings(pins, [("A", 250, 50)]) == []
    pins["A"].rects.reverse()
    assert label_findings(pins, [("A", 250, 50)]) == []
    assert label_findings(pins, [("A", 300, 100)]) == []


@pytest.mark.parametrize("x, y", [(199, 50), (301, 50), (250, -1), (250, 101)])
def test_label_findings_just_off_the_rect(x, y):
    pins = signal_pin((0, 0, 100, 100), (200, 0, 300, 100))
    assert label_findings(pins, [("A", x, y)]) == [
        f"label A at ({x * DBU:.3f}, {y * DBU:.3f}) is off the Metal1 of its LEF pin"]


def test_label_findings_off_metal1():
    pins = {"A": Pin("INPUT", "SIGNAL", [("Metal2", 0, 0, 100, 100)])}
    assert label_findings(pins, [("A", 50, 50)]) == ["label A at (0.050, 0.050) is off the Metal1 of its LEF pin"]


def test_label_findings_unmatched():
    pins = signal_pin((0, 0, 100, 100))
    assert label_findings(pins, [("B", 50, 50)]) == ["label B has no LEF pin", "LEF pin A has no label"]


# MUST-FAIL CASES

# Finding R5 of doc/design_review.rst: input rows 0.16 um tall, covering Metal1 tracks but
# too short for a Via1 landing.
def test_r5_lef_has_no_landing():
    macro, pins = read_lef((ROOT / "tests" / "cases" / "ag_a21oi_4_r5.lef").read_text())
    findings = landing_findings(pins, kit_tracks(), via1_landing())
    assert macro == "ag_a21oi_4"
    assert {"no Via1 landing on a Metal2 track for A1", "no Via1 landing on a Metal2 track for A2"} <= set(findings)


@pytest.mark.parametrize("reader, suffix", [(read_pins, "lef"), (read_labels, "gds")])
def test_missing_view_fails(reader, suffix, tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        reader("ag_a21oi_4", tmp_path)


def test_other_macro_fails(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "ag_a21oi_4_r5.lef", tmp_path / "ag_o21ai_4.lef")
    with pytest.raises(pytest.fail.Exception, match="holds MACRO ag_a21oi_4, not ag_o21ai_4"):
        read_pins("ag_o21ai_4", tmp_path)
