import re

import pytest

from project import ROOT

LIB = ROOT / "lib" / "ag_typ_1p20V_25C.lib"
VERILOG = ROOT / "verilog" / "ag_cells.v"
PATH = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([-0-9.]+), ([-0-9.]+)\);", re.M)


class Unreadable(Exception):
    pass


# LIBERTY
# Only what the check needs: each cell's timing groups, their related pin and the middle row
# and column of cell_rise and cell_fall, the slowest over groups of one path.

def blocks(text, keyword):
    """(argument, body) of each `keyword (argument) { body }` at this level of text."""
    out = []
    for match in re.finditer(rf"\b{keyword}\s*\(([^)]*)\)\s*\{{", text):
        depth, at = 1, match.end()
        while depth and at < len(text):
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if depth:
            raise Unreadable(f"{keyword} ({match.group(1)}) is not closed")
        out.append((match.group(1).strip().strip('"'), text[match.end():at - 1]))
    return out


def middle(table, where):
    found = re.search(r"values\s*\((.*?)\)\s*;", table, re.S)
    if not found:
        raise Unreadable(f"{where}: no values")
    rows = re.findall(r'"([^"]*)"', found.group(1))
    try:
        grid = [[float(item) for item in row.split(",")] for row in rows]
    except ValueError as error:
        raise Unreadable(f"{where}: {error}") from None
    if not grid or any(len(row) != len(grid) for row in grid):
        raise Unreadable(f"{where}: the table is not square")
    return grid[len(grid) // 2][len(grid) // 2]


def liberty_paths(text):
    if "time_unit : \"1ns\"" not in text:
        raise Unreadable("time_unit is not 1ns")
    paths = {}
    for cell, body in blocks(text, "cell"):
        for pin, pin_body in blocks(body, "pin"):
            if not re.search(r"direction\s*:\s*\"?output\"?\s*;", pin_body):
                continue
            for _, timing in blocks(pin_body, "timing"):
                related = re.search(r'related_pin\s*:\s*"(\w+)"', timing)
                if not related:
                    raise Unreadable(f"{cell}/{pin}: a timing group without related_pin")
                key = (cell, related.group(1), pin)
                rise, fall = paths.get(key, (float("-inf"), float("-inf")))
                for kind, _ in (("cell_rise", 0), ("cell_fall", 1)):
                    tables = blocks(timing, kind)
                    if not tables:
                        raise Unreadable(f"{cell}/{pin} from {related.group(1)}: no {kind}")
                    value = middle(tables[0][1], f"{cell}/{pin} {kind}")
                    rise, fall = (max(rise, value), fall) if kind == "cell_rise" else (rise, max(fall, value))
                paths[key] = (rise, fall)
    if not paths:
        raise Unreadable("no timing group")
    return paths


def verilog_paths(text):
    paths = {}
    for module, body in re.findall(r"^module (\w+) .*?\n(.*?)^endmodule", text, re.M | re.S):
        for source, sink, rise, fall in PATH.findall(body):
            paths[(module, source, sink)] = (float(rise), float(fall))
    return paths


def findings(liberty_text, verilog_text):
    """Each specify delay against the Liberty entry it must equal, to the four places written."""
    expected = liberty_paths(liberty_text)
    written = verilog_paths(verilog_text)
    out = []
    for key, (rise, fall) in sorted(expected.items()):
        if key not in written:
            out.append(f"{key[0]}: no specify delay from {key[1]} to {key[2]}")
            continue
        for edge, want, got in (("rise", rise, written[key][0]), ("fall", fall, written[key][1])):
            if abs(got - round(want, 4)) > 1e-9:
                out.append(f"{key[0]} {key[1]} => {key[2]} {edge}: {got} in the Verilog, {want:.4f} in the Liberty")
    for key in sorted(set(written) - set(expected)):
        out.append(f"{key[0]}: a specify delay from {key[1]} to {key[2]} that the Liberty lacks")
    return out


# TESTS

def read(path):
    assert path.is_file(), f"{path} is missing; make views writes it"
    return path.read_text()


def test_every_specify_delay_is_the_typical_middle_entry():
    assert findings(read(LIB), read(VERILOG)) == []


def test_a_delay_off_by_the_last_place_fails():
    text = read(VERILOG)
    match = PATH.search(text)
    changed = text[:match.start(3)] + f"{float(match.group(3)) + 0.0001:.4f}" + text[match.end(3):]
    assert any("in the Verilog" in finding for finding in findings(read(LIB), changed))


def test_rise_and_fall_swapped_fail():
    text = read(VERILOG)
    match = next(found for found in PATH.finditer(text) if found.group(3) != found.group(4))
    swapped = text[:match.start(3)] + match.group(4) + ", " + match.group(3) + text[match.end(4):]
    assert any(" rise: " in finding for finding in findings(read(LIB), swapped))


def test_a_missing_path_fails():
    text = read(VERILOG)
    match = PATH.search(text)
    assert any("no specify delay" in finding
               for finding in findings(read(LIB), text[:match.start()] + text[match.end():]))


def test_the_slowest_of_two_groups_counts_in_both_orders():
    def library(first, second):
        group = 'timing () {{ related_pin : "A"; cell_rise (t) {{ values ("1, 2, 3", "4, {}, 6", "7, 8, 9"); }} ' \
                'cell_fall (t) {{ values ("1, 2, 3", "4, 0.5, 6", "7, 8, 9"); }} }}'
        return ('library (x) { time_unit : "1ns"; cell (c) { pin (Y) { direction : output; '
                + group.format(first) + " " + group.format(second) + " } } }")
    for first, second in ((0.3, 0.7), (0.7, 0.3)):
        assert liberty_paths(library(first, second)) == {("c", "A", "Y"): (0.7, 0.5)}


@pytest.mark.parametrize("edit, expected", [
    (lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), "time_unit"),
    (lambda text: text.replace("values (", "valus (", 1), "no values"),
    (lambda text: text[:len(text) // 2], "is not closed"),
    (lambda text: text[:text.index("values (")] + re.sub(r'"([0-9.]+), ', r'"x, ', text[text.index("values ("):], count=1),
     "could not convert"),
])
def test_garbled_liberty_fails(edit, expected):
    with pytest.raises(Unreadable, match=expected):
        findings(edit(read(LIB)), read(VERILOG))
