import json
import math
import shutil

import gdstk
import klayout.db as kdb
import pytest

from project import ROOT, listed_cells, load_case

CELLS, CELLS_ERROR = listed_cells()
GDS_FOLDER = ROOT / "build" / "gds"
DUMP_FOLDER = ROOT / "build" / "dump"
UNITS = {"user_per_db": 0.001, "metres_per_db": 1e-9}


class Unreadable(Exception):
    pass


def layer_key(layer, datatype):
    return f"{layer}/{datatype}"


def to_region(rings):
    region = kdb.Region()
    for ring in rings:
        region.insert(kdb.Polygon([kdb.Point(x, y) for x, y in ring]))
    return region


# READERS

def read_dump(path, name):
    try:
        dump = json.loads(path.read_text())
        return {
            "cells": [dump["cell"]],
            "units": {unit: float(dump["units"][unit]) for unit in UNITS},
            "shapes": {key: [[(int(x), int(y)) for x, y in ring] for ring in rings]
                       for key, rings in dump["layers"].items() if rings},
            "labels": sorted((label["layer"], label["text"], int(label["x"]), int(label["y"]))
                             for label in dump["labels"]),
        }
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Unreadable(f"dump {path} cannot be read: {error!r}") from None


def read_klayout(path, name):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
        units = {"user_per_db": float(layout.meta_info_value("dbuu")),
                 "metres_per_db": float(layout.meta_info_value("dbum"))}
    except (RuntimeError, TypeError, ValueError) as error:
        raise Unreadable(f"klayout cannot read {path}: {error}") from None

    cells = sorted(cell.name for cell in layout.top_cells())
    top = layout.cell(name)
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


def read_gdstk(path, name):
    try:
        unit, precision = gdstk.gds_units(str(path))
        library = gdstk.read_gds(str(path), unit=1e-9)  # coordinates in nm, as in the dump
    except OSError as error:
        raise Unreadable(f"gdstk cannot read {path}: {error}") from None

    cells = sorted(cell.name for cell in library.top_level())
    units = {"user_per_db": precision / unit, "metres_per_db": precision}
    top = next((cell for cell in library.cells if cell.name == name), None)
    shapes, labels = {}, []
    for polygon in top.get_polygons() if top else []:
        shapes.setdefault(layer_key(polygon.layer, polygon.datatype), []).append(polygon)
    for label in top.get_labels() if top else []:
        x, y = label.origin
        labels.append((layer_key(label.layer, label.texttype), label.text, round(x), round(y)))
    return {"cells": cells, "units": units, "shapes": shapes, "labels": sorted(labels)}


# FINDINGS

def disagreement(what, values):
    if len({repr(value) for value in values.values()}) == 1:
        return []
    return [f"{what} disagree: " + "; ".join(f"{reader} {value}" for reader, value in values.items())]


def readback(name, gds_folder, dump_folder):
    """What klayout and gdstk read from the cell's GDS and its dump, where they differ."""
    gds, dump = gds_folder / f"{name}.gds", dump_folder / f"{name}.json"
    missing = [f"{path} is missing" for path in (gds, dump) if not path.is_file()]
    if missing:
        return missing

    views, findings = {}, []
    for reader, read, path in (("dump", read_dump, dump), ("klayout", read_klayout, gds),
                               ("gdstk", read_gdstk, gds)):
        try:
            views[reader] = read(path, name)
        except Unreadable as error:
            findings.append(str(error))
    if findings:
        return findings

    findings += disagreement("top cells", {"expected": [name]}
                             | {reader: view["cells"] for reader, view in views.items()})
    findings += [f"{reader} reads {unit} {view['units'][unit]}, not {expected}"
                 for reader, view in views.items() for unit, expected in UNITS.items()
                 if not math.isclose(view["units"][unit], expected, rel_tol=1e-9)]
    findings += disagreement("layers", {reader: sorted(view["shapes"]) for reader, view in views.items()})

    for key, rings in views["dump"]["shapes"].items():
        if not (views["klayout"]["shapes"].get(key, kdb.Region()) ^ to_region(rings)).is_empty():
            findings.append(f"klayout reads other shapes than the dump on {key}")

        expected = [gdstk.Polygon(ring) for ring in rings]
        difference = gdstk.boolean(views["gdstk"]["shapes"].get(key, []), expected, "xor")
        if sum(polygon.area() for polygon in difference) != 0:
            findings.append(f"gdstk reads other shapes than the dump on {key}")

    findings += disagreement("labels", {reader: view["labels"] for reader, view in views.items()})
    return findings


