import csv
import importlib.util
import itertools
import json
import re

import pytest

from project import ROOT

DESCRIPTION = ROOT / "cells" / "ag_pdslice_2.json"
TRUTH_CSV = ROOT / "tests" / "cases" / "pdslice_truth.csv"
GENERATOR = ROOT / "tests" / "cases" / "pdslice_truth.py"

INPUTS = ["ODT_EN", "GLOBAL_EN", "DATA_IN", "BIT_CAL_P", "BIT_CAL_N"]
OUTPUTS = ["GATE_P", "GATE_N"]


# LIBERTY FUNCTIONS

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")


def tokenize(expression):
    tokens, position = [], 0
    expression = expression.rstrip()
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match:
            raise ValueError(f"cannot read {expression!r} at column {position + 1}")
        name, constant, operator = match.groups()
        tokens.append(("name", name) if name else ("constant", int(constant)) if constant else ("operator", operator))
        position = match.end()
    return tokens


class Evaluator:
    """Liberty precedence, highest first: ! and ', then & * and a space, then ^, then | and +."""

    def __init__(self, expression, values):
        self.expression = expression
        self.values = values
        self.tokens = tokenize(expression)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, *operators):
        if self.peek() in [("operator", operator) for operator in operators]:
            self.position += 1
            return True
        return False

    def fail(self, reason):
        raise ValueError(f"cannot read {self.expression!r}: {reason}")

    def run(self):
        value = self.any_or()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return value

    def any_or(self):
        value = self.any_xor()
        while self.take("|", "+"):
            value |= self.any_xor()
        return value

    def any_xor(self):
        value = self.any_and()
        while self.take("^"):
            value ^= self.any_and()
        return value

    def any_and(self):
        value = self.unary()
        while True:
            kind, text = self.peek()
            if self.take("&", "*"):
                value &= self.unary()
            # operands side by side
            elif kind in ("name", "constant") or text in ("!", "("):
                value &= self.unary()
            else:
                return value

    def unary(self):
        if self.take("!"):
            return 1 - self.unary()
        value = self.primary()
        while self.take("'"):
            value = 1 - value
        return value

    def primary(self):
        kind, text = self.peek()
        if kind is None:
            self.fail("ends early")
        self.position += 1
        if kind == "constant":
            return text
        if kind == "name":
            if text not in self.values:
                self.fail(f"no value for {text}")
            return self.values[text]
        if text == "(":
            value = self.any_or()
            if not self.take(")"):
                self.fail("unclosed parenthesis")
            return value
        self.fail(f"unexpected {text!r}")


def evaluate(expression, values):
    return Evaluator(expression, values).run()


# FILES

def read_truth(path):
    """Rows of a truth table as dicts of ints, after checking it holds every input vector once."""
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    records = list(csv.reader(lines))
    if not records or records[0] != INPUTS + OUTPUTS:
        raise ValueError(f"{path}: header {records[0] if records else None} is not {INPUTS + OUTPUTS}")

    rows, seen = [], set()
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(INPUTS + OUTPUTS) or any(value not in ("0", "1") for value in record):
            raise ValueError(f"{path}: row {number} {record} is not seven values of 0 or 1")
        row = dict(zip(INPUTS + OUTPUTS, map(int, record)))
        vector = tuple(row[name] for name in INPUTS)
        if vector in seen:
            raise ValueError(f"{path}: row {number} repeats the inputs {vector}")
        seen.add(vector)
        rows.append(row)

    if len(rows) != 2 ** len(INPUTS):
        missing = sorted(set(itertools.product((0, 1), repeat=len(INPUTS))) - seen)
        raise ValueError(f"{path}: {len(rows)} rows, not {2 ** len(INPUTS)}, missing {missing}")
    return rows


def output_functions(path):
    try:
        pins = json.loads(path.read_text())["pins"]
        functions = {pin["name"]: pin["function"] for pin in pins if pin.get("direction") == "output"}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"cannot read the output functions in {path}: {error!r}") from None
    if sorted(functions) != sorted(OUTPUTS):
        raise ValueError(f"{path}: outputs {sorted(functions)} are not {sorted(OUTPUTS)}")
    return functions


