import sys
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1] / "src"
if str(SOURCE) not in sys.path:
    sys.path.insert(0, str(SOURCE))

import pytest

CELLS = ("ep_holdbuf_1", "ep_dly4_1")


@pytest.fixture(scope="session")
def clean_build(tmp_path_factory):
    """Both cells built once from the tree as it is, with each solver log."""
    from epoch_trim import build

    out = tmp_path_factory.mktemp("clean")
    results = {name: build.build_cell(name, out) for name in CELLS}
    return out, results
