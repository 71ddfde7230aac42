import tomllib

import pytest

from project import ROOT

# aglo characterise puts on each measured output only the load of its index, and nothing that stays
# in every run, so signoff's re-simulation may add no fixture to any cell either.
CONFIGURATIONS = ["ag.toml", "dls.toml", "slice_schematic.toml"]


def fixtures(configuration, where):
    cells = configuration["library"]["cells"]
    found = []
    for entry in configuration.get("cell", []):
        if "fixture" in entry:
            found.append(f"{where}: {entry['name']} has a fixture")
    if "fixture" in configuration["library"]:
        found.append(f"{where}: [library] has a fixture for {', '.join(cells)}")
    return found


def read(path):
    with path.open("rb") as file:
        return tomllib.load(file)


@pytest.mark.parametrize("name", CONFIGURATIONS)
def test_no_configuration_gives_a_fixture(name):
    assert fixtures(read(ROOT / "signoff" / name), name) == []


# MUST FAIL
@pytest.mark.parametrize("configuration", [
    {"library": {"cells": ["ag_pdslice_2"]}, "cell": [{"name": "ag_pdslice_2", "fixture": "Cp GATE_P VSS 40f"}]},
    {"library": {"cells": ["ag_pdslice_2"]}, "cell": [{"name": "ag_pdslice_2", "fixture": ""}]},
    {"library": {"cells": ["ag_pdslice_2"], "fixture": "Cp GATE_P VSS 40f"}},
])
def test_a_fixture_is_found(configuration):
    assert fixtures(configuration, "case") != []


def test_a_cell_entry_without_fixture_passes():
    configuration = {"library": {"cells": ["ag_pdslice_2"]}, "cell": [{"name": "ag_pdslice_2", "levels": {}}]}
    assert fixtures(configuration, "case") == []


def test_a_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(OSError):
        read(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[library\ncells = [\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        read(tmp_path / "bad.toml")
    with pytest.raises(KeyError):
        fixtures({"cell": []}, "case")
