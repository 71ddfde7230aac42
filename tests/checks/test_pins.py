import functools
import json
from dataclasses import dataclass, field

import klayout.db as kdb
import pytest

from project import DBU, ROOT, kit_root, listed_cells, read_gds, to_dbu

KIT = kit_root()
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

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


@dataclass
class Pin:
    direction: str = None
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)


def read_lef(text):
    """The macro's name and its pins, with RECTs as (layer, left, bottom, right, top) in dbu."""
    macro, pins = None, {}
    pin_name = layer = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        keyword = words[0]

        if keyword == "MACRO":
            if macro is not None or len(words) != 2:
                raise ValueError(f"line {number}: cannot read {line.strip()!r}, one MACRO expected")
            macro = words[1]
        elif keyword == "PIN":
            if len(words) != 2:
                raise ValueError(f"line {number}: cannot read {line.strip()!r}")
            pin_name, layer = words[1], None
            pins.setdefault(pin_name, Pin())
        elif keyword == "END" and pin_name is not None and words[1:] == [pin_name]:
            pin_name = None
        elif pin_name is None:
            continue
        elif keyword in ("DIRECTION", "USE"):
            setattr(pins[pin_name], keyword.lower(), words[1] if len(words) > 1 else None)
        elif keyword == "LAYER":
            layer = words[1] if len(words) > 1 else None
        elif keyword == "RECT":
            if layer is None or len(words) != 6 or words[5] != ";":
                raise ValueError(f"line {number}: cannot read {line.strip()!r}")
            try:
                left, bottom, right, top = (to_dbu(word) for word in words[1:5])
            except ValueError as error:
                raise ValueError(f"line {number}: cannot read {line.strip()!r}: {error}") from None
            pins[pin_name].rects.append((layer, min(left, right), min(bottom, top),
                                         max(left, right), max(bottom, top)))
    return macro, pins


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
def read_pins(name):
    path = ROOT / "build" / "views" / "lef" / f"{name}.lef"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    try:
        macro, pins = read_lef(path.read_text())
    except (OSError, ValueError) as error:
        pytest.fail(f"cannot read {path}: {error}")
    if macro != name:
        pytest.fail(f"{path} holds MACRO {macro}, not {name}")
    return pins


def read_labels(name):
    layout, cell = read_gds(ROOT / "build" / "gds" / f"{name}.gds", name)

    index = layout.find_layer(*METAL1_TEXT)
    if index is None:
        return []
    texts = kdb.Texts(cell.begin_shapes_rec(index))
    return [(text.string, text.x, text.y) for text in texts.each()]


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
    metal1_pitch, metal1_offset = kit_tracks()["Metal1"]
    metal2_pitch, metal2_offset = kit_tracks()["Metal2"]

    wrong = []
    for pin_name, pin in read_pins(name).items():
        if pin.use != "SIGNAL":
            continue
        columns = max((count_tracks(left, right, metal2_pitch, metal2_offset, inclusive=False)
                       for _, left, _, right, _ in pin.rects), default=0)
        rows = max((count_tracks(bottom, top, metal1_pitch, metal1_offset, inclusive=True)
                    for _, _, bottom, _, top in pin.rects), default=0)
        if columns < 2:
            wrong.append(f"{pin_name} covers at most {columns} Metal2 track(s) in one RECT")
        if rows < 1:
            wrong.append(f"{pin_name} covers no Metal1 track")
    assert not wrong, f"{name}: " + "; ".join(wrong)


# A router reaches a Metal1 pin through a Via1 dropped from a Metal2 track, so some RECT of each
# signal pin must hold the via's Metal1 landing on one.
@pytest.mark.parametrize("name", CELLS)
def test_signal_pins_take_a_via(name):
    metal2_pitch, metal2_offset = kit_tracks()["Metal2"]
    width, height = via1_landing()
    unreachable = [pin_name for pin_name, pin in read_pins(name).items() if pin.use == "SIGNAL" and not any(
        has_landing(rect[1:], width, height, metal2_pitch, metal2_offset) for rect in pin.rects)]
    assert not unreachable, f"{name}: no Via1 landing on a Metal2 track for " + ", ".join(unreachable)


def test_landing_needs_the_full_window():
    pitch, offset = 480, 0
    assert has_landing((380, 0, 580, 290), 210, 290, pitch, offset) is False
    assert has_landing((375, 0, 585, 290), 210, 290, pitch, offset)
    assert has_landing((335, 0, 625, 210), 210, 290, pitch, offset)
    assert has_landing((335, 0, 625, 205), 210, 290, pitch, offset) is False
    assert has_landing((0, 0, 2000, 160), 210, 290, pitch, offset) is False
    assert has_landing((500, 0, 700, 400), 210, 290, pitch, offset) is False


@pytest.mark.parametrize("name", CELLS)
def test_labels_match_pins(name):
    pins = read_pins(name)
    labels = read_labels(name)
    labelled = {text for text, _, _ in labels}
    assert labelled == set(pins), (
        f"{name}: labels without a LEF pin {sorted(labelled - set(pins))}, "
        f"LEF pins without a label {sorted(set(pins) - labelled)}")

    astray = [f"{text} at ({x * DBU:.3f}, {y * DBU:.3f})" for text, x, y in labels
              if not any(layer == "Metal1" and left <= x <= right and bottom <= y <= top
                         for layer, left, bottom, right, top in pins[text].rects)]
    assert not astray, f"{name}: labels off the Metal1 of their LEF pin: {', '.join(astray)}"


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
