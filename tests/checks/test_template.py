import functools
import re
import xml.etree.ElementTree as ElementTree
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

from project import DBU, ROOT, kit_root, listed_cells, load_case, to_dbu

KIT = kit_root()
LAYER_PROPERTIES = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
KIT_GDS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
KIT_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
TEMPLATE = ROOT / "doc" / "template.md"
NEIGHBOUR = "sg13g2_inv_1"
SITE = "CoreSite"

FAR = 10_000_000
MOVE = 10  # nm, the smallest change every check must see
BOUNDARY = "prBoundary.boundary"
HEADER = ["item", "layer", "x from", "x to", "y from", "y to"]
ITEMS = ["boundary", "VSS rail", "VDD rail", "substrate tap", "NWell tap", "NWell",
         "pSD over the PMOS row", "pSD over the substrate tap"]
COLUMNS = ["x from", "x to", "y from", "y to"]
EDGES = ["left", "right", "bottom", "top"]

# The well and the implant are the template's bands and nothing else, also between the bands.
CONFINED = {"NWell.drawing", "pSD.drawing"}

SIDES = [("left", False), ("right", False), ("left", True), ("right", True)]
SIDE_NAMES = ["left", "right", "left-flipped", "right-flipped"]


CELLS, CELLS_ERROR = listed_cells()


class TemplateError(Exception):
    pass


def um(value):
    return round(value * DBU, 3)


def um_text(value):
    return f"{value * DBU:.3f}".rstrip("0").rstrip(".")


# KIT

@functools.cache
def layer_sources(path=LAYER_PROPERTIES):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise TemplateError(f"cannot read the layer properties {path}: {error!r}") from error

    sources = {}
    for properties in tree.getroot().iter("properties"):
        name = (properties.findtext("name") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (properties.findtext("source") or "").strip())
        if name and match:
            sources[name] = (int(match[1]), int(match[2]))
    return sources


def read_site(path=KIT_LEF, name=SITE):
    """Width and height of the LEF's site block, in dbu."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TemplateError(f"cannot read {path}: {error!r}") from error

    body, inside, found = [], False, False
    for line in lines:
        words = line.split("#")[0].replace(";", " ; ").split()
        if not inside:
            if words == ["SITE", name]:
                if found:
                    raise TemplateError(f"{path}: SITE {name} appears twice")
                found = inside = True
            continue
        if words == ["END", name]:
            inside = False
            continue
        body += words
    if not found:
        raise TemplateError(f"{path} has no SITE {name}")
    if inside:
        raise TemplateError(f"{path}: SITE {name} has no END {name}")

    sizes = [statement for statement in " ".join(body).split(";")
             if statement.split()[:1] == ["SIZE"]]
    if len(sizes) != 1:
        raise TemplateError(f"{path}: SITE {name} has {len(sizes)} SIZE statements, not one")
    words = sizes[0].split()
    try:
        if len(words) != 4 or words[2] != "BY":
            raise ValueError(f"{sizes[0].strip()!r} is not SIZE width BY height")
        width, height = to_dbu(words[1]), to_dbu(words[3])
    except ValueError as error:
        raise TemplateError(f"{path}: SITE {name}: {error}") from error
    if width <= 0 or height <= 0:
        raise TemplateError(f"{path}: SITE {name} has an empty SIZE")
    return width, height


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


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def table_lines(lines, path):
    """Line numbers of the template table's rows, after its header and separator."""
    start = next((number for number, line in enumerate(lines)
                  if line.lstrip().startswith("|") and table_cells(line)[:len(HEADER)] == HEADER), None)
    if start is None:
        raise TemplateError(f"{path} has no table headed | {' | '.join(HEADER)} |")
    if start + 1 >= len(lines) or not all(re.fullmatch(r":?-+:?", cell)
                                          for cell in table_cells(lines[start + 1])):
        raise TemplateError(f"{path}:{start + 2}: the template table has no separator line")

    numbers = []
    for number in range(start + 2, len(lines)):
        if not lines[number].lstrip().startswith("|"):
            break
        numbers.append(number)
    if not numbers:
        raise TemplateError(f"{path}:{start + 1}: the template table has no rows")
    return start, numbers


