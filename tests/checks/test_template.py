import functools
import re
import xml.etree.ElementTree as ElementTree
from collections import namedtuple
from dataclasses import dataclass

import klayout.db as kdb
import pytest

from project import DBU, ROOT, kit_root, listed_cells, read_gds, to_dbu

KIT = kit_root()
LAYER_PROPERTIES = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
KIT_GDS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
NEIGHBOUR = "sg13g2_inv_1"

SITE_WIDTH = 480
ROW_HEIGHT = 3780
FAR = 10_000_000
BOUNDARY = "prBoundary.boundary"
HEADER = ["item", "layer", "x from", "x to", "y from", "y to"]

# The well and the implant are the template's bands and nothing else, also between the bands.
CONFINED = {"NWell.drawing", "pSD.drawing"}

SIDES = [("left", False), ("right", False), ("left", True), ("right", True)]
SIDE_NAMES = ["left", "right", "left-flipped", "right-flipped"]


CELLS, CELLS_ERROR = listed_cells()


def um(value):
    return round(value * DBU, 3)


# TEMPLATE

@dataclass(frozen=True)
class Row:
    item: str
    layer: str
    source: tuple
    x_from: tuple
    x_to: tuple
    y_from: int
    y_to: int

    def box(self, width, left=0):
        return kdb.Box(left + self.x_from[0] * width + self.x_from[1], self.y_from,
                       left + self.x_to[0] * width + self.x_to[1], self.y_to)

    def strip(self):
        return kdb.Box(-FAR, self.y_from, FAR, self.y_to)


Part = namedtuple("Part", "name cell left width trans")


def x_length(text):
    """'W', 'W+0.24', 'W-0.24' or a number, as (widths, offset in dbu)."""
    text = text.replace(" ", "")
    if text == "W":
        return 1, 0
    if text.startswith("W") and text[1:2] in ("+", "-"):
        return 1, to_dbu(text[1:])
    return 0, to_dbu(text)


@functools.cache
def layer_sources():
    try:
        tree = ElementTree.parse(LAYER_PROPERTIES)
    except (OSError, ElementTree.ParseError) as error:
        pytest.fail(f"cannot read the layer properties {LAYER_PROPERTIES}: {error!r}")

    sources = {}
    for properties in tree.getroot().iter("properties"):
        name = (properties.findtext("name") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (properties.findtext("source") or "").strip())
        if name and match:
            sources[name] = (int(match[1]), int(match[2]))
    return sources


def read_template():
    path = ROOT / "doc" / "template.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        pytest.fail(f"cannot read the template {path}: {error!r}")

    def cells(line):
        return [cell.strip() for cell in line.strip().strip("|").split("|")]

    start = next((number for number, line in enumerate(lines)
                  if line.lstrip().startswith("|") and cells(line)[:len(HEADER)] == HEADER), None)
    if start is None:
        pytest.fail(f"{path} has no table headed | {' | '.join(HEADER)} |")
    columns = len(cells(lines[start]))
    if start + 1 >= len(lines) or not all(re.fullmatch(r":?-+:?", cell)
                                          for cell in cells(lines[start + 1])):
        pytest.fail(f"{path}:{start + 2}: the template table has no separator line")

    rows = []
    for number in range(start + 2, len(lines)):
        line = lines[number]
        if not line.lstrip().startswith("|"):
            break
        fields = cells(line)
        where = f"{path}:{number + 1}"
        if len(fields) != columns:
            pytest.fail(f"{where}: {len(fields)} columns where the header has {columns}")
        item, layer, x_from, x_to, y_from, y_to = fields[:len(HEADER)]
        if layer not in layer_sources():
            pytest.fail(f"{where}: layer {layer!r} is not in {LAYER_PROPERTIES}")
        try:
            row = Row(item, layer, layer_sources()[layer], x_length(x_from), x_length(x_to),
                      to_dbu(y_from), to_dbu(y_to))
        except ValueError as error:
            pytest.fail(f"{where}: {error}")
        if row.y_from >= row.y_to or row.box(SITE_WIDTH).width() <= 0:
            pytest.fail(f"{where}: {item} is an empty rectangle")
        rows.append(row)

    if not rows:
        pytest.fail(f"{path}:{start + 1}: the template table has no rows")
    if not any(row.layer == BOUNDARY for row in rows):
        pytest.fail(f"{path}: the template table has no {BOUNDARY} row")
    return rows


def bands(template):
    return [row for row in template if row.layer != BOUNDARY]


# LAYOUTS

def layer_region(cell, source):
    index = cell.layout().find_layer(*source)
    region = kdb.Region()
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def read_layout(path, name):
    layout, cell = read_gds(path, name)
    if abs(layout.dbu - DBU) > 1e-12:
        pytest.fail(f"{path} has a database unit of {layout.dbu} um, not {DBU}")
    boundary = layer_region(cell, layer_sources()[BOUNDARY]).bbox()
    if boundary.empty():
        pytest.fail(f"{name} in {path} has no {BOUNDARY}")
    return layout, cell, boundary.width()


@functools.cache
def read_cell(name):
    return read_layout(ROOT / "build" / "gds" / f"{name}.gds", name)


