import re
import shutil
import subprocess

import pytest

from project import ROOT, kit_root, listed_cells

CELLS, CELLS_ERROR = listed_cells()
SITE = 0.48
ROW = 3.78


def read_size(name):
    path = ROOT / "build" / "views" / "lef" / f"{name}.lef"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        pytest.fail(f"{path} has no SIZE line")
    return float(match.group(1))


def signal_pins(name):
    text = (ROOT / "build" / "views" / "lef" / f"{name}.lef").read_text()
    pins = re.findall(r"PIN (\S+)\s+DIRECTION \S+ ;\s+USE SIGNAL ;", text)
    if not pins:
        pytest.fail(f"{name}: no signal pins in its LEF")
    return pins


def placement(cells):
    """One row of the cells facing north and one flipped, each signal pin on a net of its own."""
    dbu = 1000
    width = sum(read_size(name) + 2 * SITE for name in cells) + 2 * SITE
    rows, components, nets = [], [], []
    for index, orient in enumerate(["N", "FS"]):
        y = ROW * (index + 1)
        rows.append(f"ROW row{index} CoreSite 0 {round(y * dbu)} {orient} DO {round(width / SITE)} BY 1 "
                    f"STEP {round(SITE * dbu)} 0 ;")
        x = 2 * SITE
        for name in cells:
            instance = f"{name}_{index}"
            components.append(f"- {instance} {name} + PLACED ( {round(x * dbu)} {round(y * dbu)} ) {orient} ;")
            nets += [f"- {instance}_{pin} ( {instance} {pin} ) ;" for pin in signal_pins(name)]
            x += read_size(name) + 2 * SITE
    return "\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
        f"UNITS DISTANCE MICRONS {dbu} ;",
        f"DIEAREA ( 0 0 ) ( {round(width * dbu)} {round(ROW * 4 * dbu)} ) ;", *rows,
        f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS",
        f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN", ""])


def test_cells_listed():
    assert CELLS, CELLS_ERROR or "signoff/ag.toml lists no cells"


# A router must find a Via1 access point on every signal pin, with the block's tracks at
# 0.48 um and 0.42 um from the origin, in both row orientations.
def test_router_reaches_every_pin(tmp_path):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    assert CELLS, CELLS_ERROR or "signoff/ag.toml lists no cells"
    lef = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    (tmp_path / "cells.def").write_text(placement(CELLS))
    script = [f"read_lef {lef / 'sg13g2_tech.lef'}", f"read_lef {lef / 'sg13g2_stdcell.lef'}"]
    script += [f"read_lef {ROOT / 'build' / 'views' / 'lef' / (name + '.lef')}" for name in CELLS]
    script += ["read_def cells.def",
               "foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} "
               "{ make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42 }",
               "pin_access", "exit"]
    (tmp_path / "pin_access.tcl").write_text("\n".join(script) + "\n")
    run = subprocess.run([openroad, "-no_init", "-exit", "pin_access.tcl"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"openroad exited {run.returncode}:\n{log[-3000:]}"
    assert "Complete pin access" in log, log[-3000:]
    missing = re.search(r"#stdCellPinNoAp\s*=\s*(\d+)", log)
    assert missing, "openroad printed no count of pins without access points"
    assert int(missing.group(1)) == 0, log[-3000:]
    assert "DRT-0073" not in log, log[-3000:]