# CHECKS

def test_cells_listed():
    assert not CELLS_ERROR, CELLS_ERROR
    assert CELLS, f"no cells listed under [library] in {ROOT / 'signoff' / 'ag.toml'}"


@pytest.mark.parametrize("name", CELLS)
def test_readback(name):
    findings = readback(name, GDS_FOLDER, DUMP_FOLDER)
    assert not findings, f"{name}: " + "; ".join(findings)


# MUST-FAIL CASES

BAD_GDS = load_case("bad_gds")


@pytest.fixture
def cell():
    assert CELLS, CELLS_ERROR or "signoff/ag.toml lists no cells"
    return CELLS[0]


def bad_gds(case, name, folder):
    BAD_GDS.make(case, GDS_FOLDER / f"{name}.gds", folder / f"{name}.gds")
    return readback(name, folder, DUMP_FOLDER)


def test_copy_passes(cell, tmp_path):
    assert bad_gds("copy", cell, tmp_path) == []


# A contact left out of the GDS, and one drawn beyond the dump's, are both differences.
@pytest.mark.parametrize("case", ["missing_contact", "extra_contact"])
def test_contact_fails(case, cell, tmp_path):
    assert bad_gds(case, cell, tmp_path) == ["klayout reads other shapes than the dump on 6/0",
                                             "gdstk reads other shapes than the dump on 6/0"]


@pytest.mark.parametrize("case", ["unit_times_1000", "unit_over_1000"])
def test_unit_fails(case, cell, tmp_path):
    findings = bad_gds(case, cell, tmp_path)
    for reader in ("klayout", "gdstk"):
        assert any(finding.startswith(f"{reader} reads user_per_db") for finding in findings), findings
        assert any(finding.startswith(f"{reader} reads metres_per_db") for finding in findings), findings


def test_truncated_gds_fails(cell, tmp_path):
    findings = bad_gds("truncated", cell, tmp_path)
    assert any(finding.startswith("klayout cannot read") for finding in findings), findings
    assert any(finding.startswith("gdstk cannot read") for finding in findings), findings


@pytest.mark.parametrize("text", ["", '{"cell": "', '{"cell": "x"}', "[]"])
def test_garbled_dump_fails(text, cell, tmp_path):
    (tmp_path / f"{cell}.json").write_text(text)
    findings = readback(cell, GDS_FOLDER, tmp_path)
    assert len(findings) == 1 and findings[0].startswith(f"dump {tmp_path / cell}.json cannot be read"), findings


def test_renamed_dump_fails(cell, tmp_path):
    dump = json.loads((DUMP_FOLDER / f"{cell}.json").read_text())
    dump["cell"] = "nocell"
    (tmp_path / f"{cell}.json").write_text(json.dumps(dump))
    findings = readback(cell, GDS_FOLDER, tmp_path)
    assert len(findings) == 1 and findings[0].startswith("top cells disagree"), findings


# Each listed cell is read from the folders given, so one left out of a copy of build/gds
# (or build/dump) fails alone.
@pytest.mark.parametrize("view", ["gds", "dump"])
def test_missing_view_fails(view, tmp_path):
    assert len(CELLS) > 1, CELLS_ERROR or "signoff/ag.toml lists fewer than two cells"
    source, suffix = {"gds": (GDS_FOLDER, "gds"), "dump": (DUMP_FOLDER, "json")}[view]
    absent = CELLS[-1]
    for name in CELLS[:-1]:
        shutil.copy(source / f"{name}.{suffix}", tmp_path)
    folders = {"gds": GDS_FOLDER, "dump": DUMP_FOLDER} | {view: tmp_path}

    failing = {name: readback(name, folders["gds"], folders["dump"]) for name in CELLS}
    assert {name: findings for name, findings in failing.items() if findings} == {
        absent: [f"{tmp_path / absent}.{suffix} is missing"]}
