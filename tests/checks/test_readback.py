import functools
import json
import math

import gdstk
import klayout.db as kdb
import pytest

from project import ROOT

GDS_FILES = sorted((ROOT / "build" / "gds").glob("*.gds"))
UNITS = {"user_per_db": 0.001, "metres_per_db": 1e-9}

each_gds = pytest.mark.parametrize("gds", GDS_FILES, ids=lambda path: path.stem)


def layer_key(layer, datatype):
    return f"{layer}/{datatype}"


def to_region(rings):
    region = kdb.Region()
    for ring in rings:
        region.insert(kdb.Polygon([kdb.Point(x, y) for x, y in ring]))
    return region


# READERS

def read_dump(gds):
    path = ROOT / "build" / "dump" / f"{gds.stem}.json"
    assert path.is_file(), f"dump {path} is missing"
    try:
        dump = json.loads(path.read_text())
        return {
            "cells": [dump["cell"]],
            "units": {name: float(dump["units"][name]) for name in UNITS},
            "shapes": {key: [[(int(x), int(y)) for x, y in ring] for ring in rings]
                       for key, rings in dump["layers"].items() if rings},
            "labels": sorted((label["layer"], label["text"], int(label["x"]), int(label["y"]))
                             for label in dump["labels"]),
        }
    except (OSError, ValueError, KeyError, TypeError) as error:
        pytest.fail(f"dump {path} cannot be read: {error!r}")


def read_klayout(gds):
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        pytest.fail(f"klayout cannot read {gds}: {error}")

    cells = sorted(cell.name for cell in layout.top_cells())
    units = {"user_per_db": float(layout.meta_info_value("dbuu")),
             "metres_per_db": float(layout.meta_info_value("dbum"))}
    top = layout.cell(gds.stem)
    shapes, labels = {}, []
    for index in layout.layer_indexes() if top else []:
        info = layout.get_info(index)
        key = layer_key(info.layer, info.datatype)
        # Texts would come in as zero-area boxes. The shapes are copied because a Region
        # built on the iterator reads the layout lazily, after this function has dropped it.
        shapes_only = top.begin_shapes_rec(index)
        shapes_only.shape_flags = kdb.Shapes.SBoxes | kdb.Shapes.SPolygons | kdb.Shapes.SPaths
        region = kdb.Region()
        region.insert(shapes_only)
        if not region.is_empty():
            shapes[key] = region
        labels += [(key, text.string, text.x, text.y)
                   for text in kdb.Texts(top.begin_shapes_rec(index)).each()]
    return {"cells": cells, "units": units, "shapes": shapes, "labels": sorted(labels)}


def read_gdstk(gds):
    try:
        unit, precision = gdstk.gds_units(str(gds))
        library = gdstk.read_gds(str(gds), unit=1e-9)  # coordinates in nm, as in the dump
    except OSError as error:
        pytest.fail(f"gdstk cannot read {gds}: {error}")

    cells = sorted(cell.name for cell in library.top_level())
    units = {"user_per_db": precision / unit, "metres_per_db": precision}
    top = next((cell for cell in library.cells if cell.name == gds.stem), None)
    shapes, labels = {}, []
    for polygon in top.get_polygons() if top else []:
        shapes.setdefault(layer_key(polygon.layer, polygon.datatype), []).append(polygon)
    for label in top.get_labels() if top else []:
        x, y = label.origin
        labels.append((layer_key(label.layer, label.texttype), label.text, round(x), round(y)))
    return {"cells": cells, "units": units, "shapes": shapes, "labels": sorted(labels)}


@functools.lru_cache(maxsize=None)
def readings(gds):
    return {"dump": read_dump(gds), "klayout": read_klayout(gds), "gdstk": read_gdstk(gds)}


def assert_agree(what, values):
    assert len({repr(value) for value in values.values()}) == 1, (
        f"{what} disagree: " + "; ".join(f"{reader} {value}" for reader, value in values.items()))


# CHECKS

def test_gds_found():
    assert GDS_FILES, f"no GDS files in {ROOT / 'build' / 'gds'}"


@each_gds
def test_cell_name(gds):
    cells = {reader: view["cells"] for reader, view in readings(gds).items()}
    assert_agree("top cells", {"expected": [gds.stem]} | cells)


@each_gds
def test_units(gds):
    wrong = [f"{reader} reads {name} {view['units'][name]}"
             for reader, view in readings(gds).items() for name, expected in UNITS.items()
             if not math.isclose(view["units"][name], expected, rel_tol=1e-9)]
    assert not wrong, f"units differ from {UNITS}: " + "; ".join(wrong)


@each_gds
def test_shapes(gds):
    views = readings(gds)
    assert_agree("layers", {reader: sorted(view["shapes"]) for reader, view in views.items()})

    wrong = []
    for key, rings in views["dump"]["shapes"].items():
        if not (views["klayout"]["shapes"][key] ^ to_region(rings)).is_empty():
            wrong.append(f"klayout on {key}")

        expected = [gdstk.Polygon(ring) for ring in rings]
        difference = gdstk.boolean(views["gdstk"]["shapes"][key], expected, "xor")
        if sum(polygon.area() for polygon in difference) != 0:
            wrong.append(f"gdstk on {key}")
    assert not wrong, "shapes differ from the dump: " + ", ".join(wrong)


@each_gds
def test_labels(gds):
    assert_agree("labels", {reader: view["labels"] for reader, view in readings(gds).items()})
