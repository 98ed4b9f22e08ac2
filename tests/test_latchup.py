"""Substrate ties within 20 um of every part of N+ Activ (LU.b)"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
CELLS = ["quad", "lo_buffer", "offset_dac", "comparator"]
LIMIT_UM = 20.0


# The Python that has the klayout module
def klayout_python():
    python = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("set KLAYOUT_PYTHON or PYTHON_EXE to a Python with the klayout module")
    return python


# Run layout/latchup.py on some layouts
def measure(*paths):
    done = subprocess.run([klayout_python(), str(ROOT / "layout/latchup.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\S+)\.gds worst_um=([\d.]+) at_um=\S+ ties=\d+", line)
        assert match, f"unparsed line: {line!r}"
        found[match[1]] = float(match[2])
    assert len(found) == len(paths), done.stdout
    return found


# Build a case layout with the same Python
def case(tmp_path, *arguments):
    path = tmp_path / "case.gds"
    subprocess.run([klayout_python(), str(CASES / "latchup_case.py"), str(path), *arguments], check=True, timeout=60)
    return path


def test_strip_with_a_tie_at_one_end_is_far(tmp_path):
    # From the far corner (50, 0) to the tie's corner (-1.5, 1.5): 51.52 um
    found = measure(case(tmp_path))
    assert found["case"] == pytest.approx(51.52, abs=0.01)


def test_strip_with_a_tie_in_the_middle_is_near(tmp_path):
    # The worst sample lies at (16.44, 4), 18.03 um from both the end tie's
    # corner (-1.5, 2.28) and the middle tie's corner (33.61, -1.5)
    found = measure(case(tmp_path, "middle"))
    assert found["case"] == pytest.approx(18.03, abs=0.05)


def test_drawn_cells_keep_ties_within_limit():
    paths = [ROOT / "build/layout" / f"{cell}.gds" for cell in CELLS]
    missing = [str(path) for path in paths if not path.exists()]
    assert not missing, f"layouts not built: {missing}"
    found = measure(*paths)
    print(found)
    over = {cell: distance for cell, distance in found.items() if distance > LIMIT_UM}
    assert not over, f"N+ Activ farther than {LIMIT_UM} um from a tie: {over}"
