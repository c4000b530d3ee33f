import re
import shutil
import subprocess
import sys
from pathlib import Path

from conftest import CELLS

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def rects(lef):
    return [tuple(float(v) for v in m.groups())
            for m in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", lef)]


def test_patches_say_they_are_deliberate():
    for patch in FAULTS.glob("*.patch"):
        head = patch.read_text().splitlines()[0]
        assert "deliberate test bug" in head.lower(), patch.name


def test_solver_spacing_changes_a_solution(tmp_path, clean_build):
    clean, _ = clean_build
    copy = tmp_path / "copy"
    for part in ("src", "templates", "block", "cells"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / "solver_spacing.patch")], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "epoch_trim.build", *CELLS, "--out", str(copy / "build")],
                   cwd=copy, check=True, env={"PYTHONPATH": str(copy / "src"), **_environment()})

    changed = []
    near_rail = []
    for name in CELLS:
        patched = (copy / "build" / "views" / name / f"{name}.lef").read_text()
        original = (clean / "views" / name / f"{name}.lef").read_text()
        if patched != original:
            changed.append(name)
        for x1, y1, x2, y2 in rects(patched):
            signal = y1 > 0.22 and y2 < 3.56
            if signal and (y1 < 0.22 + 0.18 or y2 > 3.56 - 0.18):
                near_rail.append((name, x1, y1, x2, y2))
    assert changed, "the patched router gave the same layouts"
    assert near_rail, "no Metal1 came within M1_b of a rail"


def _environment():
    import os
    return {key: os.environ[key] for key in ("PDK_ROOT", "FLOW_HOME", "PATH", "HOME") if key in os.environ}