def read_template(path=TEMPLATE):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TemplateError(f"cannot read the template {path}: {error!r}") from error

    start, numbers = table_lines(lines, path)
    columns = len(table_cells(lines[start]))
    rows = []
    for number in numbers:
        fields = table_cells(lines[number])
        where = f"{path}:{number + 1}"
        if len(fields) != columns:
            raise TemplateError(f"{where}: {len(fields)} columns where the header has {columns}")
        item, layer, x_from, x_to, y_from, y_to = fields[:len(HEADER)]
        if layer not in layer_sources():
            raise TemplateError(f"{where}: layer {layer!r} is not in {LAYER_PROPERTIES}")
        try:
            row = Row(item, layer, layer_sources()[layer], x_length(x_from), x_length(x_to),
                      to_dbu(y_from), to_dbu(y_to))
        except ValueError as error:
            raise TemplateError(f"{where}: {error}") from error
        if row.y_from >= row.y_to or row.box(1).width() <= 0:
            raise TemplateError(f"{where}: {item} is an empty rectangle")
        rows.append(row)

    items = [row.item for row in rows]
    if items != ITEMS:
        raise TemplateError(f"{path}: the template table lists {items}, not {ITEMS}")
    if rows[0].layer != BOUNDARY:
        raise TemplateError(f"{path}: the boundary is not on {BOUNDARY}")
    return rows


def bands(template):
    return [row for row in template if row.layer != BOUNDARY]


def boundary_row(template):
    return next(row for row in template if row.layer == BOUNDARY)


# LAYOUTS

