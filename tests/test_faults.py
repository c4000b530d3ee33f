import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from conftest import CELLS

# as in signoff's solver_spacing fault: under the planted bug the sliced ep_xor3_1 runs out of its
# limit without a routing (signoff/pending, brief:fault:solver_spacing_xor3), so the four single-slice
# cells are rebuilt; the fault is not planted in ep_pdly4_2h, whose build takes most of CI's cell time
REBUILT = tuple(name for name in CELLS if name not in ("ep_xor3_1", "ep_pdly4_2h"))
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


PROBE = """
import sys
from pathlib import Path

from epoch_trim import build


def stop(name, template, slices, *rest, **options):
    gates = {device.name: device.gate for _, group in slices for device in group}
    print(name, sorted(k for k, gate in gates.items() if gate == "S0"), sorted(k for k, gate in gates.items() if gate == "S1"))
    raise SystemExit(0)


build.lay_sliced = stop
for name in ("ep_pdly4_2h", "ep_xor3_1"):
    try:
        build.build_cell(name, sys.argv[1], cells=Path(sys.argv[2]))
    except SystemExit:
        pass
"""


def test_select_swap_swaps_the_select_gates_of_ep_pdly4_2h_only(tmp_path):
    # the patched generator is stopped before routing, where it hands the slices their devices
    copy = tmp_path / "copy"
    for part in ("src", "block"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / "pdly4_select_swap.patch")], cwd=copy, check=True)
    (tmp_path / "probe.py").write_text(PROBE)
    result = subprocess.run([sys.executable, str(tmp_path / "probe.py"), str(tmp_path / "out"), str(ROOT / "cells")],
                            cwd=copy, check=True, capture_output=True, text=True,
                            env={"PYTHONPATH": str(copy / "src"), **_environment()})
    lines = dict(line.split(" ", 1) for line in result.stdout.splitlines())
    # the first mux's select devices now sit on S1 and the second mux's on S0
    assert lines["ep_pdly4_2h"] == "['MNB0', 'MNB4', 'MPB0', 'MPB4'] ['MNA0', 'MNA4', 'MPA0', 'MPA4']"
    assert lines["ep_xor3_1"] == "[] []"
