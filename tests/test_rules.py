import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rule_cases.py"
CASES = ROOT / "tests" / "cases" / "rules"

FIGURES = [
    "lu_b_violations",
    "metal1_wide_space_violations",
    "metal2to5_wide_space_violations",
    "wide10_space_violations",
    "topmetal2_wide_space_violations",
]

# Figures not listed for a case must read 0.
EXPECTED = {
    "lu_b_far_a": {"lu_b_violations": 1},
    "lu_b_far_b": {"lu_b_violations": 1},
    "lu_b_near_a": {},
    "lu_b_near_b": {},
    "lu_b_long": {"lu_b_violations": 1},
    "lu_b_diagonal": {"lu_b_violations": 1},
    "lu_b_diagonal_near": {},
    "lu_b_nwell": {},
    "lu_b_tie_in_nwell": {"lu_b_violations": 1},
    "lu_b_nsd_block": {},
    "m1_wide_a": {"metal1_wide_space_violations": 1},
    "m1_wide_b": {"metal1_wide_space_violations": 1},
    "m1_stepped_a": {"metal1_wide_space_violations": 1},
    "m1_stepped_b": {"metal1_wide_space_violations": 1},
    "m1_wide_edge": {},
    "m1_narrow": {},
    "m1_narrow_beside_wide": {"metal1_wide_space_violations": 1},
    "m1_narrow_beside_wide_short": {},
    "m1_wide_pad": {"metal1_wide_space_violations": 1},
    "m1_wide_pad_short": {},
    "m1_wide_hierarchy": {"metal1_wide_space_violations": 1},
    "mn_wide_metal2": {"metal2to5_wide_space_violations": 1},
    "mn_wide_metal3_a": {"metal2to5_wide_space_violations": 1},
    "mn_wide_metal3_b": {"metal2to5_wide_space_violations": 1},
    "mn_wide_metal4": {"metal2to5_wide_space_violations": 1},
    "mn_wide_metal5": {"metal2to5_wide_space_violations": 1},
    "mn_wide_edge": {},
    "mn_run_edge": {},
    "mn_narrow": {},
    "wide10_metal1": {"wide10_space_violations": 1},
    "wide10_metal2_a": {"wide10_space_violations": 1},
    "wide10_metal2_b": {"wide10_space_violations": 1},
    "wide10_metal5": {"wide10_space_violations": 1},
    "wide10_space_edge": {},
    "wide10_run_edge": {},
    "wide10_width_edge": {},
    "wide10_shielded": {"metal1_wide_space_violations": 2, "wide10_space_violations": 2},
    "tm2_wide_a": {"topmetal2_wide_space_violations": 1},
    "tm2_wide_b": {"topmetal2_wide_space_violations": 1},
    "tm2_space_edge": {},
    "tm2_width_edge": {},
    "tm2_run_edge": {},
    "tm2_inductor": {},
    "clean": {},
}

# The closest space must be reported whichever end of the run it sits at.
WORST = {
    "m1_wide_a": "M1.e Metal1 space 0.200 um",
    "m1_wide_b": "M1.e Metal1 space 0.200 um",
    "m1_stepped_a": "M1.e Metal1 space 0.200 um",
    "m1_stepped_b": "M1.e Metal1 space 0.200 um",
    "mn_wide_metal3_a": "Mn.e Metal3 space 0.220 um",
    "mn_wide_metal3_b": "Mn.e Metal3 space 0.220 um",
    "wide10_metal2_a": "M1.f/Mn.f Metal2 space 0.500 um",
    "wide10_metal2_b": "M1.f/Mn.f Metal2 space 0.500 um",
    "tm2_wide_a": "TM2.bR TopMetal2 space 4.000 um",
    "tm2_wide_b": "TM2.bR TopMetal2 space 4.000 um",
}


def has_klayout(python):
    if not python:
        return False
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True)
    return probe.returncode == 0


@pytest.fixture(scope="module")
def python():
    for candidate in (os.environ.get("PYTHON_EXE"), shutil.which("python3")):
        if has_klayout(candidate):
            return candidate
    pytest.fail("neither $PYTHON_EXE nor python3 can import klayout.db")


@pytest.fixture(scope="module")
def cases(python):
    made = subprocess.run([python, str(GENERATOR)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    return CASES


def measure(python, layout, *options):
    return subprocess.run([python, str(SCRIPT), str(layout), *options], capture_output=True, text=True)


def figures(output):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", output, re.MULTILINE)}


def test_every_case_is_listed(cases):
    written = {path.stem for path in cases.glob("*.gds")}
    assert written - {"garbled", "truncated", "empty", "two_tops"} == set(EXPECTED)


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_counts(python, cases, case):
    result = measure(python, cases / f"{case}.gds")
    assert result.returncode == 0, result.stderr
    expected = {name: EXPECTED[case].get(name, 0) for name in FIGURES}
    assert figures(result.stdout) == expected
    notes = [line for line in result.stdout.splitlines() if line.startswith("# ")]
    assert len(notes) == sum(expected.values())


@pytest.mark.parametrize("case", sorted(WORST))
def test_worst_space(python, cases, case):
    result = measure(python, cases / f"{case}.gds")
    assert f"# {WORST[case]} <" in result.stdout


def test_figure_order(python, cases):
    result = measure(python, cases / "clean.gds")
    assert re.findall(r"^(\w+) = ", result.stdout, re.MULTILINE) == FIGURES


@pytest.mark.parametrize("name", ["missing", "garbled", "truncated", "empty", "two_tops"])
def test_unreadable(python, cases, name):
    result = measure(python, cases / f"{name}.gds")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert result.stderr.strip()


def test_top_choice(python, cases):
    result = measure(python, cases / "two_tops.gds", "--top", "LEFT")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == dict.fromkeys(FIGURES, 0)

    result = measure(python, cases / "two_tops.gds", "--top", "NOCELL")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_top_from_netlist(python, cases):
    here = Path(__file__).parent / "cases"
    result = measure(python, cases / "two_tops.gds", "--netlist", str(here / "netlist_left.spice"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == dict.fromkeys(FIGURES, 0)

    for netlist in ("netlist_nocell.spice", "netlist_missing.spice"):
        result = measure(python, cases / "two_tops.gds", "--netlist", str(here / netlist))
        assert result.returncode != 0
        assert figures(result.stdout) == {}
        assert result.stderr.strip()
