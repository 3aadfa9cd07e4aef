# ----------------------------------------------------------------------------
# test_layout_implants.py    No resistor implant over the other type
# ----------------------------------------------------------------------------
# Magic grows each strip's implant to 1.27 um and closes gaps under 0.84 um,
# and neither DRC deck checks RPM against URPM. The GDS is the one that
# make layout writes.

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
HELPER  = ROOT / "tests" / "implants.py"
CASES   = ROOT / "tests" / "cases"
# A script that writes a GDS draws a cell, the leaves and the whole macro
# alike. core.tcl only holds shared procedures.
DRAWN   = sorted(path.stem for path in (ROOT / "layout").glob("*.tcl")
                 if "gds write" in path.read_text())

sys.path.insert(0, str(HELPER.parent))
import implants  # noqa: E402


# ==== Runner =================================================================

def check(gds):
    """Implant overlaps of one GDS, read by klayout here or in PYTHON_EXE."""
    assert gds.is_file(), f"{os.path.relpath(gds, ROOT)} is missing, run make layout"
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        python = os.environ.get("PYTHON_EXE")
        if not python:
            pytest.fail("no klayout module in this Python and PYTHON_EXE is not set")
        completed = subprocess.run([python, str(HELPER), str(gds)], capture_output=True,
                                   text=True, cwd=ROOT, timeout=120)
        assert completed.returncode == 0, completed.stderr
        return json.loads(completed.stdout)[str(gds)]
    return implants.check(str(gds), implants.kit_layers())


def assert_no_rpm_over_xhigh(gds):
    overlaps = check(gds)["rpm_over_xhigh"]
    assert overlaps == [], f"RPM over res_xhigh_po bodies at {overlaps} um"


def assert_no_urpm_over_high(gds):
    overlaps = check(gds)["urpm_over_high"]
    assert overlaps == [], f"URPM over res_high_po bodies at {overlaps} um"


# ==== Drawn cells ============================================================

def test_cells_are_drawn():
    assert DRAWN, "layout/ holds no cell script"


@pytest.mark.parametrize("cell", DRAWN)
def test_no_rpm_over_xhigh(cell):
    assert_no_rpm_over_xhigh(ROOT / "build" / "layout" / f"{cell}.gds")


@pytest.mark.parametrize("cell", DRAWN)
def test_no_urpm_over_high(cell):
    assert_no_urpm_over_high(ROOT / "build" / "layout" / f"{cell}.gds")


# ==== Hand-made cases ========================================================
# The cases are written by cases/make_implant_cases.py into a temporary folder.

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("implant_cases")
    try:
        import klayout.db  # noqa: F401
        python = sys.executable
    except ImportError:
        python = os.environ.get("PYTHON_EXE")
        if not python:
            pytest.fail("no klayout module in this Python and PYTHON_EXE is not set")
    completed = subprocess.run([python, str(CASES / "make_implant_cases.py"), str(folder)],
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return folder


def test_rpm_over_xhigh_fails(cases):
    with pytest.raises(AssertionError, match=r"RPM over res_xhigh_po bodies at \[\[0.9, 0.0, 1.25, 4.0\]\]"):
        assert_no_rpm_over_xhigh(cases / "implant_rpm_over_xhigh.gds")


def test_urpm_over_high_fails(cases):
    with pytest.raises(AssertionError, match=r"URPM over res_high_po bodies at \[\[0.0, 0.0, 0.35, 4.0\]\]"):
        assert_no_urpm_over_high(cases / "implant_urpm_over_high.gds")


def test_apart_passes(cases):
    gds = cases / "implant_apart.gds"
    result = check(gds)
    assert (result["high"], result["xhigh"]) == (1, 1)
    assert_no_rpm_over_xhigh(gds)
    assert_no_urpm_over_high(gds)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(AssertionError, match="absent.gds is missing"):
        assert_no_rpm_over_xhigh(tmp_path / "absent.gds")
