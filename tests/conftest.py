import json
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "src"
if str(SOURCE) not in sys.path:
    sys.path.insert(0, str(SOURCE))

import pytest

CELLS = ("ep_holdbuf_1", "ep_dly4_1", "ep_celem2_1", "ep_maj3_1", "ep_xor3_1", "ep_pdly4_2h")
MADE = ROOT / "build"
LEFT_OUT = {"characterise.py", "logic.py", "liberty.py", "datasheet.py", "readme.py"}


@dataclass
class Built:
    """What a test reads of one cell that make built: width, access points and Metal2 by net."""
    width: int
    access: dict
    metal2: dict                # net -> places
    vias: dict                  # net -> Via1


def made_sources():
    """The generator's files that make's rules for cells and cases read."""
    sources = [p for p in (SOURCE / "epoch_trim").glob("*.py") if p.name not in LEFT_OUT]
    return sources + list((ROOT / "templates").glob("cell.*.j2")) + [ROOT / "block" / "flow" / "make_tracks.tcl"]


def inputs(name):
    return [ROOT / "cells" / name / f"{name}.cdl", ROOT / "cells" / name / f"{name}.toml", *made_sources()]


def fresh(path, inputs, target):
    """Stop a test that would read a file make has not built, or built before one of its inputs
    changed."""
    if not path.is_file():
        pytest.fail(f"{path} is missing; the tests read what make builds (make {target})")
    newer = [p for p in inputs if p.stat().st_mtime > path.stat().st_mtime]
    if newer:
        pytest.fail(f"{path} is older than {newer[0]}; run make {target}")


def listed_miss(name):
    """Whether signoff/pending lists the case as a miss (brief:case:NAME)."""
    pending = (ROOT / "signoff" / "pending").read_text()
    return any(line.split()[0] == f"brief:case:{name}" for line in pending.splitlines() if line.strip())


def read_made(name):
    from epoch_trim.solve import Log, StageRecord

    gds, record = MADE / "gds" / f"{name}.gds", MADE / "solve" / f"{name}.json"
    fresh(record, [], "cells")
    fresh(gds, inputs(name), "cells")
    solved = json.loads(record.read_text())
    if solved.get("cell") != name or solved.get("metal2_places") is None:
        pytest.fail(f"{record} is not the record of single-height cell {name}")
    built = Built(solved["width_nm"], {pin: [tuple(p) for p in points] for pin, points in solved["access"].items()},
                  solved["metal2_places"], solved["via_count"])
    return built, Log([StageRecord(**stage) for stage in solved["stages"]])


@pytest.fixture(scope="session")
def clean_build():
    """Every cell as make built it from the tree as it is, with each solver log."""
    return MADE, {name: read_made(name) for name in CELLS}


@pytest.fixture(scope="module")
def kit():
    """The template, and the rules, values, track grid and vias in nm."""
    from epoch_trim.build import in_nm
    from epoch_trim.template import Template

    template = Template.load()
    return (template, *in_nm(template))
