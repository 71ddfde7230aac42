"""The fixture that signoff re-simulates is the one the characteriser used.

Each cell description with fixture_ff (the loads `aglo characterise` puts on its outputs) must
have the same capacitors, output to VSS, as the `fixture` of its [[cell]] in every signoff
configuration that lists the cell, and a configuration may give no fixture the description lacks.
"""

import json
import re
import tomllib

import pytest

from project import ROOT

CONFIGURATIONS = ["ag.toml", "dls.toml"]
CAPACITOR = re.compile(r"^C\w+\s+(\w+)\s+VSS\s+([0-9.]+)f$")


class Unreadable(Exception):
    pass


def fixture_loads(text, where):
    """{output: fF} from a fixture's SPICE lines; anything but a capacitor to VSS in fF is refused."""
    loads = {}
    for line in text.strip().splitlines():
        found = CAPACITOR.match(line.strip())
        if not found:
            raise Unreadable(f"{where}: cannot read the fixture line {line!r}")
        pin, value = found.group(1), float(found.group(2))
        if pin in loads:
            raise Unreadable(f"{where}: {pin} has two fixture capacitors")
        loads[pin] = value
    if not loads:
        raise Unreadable(f"{where}: an empty fixture")
    return loads


def mismatches(configuration, descriptions, where):
    """Differences between one configuration's fixtures and the descriptions' fixture_ff."""
    cells = configuration["library"]["cells"]
    given = {}
    for entry in configuration.get("cell", []):
        if "fixture" in entry:
            given[entry["name"]] = fixture_loads(entry["fixture"], f"{where} {entry['name']}")
    found = []
    for cell in cells:
        wanted = descriptions.get(cell, {})
        have = given.get(cell, {})
        if wanted != have:
            found.append(f"{where}: {cell} has fixture {have or 'none'}, its description {wanted or 'none'}")
    return found


def descriptions():
    loads = {}
    for path in sorted((ROOT / "cells").glob("*.json")):
        data = json.loads(path.read_text())
        if "fixture_ff" in data:
            loads[data["name"]] = {pin: float(value) for pin, value in data["fixture_ff"].items()}
    return loads


def read(name):
    with (ROOT / "signoff" / name).open("rb") as file:
        return tomllib.load(file)


@pytest.mark.parametrize("name", CONFIGURATIONS)
def test_fixture_matches_the_description(name):
    assert mismatches(read(name), descriptions(), name) == []


def test_the_slice_has_a_fixture():
    assert descriptions()["ag_pdslice_2"] == {"GATE_P": 40.0, "GATE_N": 16.0}


# MUST FAIL
def slice_configuration(fixture):
    configuration = {"library": {"cells": ["ag_pdslice_2"]}}
    if fixture is not None:
        configuration["cell"] = [{"name": "ag_pdslice_2", "fixture": fixture}]
    return configuration


WANTED = {"ag_pdslice_2": {"GATE_P": 40.0, "GATE_N": 16.0}}


@pytest.mark.parametrize(
    "fixture",
    [
        "Cp GATE_P VSS 40f\nCn GATE_N VSS 16.1f",  # just off
        "Cp GATE_P VSS 16f\nCn GATE_N VSS 40f",  # loads swapped between outputs
        "Cp GATE_P VSS 40f",  # a line missing
        "Cp GATE_P VSS 40f\nCn GATE_N VSS 16f\nCx DATA_IN VSS 1f",  # one more
        None,  # no [[cell]]
    ],
)
def test_differing_fixture_is_found(fixture):
    assert mismatches(slice_configuration(fixture), WANTED, "case") != []


def test_fixture_the_description_lacks_is_found():
    assert mismatches(slice_configuration("Cp GATE_P VSS 40f\nCn GATE_N VSS 16f"), {}, "case") != []


@pytest.mark.parametrize(
    "fixture",
    ["Cp GATE_P VDD 40f\nCn GATE_N VSS 16f", "Cp GATE_P VSS 40p", "Rp GATE_P VSS 1k", "", "Cp GATE_P VSS 40f\nCq GATE_P VSS 1f"],
)
def test_garbled_fixture_is_refused(fixture):
    with pytest.raises(Unreadable):
        mismatches(slice_configuration(fixture), WANTED, "case")
