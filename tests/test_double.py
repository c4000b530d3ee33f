import json
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from epoch_trim import build
from epoch_trim.build import BuildError
from epoch_trim.template import LAYERS, Template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cells"
CASE = "double_inverters"
HEIGHT = 7560


@pytest.fixture(scope="module")
def template():
    return Template.load()


@pytest.fixture(scope="module")
def built(tmp_path_factory, template):
    out = tmp_path_factory.mktemp("double")
    build.build_cell(CASE, out, template, cells=CASES)
    return out


def copy_case(tmp_path, edit):
    folder = tmp_path / "cells" / CASE
    shutil.copytree(CASES / CASE, folder)
    options = folder / f"{CASE}.toml"
    options.write_text(edit(options.read_text()))
    return tmp_path / "cells"


# VIEWS

def test_lef_names_the_double_site_and_gives_vss_two_ports(built):
    text = (built / "views" / CASE / f"{CASE}.lef").read_text()
    assert "SITE ep_DoubleSite ;" in text
    assert re.search(r"SIZE [0-9.]+ BY 7\.56 ;", text)
    pins = {name: body for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1", text, re.S)}
    assert pins["VSS"].count("PORT") == 2
    assert pins["VDD"].count("PORT") == 1
    assert pins["A"].count("PORT") == 1


def test_site_is_declared_at_twice_the_row_height():
    text = (ROOT / "lib" / "ep_sites.lef").read_text()
    site = re.search(r"SITE ep_DoubleSite(.*?)END ep_DoubleSite", text, re.S).group(1)
    assert "SIZE 0.48 BY 7.56 ;" in site
    assert "CLASS CORE ;" in site


def test_the_middle_net_crosses_the_vdd_rail_on_poly_only(built, template):
    record = json.loads((built / "solve" / f"{CASE}.json").read_text())
    crossing = next(s for s in record["sliced"] if s["name"] == "crossing mid")
    assert crossing["row"] == "both" and crossing["width"] == 960
    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{CASE}.gds"))
    cell = layout.top_cell()
    rail = HEIGHT // 2
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))).merged()
    across = [p.bbox() for p in poly.each() if p.bbox().bottom < rail < p.bbox().top]
    assert len(across) == 1
    assert across[0].center().x == crossing["offset"] + 480
    # it reaches the track nearest VDD in both rows
    nearest = max(template.tracks_y) * 1000
    assert across[0].bottom <= nearest and across[0].top >= HEIGHT - nearest
    metal2 = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal2"]))).merged()
    keep = 430
    for polygon in metal2.each():
        box = polygon.bbox()
        assert all(box.top <= y - keep or box.bottom >= y + keep for y in (0, rail, HEIGHT)), box


def test_both_rows_are_in_one_join(built):
    record = json.loads((built / "solve" / f"{CASE}.json").read_text())
    joins = [stage for stage in record["stages"] if stage["part"].startswith("join")]
    assert [stage["stage"] for stage in joins] == ["alone", "legal", "metal2", "access"]
    rows = {s["name"]: s["row"] for s in record["sliced"]}
    assert rows == {"first": "bottom", "second": "top", "crossing mid": "both"}


def test_nwell_is_one_piece_around_the_middle_rail(built):
    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{CASE}.gds"))
    cell = layout.top_cell()
    nwell = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).merged()
    assert nwell.count() == 1
    box = nwell.bbox()
    assert box.bottom < HEIGHT // 2 < box.top
    assert box.bottom == HEIGHT - box.top


# OPTIONS

def test_every_slice_of_a_double_cell_names_its_row(tmp_path, template):
    cells = copy_case(tmp_path, lambda text: text.replace('row = "top"\n', ""))
    with pytest.raises(BuildError, match="every slice needs a row"):
        build.build_cell(CASE, tmp_path / "out", template, cells=cells)


def test_a_double_cell_needs_both_rows(tmp_path, template):
    cells = copy_case(tmp_path, lambda text: text.replace('row = "top"', 'row = "bottom"'))
    with pytest.raises(BuildError, match="slices in both rows"):
        build.build_cell(CASE, tmp_path / "out", template, cells=cells)


def test_an_unknown_row_fails(tmp_path, template):
    cells = copy_case(tmp_path, lambda text: text.replace('row = "top"', 'row = "middle"'))
    with pytest.raises(BuildError, match="bottom or top"):
        build.build_cell(CASE, tmp_path / "out", template, cells=cells)


