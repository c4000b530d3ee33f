import re
import shutil
from pathlib import Path

import pytest

from epoch_trim import readme
from epoch_trim.readme import ReadmeError

ROOT = Path(__file__).resolve().parents[1]
CELL = "ep_holdbuf_1"
REPORT = (ROOT / "cells" / CELL / f"{CELL}.md").read_text()
WIDTH_ROW = re.search(r"^\| width \(um\) \| [0-9.]+ \|", REPORT, re.M).group(0)
AREA_ROW = re.search(r"^\| area \(um²\) \| [0-9.]+ \|", REPORT, re.M).group(0)


@pytest.fixture
def root(tmp_path):
    """The files the table is made from, copied so that each test can spoil one."""
    for name in ("Makefile", "README.md", "signoff/epoch_trim.toml", "signoff/pending"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, tmp_path / name)
    for cell in readme.listed_cells(ROOT):
        (tmp_path / "cells" / cell).mkdir(parents=True)
        shutil.copyfile(ROOT / "cells" / cell / f"{cell}.md", tmp_path / "cells" / cell / f"{cell}.md")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def drop_line(path, start):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    path.write_text("".join(kept))


def row(table, cell):
    return next(line for line in table.splitlines() if line.startswith(f"| [{cell}]") or
                line.startswith(f"| {cell} "))


def fails(match, root):
    with pytest.raises(ReadmeError, match=match) as caught:
        readme.cell_table(root)
    assert "\n" not in str(caught.value)


# COMMITTED TABLE

def test_committed_table_is_fresh():
    text = (ROOT / "README.md").read_text()
    start, end = readme.marked_block(text, ROOT / "README.md")

    assert text[start:end] == readme.cell_table(ROOT)


def test_table_names_its_generator_first(root):
    assert readme.cell_table(root).splitlines()[0] == readme.BEGIN
    assert "epoch_trim.readme" in readme.BEGIN


# CONTENTS

def test_width_is_read_from_the_report(root):
    edit(root / "cells" / CELL / f"{CELL}.md", WIDTH_ROW, "| width (um) | 3.36 |")

    assert "| 3.36 × 3.78 |" in row(readme.cell_table(root), CELL)


def test_cell_in_pending_is_not_built(root):
    with (root / "signoff" / "pending").open("a") as handle:
        handle.write(f"brief:cell:{CELL}            layout lost\n")
    (root / "cells" / CELL / f"{CELL}.md").unlink()

    assert row(readme.cell_table(root), CELL) == f"| {CELL} | | | | not built |"


def test_other_open_item_is_counted(root):
    with (root / "signoff" / "pending").open("a") as handle:
        handle.write(f"epoch_trim:drc:{CELL}    a spacing error\n")

    assert row(readme.cell_table(root), CELL).endswith("| 1 open in signoff/pending |")


def test_rewrite_changes_only_the_block(root):
    path = root / "README.md"
    before = path.read_text()
    edit(root / "cells" / CELL / f"{CELL}.md", WIDTH_ROW, "| width (um) | 3.36 |")

    assert readme.rewrite(root)
    after = path.read_text()
    start, end = readme.marked_block(before, path)
    assert after.startswith(before[:start]) and after.endswith(before[end:])
    assert not readme.rewrite(root)


# MISSING OR GARBLED INPUTS

def test_report_missing(root):
    (root / "cells" / CELL / f"{CELL}.md").unlink()

    fails(f"{CELL}.md: No such file", root)


@pytest.mark.parametrize("old, new, match", [
    (f"# {CELL}\n", f"# {CELL} (draft)\n", f"no heading '# {CELL}'"),
    (WIDTH_ROW, WIDTH_ROW.replace("width (um)", "width"), "no width row"),
    (AREA_ROW, "| area (um²) | big |", "no area row"),
    ("Hold-fix buffer, Y = A. A two-high", "| Hold-fix buffer", "no summary"),
], ids=["heading", "width", "area", "summary"])
def test_report_garbled(root, old, new, match):
    edit(root / "cells" / CELL / f"{CELL}.md", old, new)

    fails(match, root)


def test_pending_missing(root):
    (root / "signoff" / "pending").unlink()

    fails("pending: No such file", root)


@pytest.mark.parametrize("line", ["brief:cell:ep_maj3_1", "not a key at all"], ids=["no reason", "no key"])
def test_pending_garbled(root, line):
    with (root / "signoff" / "pending").open("a") as handle:
        handle.write(line + "\n")

    fails("expected a tool:kind:name key and a reason", root)


def test_lists_differ(root):
    edit(root / "Makefile", "CELLS := ep_holdbuf_1 ep_dly4_1", "CELLS := ep_holdbuf_1 #")

    fails("the Makefile's CELLS .* differ", root)


def test_makefile_without_cells(root):
    drop_line(root / "Makefile", "CELLS :=")

    fails("Makefile: no CELLS", root)


def test_config_without_library_cells(root):
    drop_line(root / "signoff" / "epoch_trim.toml", "cells = [")

    fails(r"no cells in \[library\]", root)


def test_config_garbled(root):
    edit(root / "signoff" / "epoch_trim.toml", "[library]", "[library")

    fails("epoch_trim.toml: ", root)


@pytest.mark.parametrize("marker", ["BEGIN", "END"])
def test_readme_without_marker(root, marker):
    edit(root / "README.md", getattr(readme, marker), "")

    with pytest.raises(ReadmeError, match="no single marked cell table"):
        readme.rewrite(root)


# MAIN

def test_check_fails_on_a_stale_table(root, capsys):
    edit(root / "cells" / CELL / f"{CELL}.md", WIDTH_ROW, "| width (um) | 3.36 |")

    status = readme.main(["--root", str(root), "--check"])

    assert status == 1
    assert capsys.readouterr().err.splitlines() == ["readme: the cell table in README.md is out of date; "
                                                     "run make readme"]


def test_check_passes_on_the_committed_tree(capsys):
    assert readme.main(["--check"]) == 0


def test_item_of_a_cell_is_counted(root):
    with open(root / "signoff" / "pending", "a") as pending:
        pending.write("epoch_trim:arcs:ep_dly4_1/*  a reason\n")

    assert row(readme.cell_table(root), "ep_dly4_1").endswith("| 1 open in signoff/pending |")