def load_generator():
    spec = importlib.util.spec_from_file_location("pdslice_truth", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# AGREEMENT

def test_functions_match_truth_table():
    functions = output_functions(DESCRIPTION)
    for row in read_truth(TRUTH_CSV):
        inputs = {name: row[name] for name in INPUTS}
        for output, function in functions.items():
            got = evaluate(function, inputs)
            assert got == row[output], (
                f"{output} = {function} gives {got} for {inputs}, the table in {TRUTH_CSV.name} has {row[output]}")


def test_csv_matches_generator(tmp_path):
    expected = tmp_path / "pdslice_truth.csv"
    load_generator().write(expected)
    try:
        actual = TRUTH_CSV.read_text().splitlines()
    except OSError as error:
        pytest.fail(f"cannot read {TRUTH_CSV}: {error}")
    for number, (want, have) in enumerate(itertools.zip_longest(expected.read_text().splitlines(), actual), 1):
        assert have == want, f"{TRUTH_CSV.name} line {number} is {have!r}, the generator writes {want!r}"


# EVALUATOR

@pytest.mark.parametrize("expression, values, expected", [
    ("A&B|C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("!A&B", {"A": 1, "B": 0}, 0),
    ("!(A&B)", {"A": 1, "B": 0}, 1),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 1),
    ("A|B^C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A B + C'", {"A": 0, "B": 1, "C": 1}, 0),
    ("A B + C'", {"A": 1, "B": 1, "C": 1}, 1),
    ("A*B'", {"A": 1, "B": 0}, 1),
    ("A''", {"A": 1}, 1),
    ("1^A+0", {"A": 1}, 0),
    ("!(BIT_CAL_P & (ODT_EN | (GLOBAL_EN & DATA_IN)))",
     {"BIT_CAL_P": 1, "ODT_EN": 0, "GLOBAL_EN": 1, "DATA_IN": 1}, 0),
])
def test_evaluator(expression, values, expected):
    assert evaluate(expression, values) == expected


@pytest.mark.parametrize("expression", ["", "A&", "(A|B", "A|B)", "A % B", "2", "!", "1A", "D"])
def test_evaluator_rejects(expression):
    with pytest.raises(ValueError):
        evaluate(expression, {"A": 1, "B": 0})


# READER

def good_lines():
    return [",".join(INPUTS + OUTPUTS)] + [",".join(map(str, row)) for row in load_generator().rows()]


def write_lines(folder, lines):
    path = folder / "truth.csv"
    path.write_text("# comment\n" + "\n".join(lines) + "\n")
    return path


def test_reader_accepts_good(tmp_path):
    assert len(read_truth(write_lines(tmp_path, good_lines()))) == 32


def test_reader_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_truth(tmp_path / "absent.csv")


@pytest.mark.parametrize("value", ["2", "x"])
def test_reader_garbled_value(tmp_path, value):
    lines = good_lines()
    lines[5] = lines[5][:-1] + value
    with pytest.raises(ValueError, match="0 or 1"):
        read_truth(write_lines(tmp_path, lines))


def test_reader_missing_row(tmp_path):
    lines = good_lines()
    del lines[7]
    with pytest.raises(ValueError, match="31 rows"):
        read_truth(write_lines(tmp_path, lines))


def test_reader_duplicated_row(tmp_path):
    lines = good_lines()
    lines[7] = lines[8]
    with pytest.raises(ValueError, match="repeats"):
        read_truth(write_lines(tmp_path, lines))


def test_reader_wrong_header(tmp_path):
    lines = good_lines()
    lines[0] = lines[0].replace("GATE_P,GATE_N", "GATE_N,GATE_P")
    with pytest.raises(ValueError, match="header"):
        read_truth(write_lines(tmp_path, lines))