def test_a_port_in_both_rows_needs_its_pin_row(tmp_path, template):
    def split_output(text):
        text = text.replace('devices = ["MN1", "MP1"]', 'devices = ["MN1", "MP1", "MN2"]')
        return text.replace('devices = ["MN2", "MP2"]', 'devices = ["MP2"]')

    cells = copy_case(tmp_path, split_output)
    with pytest.raises(BuildError, match=r"port Y has devices in both rows; \[pin_row\]"):
        build.build_cell(CASE, tmp_path / "out", template, cells=cells)


# CROSSINGS PLACED IN THE ORDER

def crossing_first(text):
    return text.replace('[[slice]]\nname = "first"', '[[slice]]\ncrossing = "mid"\n\n[[slice]]\nname = "first"', 1)


def test_a_crossing_placed_first_stands_at_the_left_edge_in_both_rows(tmp_path, template):
    cells = copy_case(tmp_path, crossing_first)
    build.build_cell(CASE, tmp_path / "out", template, cells=cells)
    record = json.loads((tmp_path / "out" / "solve" / f"{CASE}.json").read_text())
    at = {s["name"]: (s["offset"], s["width"]) for s in record["sliced"]}
    assert at["crossing mid"] == (0, 960)
    assert at["first"][0] == 960 and at["second"][0] == 960
    assert record["width_nm"] == 960 + max(at["first"][1], at["second"][1])
    layout = kdb.Layout()
    layout.read(str(tmp_path / "out" / "gds" / f"{CASE}.gds"))
    cell = layout.top_cell()
    activ = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    # the well tie is open around the line, and no piece of it is left at the cell's edge
    tie = [p.bbox() for p in activ.each() if p.bbox().bottom < HEIGHT // 2 < p.bbox().top]
    assert len(tie) == 1 and tie[0].left > 480


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace('[[slice]]\nname = "first"', '[[slice]]\ncrossing = "A"\n\n[[slice]]\nname = "first"', 1),
     "crossing entries for A, which have no devices in both rows"),
    (lambda text: crossing_first(text).replace('crossing = "mid"', 'crossing = "mid"\nrow = "top"'),
     "holds only crossing"),
    (lambda text: crossing_first(crossing_first(text)), "a net has two crossing entries"),
    (lambda text: crossing_first(text).replace('row = "bottom"\n', "").replace('row = "top"\n', ""),
     "crossing entries belong to a double-height cell"),
    (lambda text: crossing_first(text).replace('crossing = "mid"', "crossing = 3"), "holds only crossing"),
])
def test_a_wrong_crossing_entry_fails(tmp_path, template, edit, match):
    cells = copy_case(tmp_path, edit)
    with pytest.raises(BuildError, match=match):
        build.build_cell(CASE, tmp_path / "out", template, cells=cells)


def test_an_order_that_places_some_crossings_must_place_all(tmp_path, template):
    folder = tmp_path / "cells" / "double_two_crossings"
    shutil.copytree(CASES / "double_two_crossings", folder)
    options = folder / "double_two_crossings.toml"
    options.write_text(options.read_text().replace('[[slice]]\nname = "nand"', '[[slice]]\ncrossing = "m"\n\n[[slice]]\nname = "nand"', 1))
    with pytest.raises(BuildError, match="places some crossings but not those of n"):
        build.build_cell("double_two_crossings", tmp_path / "out", template, cells=tmp_path / "cells")


@pytest.mark.parametrize("value", ["1", "2.5", '"two"', "true"])
def test_join_access_cap_below_two_or_not_whole_fails(tmp_path, template, value):
    cells = copy_case(tmp_path, lambda text: text.replace("access_cap = 4", f"access_cap = 4\njoin_access_cap = {value}"))
    with pytest.raises(BuildError, match="join_access_cap"):
        build.build_cell(CASE, tmp_path / "out", template, cells=cells)


def test_ep_pdly4_2h_stands_in_its_order_with_b_crossing_at_the_right(clean_build):
    made, _ = clean_build
    record = json.loads((made / "solve" / "ep_pdly4_2h.json").read_text())
    rows = {}
    for entry in sorted(record["sliced"], key=lambda entry: entry["offset"]):
        rows.setdefault(entry["row"], []).append(entry["name"])
    assert rows["bottom"] == ["input", "pair_1", "nand_v_0", "select_0", "nand_u_0", "nand_m_0"]
    assert rows["top"] == ["nand_m_1", "nand_u_1", "select_1", "nand_v_1", "pair_3", "pair_2"]
    assert rows["both"] == ["crossing b"]
    crossing = next(entry for entry in record["sliced"] if entry["row"] == "both")
    assert crossing["offset"] + crossing["width"] == record["width_nm"]
    assert record["height_um"] == HEIGHT / 1000
