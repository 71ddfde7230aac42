import re
import shutil
import subprocess

import pytest

from project import ROOT, kit_root, listed_cells, read_lef

CELLS, CELLS_ERROR = listed_cells()
LEF_FOLDER = ROOT / "build" / "views" / "lef"
R5_LEF = ROOT / "tests" / "cases" / "ag_a21oi_4_r5.lef"
SITE = 0.48
ROW = 3.78
TIMEOUT = 600


def read_macro(name, path):
    """The macro's width in um and its signal pins."""
    text = path.read_text()
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise ValueError(f"{path} has no SIZE line")
    macro, pins = read_lef(text)
    if macro != name:
        raise ValueError(f"{path} holds MACRO {macro}, not {name}")
    signals = [pin_name for pin_name, pin in pins.items() if pin.use == "SIGNAL"]
    if not signals:
        raise ValueError(f"{path} has no signal pins")
    return float(match.group(1)), signals


def placement(macros):
    """One row of the cells facing north and one flipped, each signal pin on a net of its own."""
    dbu = 1000
    width = sum(size + 2 * SITE for size, _ in macros.values()) + 2 * SITE
    rows, components, nets = [], [], []
    for index, orient in enumerate(["N", "FS"]):
        y = ROW * (index + 1)
        rows.append(f"ROW row{index} CoreSite 0 {round(y * dbu)} {orient} DO {round(width / SITE)} BY 1 "
                    f"STEP {round(SITE * dbu)} 0 ;")
        x = 2 * SITE
        for name, (size, signals) in macros.items():
            instance = f"{name}_{index}"
            components.append(f"- {instance} {name} + PLACED ( {round(x * dbu)} {round(y * dbu)} ) {orient} ;")
            nets += [f"- {instance}_{pin} ( {instance} {pin} ) ;" for pin in signals]
            x += size + 2 * SITE
    return "\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
        f"UNITS DISTANCE MICRONS {dbu} ;",
        f"DIEAREA ( 0 0 ) ( {round(width * dbu)} {round(ROW * 4 * dbu)} ) ;", *rows,
        f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS",
        f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN", ""])


def log_findings(returncode, log):
    """What keeps an OpenROAD pin_access log from showing every pin reached."""
    findings = [f"{code} {message}" for code, message in re.findall(r"^\[ERROR (\S+)\] (.*)$", log, re.MULTILINE)]
    if returncode != 0:
        findings.append(f"openroad exited {returncode}")
    if not re.search(r"^\[INFO DRT-0166\] Complete pin access\.", log, re.MULTILINE):
        findings.append("openroad did not complete pin access")

    counts = re.findall(r"^#stdCellPinNoAp\b(.*)$", log, re.MULTILINE)
    if not counts:
        findings.append("openroad printed no #stdCellPinNoAp")
    for count in counts:
        match = re.fullmatch(r"\s*=\s*(\d+)\s*", count)
        if not match:
            findings.append(f"cannot read #stdCellPinNoAp{count}")
        elif int(match.group(1)) > 0:
            findings.append(f"{match.group(1)} pins without an access point (#stdCellPinNoAp)")
    return findings


