import importlib.util
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(os.environ.get("AGLO_ROOT") or Path(__file__).resolve().parents[2])
DBU = 0.001


def kit_root():
    # The kit comes from PDK_ROOT alone; a check without it fails rather than guessing a path.
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2"


def listed_cells():
    path = ROOT / "signoff" / "ag.toml"
    try:
        with path.open("rb") as file:
            return [str(cell) for cell in tomllib.load(file)["library"]["cells"]], None
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        return [], f"cannot read the cell list in {path}: {error!r}"


def to_dbu(text):
    if not re.fullmatch(r"[+-]?\d+(\.\d+)?", text):
        raise ValueError(f"{text!r} is not a number")
    return round(float(text) / DBU)


def read_gds(path, name):
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        pytest.fail(f"klayout cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        pytest.fail(f"{path} has no cell {name}")
    return layout, cell


def load_case(name):
    """A generator in tests/cases, imported as a module."""
    path = ROOT / "tests" / "cases" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# LEF

@dataclass
class Pin:
    direction: str = None
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)


def read_lef(text):
    """The macro's name and its pins, with RECTs as (layer, left, bottom, right, top) in dbu."""
    macro, pins = None, {}
    pin_name = layer = None
    ended = False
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
            if len(words) != 2 or macro is None or ended:
                raise ValueError(f"line {number}: cannot read {line.strip()!r}")
            pin_name, layer = words[1], None
            pins.setdefault(pin_name, Pin())
        elif keyword == "END" and pin_name is not None and words[1:] == [pin_name]:
            pin_name = None
        elif keyword == "END" and pin_name is None and macro is not None and words[1:] == [macro]:
            ended = True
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

    # A truncated LEF would otherwise give fewer pins, or an open pin the OBS shapes.
    if pin_name is not None:
        raise ValueError(f"PIN {pin_name} has no END")
    if macro is None or not ended:
        raise ValueError(f"MACRO {macro} has no END" if macro else "no MACRO")
    return macro, pins
