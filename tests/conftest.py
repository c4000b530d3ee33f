import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1] / "src"
if str(SOURCE) not in sys.path:
    sys.path.insert(0, str(SOURCE))

import pytest

CELLS = ("ep_holdbuf_1", "ep_dly4_1", "ep_celem2_1")


def build_one(name, out):
    from epoch_trim import build

    return build.build_cell(name, out)


@pytest.fixture(scope="session")
def clean_build(tmp_path_factory):
    """Every cell built once from the tree as it is, with each solver log, one process a cell."""
    out = tmp_path_factory.mktemp("clean")
    workers = max(1, min(len(CELLS), len(os.sched_getaffinity(0))))
    with ProcessPoolExecutor(workers) as pool:
        jobs = {name: pool.submit(build_one, name, out) for name in CELLS}
        results = {name: job.result() for name, job in jobs.items()}
    return out, results
