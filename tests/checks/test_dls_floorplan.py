"""driver_logic_segmented's routed DEF against the specification's pnr_params: rows and slices,
pin sides and margins, OUT's feed between the rows and its corridor."""
import heapq
import json
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from project import ROOT, kit_root, read_lef

DESIGN = "driver_logic_segmented"
DEF = ROOT / "build" / "block" / DESIGN / f"{DESIGN}.def"
FIXTURE = ROOT / "tests" / "fixtures" / f"{DESIGN}.json"
SLICE = "ag_pdslice_2"
SLICE_LEF = ROOT / "build" / "views" / "lef" / f"{SLICE}.lef"
SLICE_PORT = "DATA_IN"
OUT = "OUT"
LEG = re.compile(r"LEG_(\d+)(?:_|$)")

# All lengths in nanometres, which is the DEF's unit.
UNITS = 1000
TRACKS = {"top": 420, "bottom": 420, "left": 480, "right": 480}   # Metal3 in y, Metal2 in x
METAL3_PITCH = 420
TOLERANCE = 1                  # between the wire lengths of paired rows
LANDING_LAYER, COLUMN_LAYER, FEED_LAYER = "Metal1", "Metal2", "Metal3"
FLIPPED = {"S", "FS"}
SIDES = ("top", "bottom", "left", "right")
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
# A pin's offsets turn with its orientation about its placement point.
PIN_TURNS = {"N": lambda x, y: (x, y), "S": lambda x, y: (-x, -y),
             "FN": lambda x, y: (-x, y), "FS": lambda x, y: (x, -y)}


class CheckError(Exception):
    pass


# PARAMETERS

@dataclass
class Params:
    num_rows: int
    y_corridor_tracks: int
    io_buffer_tracks: int
    pin_sides: dict


def read_params(path):
    """The specification's pnr_params, refused if any the checks use is missing or not what it should be."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    try:
        params = json.loads(path.read_text())["pnr_params"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read pnr_params in {path}: {error!r}") from None
    if not isinstance(params, dict):
        raise CheckError(f"{path}: pnr_params is not an object")
    values = {}
    for name, least in (("num_rows", 1), ("y_corridor_tracks", 1), ("io_buffer_tracks", 0)):
        value = params.get(name)
        if type(value) is not int or value < least:
            raise CheckError(f"{path}: pnr_params {name} is {value!r}, not a whole number of at least {least}")
        values[name] = value
    sides = params.get("pin_sides")
    if not isinstance(sides, dict) or not sides:
        raise CheckError(f"{path}: pnr_params pin_sides is {sides!r}, not a map of pins to sides")
    for pin, side in sides.items():
        if side not in SIDES:
            raise CheckError(f"{path}: pnr_params puts {pin} on {side!r}, not one of {', '.join(SIDES)}")
    return Params(pin_sides=dict(sides), **values)


# LEF

@dataclass
class Kit:
    widths: dict                   # routing layer: default wire width
    vias: dict                     # via: {layer: [rect]}, about the via's centre
    site: tuple                    # (width, height) of each row's site
    slice_size: tuple
    slice_port: list               # the slice's DATA_IN rects on LANDING_LAYER


def microns(word, where):
    if not re.fullmatch(r"[+-]?\d+(\.\d+)?", word):
        raise CheckError(f"{where}: {word!r} is not a number")
    return round(float(word) * UNITS)


def read_tech_lef(path):
    """Routing layers' default widths and the fixed vias' rectangles."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    widths, vias, routing = {}, {}, set()
    block = via_layer = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        keyword = words[0].upper()
        if block is None:
            if keyword == "LAYER" and len(words) == 2:
                block = ("LAYER", words[1])
            elif keyword == "VIA" and len(words) in (2, 3):
                block, via_layer = ("VIA", words[1]), None
                vias[words[1]] = defaultdict(list)
            elif keyword in ("VIARULE", "SITE", "MACRO", "NONDEFAULTRULE", "UNITS", "PROPERTYDEFINITIONS"):
                block = (keyword, words[1] if len(words) > 1 else keyword)
            continue
        if keyword == "END" and words[1:] == [block[1]]:
            block = None
        elif block[0] == "LAYER":
            if words == ["TYPE", "ROUTING", ";"]:
                routing.add(block[1])
            elif keyword == "WIDTH" and len(words) == 3 and words[2] == ";":
                widths.setdefault(block[1], microns(words[1], where))
        elif block[0] == "VIA":
            if keyword == "LAYER":
                via_layer = words[1]
            elif keyword == "RECT":
                if via_layer is None or len(words) != 6 or words[5] != ";":
                    raise CheckError(f"{where}: cannot read {line.strip()!r}")
                left, bottom, right, top = (microns(word, where) for word in words[1:5])
                vias[block[1]][via_layer].append((min(left, right), min(bottom, top),
                                                  max(left, right), max(bottom, top)))
    if block is not None:
        raise CheckError(f"{path}: {block[0]} {block[1]} has no END")
    widths = {layer: width for layer, width in widths.items() if layer in routing}
    for layer in (LANDING_LAYER, COLUMN_LAYER, FEED_LAYER):
        if layer not in widths:
            raise CheckError(f"{path} gives no width for the routing layer {layer}")
    return widths, {name: dict(layers) for name, layers in vias.items()}


def read_site(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    found = re.search(rf"^\s*SITE\s+{re.escape(name)}\s*\n(.*?)^\s*END\s+{re.escape(name)}\b",
                      path.read_text(), re.MULTILINE | re.DOTALL)
    size = found and re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1))
    if not size:
        raise CheckError(f"{path} has no SIZE for the site {name}")
    return microns(size.group(1), path), microns(size.group(2), path)


