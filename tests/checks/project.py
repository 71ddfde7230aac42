import os
import re
import tomllib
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
