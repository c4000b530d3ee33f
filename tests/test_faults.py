import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from conftest import CELLS

# as in signoff's solver_spacing fault: under the planted bug the sliced ep_xor3_1 runs out of its
# limit without a routing (signoff/pending, brief:fault:solver_spacing_xor3), so the other four are rebuilt
REBUILT = tuple(name for name in CELLS if name != "ep_xor3_1")
ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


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

    def rebuild(name):
        subprocess.run([sys.executable, "-m", "epoch_trim.build", name, "--out", str(copy / "build")],
                       cwd=copy, check=True, capture_output=True,
                       env={"PYTHONPATH": str(copy / "src"), **_environment()})

    with ThreadPoolExecutor(len(REBUILT)) as pool:
        list(pool.map(rebuild, REBUILT))

    changed = [name for name in REBUILT
               if (copy / "build" / "gds" / f"{name}.gds").read_bytes()
               != (clean / "gds" / f"{name}.gds").read_bytes()]
    assert changed, "the patched router gave the same layouts"


def _environment():
    import os
    return {key: os.environ[key] for key in ("PDK_ROOT", "FLOW_HOME", "PATH", "HOME") if key in os.environ}