def read_slice(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; make views writes it")
    text = path.read_text()
    try:
        macro, pins = read_lef(text)
    except ValueError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if macro != SLICE or size is None:
        raise CheckError(f"{path} holds no {SLICE} with a SIZE")
    port = pins.get(SLICE_PORT)
    rects = [rect[1:] for rect in port.rects if rect[0] == LANDING_LAYER] if port else []
    if not rects:
        raise CheckError(f"{path}: {SLICE} has no {SLICE_PORT} on {LANDING_LAYER}")
    return (microns(size.group(1), path), microns(size.group(2), path)), rects


def read_kit(tech_lef, cell_lef, slice_lef, site="CoreSite"):
    widths, vias = read_tech_lef(tech_lef)
    slice_size, slice_port = read_slice(slice_lef)
    return Kit(widths, vias, read_site(cell_lef, site), slice_size, slice_port)


# DEF

@dataclass
class Row:
    name: str
    x: int
    y: int
    orient: str
    sites: int
    step: int


@dataclass
class Component:
    master: str
    x: int
    y: int
    orient: str


@dataclass
class Pin:
    net: str = None
    special: bool = False
    shapes: list = field(default_factory=list)      # (layer, rect), placed


@dataclass
class Route:
    layer: str
    width: int                                      # None on a regular net: the layer's width
    # ("point", (x, y), ext), ("via", name), ("patch", offsets) and ("virtual", (x, y)), in order
    items: list = field(default_factory=list)


@dataclass
class Block:
    die: tuple
    rows: list
    components: dict
    pins: dict
    vias: dict                                      # the DEF's own vias, as Kit.vias
    special: dict                                   # net: [Route]
    nets: dict                                      # net: [Route]


class Words:
    """One DEF statement's words, read in order."""

    def __init__(self, words, where):
        self.words, self.index, self.where = words, 0, where

    def fail(self, what):
        shown = " ".join(self.words[:14]) + (" ..." if len(self.words) > 14 else "")
        raise CheckError(f"{self.where}: {what} in '{shown}'")

    def more(self):
        return self.index < len(self.words)

    def peek(self, ahead=0):
        index = self.index + ahead
        return self.words[index] if index < len(self.words) else None

    def take(self):
        if not self.more():
            self.fail("the statement ends early")
        self.index += 1
        return self.words[self.index - 1]

    def expect(self, *words):
        for word in words:
            if self.take() != word:
                self.fail(f"{word!r} expected, {self.words[self.index - 1]!r} found")

    def integer(self):
        word = self.take()
        if not re.fullmatch(r"-?\d+", word):
            self.fail(f"{word!r} is not a whole number")
        return int(word)

    def point(self, previous=None):
        """( x y [ext] ), where * repeats the previous point's coordinate."""
        self.expect("(")
        values = []
        for axis in (0, 1):
            if self.peek() == "*":
                if previous is None:
                    self.fail("a '*' with no point before it")
                self.take()
                values.append(previous[axis])
            else:
                values.append(self.integer())
        ext = None if self.peek() == ")" else self.integer()
        self.expect(")")
        return tuple(values), ext

    def rect(self):
        (left, bottom), ext1 = self.point()
        (right, top), ext2 = self.point()
        if ext1 is not None or ext2 is not None:
            self.fail("a rectangle's corner has a third value")
        return min(left, right), min(bottom, top), max(left, right), max(bottom, top)

    def orient(self):
        word = self.take()
        if word not in ORIENTS:
            self.fail(f"{word!r} is no orientation")
        return word

    def done(self):
        if self.more():
            self.fail(f"{self.peek()!r} is not understood")


SECTIONS = ("VIAS", "COMPONENTS", "PINS", "BLOCKAGES", "SPECIALNETS", "NETS")
STATEMENTS = ("VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "UNITS", "DIEAREA", "ROW", "TRACKS", "GCELLGRID")


def split_def(text):
    """Top-level statements, and each section's statements after their '-', with the section's count held to."""
    words = re.sub(r"#[^\n]*", "", text).split()
    statements, sections = [], {}

    def statement(start, where):
        try:
            end = words.index(";", start)
        except ValueError:
            raise CheckError(f"{where}: a statement has no ';'") from None
        return words[start:end], end + 1

    index = 0
    while True:
        if index >= len(words):
            raise CheckError("the DEF does not end with END DESIGN")
        keyword = words[index]
        if keyword == "END":
            if words[index + 1:] != ["DESIGN"]:
                raise CheckError(f"the DEF has {' '.join(words[index:index + 4])!r} where END DESIGN should end it")
            return statements, sections
        if keyword in SECTIONS:
            head, index = statement(index, keyword)
            if len(head) != 2 or not head[1].isdigit():
                raise CheckError(f"cannot read the head of {keyword}: {' '.join(head)!r}")
            if keyword in sections:
                raise CheckError(f"the DEF has two {keyword} sections")
            body = []
            while words[index:index + 2] != ["END", keyword]:
                if index >= len(words):
                    raise CheckError(f"{keyword} has no END {keyword}")
                if words[index] != "-":
                    raise CheckError(f"{keyword}: a statement starts with {words[index]!r}, not '-'")
                found, index = statement(index + 1, keyword)
                body.append(found)
            index += 2
            if len(body) != int(head[1]):
                raise CheckError(f"the DEF declares {head[1]} {keyword} but holds {len(body)}")
            sections[keyword] = body
        elif keyword in STATEMENTS:
            found, index = statement(index, keyword)
            statements.append(found)
        else:
            raise CheckError(f"the DEF has an unknown statement {keyword!r}")


def read_components(body):
    components = {}
    for found in body:
        words = Words(found, "COMPONENTS")
        name, master = words.take(), words.take()
        placed = None
        while words.more():
            words.expect("+")
            keyword = words.take()
            if keyword in ("PLACED", "FIXED", "COVER"):
                (x, y), ext = words.point()
                if ext is not None:
                    words.fail("a placement has a third value")
                placed = (x, y, words.orient())
            elif keyword in ("SOURCE", "WEIGHT"):
                words.take()
            elif keyword != "UNPLACED":
                words.fail(f"{keyword!r} is not understood")
        if placed is None:
            words.fail("the component is not placed")
        if name in components:
            words.fail("a second component of that name")
        components[name] = Component(master, *placed)
    return components


def read_pins(body):
    pins = {}
    for found in body:
        words = Words(found, "PINS")
        name = words.take()
        pin, pending = Pin(), []
        while words.more():
            words.expect("+")
            keyword = words.take()
            if keyword == "NET":
                pin.net = words.take()
            elif keyword == "SPECIAL":
                pin.special = True
            elif keyword in ("DIRECTION", "USE"):
                words.take()
            elif keyword == "PORT":
                if pending:
                    words.fail("a port with no placement")
            elif keyword == "LAYER":
                pending.append((words.take(), words.rect()))
            elif keyword in ("PLACED", "FIXED", "COVER"):
                (x, y), ext = words.point()
                orient = words.orient()
                if ext is not None or orient not in PIN_TURNS:
                    words.fail("a placement this check cannot turn")
                for layer, (left, bottom, right, top) in pending:
                    corners = [PIN_TURNS[orient](*corner) for corner in ((left, bottom), (right, top))]
                    xs, ys = [x + cx for cx, _ in corners], [y + cy for _, cy in corners]
                    pin.shapes.append((layer, (min(xs), min(ys), max(xs), max(ys))))
                pending = []
            else:
                words.fail(f"{keyword!r} is not understood")
        if pending:
            words.fail("a pin shape with no placement")
        if pin.net is None or name in pins:
            words.fail("a pin with no net, or a second pin of that name")
        pins[name] = pin
    return pins


def read_vias(body):
    """The DEF's vias, each given by rectangles or by a via rule's cut array."""
    vias = {}
    for found in body:
        words = Words(found, "VIAS")
        name = words.take()
        shapes, rule = defaultdict(list), {}
        while words.more():
            words.expect("+")
            keyword = words.take()
            if keyword == "RECT":
                layer = words.take()
                shapes[layer].append(words.rect())
            elif keyword == "VIARULE":
                rule[keyword] = words.take()
            elif keyword == "LAYERS":
                rule[keyword] = [words.take() for _ in range(3)]
            elif keyword in ("CUTSIZE", "CUTSPACING", "ROWCOL"):
                rule[keyword] = [words.integer() for _ in range(2)]
            elif keyword == "ENCLOSURE":
                rule[keyword] = [words.integer() for _ in range(4)]
            else:
                words.fail(f"{keyword!r} is not understood")
        if rule:
            if set(rule) != {"VIARULE", "LAYERS", "CUTSIZE", "CUTSPACING", "ROWCOL", "ENCLOSURE"} or shapes:
                words.fail("a via rule with parts missing or with rectangles besides")
            (cut_x, cut_y), (space_x, space_y), (rows, columns) = rule["CUTSIZE"], rule["CUTSPACING"], rule["ROWCOL"]
            half_x = (columns * cut_x + (columns - 1) * space_x) / 2
            half_y = (rows * cut_y + (rows - 1) * space_y) / 2
            bottom, cut, top = rule["LAYERS"]
            shapes[cut].append((-half_x, -half_y, half_x, half_y))
            for layer, (enclose_x, enclose_y) in ((bottom, rule["ENCLOSURE"][:2]), (top, rule["ENCLOSURE"][2:])):
                shapes[layer].append((-half_x - enclose_x, -half_y - enclose_y, half_x + enclose_x, half_y + enclose_y))
        if not shapes:
            words.fail("a via with no shapes")
        vias[name] = dict(shapes)
    return vias


def read_wiring(words, special):
    """Paths after ROUTED, FIXED or COVER, up to the next net-level '+'."""
    paths = []
    while True:
        path = Route(words.take(), words.integer() if special else None)
        paths.append(path)
        previous = None
        while words.more():
            word = words.peek()
            if word == "(":
                previous, ext = words.point(previous)
                path.items.append(("point", previous, ext))
            elif word == "NEW":
                words.take()
                break
            elif word == "+":
                if special and words.peek(1) in ("SHAPE", "MASK", "STYLE"):
                    words.take(), words.take(), words.take()
                else:
                    return paths
            elif word in ("MASK", "STYLE", "TAPERRULE"):
                words.take(), words.take()
            elif word == "TAPER":
                words.take()
            elif word == "RECT" and not special:
                words.take()
                words.expect("(")
                offsets = [words.integer() for _ in range(4)]
                words.expect(")")
                path.items.append(("patch", tuple(offsets)))
            elif word == "VIRTUAL" and not special:
                words.take()
                previous, ext = words.point(previous)
                path.items.append(("virtual", previous))
            elif re.fullmatch(r"[A-Za-z_][\w.\[\]/-]*", word):
                words.take()
                if words.peek() in ORIENTS:
                    if words.take() != "N":
                        words.fail(f"via {word} turned, which this check does not draw")
                path.items.append(("via", word))
            else:
                words.fail(f"{word!r} is not understood in a path")
        else:
            return paths


def read_nets(body, special):
    section = "SPECIALNETS" if special else "NETS"
    nets = {}
    for found in body:
        words = Words(found, section)
        name = words.take()
        while words.peek() == "(":
            words.expect("(")
            words.take(), words.take()
            words.expect(")")
        paths = []
        while words.more():
            words.expect("+")
            keyword = words.take()
            if keyword in ("ROUTED", "FIXED", "COVER"):
                paths += read_wiring(words, special)
            elif keyword in ("USE", "SOURCE", "WEIGHT"):
                words.take()
            else:
                words.fail(f"{keyword!r} is not understood")
        if name in nets:
            words.fail("a second net of that name")
        nets[name] = paths
    return nets


def read_block_text(text):
    statements, sections = split_def(text)
    die, rows = None, []
    for found in statements:
        words = Words(found, found[0])
        keyword = words.take()
        if keyword == "UNITS":
            words.expect("DISTANCE", "MICRONS")
            if words.integer() != UNITS:
                words.fail(f"units other than {UNITS} a micron")
            words.done()
        elif keyword == "DIEAREA":
            if die is not None:
                words.fail("a second DIEAREA")
            die = words.rect()
            words.done()
        elif keyword == "ROW":
            name, _ = words.take(), words.take()
            x, y = words.integer(), words.integer()
            orient = words.orient()
            words.expect("DO")
            sites = words.integer()
            words.expect("BY")
            if words.integer() != 1:
                words.fail("a row more than one site high")
            words.expect("STEP")
            step = words.integer()
            words.integer()
            words.done()
            rows.append(Row(name, x, y, orient, sites, step))
    if die is None:
        raise CheckError("the DEF has no DIEAREA")
    for section in ("COMPONENTS", "PINS", "SPECIALNETS", "NETS"):
        if section not in sections:
            raise CheckError(f"the DEF has no {section}")
    return Block(die=die, rows=rows,
                 components=read_components(sections["COMPONENTS"]),
                 pins=read_pins(sections["PINS"]),
                 vias=read_vias(sections.get("VIAS", [])),
                 special=read_nets(sections["SPECIALNETS"], True),
                 nets=read_nets(sections["NETS"], False))


def read_block(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; make blocks writes it")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    try:
        return read_block_text(text)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None


# GEOMETRY

@dataclass
class Wires:
    segments: list                 # (layer, start, end, rect)
    vias: list                     # (name, x, y, {layer: [rect]})
    patches: list                  # (layer, rect)


def routing_layers(kit, shapes):
    return [layer for layer in shapes if layer in kit.widths]


def draw(block, kit, paths, special):
    """Wire centrelines with their rectangles, vias and patches; a path goes on after a via on its other layer."""
    wires = Wires([], [], [])
    for path in paths:
        layer, previous, previous_ext = path.layer, None, None
        for kind, *values in path.items:
            if kind in ("point", "virtual"):
                point = values[0]
                ext = values[1] if kind == "point" else None
                if kind == "point" and previous is not None:
                    if layer not in kit.widths:
                        raise CheckError(f"a wire on {layer}, which is no routing layer")
                    width = kit.widths[layer] if path.width is None else path.width
                    default = 0 if special else width // 2
                    start_ext = default if previous_ext is None else previous_ext
                    end_ext = default if ext is None else ext
                    (x0, y0), (x1, y1) = sorted([previous, point])
                    low_ext, high_ext = (start_ext, end_ext) if (x0, y0) == previous else (end_ext, start_ext)
                    if y0 == y1:
                        rect = (x0 - low_ext, y0 - width // 2, x1 + high_ext, y0 + width // 2)
                    elif x0 == x1:
                        rect = (x0 - width // 2, y0 - low_ext, x0 + width // 2, y1 + high_ext)
                    else:
                        raise CheckError(f"a diagonal wire on {layer} from {previous} to {point}")
                    wires.segments.append((layer, previous, point, rect))
                previous, previous_ext = point, ext
            elif kind == "via":
                name = values[0]
                shapes = block.vias.get(name) or kit.vias.get(name)
                if shapes is None:
                    raise CheckError(f"via {name} is defined in neither the DEF nor the technology LEF")
                if previous is None:
                    raise CheckError(f"via {name} has no point before it")
                layers = routing_layers(kit, shapes)
                if layer not in layers or len(layers) != 2:
                    raise CheckError(f"via {name} at {previous} does not join {layer} to one other layer")
                wires.vias.append((name, *previous, shapes))
                layer = layers[1 - layers.index(layer)]
                previous_ext = None
            elif kind == "patch":
                if previous is None:
                    raise CheckError("a patch with no point before it")
                left, bottom, right, top = values[0]
                x, y = previous
                wires.patches.append((layer, (x + left, y + bottom, x + right, y + top)))
    return wires


def via_rects(via, layer):
    _, x, y, shapes = via
    return [(x + left, y + bottom, x + right, y + top) for left, bottom, right, top in shapes.get(layer, [])]


def overlaps(a, b):
    """Rectangles that share area; touching edges do not."""
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def inside(point, rect):
    return rect[0] <= point[0] <= rect[2] and rect[1] <= point[1] <= rect[3]


def wire_lengths(kit, wires, start):
    """Length along the wires' centrelines from a (layer, x, y) to every point reached, vias costing nothing."""
    links = defaultdict(list)
    joints = {(layer, *via[1:3]) for via in wires.vias for layer in routing_layers(kit, via[3])}
    for layer, (x0, y0), (x1, y1), _ in wires.segments:
        on = {(x0, y0), (x1, y1)}
        on |= {(x, y) for joint_layer, x, y in joints if joint_layer == layer
               and min(x0, x1) <= x <= max(x0, x1) and min(y0, y1) <= y <= max(y0, y1)}
        ordered = sorted(on)
        for a, b in zip(ordered, ordered[1:]):
            length = abs(a[0] - b[0]) + abs(a[1] - b[1])
            links[(layer, *a)].append(((layer, *b), length))
            links[(layer, *b)].append(((layer, *a), length))
    for via in wires.vias:
        nodes = [(layer, *via[1:3]) for layer in routing_layers(kit, via[3])]
        for a in nodes:
            links[a] += [(b, 0) for b in nodes if b != a]
    lengths, queue = {start: 0}, [(0, start)]
    while queue:
        length, node = heapq.heappop(queue)
        if length > lengths[node]:
            continue
        for following, step in links[node]:
            if length + step < lengths.get(following, length + step + 1):
                lengths[following] = length + step
                heapq.heappush(queue, (length + step, following))
    return lengths


# FINDINGS

def rows_by_height(block):
    return sorted(block.rows, key=lambda row: row.y)


def row_of(block, component):
    """The index of the row a component stands in, from the bottom, or None."""
    for index, row in enumerate(rows_by_height(block)):
        if component.y == row.y and row.x <= component.x < row.x + row.sites * row.step:
            return index
    return None


def rows_findings(block, params):
    findings = []
    rows = rows_by_height(block)
    if len(rows) != params.num_rows:
        findings.append(f"the DEF holds {len(rows)} rows; num_rows asks for {params.num_rows}")
    for index in range(1, len(rows)):
        if (rows[index].orient in FLIPPED) == (rows[index - 1].orient in FLIPPED):
            findings.append(f"rows {index - 1} and {index} are both {rows[index].orient}, not flipped in turn")
    slices = {name: component for name, component in block.components.items() if component.master == SLICE}
    per_row = defaultdict(list)
    for name, component in sorted(slices.items()):
        index = row_of(block, component)
        if index is None:
            findings.append(f"{name} stands in no row")
            continue
        per_row[index].append(name)
        leg = LEG.match(name)
        if leg is None or int(leg.group(1)) != index:
            findings.append(f"{name} stands in row {index}")
        if component.orient != rows[index].orient:
            findings.append(f"{name} is {component.orient} in row {index}, which is {rows[index].orient}")
    for index in range(len(rows)):
        if len(per_row[index]) != 1:
            findings.append(f"row {index} holds {len(per_row[index])} {SLICE}, not one")
    return findings


def core(block):
    """The rows' extent."""
    if not block.rows:
        raise CheckError("the DEF has no rows")
    return (min(row.x for row in block.rows), min(row.y for row in block.rows),
            max(row.x + row.sites * row.step for row in block.rows), max(row.y for row in block.rows))


def sides_reached(block, rect):
    left, bottom, right, top = block.die
    return {side for side, reached in (("left", rect[0] <= left), ("right", rect[2] >= right),
                                       ("bottom", rect[1] <= bottom), ("top", rect[3] >= top)) if reached}


def pin_findings(block, params, kit):
    findings = []
    core_left, core_bottom, core_right, core_top = core(block)
    die_left, die_bottom, die_right, die_top = block.die
    # From each die edge to the nearest row
    gaps = {"left": core_left - die_left, "right": die_right - core_right,
            "bottom": core_bottom - die_bottom, "top": die_top - (core_top + kit.site[1])}
    for name, side in sorted(params.pin_sides.items()):
        pin = block.pins.get(name)
        if pin is None:
            findings.append(f"pin {name} is missing")
            continue
        if not pin.shapes:
            findings.append(f"pin {name} has no shape")
            continue
        reached = set().union(*(sides_reached(block, rect) for _, rect in pin.shapes))
        if reached != {side}:
            edges = " and ".join(sorted(reached)) or "no"
            findings.append(f"pin {name} lies on the {edges} edge; pin_sides asks for {side}")
    for side in SIDES:
        named = sorted(name for name, wanted in params.pin_sides.items() if wanted == side)
        limit = params.io_buffer_tracks * TRACKS[side]
        if named and gaps[side] > limit:
            findings.append(f"the {side} edge, with pins {', '.join(named)}, stands {gaps[side] / TRACKS[side]:.2f} "
                            f"tracks ({gaps[side]} nm) from the nearest row; "
                            f"io_buffer_tracks allows {params.io_buffer_tracks}")
    for name, pin in sorted(block.pins.items()):
        if not pin.special and name not in params.pin_sides:
            findings.append(f"pin {name} has no side in pin_sides")
    return findings


def pins_inside_findings(block):
    findings = []
    left, bottom, right, top = block.die
    for name, pin in sorted(block.pins.items()):
        for layer, rect in pin.shapes:
            past = max(left - rect[0], rect[2] - right, bottom - rect[1], rect[3] - top)
            if past > 0:
                findings.append(f"pin {name} on {layer} reaches {past} nm past the die")
    return findings


@dataclass
class OutWire:
    wires: Wires
    landings: dict                 # row: (x, y)
    column: int = None
    feed: tuple = None


def out_wire(block, kit, findings):
    """OUT's drawn wire, each slice's landing on it and the feed point on the landings' column."""
    wires = draw(block, kit, block.special.get(OUT, []), True)
    found = OutWire(wires, {})
    if not wires.segments:
        findings.append(f"{OUT} has no special wire")
        return found
    rows = rows_by_height(block)
    height = kit.slice_size[1]
    for name, component in sorted(block.components.items()):
        index = row_of(block, component)
        if component.master != SLICE or index is None:
            continue
        if component.orient not in ("N", "FS"):
            findings.append(f"{name} is {component.orient}, which this check does not turn")
            continue
        ports = [(component.x + left, component.y + (bottom if component.orient == "N" else height - top),
                  component.x + right, component.y + (top if component.orient == "N" else height - bottom))
                 for left, bottom, right, top in kit.slice_port]
        landed = [via[1:3] for via in wires.vias if LANDING_LAYER in via[3]
                  and any(inside(via[1:3], port) for port in ports)]
        if len(landed) != 1:
            findings.append(f"{OUT} lands {len(landed)} times on {name}'s {SLICE_PORT}, not once")
        elif index in found.landings:
            findings.append(f"row {index} holds two landings")
        else:
            found.landings[index] = landed[0]
    missing = [index for index in range(len(rows)) if index not in found.landings]
    if missing:
        findings.append(f"no {SLICE_PORT} landing in rows {missing}")
        return found
    columns = sorted({x for x, _ in found.landings.values()})
    if len(columns) != 1:
        findings.append(f"the {SLICE_PORT} landings lie at x {columns}, not in one column")
        return found
    found.column = columns[0]
    feeds = [via[1:3] for via in wires.vias if {COLUMN_LAYER, FEED_LAYER} <= set(via[3]) and via[1] == found.column]
    if len(feeds) != 1:
        findings.append(f"{len(feeds)} feeds from {FEED_LAYER} on the landings' column, not one")
        return found
    found.feed = feeds[0]
    return found


def feed_findings(block, params, kit):
    findings = []
    wire = out_wire(block, kit, findings)
    if wire.feed is None:
        return findings
    lengths = wire_lengths(kit, wire.wires, (COLUMN_LAYER, *wire.feed))
    reached = {}
    for index, point in sorted(wire.landings.items()):
        length = lengths.get((LANDING_LAYER, *point))
        if length is None:
            findings.append(f"the feed at {wire.feed} does not reach row {index}'s landing at {point} "
                            f"along {OUT}'s wire")
        else:
            reached[index] = length
    rows = len(wire.landings)
    for low in range(rows // 2):
        high = rows - 1 - low
        if low in reached and high in reached and abs(reached[low] - reached[high]) > TOLERANCE:
            findings.append(f"the feed at {wire.feed} is {reached[low]} nm of wire from row {low}'s landing "
                            f"and {reached[high]} nm from row {high}'s")
    return findings


def metal2_shapes(block, kit):
    """Every Metal2 shape of every net: (net, what, rect)."""
    shapes = []
    for name, pin in block.pins.items():
        shapes += [(pin.net, f"pin {name}", rect) for layer, rect in pin.shapes if layer == COLUMN_LAYER]
    for special, nets in ((True, block.special), (False, block.nets)):
        for net, paths in nets.items():
            wires = draw(block, kit, paths, special)
            shapes += [(net, "wire", rect) for layer, _, _, rect in wires.segments if layer == COLUMN_LAYER]
            shapes += [(net, "patch", rect) for layer, rect in wires.patches if layer == COLUMN_LAYER]
            shapes += [(net, f"via {via[0]}", rect) for via in wires.vias for rect in via_rects(via, COLUMN_LAYER)]
    return shapes


def corridor_findings(block, params, kit):
    # What keeps the feed from being found is reported by feed_findings.
    findings = []
    wire = out_wire(block, kit, [])
    if wire.feed is None:
        return [f"with no feed on {OUT}'s column the corridor has no top"]
    core_left = core(block)[0]
    step = block.rows[0].step
    corridor = (core_left, block.die[1], core_left + params.y_corridor_tracks * step, wire.feed[1])

    # Trunk
    trunk = [(start, end, rect) for layer, start, end, rect in wire.wires.segments
             if layer == COLUMN_LAYER and not start[0] == end[0] == wire.column]
    if not trunk:
        findings.append(f"{OUT} has no {COLUMN_LAYER} trunk off the landings' column")
    for start, end, rect in trunk:
        if rect[0] < corridor[0] or rect[2] > corridor[2]:
            findings.append(f"{OUT}'s trunk from {start} to {end} leaves the corridor, "
                            f"x {corridor[0]} to {corridor[2]}")
    pin = block.pins.get(OUT)
    pin_rects = [rect for layer, rect in (pin.shapes if pin else []) if layer == COLUMN_LAYER]
    from_pin = [(start, end) for start, end, rect in trunk if any(overlaps(rect, other) for other in pin_rects)]
    if not from_pin:
        findings.append(f"{OUT}'s trunk does not meet its pin on {COLUMN_LAYER}")
    else:
        lengths = wire_lengths(kit, wire.wires, (COLUMN_LAYER, *from_pin[0][0]))
        if (COLUMN_LAYER, *wire.feed) not in lengths:
            findings.append(f"{OUT}'s trunk does not reach the feed at {wire.feed}")

    # Other nets
    for net, what, rect in metal2_shapes(block, kit):
        if net != OUT and overlaps(rect, corridor):
            findings.append(f"{net}'s {what} on {COLUMN_LAYER} at {rect} lies in the corridor below the feed")
    return findings


def all_findings(block, params, kit):
    return (rows_findings(block, params) + pin_findings(block, params, kit)
            + feed_findings(block, params, kit) + corridor_findings(block, params, kit))


# REAL BLOCK

class KnownMiss(AssertionError):
    """A listed fault of the flow's output, and that one alone."""


def stop_on_error(read, *arguments):
    try:
        return read(*arguments)
    except CheckError as error:
        pytest.fail(str(error))


def kit_paths():
    lef = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    return lef / "sg13g2_tech.lef", lef / "sg13g2_stdcell.lef", SLICE_LEF


@pytest.fixture(scope="module")
def kit():
    try:
        paths = kit_paths()
    except RuntimeError as error:
        pytest.fail(str(error))
    return stop_on_error(read_kit, *paths)


@pytest.fixture(scope="module")
def params():
    return stop_on_error(read_params, FIXTURE)


@pytest.fixture(scope="module")
def block():
    return stop_on_error(read_block, DEF)


def test_rows_hold_one_slice_each_in_order_and_flip_in_turn(block, params):
    assert rows_findings(block, params) == []


def test_pins_on_their_sides_within_io_buffer_tracks(block, params, kit):
    assert pin_findings(block, params, kit) == []


def test_pins_lie_inside_the_die(block):
    assert pins_inside_findings(block) == []


def test_out_feed_equidistant_from_paired_rows(block, params, kit):
    assert feed_findings(block, params, kit) == []


def test_out_trunk_alone_in_its_corridor(block, params, kit):
    assert corridor_findings(block, params, kit) == []


# EDITED COPIES
# Each case edits the routed DEF's text, writes it to a temporary folder and reads it back.

@pytest.fixture(scope="module")
def text():
    if not DEF.is_file():
        pytest.fail(f"{DEF} is missing; make blocks writes it")
    return DEF.read_text()


def findings_of(folder, edited, params, kit):
    path = folder / f"{DESIGN}.def"
    path.write_text(edited)
    return all_findings(read_block(path), params, kit)


def statement_span(text, section, name):
    head = re.search(rf"^{section} \d+ ;", text, re.MULTILINE)
    assert head, f"no {section} section"
    end = text.index(f"\nEND {section}", head.end())
    found = re.compile(rf"^\s*- {re.escape(name)}\s.*?;", re.MULTILINE | re.DOTALL).search(text, head.end(), end)
    assert found, f"no {name} in {section}"
    return found.start(), found.end()


def edit_statement(text, section, name, change):
    start, end = statement_span(text, section, name)
    changed = change(text[start:end])
    assert changed != text[start:end], f"the edit left {name} in {section} as it was"
    return text[:start] + changed + text[end:]


POINT = re.compile(r"\( (-?\d+) (-?\d+)((?: -?\d+)?) \)")


def shift_points(statement, chosen, dx, dy):
    def shift(match):
        x, y = int(match.group(1)), int(match.group(2))
        if not chosen(x, y):
            return match.group(0)
        return f"( {x + dx} {y + dy}{match.group(3)} )"
    return POINT.sub(shift, statement)


def shift_placement(text, section, name, dx, dy):
    def shift(match):
        return f"+ {match.group(1)} ( {int(match.group(2)) + dx} {int(match.group(3)) + dy} )"
    return edit_statement(text, section, name, lambda statement: re.sub(
        r"\+ (PLACED|FIXED) \( (-?\d+) (-?\d+) \)", shift, statement, count=1))


def add_path(text, section, net, path):
    return edit_statement(text, section, net, lambda statement: statement[:-1] + f"\n      NEW {path} ;")


def pin_rect(block, name):
    return block.pins[name].shapes[0][1]


def move_pin_to(block, text, name, side):
    left, bottom, right, top = pin_rect(block, name)
    dx = {"left": block.die[0] - left, "right": block.die[2] - right}.get(side, 0)
    dy = {"bottom": block.die[1] - bottom, "top": block.die[3] - top}.get(side, 0)
    return shift_placement(text, "PINS", name, dx, dy)


OUTWARD = {"left": (0, -1, 0), "bottom": (1, 0, -1), "right": (2, 1, 0), "top": (3, 0, 1)}   # die index, x, y


def push_side(block, params, text, side):
    """The die's edge and the pins on it one track further from the rows."""
    edge, unit_x, unit_y = OUTWARD[side]
    dx, dy = unit_x * TRACKS[side], unit_y * TRACKS[side]
    die = list(block.die)
    die[edge] += dx + dy
    text = re.sub(r"^DIEAREA .*;$", "DIEAREA ( {} {} ) ( {} {} ) ;".format(*die), text, count=1, flags=re.MULTILINE)
    for name, wanted in params.pin_sides.items():
        if wanted == side:
            text = shift_placement(text, "PINS", name, dx, dy)
    return text


def out_points(block, kit):
    wire = out_wire(block, kit, [])
    assert wire.feed is not None, "the routed DEF has no feed"
    return wire


def move_feed(block, kit, text, dy):
    """The Metal3 feed, its two Via2 and the trunk's top, moved up or down together."""
    feed_y = out_points(block, kit).feed[1]
    return edit_statement(text, "SPECIALNETS", OUT,
                          lambda statement: shift_points(statement, lambda x, y: abs(y - feed_y) <= 200, 0, dy))


def move_landing(block, kit, text, row, dx, dy):
    landing = out_points(block, kit).landings[row]
    return edit_statement(text, "SPECIALNETS", OUT,
                          lambda statement: shift_points(statement, lambda x, y: (x, y) == landing, dx, dy))


def swap_slices(text, first, second):
    placements = {}
    for name in (first, second):
        start, end = statement_span(text, "COMPONENTS", name)
        placements[name] = re.search(r"\+ FIXED \(.*?\) \S+", text[start:end]).group(0)
    for name, other in ((first, second), (second, first)):
        text = edit_statement(text, "COMPONENTS", name,
                              lambda statement: statement.replace(placements[name], placements[other]))
    return text


def corridor(block, params, kit):
    """The corridor's left and right edges and its top, the feed."""
    left = core(block)[0]
    return left, left + params.y_corridor_tracks * block.rows[0].step, out_points(block, kit).feed[1]


def along(block, kit, row):
    """Wire from the feed to a row's landing, straight along the column."""
    wire = out_points(block, kit)
    return abs(wire.feed[1] - wire.landings[row][1])


def row_lines(text):
    return re.findall(r"^ROW .*;$", text, re.MULTILINE)


def replace_rows(text, rows):
    lines = row_lines(text)
    start, end = text.index(lines[0]), text.index(lines[-1]) + len(lines[-1])
    return text[:start] + "\n".join(rows) + text[end:]


def row_above(text, kit):
    """A row over the top row, flipped in turn."""
    top = row_lines(text)[-1]
    name, site, x, y, orient, rest = re.match(r"ROW (\S+) (\S+) (\d+) (\d+) (\S+) (.*)", top).groups()
    flipped = "N" if orient in FLIPPED else "FS"
    return f"ROW {name}_above {site} {x} {int(y) + kit.site[1]} {flipped} {rest}"


def en_wire(x, low, high):
    """A Metal2 wire added to EN, x and its ends given as functions of the block, params and kit."""
    return lambda b, p, k, t: add_path(t, "NETS", "EN", f"Metal2 ( {x(b, p, k)} {low(b, p, k)} ) ( * {high} )")


def corridor_edge(offset):
    return lambda b, p, k: corridor(b, p, k)[1] + offset


def above_feed(offset):
    return lambda b, p, k: corridor(b, p, k)[2] + offset


def fixed(value):
    return lambda b, p, k: value


# An edit of (block, params, kit, text), and part of a finding it must raise, as text or from (block, params, kit)
EDITS = {
    # Rows
    "row_missing": (lambda b, p, k, t: replace_rows(t, row_lines(t)[:-1]),
                    "the DEF holds 3 rows; num_rows asks for 4"),
    "row_added": (lambda b, p, k, t: replace_rows(t, row_lines(t) + [row_above(t, k)]),
                  "the DEF holds 5 rows"),
    "rows_both_north": (lambda b, p, k, t: re.sub(r"^(ROW ROW_1 \S+ \d+ \d+) FS", r"\1 N", t, flags=re.MULTILINE),
                        "rows 0 and 1 are both N"),
    "slices_swapped": (lambda b, p, k, t: swap_slices(t, "LEG_1_PREDRV", "LEG_2_PREDRV"),
                       "LEG_1_PREDRV stands in row 2"),
    # Pins
    "bottom_pin_on_top": (lambda b, p, k, t: move_pin_to(b, t, "EN", "top"),
                          "pin EN lies on the top edge; pin_sides asks for bottom"),
    "left_pin_on_right": (lambda b, p, k, t: move_pin_to(b, t, "CAL_PCODE[0]", "right"),
                          "pin CAL_PCODE[0] lies on the right edge; pin_sides asks for left"),
    "top_pushed": (lambda b, p, k, t: push_side(b, p, t, "top"),
                   "the top edge, with pins FET_IN"),
    "bottom_pushed": (lambda b, p, k, t: push_side(b, p, t, "bottom"),
                      "stands 3.00 tracks (1260 nm) from the nearest row"),
    "left_pushed": (lambda b, p, k, t: push_side(b, p, t, "left"),
                    "stands 3.00 tracks (1440 nm) from the nearest row"),
    "right_pushed": (lambda b, p, k, t: push_side(b, p, t, "right"),
                     "the right edge, with pins CAL_NCODE[0]"),
    # OUT's feed and landings
    "feed_up": (lambda b, p, k, t: move_feed(b, k, t, METAL3_PITCH),
                lambda b, p, k: f"{along(b, k, 1) + METAL3_PITCH} nm of wire from row 1's landing "
                                f"and {along(b, k, 2) - METAL3_PITCH} nm from row 2's"),
    "feed_down": (lambda b, p, k, t: move_feed(b, k, t, -METAL3_PITCH),
                  lambda b, p, k: f"{along(b, k, 1) - METAL3_PITCH} nm of wire from row 1's landing "
                                  f"and {along(b, k, 2) + METAL3_PITCH} nm from row 2's"),
    "row_3_landing_2nm_up": (lambda b, p, k, t: move_landing(b, k, t, 3, 0, 2),
                             lambda b, p, k: f"{along(b, k, 0)} nm of wire from row 0's landing "
                                             f"and {along(b, k, 3) + 2} nm"),
    "row_0_landing_2nm_down": (lambda b, p, k, t: move_landing(b, k, t, 0, 0, -2),
                               lambda b, p, k: f"{along(b, k, 0) + 2} nm of wire from row 0's landing "
                                               f"and {along(b, k, 3)} nm"),
    "row_2_landing_a_site_left": (lambda b, p, k, t: move_landing(b, k, t, 2, -480, 0),
                                  "not in one column"),
    # The corridor
    "other_wire_in_corridor": (en_wire(corridor_edge(99), fixed(4000), 6000),
                               lambda b, p, k: f"EN's wire on Metal2 at ({corridor(b, p, k)[1] - 1}, "),
    "other_wire_below_feed": (en_wire(fixed(1440), above_feed(99), 14000),
                              lambda b, p, k: f"EN's wire on Metal2 at (1340, {corridor(b, p, k)[2] - 1}, "),
    "other_via_in_corridor": (lambda b, p, k, t: add_path(t, "NETS", "EN", "Metal1 ( 1440 5000 ) Via1_XY"),
                              "EN's via Via1_XY on Metal2 at (1340, 4855, 1540, 5145) lies in the corridor"),
    "supply_wire_in_corridor": (lambda b, p, k, t: add_path(t, "SPECIALNETS", "VSS",
                                                            "Metal2 200 ( 1440 4000 ) ( 1440 6000 )"),
                                "VSS's wire on Metal2 at (1340, 4000, 1540, 6000)"),
    "other_pin_in_corridor": (lambda b, p, k, t: shift_placement(t, "PINS", "EN", 1340 - pin_rect(b, "EN")[0], 0),
                              "EN's pin EN on Metal2 at (1340, 2940, 1540, 3660)"),
    "trunk_off_pin": (lambda b, p, k, t: shift_placement(t, "PINS", OUT, 0, -400),
                      f"{OUT}'s trunk does not meet its pin"),
}
PASSING_EDITS = {
    "rows_listed_top_first": lambda b, p, k, t: replace_rows(t, row_lines(t)[::-1]),
    "row_3_landing_1nm_up": lambda b, p, k, t: move_landing(b, k, t, 3, 0, 1),
    "row_0_landing_1nm_down": lambda b, p, k, t: move_landing(b, k, t, 0, 0, -1),
    "other_wire_beside_corridor": en_wire(corridor_edge(100), fixed(4000), 6000),
    "other_wire_above_feed": en_wire(fixed(1440), above_feed(100), 14000),
}


def test_unedited_copy_passes(tmp_path, text, block, params, kit):
    assert findings_of(tmp_path, text, params, kit) == []


@pytest.mark.parametrize("name", EDITS)
def test_edited_copy_fails(tmp_path, text, block, params, kit, name):
    edit, expected = EDITS[name]
    if callable(expected):
        expected = expected(block, params, kit)
    findings = findings_of(tmp_path, edit(block, params, kit, text), params, kit)
    assert any(expected in finding for finding in findings), findings


@pytest.mark.parametrize("name", PASSING_EDITS)
def test_edited_copy_within_limits_passes(tmp_path, text, block, params, kit, name):
    assert findings_of(tmp_path, PASSING_EDITS[name](block, params, kit, text), params, kit) == []


@pytest.mark.parametrize("change, expected", [
    ({"num_rows": 3}, "num_rows asks for 3"),
    ({"num_rows": 5}, "num_rows asks for 5"),
    ({"io_buffer_tracks": 1}, "stands 2.00 tracks (840 nm) from the nearest row; io_buffer_tracks allows 1"),
    ({"y_corridor_tracks": 2}, f"{OUT}'s trunk from (1920, 2940) to (1920, 11485) leaves the corridor, x 960 to 1920"),
    ({"pin_sides": {"EN": "top"}}, "pin EN lies on the bottom edge; pin_sides asks for top"),
])
def test_other_params_fail(block, params, kit, change, expected):
    if "pin_sides" in change:
        change = {"pin_sides": {**params.pin_sides, **change["pin_sides"]}}
    findings = all_findings(block, Params(**{**params.__dict__, **change}), kit)
    assert any(expected in finding for finding in findings), findings


# OUT's pin ends on the die's bottom edge, so one nanometre lower is past it.
def test_pin_past_the_die(tmp_path, text):
    path = tmp_path / "shifted.def"
    path.write_text(shift_placement(text, "PINS", OUT, 0, -1))
    assert pins_inside_findings(read_block(path)) == [f"pin {OUT} on Metal2 reaches 1 nm past the die"]


# UNREADABLE INPUTS

def garble(pattern, replacement, section=None):
    def edit(text):
        start = re.search(rf"^{section} \d+ ;", text, re.MULTILINE).end() if section else 0
        changed = re.sub(pattern, replacement, text[start:], count=1, flags=re.MULTILINE)
        assert changed != text[start:], f"{pattern!r} is not in the DEF"
        return text[:start] + changed
    return edit


GARBLED = {
    "component_keyword": (garble(r"\+ FIXED", "+ FIXD", "COMPONENTS"), "'FIXD' is not understood"),
    "pin_coordinate": (garble(r"PLACED \( (\d+) \d", r"PLACED ( \1 x", "PINS"), "is not a whole number"),
    "pin_semicolon": (garble(r"\) N ;$", ") N", "PINS"), "PINS but holds"),
    "special_parenthesis": (garble(r"\) \( (\d+) (\d+) \)", r"( \1 \2 )", "SPECIALNETS"), "is not a whole number"),
    "net_keyword": (garble(r"\+ ROUTED", "+ ROUTD", "NETS"), "'ROUTD' is not understood"),
    "net_point": (garble(r"\( \* (\d+) \)", r"( \1 )", "NETS"), "')' is not a whole number"),
    "unknown_via": (garble(r"Via1_XY", "Via1_XZ", "SPECIALNETS"), "via Via1_XZ is defined in neither"),
    "die_area": (garble(r"^DIEAREA (.*) \) ;$", r"DIEAREA \1 ;"), "DIEAREA: the statement ends early"),
    "row": (garble(r"^(ROW .*) STEP (\d+) (\d+) ;$", r"\1 STEP \2 ;"), "the statement ends early"),
    "component_count": (garble(r"^COMPONENTS (\d+)", "COMPONENTS 1"), "declares 1 COMPONENTS"),
    "unknown_statement": (garble(r"^DIEAREA", "DIE_AREA"), "unknown statement 'DIE_AREA'"),
    "cut_short": (lambda text: text[:text.index("\nEND NETS")], "has no END NETS"),
    "without_end": (lambda text: text[:text.index("END DESIGN")], "does not end with END DESIGN"),
    "without_nets": (lambda text: text[:text.index("\nNETS ")] + "\nEND DESIGN\n", "has no NETS"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_def_fails(tmp_path, text, params, kit, name):
    edit, expected = GARBLED[name]
    with pytest.raises(CheckError, match=re.escape(expected)):
        findings_of(tmp_path, edit(text), params, kit)


def test_missing_def_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing; make blocks writes it"):
        read_block(tmp_path / f"{DESIGN}.def")


@pytest.mark.parametrize("content, expected", [
    (None, "is missing"),
    ("{", "cannot read pnr_params"),
    ({"name": DESIGN}, "cannot read pnr_params"),
    ({"pnr_params": []}, "pnr_params is not an object"),
    ({"num_rows": "4"}, "num_rows is '4'"),
    ({"num_rows": True}, "num_rows is True"),
    ({"num_rows": 0}, "num_rows is 0"),
    ({"io_buffer_tracks": -1}, "io_buffer_tracks is -1"),
    ({"y_corridor_tracks": None}, "y_corridor_tracks is None"),
    ({"pin_sides": {}}, "pin_sides is {}"),
    ({"pin_sides": {"EN": "north"}}, "puts EN on 'north'"),
])
def test_bad_params_fail(tmp_path, content, expected):
    path = tmp_path / "fixture.json"
    if isinstance(content, str):
        path.write_text(content)
    elif content is not None:
        if "pnr_params" not in content and "name" not in content:
            fixture = json.loads(FIXTURE.read_text())
            content = {"pnr_params": {**fixture["pnr_params"], **content}}
        path.write_text(json.dumps(content))
    with pytest.raises(CheckError, match=re.escape(expected)):
        read_params(path)


def test_params_as_the_flow_reads_them(params):
    """pnr_params as aglo netlist hands them to the flow."""
    path = ROOT / "build" / "netlist" / f"{DESIGN}.params.tcl"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make dls-netlist writes it")
    text = path.read_text()
    values = dict(re.findall(r"^set (rows|corridor_tracks|io_buffer_tracks) (\d+)$", text, re.MULTILINE))
    assert values == {"rows": str(params.num_rows), "corridor_tracks": str(params.y_corridor_tracks),
                      "io_buffer_tracks": str(params.io_buffer_tracks)}
    sides = re.search(r"^set pin_sides \{\n(.*?)^\}", text, re.MULTILINE | re.DOTALL)
    assert sides and dict(line.split() for line in sides.group(1).splitlines()) == params.pin_sides


@pytest.mark.parametrize("broken, expected", [
    ("tech", "is missing"),
    ("cells", "is missing"),
    ("slice", "is missing; make views writes it"),
    ("slice_without_port", f"has no {SLICE_PORT} on {LANDING_LAYER}"),
    ("tech_without_metal3", "gives no width for the routing layer Metal3"),
])
def test_bad_kit_fails(tmp_path, broken, expected):
    tech, cells, slice_lef = kit_paths()
    if broken == "tech":
        tech = tmp_path / "missing.lef"
    elif broken == "cells":
        cells = tmp_path / "missing.lef"
    elif broken == "slice":
        slice_lef = tmp_path / "missing.lef"
    elif broken == "slice_without_port":
        slice_lef = tmp_path / "slice.lef"
        slice_lef.write_text(SLICE_LEF.read_text().replace(f"PIN {SLICE_PORT}\n", "PIN DATA_OUT\n")
                             .replace(f"END {SLICE_PORT}\n", "END DATA_OUT\n"))
    else:
        tech = tmp_path / "tech.lef"
        tech.write_text(re.sub(r"^LAYER Metal3\n.*?^END Metal3\n", "", kit_paths()[0].read_text(),
                               flags=re.MULTILINE | re.DOTALL))
    with pytest.raises(CheckError, match=re.escape(expected)):
        read_kit(tech, cells, slice_lef)
