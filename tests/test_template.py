import os
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from epoch_trim.template import LAYERS, Template, TemplateError, read_site, read_tracks

KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
TRACK_LINE = "make_tracks {layer} -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"


def nm(value):
    return round(value * 1000)


@pytest.fixture(scope="module")
def template():
    return Template.load()


@pytest.fixture(scope="module")
def kit_layout():
    layout = kdb.Layout()
    layout.read(str(Path(os.environ["PDK_ROOT"]) / KIT_GDS))
    return layout


def fails(match, call, *args, **options):
    with pytest.raises(TemplateError, match=match) as caught:
        call(*args, **options)
    assert "\n" not in str(caught.value)


# DERIVED VALUES AGAINST THE RULES

def pitch(t):
    return t.tracks_y[1] - t.tracks_y[0]


def via(t, name, layer):
    x1, y1, x2, y2 = (nm(v) for v in t.vias[name][layer])
    return x2 - x1, y2 - y1


CLEARANCES = [
    pytest.param("Act_b", lambda v, t: 2 * v["column"] - 2 * v["act_half"],
                 id="diffusion columns two apart"),
    pytest.param("Gat_b", lambda v, t: 2 * v["column"] - 2 * v["pad_half"],
                 id="gate pads two columns apart"),
    pytest.param("M1_b", lambda v, t: nm(pitch(t)) - 2 * v["node_hy"],
                 id="Metal1 places on neighbouring tracks"),
    pytest.param("M1_b", lambda v, t: 2 * v["column"] - 2 * v["node_hx"],
                 id="Metal1 places two columns apart"),
    pytest.param("Mn_b", lambda v, t: nm(t.site_width) - 2 * v["m2_hx"],
                 id="Metal2 columns on the site grid"),
    pytest.param("V1_b", lambda v, t: 2 * v["column"] - 2 * v["via_half"],
                 id="Via1 two columns apart"),
    pytest.param("NW_d", lambda v, t: v["nwell_bottom"] - v["n_top_max"],
                 id="n row top below the NWell"),
    pytest.param("pSD_j", lambda v, t: v["psd_p_bottom"] - v["n_top_max"],
                 id="n row top below the p pSD"),
    pytest.param("pSD_j", lambda v, t: v["n_bottom"] - v["tie_psd_half"],
                 id="n row bottom above the tie pSD"),
    pytest.param("Cnt_e", lambda v, t: v["gap_y"] - v["cont_half"] - v["n_top_max"],
                 id="gate contact above the n row"),
    pytest.param("Cnt_c", lambda v, t: nm(t.tracks_y[0]) - v["cont_half"] - v["n_bottom"],
                 id="lowest track's contact inside the n row"),
    pytest.param("Cnt_c", lambda v, t: v["p_top_max"] - nm(t.tracks_y[-1]) - v["cont_half"],
                 id="highest track's contact inside the p row"),
    pytest.param("M1_e", lambda v, t: nm(t.tracks_y[0]) - v["node_hy"] - v["rail_half"],
                 id="lowest track clear of the VSS rail"),
    pytest.param("M1_e", lambda v, t: nm(t.row_height) - v["rail_half"] - nm(t.tracks_y[-1]) - v["node_hy"],
                 id="highest track clear of the VDD rail"),
    pytest.param("Cnt_e", lambda v, t: v["p_bottom"] - v["gap_y"] - v["cont_half"],
                 id="gate contact below the p row"),
    pytest.param("Gat_d", lambda v, t: v["gap_y"] - v["pad_half"] - v["n_top_max"],
                 id="gate pad above the n row"),
    pytest.param("Gat_d", lambda v, t: v["p_bottom"] - v["gap_y"] - v["pad_half"],
                 id="gate pad below the p row"),
    pytest.param("pSD_i", lambda v, t: v["psd_p_top"] - v["p_top_max"],
                 id="p row top inside pSD"),
    pytest.param("pSD_c", lambda v, t: v["p_bottom"] - v["psd_p_bottom"],
                 id="p row bottom inside pSD"),
    pytest.param("pSD_c", lambda v, t: v["edge_act"] + v["psd_overhang"],
                 id="p row side inside pSD"),
    pytest.param("NW_c", lambda v, t: v["p_bottom"] - v["nwell_bottom"],
                 id="p row bottom inside the NWell"),
    pytest.param("NW_e", lambda v, t: v["nwell_top"] - nm(t.row_height) - v["tie_half"],
                 id="well tie top inside the NWell"),
    pytest.param("NW_e", lambda v, t: v["nwell_overhang"],
                 id="well tie sides inside the NWell"),
    pytest.param("Act_b", lambda v, t: v["n_bottom"] - v["tie_half"],
                 id="n row above the substrate tie"),
    pytest.param("Act_b", lambda v, t: nm(t.row_height) - v["tie_half"] - v["p_top_max"],
                 id="p row below the well tie"),
    pytest.param("Cnt_f", lambda v, t: v["column"] - v["cont_half"] - v["gate_half"],
                 id="diffusion contact to gate"),
    pytest.param("Cnt_c", lambda v, t: v["act_half"] - v["cont_half"],
                 id="Activ around a diffusion contact"),
    pytest.param("Cnt_d", lambda v, t: v["pad_half"] - v["cont_half"],
                 id="gate pad around its contact"),
    pytest.param("Gat_c", lambda v, t: v["gate_end"],
                 id="gate end cap"),
    pytest.param("M1_c1", lambda v, t: v["node_hx"] - v["cont_half"],
                 id="Metal1 place around a contact"),
    pytest.param("Mn_c", lambda v, t: v["m2_hx"] - v["via_half"],
                 id="Metal2 place across a Via1"),
    pytest.param("V1_c1", lambda v, t: v["m2_hy"] - v["via_half"],
                 id="Metal2 place along a Via1"),
    pytest.param("M1_a", lambda v, t: 2 * min(v["node_hx"], v["node_hy"]),
                 id="Metal1 place width"),
    pytest.param("Mn_a", lambda v, t: 2 * min(v["m2_hx"], v["m2_hy"]),
                 id="Metal2 place width"),
    pytest.param("pSD_a", lambda v, t: 2 * v["tie_psd_half"],
                 id="tie pSD width"),
    pytest.param("Cnt_g2", lambda v, t: v["tie_psd_half"] - v["cont_half"],
                 id="tie pSD around a tie contact"),
    pytest.param("Act_b", lambda v, t: 2 * v["edge_act"],
                 id="Activ of two abutting cells"),
    pytest.param("M1_b", lambda v, t: 2 * v["edge_m1"],
                 id="Metal1 of two abutting cells"),
    pytest.param("Mn_b", lambda v, t: 2 * v["edge_m2"],
                 id="Metal2 of two abutting cells"),
]


