import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import pytest

from project import ROOT, kit_root, load_case

CHECK = ROOT / "block" / "signal_layers.py"
GENERATOR = ROOT / "tests" / "cases" / "signal_layers.py"
ROUTED_BLOCKS = ("library_block", "driver_logic_segmented", "driver_logic_segmented_kit")
BLOCK_ODB = ROOT / "build" / "block" / "library_block" / "library_block.odb"
# Known misses, each a fault of the check itself: the reason, and the text its output must hold.
# None is listed now; block/signal_layers.py read OUT's special vias wrongly until it was mended.
MISSES = {}
OPENROAD = ["openroad", "-python", "-no_init", "-no_splash"]
TIMEOUT = 60
FINDING = re.compile(r"^FOUND net (\S+) on (\S+): (\w+)")


@dataclass
class Run:
    status: int = None
    verdicts: list = field(default_factory=list)
    findings: list = field(default_factory=list)
    output: str = ""


def run_check(*arguments):
    try:
        result = subprocess.run([*OPENROAD, str(CHECK), *map(str, arguments)], cwd=ROOT,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        return Run(output=f"the check did not finish: {error!r}")
    lines = result.stdout.splitlines()
    return Run(status=result.returncode,
               verdicts=[line for line in lines if line.startswith("SIGNAL LAYERS ")],
               findings=sorted(match.groups() for match in map(FINDING.match, lines) if match),
               output=result.stdout + result.stderr)


def routed(name, suffix):
    return ROOT / "build" / "block" / name / f"{name}.{suffix}"


def run_without_block(odb, tech_lef):
    try:
        made = subprocess.run([*OPENROAD, str(GENERATOR), "--odb-without-block", str(odb), "--tech-lef", str(tech_lef)],
                              cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        return Run(output=f"the case was not made: {error!r}")
    if made.returncode != 0 or not odb.is_file():
        return Run(output=f"the case was not made:\n{made.stdout}{made.stderr}")
    return run_check("--odb", odb)


# CASES
# A DEF case names its design in tests/cases/signal_layers.py and the check's further arguments, and
# every case gives what the check must report: PASS, the sorted (net, layer, kind) findings, or part
# of its ERROR line.
PASS = "pass"
TOP_METAL2 = sorted([
    ("a", "Metal3", "wire"), ("a", "Via2", "via"), ("a", "Metal3", "pin"),
    ("n1", "Metal3", "wire"), ("n1", "Via2", "via"), ("n1", "Via2", "via"),
    ("n2", "Metal3", "wire"), ("n2", "Via2", "via"), ("n2", "Via2", "via"),
    ("y", "Metal3", "wire"), ("y", "Via2", "via"), ("y", "Metal3", "pin")])
METAL2, METAL4 = ["--top-layer", "Metal2"], ["--top-layer", "Metal4"]
DEF_CASES = {
    "metal3": ("metal3", [], PASS),
    "metal3_top_metal2": ("metal3", METAL2, TOP_METAL2),
    "metal4_wire": ("metal4_wire", [], [("n2", "Metal4", "wire")]),
    "metal4_wire_top_metal4": ("metal4_wire", METAL4, PASS),
    "via3": ("via3", [], [("n1", "Via3", "via")]),
    "via3_top_metal4": ("via3", METAL4, PASS),
    "block_via3": ("block_via3", [], [("n1", "Via3", "via")]),
    "metal4_patch": ("metal4_patch", [], [("n2", "Metal4", "patch")]),
    "metal4_point": ("metal4_point", [], [("n2", "Metal4", "point")]),
    "clock_metal4": ("clock_metal4", [], [("n2", "Metal4", "wire")]),
    "pin_metal4": ("pin_metal4", [], [("a", "Metal4", "pin"), ("y", "Metal4", "pin")]),
    "special_signal_metal4": ("special_signal_metal4", [], [("n2", "Metal4", "special")]),
    "vdd_metal4": ("vdd_metal4", [], PASS),
    "wire_then_via": ("wire_then_via", [], sorted([
        ("a", "Metal4", "wire"), ("n1", "Metal4", "wire"), ("n1", "Via3", "via"), ("y", "Via3", "via")])),
    "via_then_wire": ("via_then_wire", [], sorted([
        ("a", "Via3", "via"), ("n1", "Via3", "via"), ("n1", "Metal4", "wire"), ("y", "Metal4", "wire")])),
    "truncated": ("truncated", [], "does not end with END DESIGN"),
    "garbled": ("garbled", [], "OpenROAD cannot read the design"),
    "unknown_layer": ("unknown_layer", [], "OpenROAD cannot read the design"),
    "unknown_pin": ("unknown_pin", [], "OpenROAD cannot read the design"),
    "miscounted_nets": ("miscounted_nets", [], "declares 5 NETS but holds 4"),
    "undefined_property": ("undefined_property", [], "warnings while reading"),
    "no_nets": ("no_nets", [], "has no nets"),
    "supply_only": ("supply_only", [], "has no signal nets"),
    "unrouted": ("unrouted", [], "no signal net of block unrouted is routed"),
    "top_via3": ("metal3", ["--top-layer", "Via3"], "not a routing layer"),
    "top_metal9": ("metal3", ["--top-layer", "Metal9"], "has no layer Metal9"),
}
OTHER_CASES = {
    "missing_def": "is missing",
    "missing_lef": "is missing",
    "def_without_lef": "needs its LEF files",
    "odb_with_lef": "--lef goes with --def",
    "missing_odb": "is missing",
    "garbage_odb": "OpenROAD cannot read the design",
    "odb_without_block": "holds no block",
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every case run at once, so the whole module takes about as long as a few OpenROAD starts."""
    folder = tmp_path_factory.mktemp("signal_layers")
    paths = load_case("signal_layers").write_cases(folder)
    library = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    lefs = ["--lef", library / "sg13g2_tech.lef", "--lef", library / "sg13g2_stdcell.lef"]
    garbage = folder / "garbage.odb"
    garbage.write_text("not a database\n")

    jobs = {name: (run_check, "--def", paths[case], *lefs, *arguments)
            for name, (case, arguments, _) in DEF_CASES.items()}
    # Each routed block from its ODB, and from its DEF with our cells' LEFs
    row_lefs = [argument for path in sorted((ROOT / "build" / "views" / "lef").glob("*.lef"))
                for argument in ("--lef", path)]
    for name in ROUTED_BLOCKS:
        jobs[f"{name}_odb"] = (run_check, "--odb", routed(name, "odb"))
        jobs[f"{name}_def"] = (run_check, "--def", routed(name, "def"), *lefs, *row_lefs)
        jobs[f"{name}_top_metal2"] = (run_check, "--odb", routed(name, "odb"), *METAL2)
    jobs.update({
        "missing_def": (run_check, "--def", folder / "missing.def", *lefs),
        "missing_lef": (run_check, "--def", paths["metal3"], "--lef", folder / "missing.lef"),
        "def_without_lef": (run_check, "--def", paths["metal3"]),
        "odb_with_lef": (run_check, "--odb", BLOCK_ODB, *lefs),
        "missing_odb": (run_check, "--odb", folder / "missing.odb"),
        "garbage_odb": (run_check, "--odb", garbage),
        "odb_without_block": (run_without_block, folder / "without_block.odb", library / "sg13g2_tech.lef"),
    })
    # As many OpenROAD runs at once as this process may use cores
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def judge(run, expected):
    assert run.status is not None, run.output
    assert len(run.verdicts) == 1, f"one verdict line expected:\n{run.output}"
    verdict = run.verdicts[0]
    if expected == PASS:
        assert (run.status, run.findings) == (0, []), run.output
        assert verdict.startswith("SIGNAL LAYERS PASS: "), run.output
    elif isinstance(expected, list):
        assert run.status == 1, run.output
        assert verdict.startswith("SIGNAL LAYERS FAIL: "), run.output
        assert run.findings == expected, run.output
    else:
        assert run.status == 2, run.output
        assert verdict.startswith("SIGNAL LAYERS ERROR: ") and expected in verdict, run.output
        assert run.findings == [], run.output


# TESTS

@pytest.mark.parametrize("name", ROUTED_BLOCKS)
@pytest.mark.parametrize("suffix", ["odb", "def"])
def test_routed_block_exists(name, suffix):
    path = routed(name, suffix)
    assert path.is_file(), f"{path} is missing; make blocks writes it"


class KnownMiss(AssertionError):
    """A listed fault, and that one alone."""


def with_misses(names):
    return [pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=KnownMiss, reason=MISSES[name][0]))
            if name in MISSES else name for name in names]


def known_miss(name, run):
    if name in MISSES and run.verdicts == [f"SIGNAL LAYERS ERROR: {MISSES[name][1]}"]:
        raise KnownMiss(run.verdicts[0])


@pytest.mark.parametrize("name", with_misses(ROUTED_BLOCKS))
@pytest.mark.parametrize("suffix", ["odb", "def"])
def test_routed_block(runs, name, suffix):
    run = runs[f"{name}_{suffix}"]
    known_miss(name, run)
    judge(run, PASS)


@pytest.mark.parametrize("name", DEF_CASES)
def test_def_case(runs, name):
    judge(runs[name], DEF_CASES[name][2])


@pytest.mark.parametrize("name", OTHER_CASES)
def test_other_case(runs, name):
    judge(runs[name], OTHER_CASES[name])


@pytest.mark.parametrize("name", with_misses(ROUTED_BLOCKS))
def test_routed_block_above_metal2(runs, name):
    """The routed block's Metal3 wires and Via2 cuts are found once the top layer is Metal2."""
    run = runs[f"{name}_top_metal2"]
    known_miss(name, run)
    assert run.status == 1 and len(run.verdicts) == 1, run.output
    assert run.verdicts[0].startswith("SIGNAL LAYERS FAIL: "), run.output
    kinds = {(layer, kind) for _, layer, kind in run.findings}
    assert {("Metal3", "wire"), ("Via2", "via")} <= kinds, run.output
    assert {layer for layer, _ in kinds} == {"Metal3", "Via2"}, run.output