# A router must find a Via1 access point on every signal pin, with the block's tracks at
# 0.48 um and 0.42 um from the origin, in both row orientations.
def pin_access(lefs, folder, openroad="openroad", timeout=TIMEOUT):
    """Findings of OpenROAD's pin_access on the macros in lefs (name to path), run in folder."""
    macros, findings = {}, []
    for name, path in lefs.items():
        if not path.is_file():
            findings.append(f"{path} is missing")
            continue
        try:
            macros[name] = read_macro(name, path)
        except (OSError, ValueError) as error:
            findings.append(f"cannot read {path}: {error}")
    executable = shutil.which(openroad)
    if not executable:
        findings.append(f"{openroad} is not on PATH")
    if not lefs:
        findings.append("no cells to place")
    if findings:
        return findings

    kit_lef = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    (folder / "cells.def").write_text(placement(macros))
    script = [f"read_lef {kit_lef / 'sg13g2_tech.lef'}", f"read_lef {kit_lef / 'sg13g2_stdcell.lef'}"]
    script += [f"read_lef {path}" for path in lefs.values()]
    script += ["read_def cells.def",
               "foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} "
               "{ make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42 }",
               "pin_access", "exit"]
    (folder / "pin_access.tcl").write_text("\n".join(script) + "\n")
    try:
        run = subprocess.run([executable, "-no_init", "-exit", "pin_access.tcl"], cwd=folder,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        return [f"openroad took over {timeout} s"]
    except OSError as error:
        return [f"cannot run {executable}: {error}"]
    log = run.stdout + run.stderr
    (folder / "pin_access.log").write_text(log)
    return log_findings(run.returncode, log)


# CHECKS

def test_cells_listed():
    assert not CELLS_ERROR, CELLS_ERROR
    assert CELLS, f"no cells listed under [library] in {ROOT / 'signoff' / 'ag.toml'}"


def test_router_reaches_every_pin(tmp_path):
    assert CELLS, CELLS_ERROR or "signoff/ag.toml lists no cells"
    findings = pin_access({name: LEF_FOLDER / f"{name}.lef" for name in CELLS}, tmp_path)
    assert not findings, "; ".join(findings) + f" (log in {tmp_path / 'pin_access.log'})"


# MUST-FAIL CASES

# OpenROAD stops at the first pin without an access point (DRT-0073), before it prints
# #stdCellPinNoAp, so the R5 LEF is seen to fail on the error and the missing count.
def test_r5_lef_fails(tmp_path):
    findings = pin_access({"ag_a21oi_4": R5_LEF}, tmp_path)
    assert any(re.fullmatch(r"DRT-0073 No access point for ag_a21oi_4_\d/A1 .*", finding)
               for finding in findings), findings
    assert "openroad printed no #stdCellPinNoAp" in findings


def test_missing_lef_fails(tmp_path):
    assert len(CELLS) > 1, CELLS_ERROR or "signoff/ag.toml lists fewer than two cells"
    absent = CELLS[-1]
    for name in CELLS[:-1]:
        shutil.copy(LEF_FOLDER / f"{name}.lef", tmp_path)
    findings = pin_access({name: tmp_path / f"{name}.lef" for name in CELLS}, tmp_path)
    assert findings == [f"{tmp_path / absent}.lef is missing"]


@pytest.mark.parametrize("change", [("SIZE 8.640 BY 3.780 ;", ""), ("MACRO ag_a21oi_4", "MACRO nocell"),
                                    ("END ag_a21oi_4", ""), ("USE SIGNAL", "USE POWER")])
def test_garbled_lef_fails(change, tmp_path):
    text = R5_LEF.read_text()
    assert change[0] in text
    (tmp_path / "ag_a21oi_4.lef").write_text(text.replace(*change))
    findings = pin_access({"ag_a21oi_4": tmp_path / "ag_a21oi_4.lef"}, tmp_path)
    assert len(findings) == 1 and findings[0].startswith("cannot read"), findings


def test_no_openroad_fails(tmp_path):
    findings = pin_access({"ag_a21oi_4": R5_LEF}, tmp_path, openroad=str(tmp_path / "openroad"))
    assert findings == [f"{tmp_path / 'openroad'} is not on PATH"]


def test_timeout_fails(tmp_path):
    fake = tmp_path / "openroad"
    fake.write_text("#!/bin/sh\nexec sleep 30\n")
    fake.chmod(0o755)
    findings = pin_access({"ag_a21oi_4": R5_LEF}, tmp_path, openroad=str(fake), timeout=0.5)
    assert findings == ["openroad took over 0.5 s"]


# LOG CHECKS

GOOD_LOG = """\
[INFO DRT-0165] Start pin access.
[INFO DRT-0078]   Complete 12 pins.
#stdCellGenAp          = 322
#stdCellPinNoAp        = 0
#stdCellPinCnt         = 8
[INFO DRT-0166] Complete pin access.
"""


def test_log_good():
    assert log_findings(0, GOOD_LOG) == []


def test_log_nonzero_exit():
    assert log_findings(1, GOOD_LOG) == ["openroad exited 1"]


def test_log_pins_without_access():
    assert log_findings(0, GOOD_LOG.replace("= 0", "= 1")) == ["1 pins without an access point (#stdCellPinNoAp)"]


# A log with several counts fails on any count above zero, whichever comes first.
@pytest.mark.parametrize("counts", [("0", "3"), ("3", "0")])
def test_log_counts_in_both_orders(counts):
    first, second = (GOOD_LOG.replace("= 0", f"= {count}") for count in counts)
    assert log_findings(0, first + second) == ["3 pins without an access point (#stdCellPinNoAp)"]


@pytest.mark.parametrize("line", ["#stdCellPinNoAp        = x", "#stdCellPinNoAp        = -1",
                                  "#stdCellPinNoAp        0"])
def test_log_garbled_count(line):
    findings = log_findings(0, GOOD_LOG.replace("#stdCellPinNoAp        = 0", line))
    assert findings == [f"cannot read {line}"]


def test_log_without_count():
    assert log_findings(0, GOOD_LOG.replace("#stdCellPinNoAp        = 0\n", "")) == [
        "openroad printed no #stdCellPinNoAp"]


def test_log_error():
    log = GOOD_LOG.replace("[INFO DRT-0166] Complete pin access.\n",
                           "[ERROR DRT-0073] No access point for cell_0/A (cell).\n")
    assert log_findings(0, log) == ["DRT-0073 No access point for cell_0/A (cell).",
                                    "openroad did not complete pin access"]


def test_log_empty():
    assert log_findings(0, "") == ["openroad did not complete pin access", "openroad printed no #stdCellPinNoAp"]