@pytest.mark.parametrize("rule, clearance", CLEARANCES)
def test_derived_value_meets_rule(template, rule, clearance):
    values = {key: nm(value) for key, value in template.values.items()}

    assert clearance(values, template) >= nm(template.r[rule])


@pytest.mark.parametrize("row", ["n", "p"])
def test_row_holds_a_contact(template, row):
    r = template.r
    room = template.n_max() if row == "n" else template.p_max()

    assert nm(room) >= nm(r["Cnt_a"] + 2 * r["Cnt_c"])


def test_values_on_the_grid(template):
    grid = nm(template.r["grid"])

    for key, value in template.values.items():
        assert nm(value) % grid == 0, key


def test_tracks_at_the_kit_pitch_with_one_on_a_router_line(template):
    r = template.r
    steps = {nm(b - a) for a, b in zip(template.tracks_y, template.tracks_y[1:])}
    _, _, y_offset, y_pitch = (nm(v) for v in template.tracks["Metal1"])

    assert steps == {nm(r["M1_a"] + r["M1_b"])}
    assert nm(template.values["gap_y"]) in {nm(y) for y in template.tracks_y}
    assert (nm(template.values["gap_y"]) - y_offset) % y_pitch == 0
    assert template.tracks_y == [0.66, 1.0, 1.34, 1.68, 2.02, 2.36, 2.7, 3.04]


def test_via_definitions_from_the_kit(template):
    assert via(template, "Via1_XY", "Metal1") == (290, 210)
    assert via(template, "Via1_XY", "Metal2") == (200, 290)
    assert via(template, "Via1_YY", "Metal1") == (210, 290)
    assert via(template, "Via1_XY", "Via1") == (nm(template.r["V1_a"]),) * 2