def layer_region(cell, source):
    index = cell.layout().find_layer(*source)
    region = kdb.Region()
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def read_layout(path, name):
    """The cell and its width, the width of its boundary."""
    if not Path(path).is_file():
        raise TemplateError(f"{path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"klayout cannot read {path}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise TemplateError(f"{path} has no cell {name}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise TemplateError(f"{path} has a database unit of {layout.dbu} um, not {DBU}")
    boundary = layer_region(cell, layer_sources()[BOUNDARY]).bbox()
    if boundary.empty():
        raise TemplateError(f"{name} in {path} has no {BOUNDARY}")
    return layout, cell, boundary.width()


def nearest_edges(gaps, middle):
    """Bottom and top of the covered range around middle, from the (bottom, top) of every gap."""
    bottom, top = -FAR, FAR
    for gap_bottom, gap_top in gaps:
        if gap_top <= middle:
            bottom = max(bottom, gap_top)
        elif gap_bottom >= middle:
            top = min(top, gap_bottom)
        else:
            return None
    return bottom, top


def band_edges(region, box, row):
    """Bottom and top of the y range around the band's middle that the layer covers across box."""
    column = kdb.Region(kdb.Box(box.left, -FAR, box.right, FAR))
    gaps = [(gap.bbox().bottom, gap.bbox().top) for gap in (column - region).each()]
    return nearest_edges(gaps, (row.y_from + row.y_to) // 2)


def describe(region):
    if region.is_empty():
        return "nothing"
    return f"{region.count()} piece(s) within {region.bbox().to_dtype(DBU)}"


def template_faults(cell, width, template, site):
    """Every way in which the cell's template shapes differ from the table, as text."""
    site_width, _ = site
    regions = {row.layer: layer_region(cell, row.source) for row in template}
    drawn = {}
    for row in bands(template):
        drawn.setdefault(row.layer, kdb.Region()).insert(row.box(width))

    wrong = []
    if width % site_width:
        wrong.append(f"{um(width)} um wide, not a whole number of {um(site_width)} um sites")

    boundary = boundary_row(template)
    expected = kdb.Region(boundary.box(width))
    if not (regions[BOUNDARY] ^ expected).is_empty():
        wrong.append(f"boundary: {BOUNDARY} is {describe(regions[BOUNDARY])}, "
                     f"not {expected.bbox().to_dtype(DBU)}")

    for row in bands(template):
        missing = kdb.Region(row.box(width)) - regions[row.layer]
        if not missing.is_empty():
            wrong.append(f"{row.item}: {row.layer} misses {describe(missing)}")

        edges = band_edges(regions[row.layer], row.box(width), row)
        if edges != (row.y_from, row.y_to):
            found = f"y {um(edges[0])} to {um(edges[1])}" if edges else "no band"
            wrong.append(f"{row.item}: {row.layer} covers {found} across the cell, "
                         f"not y {um(row.y_from)} to {um(row.y_to)}")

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
    return wrong


# FIXTURES

def must(function, *arguments):
    try:
        return function(*arguments)
    except TemplateError as error:
        pytest.fail(str(error))


@functools.cache
def template():
    return must(read_template)


@functools.cache
def site():
    return must(read_site)


@functools.cache
def read_cell(name):
    return must(read_layout, ROOT / "build" / "gds" / f"{name}.gds", name)


@functools.cache
def read_neighbour():
    return must(read_layout, KIT_GDS, NEIGHBOUR)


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


# CHECKS

def test_cells_listed():
    assert not CELLS_ERROR, CELLS_ERROR
    assert CELLS, f"no cells listed under [library] in {ROOT / 'signoff' / 'ag.toml'}"


def test_boundary_is_core_site():
    boundary = boundary_row(template())
    site_width, site_height = site()
    assert (boundary.x_from, boundary.x_to, boundary.y_from, boundary.y_to) == (
        (0, 0), (1, 0), 0, site_height), (
        f"{TEMPLATE}: the boundary row is not 0 to W by 0 to {um(site_height)}, "
        f"the height of {SITE} in {KIT_LEF}")


@pytest.mark.parametrize("name", CELLS)
def test_template_shapes(name):
    _, cell, width = read_cell(name)
    wrong = template_faults(cell, width, template(), site())
    assert not wrong, f"{name} against the template: " + "; ".join(wrong)


@pytest.mark.parametrize(("side", "flipped"), SIDES, ids=SIDE_NAMES)
@pytest.mark.parametrize("name", CELLS)
def test_abutment(name, side, flipped):
    layout, parts = join(name, side, flipped)
    left = min(part.left for part in parts)
    right = max(part.left + part.width for part in parts)

    wrong = []
    for row in bands(template()):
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


# MUST FAIL: THE TABLE

def moved_number(text, delta):
    widths, offset = x_length(text)
    offset += delta
    if not widths:
        return um_text(offset)
    return "W" if offset == 0 else f"W{'+' if offset > 0 else '-'}{um_text(abs(offset))}"


def moved_table(path, item, column, delta):
    """The real template document with one number of the table moved by delta nm."""
    lines = TEMPLATE.read_text().splitlines()
    _, numbers = table_lines(lines, TEMPLATE)
    for number in numbers:
        fields = table_cells(lines[number])
        if fields[0] == item:
            index = HEADER.index(column)
            fields[index] = moved_number(fields[index], delta)
            lines[number] = "| " + " | ".join(fields) + " |"
            path.write_text("\n".join(lines) + "\n")
            return path
    raise TemplateError(f"{TEMPLATE} has no row {item!r}")


def first_cell():
    if not CELLS:
        pytest.fail(CELLS_ERROR or "no cells listed")
    return read_cell(CELLS[0])


@pytest.mark.parametrize("delta", [MOVE, -MOVE], ids=["up", "down"])
@pytest.mark.parametrize("column", COLUMNS)
@pytest.mark.parametrize("item", ITEMS)
def test_moved_table_number_fails(tmp_path, item, column, delta):
    moved = must(moved_table, tmp_path / "template.md", item, column, delta)
    rows = must(read_template, moved)
    _, cell, width = first_cell()
    wrong = template_faults(cell, width, rows, site())
    assert wrong, f"{item} {column} moved by {delta} nm in the table passes against {CELLS[0]}"


def test_unmoved_table_passes(tmp_path):
    copy = tmp_path / "template.md"
    copy.write_text(TEMPLATE.read_text())
    _, cell, width = first_cell()
    assert template_faults(cell, width, must(read_template, copy), site()) == []


def broken_tables():
    text = TEMPLATE.read_text()
    vss = next(line for line in text.splitlines() if line.startswith("| VSS rail "))
    nwell = next(line for line in text.splitlines() if line.startswith("| NWell |"))
    header = "| " + " | ".join(HEADER) + " |"
    return {
        "no table": re.sub(r"(?m)^\|.*\n", "", text),
        "no separator": text.replace(header + "\n|---", header + "\n|ooo"),
        "no rows": re.sub(r"(?m)^\| (?!item \|).*\n", "", text),
        "garbled number": text.replace(vss, vss.replace("-0.22", "-0.2x")),
        "garbled width": text.replace(nwell, nwell.replace("W+0.24", "V+0.24")),
        "short row": text.replace(vss, vss.rsplit("|", 2)[0] + "|"),
        "unknown layer": text.replace(vss, vss.replace("Metal1.drawing", "Metal9.drawing")),
        "missing row": text.replace(vss + "\n", ""),
        "row twice": text.replace(vss, vss + "\n" + vss),
        "empty band": text.replace(vss, vss.replace("| -0.22 | 0.22 |", "| 0.22 | 0.22 |")),
    }


@pytest.mark.parametrize("case", list(broken_tables()))
def test_broken_table_fails(tmp_path, case):
    path = tmp_path / "template.md"
    path.write_text(broken_tables()[case])
    with pytest.raises(TemplateError):
        read_template(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TemplateError):
        read_template(tmp_path / "template.md")


# MUST FAIL: THE CELL

@pytest.mark.parametrize("delta", [MOVE, -MOVE], ids=["up", "down"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("item", ITEMS)
def test_moved_cell_edge_fails(tmp_path, item, edge, delta):
    generator = load_case("template_edge")
    row = next(row for row in template() if row.item == item)
    _, _, width = first_cell()
    target = tmp_path / f"{CELLS[0]}.gds"
    generator.move_edge(ROOT / "build" / "gds" / f"{CELLS[0]}.gds", CELLS[0], row.source,
                        row.box(width), edge, delta, target)

    _, cell, moved_width = must(read_layout, target, CELLS[0])
    wrong = template_faults(cell, moved_width, template(), site())
    assert wrong, f"{CELLS[0]} with the {edge} edge of its {item} moved by {delta} nm passes"


def test_unmoved_cell_passes(tmp_path):
    generator = load_case("template_edge")
    row = bands(template())[0]
    _, _, width = first_cell()
    target = tmp_path / f"{CELLS[0]}.gds"
    generator.move_edge(ROOT / "build" / "gds" / f"{CELLS[0]}.gds", CELLS[0], row.source,
                        row.box(width), "top", 0, target)

    _, cell, moved_width = must(read_layout, target, CELLS[0])
    assert template_faults(cell, moved_width, template(), site()) == []


# MUST FAIL: THE SITE

GOOD_SITE = """SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite
"""


def test_site_read(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(GOOD_SITE + "MACRO x\n  SITE CoreSite ;\nEND x\n")
    assert read_site(path) == (480, 3780)


@pytest.mark.parametrize("text", [
    "",
    "MACRO x\n  SITE CoreSite ;\nEND x\n",
    GOOD_SITE.replace("END  CoreSite\n", ""),
    GOOD_SITE + GOOD_SITE,
    GOOD_SITE.replace("    SIZE        0.48 BY 3.78 ;\n", ""),
    GOOD_SITE.replace("0.48 BY 3.78", "0.48 3.78"),
    GOOD_SITE.replace("0.48 BY 3.78", "0.4B BY 3.78"),
    GOOD_SITE.replace("0.48 BY 3.78", "0.48 BY 3.78 ;\n    SIZE 0.48 BY 3.78"),
    GOOD_SITE.replace("0.48 BY 3.78", "0 BY 3.78"),
], ids=["empty", "only referred to", "no end", "twice", "no size", "no by", "garbled width",
        "two sizes", "zero width"])
def test_broken_site_fails(tmp_path, text):
    path = tmp_path / "cells.lef"
    path.write_text(text)
    with pytest.raises(TemplateError):
        read_site(path)


def test_missing_site_file_fails(tmp_path):
    with pytest.raises(TemplateError):
        read_site(tmp_path / "cells.lef")


# EDGE PICKING

@pytest.mark.parametrize("gaps", [[(-FAR, -600), (-400, -220), (220, FAR)],
                                  [(220, FAR), (-400, -220), (-FAR, -600)]],
                         ids=["nearer last", "nearer first"])
def test_nearest_bottom(gaps):
    assert nearest_edges(gaps, 0) == (-220, 220)


@pytest.mark.parametrize("gaps", [[(-FAR, -220), (220, 400), (600, FAR)],
                                  [(600, FAR), (220, 400), (-FAR, -220)]],
                         ids=["nearer first", "nearer last"])
def test_nearest_top(gaps):
    assert nearest_edges(gaps, 0) == (-220, 220)


def test_gap_across_middle():
    assert nearest_edges([(-FAR, -220), (-10, 10), (220, FAR)], 0) is None


@pytest.mark.parametrize("order", [1, -1], ids=["rail first", "rail last"])
def test_band_edges_beside_other_bars(order):
    shapes = [kdb.Box(0, -220, 1440, 220), kdb.Box(0, -600, 1440, -400),
              kdb.Box(0, 400, 1440, 600), kdb.Box(300, 220, 500, 1200)]
    region = kdb.Region()
    for shape in shapes[::order]:
        region.insert(shape)
    row = Row("VSS rail", "Metal1.drawing", (8, 0), (0, 0), (1, 0), -220, 220)
    assert band_edges(region.merged(), row.box(1440), row) == (-220, 220)


# SURVEY OF THE KIT

SURVEY_SENTENCE = re.compile(r"counts (\d+) of the kit's (\d+) logic cells that match it in every band"
                             r".*? and (\d+) that have every band at the table's y edges", re.S)

LOGIC_LEF = """MACRO sg13g2_a
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END sg13g2_a
MACRO sg13g2_b
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
END sg13g2_b
MACRO sg13g2_c
  CLASS CORE ANTENNACELL ;
  SIZE 0.48 BY 3.78 ;
END sg13g2_c
MACRO sg13g2_d
  CLASS BLOCK ;
  SIZE 4.8 BY 4.8 ;
END sg13g2_d
"""


def test_survey_counts_in_document():
    survey = load_case("template_survey")
    results = must(survey.survey)
    matching = sum(1 for wrong, _ in results.values() if not wrong)
    edges = sum(1 for _, match in results.values() if match)

    found = SURVEY_SENTENCE.search(" ".join(TEMPLATE.read_text().split()))
    assert found, f"{TEMPLATE} states no survey count in the form {SURVEY_SENTENCE.pattern!r}"
    stated = tuple(int(number) for number in found.groups())
    assert stated == (matching, len(results), edges), (
        f"{TEMPLATE} states {stated[0]} of {stated[1]} logic cells matching and {stated[2]} at the "
        f"y edges; tests/cases/template_survey.py counts {matching} of {len(results)} and {edges}")


def test_survey_logic_cells(tmp_path):
    survey = load_case("template_survey")
    path = tmp_path / "cells.lef"
    path.write_text(LOGIC_LEF)
    assert survey.logic_cells(survey.read_macros(path)) == ["sg13g2_a", "sg13g2_c"]


@pytest.mark.parametrize("text", [
    "",
    LOGIC_LEF.replace("END sg13g2_d\n", ""),
    LOGIC_LEF.replace("  SIZE 0.96 BY 3.78 ;\n", ""),
    LOGIC_LEF.replace("0.96 BY 3.78", "0.96 3.78"),
    LOGIC_LEF.replace("0.96 BY 3.78", "0.9x BY 3.78"),
    LOGIC_LEF.replace("  CLASS CORE ;\n", ""),
], ids=["empty", "no end", "no size", "no by", "garbled size", "no class"])
def test_survey_broken_lef_fails(tmp_path, text):
    survey = load_case("template_survey")
    path = tmp_path / "cells.lef"
    path.write_text(text)
    with pytest.raises(TemplateError):
        survey.read_macros(path)


def test_survey_cell_missing_from_gds_fails(tmp_path):
    survey = load_case("template_survey")
    lef = tmp_path / "cells.lef"
    lef.write_text(KIT_LEF.read_text() + LOGIC_LEF)
    with pytest.raises(TemplateError):
        survey.survey(TEMPLATE, lef, KIT_GDS)