@functools.cache
def read_neighbour():
    return read_layout(KIT_GDS, NEIGHBOUR)


def join(name, side, flipped):
    """A row of the cell at x = 0 with sg13g2_inv_1 against the given side."""
    _, cell, width = read_cell(name)
    _, neighbour, neighbour_width = read_neighbour()
    neighbour_left = -neighbour_width if side == "left" else width
    # mirrored about the y axis, then moved back onto 0..W
    cell_trans = kdb.Trans(width, 0) * kdb.Trans.M90 if flipped else kdb.Trans()
    placements = [(cell, 0, width, cell_trans),
                  (neighbour, neighbour_left, neighbour_width, kdb.Trans(neighbour_left, 0))]

    layout = kdb.Layout()
    layout.dbu = DBU
    joined = layout.create_cell("joined")
    parts = []
    for source, left, part_width, trans in placements:
        part = layout.create_cell(source.name)
        part.copy_tree(source)
        joined.insert(kdb.CellInstArray(part.cell_index(), trans))
        parts.append(Part(source.name, part, left, part_width, trans))
    return layout, parts


def band_edges(region, box, row):
    """Bottom and top of the y range around the band's middle that the layer covers across box."""
    middle = (row.y_from + row.y_to) // 2
    bottom, top = -FAR, FAR
    for gap in (kdb.Region(kdb.Box(box.left, -FAR, box.right, FAR)) - region).each():
        gap_box = gap.bbox()
        if gap_box.top <= middle:
            bottom = max(bottom, gap_box.top)
        elif gap_box.bottom >= middle:
            top = min(top, gap_box.bottom)
        else:
            return None
    return um(bottom), um(top)


def describe(region):
    if region.is_empty():
        return "nothing"
    return f"{region.count()} piece(s) within {region.bbox().to_dtype(DBU)}"


# CHECKS

def test_cells_listed():
    assert not CELLS_ERROR, CELLS_ERROR
    assert CELLS, f"no cells listed under [library] in {ROOT / 'signoff' / 'ag.toml'}"


def test_template_table():
    template = read_template()
    assert bands(template), "the template table has no bands beside the boundary"


@pytest.mark.parametrize("name", CELLS)
def test_boundary(name):
    _, cell, width = read_cell(name)
    boundary = layer_region(cell, layer_sources()[BOUNDARY])
    expected = kdb.Box(0, 0, width, ROW_HEIGHT)

    assert width % SITE_WIDTH == 0, (
        f"{name} is {um(width)} um wide, not a whole number of {um(SITE_WIDTH)} um sites")
    assert (boundary ^ kdb.Region(expected)).is_empty(), (
        f"{name} {BOUNDARY} is {describe(boundary)}, not {expected.to_dtype(DBU)}")


@pytest.mark.parametrize("name", CELLS)
def test_template_shapes(name):
    template = read_template()
    _, cell, width = read_cell(name)
    regions = {row.layer: layer_region(cell, row.source) for row in template}
    drawn = {}
    for row in bands(template):
        drawn.setdefault(row.layer, kdb.Region()).insert(row.box(width))

    wrong = []
    for row in template:
        missing = kdb.Region(row.box(width)) - regions[row.layer]
        if not missing.is_empty():
            wrong.append(f"{row.item}: {row.layer} misses {describe(missing)}")

    for row in bands(template):
        stray = (regions[row.layer] & kdb.Region(row.strip())) - drawn[row.layer]
        if not stray.is_empty():
            wrong.append(f"{row.item}: {row.layer} beside the band, {describe(stray)}")

    for layer, band_region in drawn.items():
        extent = band_region.bbox()
        if layer in CONFINED:
            stray = regions[layer] - band_region
        else:
            stray = regions[layer] - kdb.Region(kdb.Box(-FAR, extent.bottom, FAR, extent.top))
        if not stray.is_empty():
            wrong.append(f"{layer} outside the template's bands, {describe(stray)}")

    assert not wrong, f"{name} against the template: " + "; ".join(wrong)


@pytest.mark.parametrize(("side", "flipped"), SIDES, ids=SIDE_NAMES)
@pytest.mark.parametrize("name", CELLS)
def test_abutment(name, side, flipped):
    template = read_template()
    layout, parts = join(name, side, flipped)
    left = min(part.left for part in parts)
    right = max(part.left + part.width for part in parts)

    wrong = []
    for row in bands(template):
        band = layer_region(layout.cell("joined"), row.source) & kdb.Region(row.strip())
        expected = row.box(right - left, left)
        if not (band ^ kdb.Region(expected)).is_empty():
            wrong.append(f"{row.item}: {row.layer} is {describe(band)}, "
                         f"not one band {expected.to_dtype(DBU)}")

        edges = {part.name: band_edges(layer_region(part.cell, row.source).transformed(part.trans),
                                       row.box(part.width, part.left), row)
                 for part in parts}
        if len(set(edges.values())) != 1:
            wrong.append(f"{row.item}: {row.layer} y edges differ, " + ", ".join(
                f"{part_name} {edge or 'no band'}" for part_name, edge in edges.items()))

    where = f"{NEIGHBOUR} against the {side} of {'flipped ' if flipped else ''}{name}"
    assert not wrong, f"{where}: " + "; ".join(wrong)