def test_metal2_on_the_block_grid(template):
    _, x_pitch, _, _ = (nm(v) for v in template.tracks["Metal2"])

    assert nm(template.site_width) % x_pitch == 0


def test_via_definition_missing(tmp_path):
    from epoch_trim.template import read_via

    lef = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
    lef.mkdir(parents=True)
    (lef / "sg13g2_tech.lef").write_text("Via  Via1_XX DEFAULT\n  LAYER Metal1 ;\n    RECT -0.1 -0.1 0.1 0.1 ;\n"
                                         "END Via1_XX\n")
    fails("no VIA Via1_XY", read_via, "Via1_XY", tmp_path)
    fails("has no Via1 RECT", read_via, "Via1_XX", tmp_path)
    fails("cannot read", read_via, "Via1_XY", tmp_path / "nokit")


# VALUES THE KIT'S CELLS FIX

def shape_box(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    return kdb.Region(cell.begin_shapes_rec(index)).merged().bbox()


@pytest.mark.parametrize("kit_cell", ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1"])
def test_rows_and_ties_as_kit_cells(template, kit_layout, kit_cell):
    cell = kit_layout.cell(kit_cell)
    v = {key: nm(value) for key, value in template.values.items()}
    boundary = shape_box(kit_layout, cell, "prBoundary")
    index = kit_layout.find_layer(*LAYERS["pSD"])
    upper_psd = [p.bbox() for p in kdb.Region(cell.begin_shapes_rec(index)).merged().each()
                 if p.bbox().bottom > 0]

    assert boundary.height() == nm(template.row_height)
    assert boundary.width() % nm(template.site_width) == 0
    metal1 = shape_box(kit_layout, cell, "Metal1")
    assert (metal1.bottom, metal1.top) == (-v["rail_half"], boundary.top + v["rail_half"])
    activ = shape_box(kit_layout, cell, "Activ")
    assert (activ.bottom, activ.top) == (-v["tie_half"], boundary.top + v["tie_half"])
    psd = shape_box(kit_layout, cell, "pSD")
    assert psd.bottom == -v["tie_psd_half"]
    assert len(upper_psd) == 1
    assert (upper_psd[0].bottom, upper_psd[0].top) == (v["psd_p_bottom"], v["psd_p_top"])
    # the right side; sg13g2_buf_1 draws its left pSD 5 nm short
    assert psd.right - boundary.right == v["psd_overhang"]
    nwell = shape_box(kit_layout, cell, "NWell")
    assert (nwell.bottom, nwell.top) == (v["nwell_bottom"], v["nwell_top"])
    assert boundary.left - nwell.left == v["nwell_overhang"]
    assert nwell.right - boundary.right == v["nwell_overhang"]


# READ_TRACKS

def write_tracks(tmp_path, *lines):
    path = tmp_path / "make_tracks.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_real_tracks():
    tracks = read_tracks()

    assert {"Metal1", "Metal2"} <= set(tracks)
    for layer, values in tracks.items():
        assert len(values) == 4, layer
        assert all(type(value) is float for value in values), layer


def test_read_tracks_skips_comments_and_blank_lines(tmp_path):
    path = write_tracks(tmp_path, "# router grid", "", TRACK_LINE.format(layer="Metal1"),
                        TRACK_LINE.format(layer="Metal2"))

    assert read_tracks(path) == {"Metal1": (0.0, 0.48, 0.0, 0.42),
                                 "Metal2": (0.0, 0.48, 0.0, 0.42)}


def test_tracks_file_missing(tmp_path):
    fails("cannot read .*make_tracks.tcl", read_tracks, tmp_path / "make_tracks.tcl")


@pytest.mark.parametrize("line", [
    "set tracks Metal1",
    "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0",
    "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42 -stagger",
    "make_tracks Metal1 -x_offset 0.0 -x_pitch wide -y_offset 0.0 -y_pitch 0.42",
], ids=["other command", "too few words", "too many words", "value not a number"])
def test_garbled_tracks_line(tmp_path, line):
    path = write_tracks(tmp_path, line, TRACK_LINE.format(layer="Metal2"))

    fails(":1: cannot read", read_tracks, path)


@pytest.mark.parametrize("line", [
    "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_step 0.42",
    "make_tracks Metal1 -x_offset 0.0 -x_offset 0.0 -y_offset 0.0 -y_pitch 0.42",
], ids=["misspelt option", "repeated option"])
def test_tracks_line_missing_an_option(tmp_path, line):
    path = write_tracks(tmp_path, TRACK_LINE.format(layer="Metal2"), line)

    fails(":2: cannot read", read_tracks, path)


@pytest.mark.parametrize("missing, kept", [("Metal1", "Metal2"), ("Metal2", "Metal1")])
def test_tracks_without_layer(tmp_path, missing, kept):
    path = write_tracks(tmp_path, TRACK_LINE.format(layer=kept), TRACK_LINE.format(layer="Metal3"))

    fails(f"has no tracks for {missing}", read_tracks, path)


# READ_SITE

def fake_kit(tmp_path, text, kit="ihp-sg13g2"):
    path = tmp_path / kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


SITE = "SITE CoreSite\n  CLASS CORE ;\n  SIZE 0.96 BY 7.56 ;\nEND CoreSite\n"
MACRO_ONLY = "MACRO ep_fake_1\n  CLASS CORE ;\n  SIZE 0.96 BY 3.78 ;\n  SITE CoreSite ;\nEND ep_fake_1\n"


def test_read_real_site(kit_layout):
    width, height = read_site()
    boundary = shape_box(kit_layout, kit_layout.cell("sg13g2_inv_1"), "prBoundary")

    assert nm(height) == boundary.height()
    assert boundary.width() % nm(width) == 0


def test_read_site_from_given_kit_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "unused"))

    assert read_site(fake_kit(tmp_path, SITE)) == (0.96, 7.56)


