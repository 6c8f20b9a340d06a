"""Known answers of layout/wide_space.py on small metal 3 drawings made here, in the python that
has the klayout module (PYTHON_EXE)."""

import os
import subprocess
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "python3")

# rectangles in nm on metal 3 (30/0): x1 y1 x2 y2
CASES = {
    "two_wide_at_0.21": ([(0, 0, 5000, 800), (0, 1010, 5000, 1810)], 1),
    "two_wide_at_0.24": ([(0, 0, 5000, 800), (0, 1040, 5000, 1840)], 0),
    "wide_beside_narrow_at_0.21": ([(0, 0, 5000, 800), (0, 1010, 5000, 1210)], 1),
    "two_narrow_at_0.21": ([(0, 0, 5000, 390), (0, 600, 5000, 990)], 0),
    "wide_run_of_1.0": ([(0, 0, 1000, 800), (0, 1010, 1000, 1810)], 0),
    "wide_run_of_1.1": ([(0, 0, 1100, 800), (0, 1010, 1100, 1810)], 1),
    # a narrow stub that only touches a wide line at its corner runs beside a narrow line
    "narrow_pair_off_a_wide_line": ([(0, 0, 5000, 800), (0, 800, 200, 3000), (410, 800, 610, 3000)], 0),
}

MAKE = textwrap.dedent("""
    import sys, klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    metal3 = layout.layer(30, 0)
    for x1, y1, x2, y2 in eval(sys.argv[2]):
        cell.shapes(metal3).insert(db.Box(x1, y1, x2, y2))
    layout.write(sys.argv[1])
""")


def run_check(tmp_path, boxes):
    gds = tmp_path / "case.gds"
    subprocess.run([PYTHON, "-c", MAKE, str(gds), repr(boxes)], check=True)
    return subprocess.run([PYTHON, str(ROOT / "layout" / "wide_space.py"), str(gds)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", CASES)
def test_short_spaces_are_counted(tmp_path, name):
    boxes, count = CASES[name]
    result = run_check(tmp_path, boxes)
    lines = [line for line in result.stdout.splitlines() if line.startswith("case/M3.e:")]
    assert len(lines) == 1, result.stdout + result.stderr
    assert lines[0].split()[1] == str(count)
    assert result.returncode == (1 if count else 0)


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "wide_space.py"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such layout" in result.stderr


def test_missing_rules_fail(tmp_path):
    boxes, _ = CASES["two_wide_at_0.24"]
    gds = tmp_path / "case.gds"
    subprocess.run([PYTHON, "-c", MAKE, str(gds), repr(boxes)], check=True)
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "wide_space.py"), str(gds), str(tmp_path / "none.json")],
                            capture_output=True, text=True)
    assert result.returncode != 0
