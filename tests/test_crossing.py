import pytest

from epoch_trim.crossing import SITES, crossing_row, tie_gap
from epoch_trim.draw import Drawing, band
from epoch_trim.geometry import Box

HEIGHT = 3780
SITE = 480


def rails(t, width):
    half = t["rail_half"]
    return {"VSS": Box(0, -half, width, half), "VDD": Box(0, HEIGHT - half, width, HEIGHT + half)}


def half_crossing(kit, last=False):
    template, t, rule, _, vias = kit
    tracks = [round(y * 1000) for y in template.tracks_y]
    width = SITES * SITE
    return crossing_row("case", "mid", t, rule, SITE, HEIGHT, tracks, rails(t, width),
                        [840, 1260, 1680, 2100, 2520, 2940], vias["Via1_XY"]["Metal1"].y2, last)


def well_tie(drawing):
    return [box for box in drawing.shapes["Activ"] if box.y1 < HEIGHT < box.y2]


# GAT_D FROM THE LINE

def test_well_tie_keeps_gat_d_from_the_line(kit):
    _, _, rule, _, _ = kit
    drawing, _ = half_crossing(kit)
    line = next(box for box in drawing.shapes["GatPoly"] if box.y2 == HEIGHT)
    gaps = [line.distance(piece) for piece in well_tie(drawing)]
    assert len(gaps) == 2 and min(gaps) == rule["Gat_d"]


def test_tie_gap_moves_with_gat_d(kit):
    _, t, rule, _, _ = kit
    for grow in (0, 5):
        low, high = tie_gap(480, t, dict(rule, Gat_d=rule["Gat_d"] + grow), 960, last=False)
        assert 480 - low == high - 480 == rule["Gat_a"] // 2 + rule["Gat_d"] + grow


def test_line_keeps_gat_d_from_a_neighbour_s_activ(kit):
    _, t, rule, _, _ = kit
    line = SITES * SITE // 2
    # a neighbouring slice's Activ keeps edge_act from its side, on either side of the crossing
    nearest = SITES * SITE + t["edge_act"]
    assert nearest - (line + rule["Gat_a"] // 2) >= rule["Gat_d"]


# TIE CONTACTS

def test_no_tie_contact_near_the_gap(kit):
    _, _, rule, _, _ = kit
    drawing, _ = half_crossing(kit)
    tie = well_tie(drawing)
    poly = drawing.shapes["GatPoly"]
    contacts = [box for box in drawing.shapes["Cont"] if box.y1 < HEIGHT < box.y2]
    for contact in contacts:
        enclosure = rule["Cnt_c"]
        assert any(contact.x1 - enclosure >= piece.x1 and contact.x2 + enclosure <= piece.x2 for piece in tie), contact
        assert all(contact.distance(shape) >= rule["Cnt_f"] for shape in poly), contact


@pytest.mark.parametrize("offset, kept", [(0, True), (5, False)])
def test_contact_just_clear_of_the_gap_and_just_inside_it(kit, offset, kept):
    _, t, rule, _, _ = kit
    width = 960
    size, enclosure = rule["Cnt_a"], rule["Cnt_c"]
    contact_right = SITE // 2 + size // 2
    gap = (contact_right + enclosure - offset, width)
    drawing = Drawing("case", width, HEIGHT)
    band(drawing, t, rule, SITE, width, HEIGHT, rails(t, width), gap)
    well = [box for box in drawing.shapes["Cont"] if box.y1 < HEIGHT < box.y2]
    assert (len(well) == 1) is kept


# ACT_D

@pytest.mark.parametrize("short, opened", [(0, False), (5, True)])
def test_last_piece_just_at_and_just_under_act_d(kit, short, opened):
    _, t, rule, _, _ = kit
    reach = rule["Gat_a"] // 2 + rule["Gat_d"]
    length = -(-int(rule["Act_d"] * 1000) // (2 * t["tie_half"]))
    width = 480 + reach + length - short
    _, right = tie_gap(480, t, rule, width, last=True)
    assert (right == width) is opened


@pytest.mark.parametrize("short, opened", [(0, False), (5, True)])
def test_first_piece_just_at_and_just_under_act_d(kit, short, opened):
    # a crossing at the cell's left edge: the piece left of its line stands alone
    _, t, rule, _, _ = kit
    reach = rule["Gat_a"] // 2 + rule["Gat_d"]
    length = -(-int(rule["Act_d"] * 1000) // (2 * t["tie_half"]))
    line = reach + length - short
    left, _ = tie_gap(line, t, rule, 2 * line, last=False, first=True)
    assert (left == 0) is opened


def test_the_half_crossing_of_a_first_crossing_keeps_no_short_piece(kit):
    template, t, rule, _, vias = kit
    tracks = [round(y * 1000) for y in template.tracks_y]
    drawing, _ = crossing_row("case", "mid", t, rule, SITE, HEIGHT, tracks, rails(t, SITES * SITE),
                              [840, 1260, 1680, 2100, 2520, 2940], vias["Via1_XY"]["Metal1"].y2, False, first=True)
    pieces = well_tie(drawing)
    assert len(pieces) == 1
    assert pieces[0].x1 == SITES * SITE // 2 + rule["Gat_a"] // 2 + rule["Gat_d"]


def test_every_tie_piece_of_a_last_crossing_meets_act_d(kit):
    _, t, rule, _, _ = kit
    drawing, _ = half_crossing(kit, last=True)
    pieces = well_tie(drawing)
    assert len(pieces) == 1
    # the piece left of the line runs on into the slice beside it, so it is judged with that
    assert pieces[0].x2 == SITES * SITE // 2 - rule["Gat_a"] // 2 - rule["Gat_d"]


# ACCESS

def test_crossing_pad_has_two_access_points_on_the_grid(kit):
    _, points = half_crossing(kit)
    assert sorted(points) == [(480, 2520), (480, 2940)]