def test_pdk_root_not_set(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    fails("PDK_ROOT is not set", read_site)


def test_kit_lef_missing(tmp_path):
    fake_kit(tmp_path, SITE, kit="nokit")

    fails("cannot read .*sg13g2_stdcell.lef", read_site, tmp_path)


def test_lef_without_site(tmp_path):
    fake_kit(tmp_path, MACRO_ONLY)

    fails("no SITE CoreSite with a SIZE", read_site, tmp_path)


def test_site_without_size(tmp_path):
    fake_kit(tmp_path, "SITE CoreSite\n  CLASS CORE ;\nEND CoreSite\n")

    fails("no SITE CoreSite with a SIZE", read_site, tmp_path)


# CHECK

def at_limit(template, rule):
    """The largest value of rule that the template's derived values still allow."""
    v = {key: nm(value) for key, value in template.values.items()}
    clearance = {
        "Act_b": 2 * v["column"] - 2 * v["act_half"],
        "Gat_b": 2 * v["column"] - 2 * v["pad_half"],
        "M1_b": 2 * v["column"] - 2 * v["node_hx"],
        "Mn_b": nm(template.site_width) - 2 * v["m2_hx"],
        "V1_b": 2 * v["column"] - nm(template.r["V1_a"]),
    }
    return clearance[rule] / 1000


def variant(template, **changed):
    return replace(template, r={**template.r, **changed}, values={})


def test_real_rules_pass_check(template):
    template.check()


@pytest.mark.parametrize("rule, problem", [
    ("Act_b", "a diffusion break is narrower than Act_b"),
    ("Gat_b", "gate pads closer than Gat_b"),
    ("M1_b", "Metal1 columns two apart closer than M1_b"),
    ("Mn_b", "Metal2 columns closer than Mn_b"),
    ("V1_b", "Via1 two columns apart closer than V1_b"),
])
def test_rule_past_the_limit(template, rule, problem):
    limit = at_limit(template, rule)
    step = template.r["grid"]

    variant(template, **{rule: limit}).derive()
    fails(problem, variant(template, **{rule: round(limit + step, 6)}).derive)


# READ_MACRO_SIZE

def test_macro_size(tmp_path):
    from epoch_trim.template import read_macro_size

    path = tmp_path / "cells.lef"
    path.write_text(SITE + "MACRO ep_fake_2\n  CLASS CORE ;\n  SIZE 1.44 BY 3.78 ;\nEND ep_fake_2\n" + MACRO_ONLY)

    assert read_macro_size(path, "ep_fake_1") == (0.96, 3.78)
    assert read_macro_size(path, "ep_fake_2") == (1.44, 3.78)
    fails("no SIZE for MACRO ep_fake_3", read_macro_size, path, "ep_fake_3")
    fails("No such file", read_macro_size, tmp_path / "absent.lef", "ep_fake_1")
