import json
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from epoch_trim import build, netlist
from epoch_trim.build import BuildError
from epoch_trim.solve import Log, SolveError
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


def test_rows_cross_the_vdd_rail_at_the_same_x(built, template):
    record = json.loads((built / "solve" / f"{CASE}.json").read_text())
    rows = {row["row"]: row for row in record["rows"]}
    assert rows["bottom"]["exits"] == rows["top"]["exits"] == {"mid": rows["bottom"]["exits"]["mid"]}
    x = rows["bottom"]["exits"]["mid"]

    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{CASE}.gds"))
    cell = layout.top_cell()
    metal2 = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal2"]))).merged()
    rail = HEIGHT // 2
    crossing = [p.bbox() for p in metal2.each() if p.bbox().bottom < rail < p.bbox().top]
    assert len(crossing) == 1
    assert crossing[0].center().x == x
    # it reaches the track nearest VDD in both rows
    nearest = max(template.tracks_y) * 1000
    assert crossing[0].bottom <= nearest and crossing[0].top >= HEIGHT - nearest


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


# CROSSINGS

@pytest.fixture(scope="module")
def bottom_row(template):
    folder = CASES / CASE
    _, options, schematic, _ = build.check_inputs(CASE, folder, template)
    devices = netlist.fold(schematic.devices, template.n_max(), template.p_max())
    slices = build.slices_of(options, devices, CASE)
    supplies = tuple(options["supplies"])
    pitch = build.pitch_of(template, devices, supplies, list(schematic.ports) + ["mid"])

    def lay(**kwargs):
        _, routing, _, _ = build.lay_row(CASE, template, slices[:1], ["A", "VDD", "VSS"], supplies,
                                         options["solver"], pitch, Log(), True, exits=["mid"], **kwargs)
        return routing

    return lay


def test_a_forbidden_crossing_is_not_chosen_again(bottom_row):
    free = bottom_row().exits["mid"]
    again = bottom_row(forbidden=[{"mid": free}]).exits["mid"]
    assert again != free


def test_a_fixed_crossing_is_met(bottom_row):
    free = bottom_row().exits["mid"]
    other = bottom_row(forbidden=[{"mid": free}]).exits["mid"]
    assert bottom_row(fixed={"mid": other}).exits["mid"] == other
    assert bottom_row(fixed={"mid": free}).exits["mid"] == free


def test_a_crossing_fixed_off_the_grid_is_unroutable(bottom_row):
    with pytest.raises(SolveError, match="proven unroutable"):
        bottom_row(fixed={"mid": 5})
