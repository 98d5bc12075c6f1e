import io
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from buoytrip.characterize.capacitance import TOLERANCE_PCT, CurrentDrive, compare

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "windowed_capacitance.patch"

# the first grid point of sg13g2_inv_4 A, where the written capacitance is measured
FIRST_POINT = """
import json, sys
from buoytrip.characterize.cell import CellCharacterizer
from buoytrip.liberty.header import kit_axes
job = CellCharacterizer("sg13g2_stdcell", "typ_1p20V_25C", "inv_4", sys.argv[1], sys.argv[2])
slews, loads = kit_axes(job.kit.liberty_path("typ_1p20V_25C"), job.cell)[("Y", "A")]
job.axes = {("Y", "A"): (slews[:2], loads[:2])}
job.prepare()
job.simulate({0: {(slews[0], loads[0])}}, "first point")
print(json.dumps(job.capacitance("A")))
"""


def written_in(project, folder):
    result = subprocess.run(
        [sys.executable, "-c", FIRST_POINT, str(folder / "build"), str(folder / "cache")],
        cwd=project, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(project)),
    )
    assert result.returncode == 0, result.stderr[-2000:]
    return tuple(json.loads(result.stdout.strip().splitlines()[-1]))


@pytest.fixture(scope="module")
def inv4_drive(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inv4_drive")
    drive = CurrentDrive("sg13g2_stdcell", "typ_1p20V_25C", "inv_4", folder / "build", folder / "cache", log=io.StringIO())
    return drive.measure("A")


def test_whole_edge_charge_passes_the_current_drive(inv4_drive, tmp_path):
    written = written_in(ROOT, tmp_path)
    rows, passes = compare(written, inv4_drive, TOLERANCE_PCT)
    print("inv_4 A whole edge:", [(row.edge, round(row.written, 5), round(row.second, 5), round(row.error_pct, 2)) for row in rows])
    assert passes


def test_windowed_charge_fails_the_current_drive(inv4_drive, tmp_path):
    copy = tmp_path / "project"
    for folder in ("buoytrip", "decks", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, check=True)
    written = written_in(copy, tmp_path)
    rows, passes = compare(written, inv4_drive, TOLERANCE_PCT)
    print("inv_4 A windowed:", [(row.edge, round(row.written, 5), round(row.second, 5), round(row.error_pct, 2)) for row in rows])
    assert not passes
    assert all(row.error_pct < -TOLERANCE_PCT for row in rows)
