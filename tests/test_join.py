import pytest

from epoch_trim.geometry import Box
from epoch_trim.join import (JOIN_VIAS, JoinError, Joiner, Piece, check_counts, clear_of_rails, grid_lines, join,
                             open_lines, passing)
from epoch_trim.sliced import slice_metal2_tracks, workers
from epoch_trim.solve import Log, SolveError

HEIGHT = 3780
SITE = 480


def piece(name, offset, width, points, metal2=(), cuts=()):
    nets = set(points)
    return Piece(name, offset, width, nets, list(metal2), list(cuts),
                 {net: {point: ["Via1_XY"] for point in where} for net, where in points.items()},
                 ((0, HEIGHT),), frozenset(net for net in nets if net.isupper()))


def run(kit, pieces, nets, pins, width, cap=4, limit=20.0):
    _, t, rule, track_grid, vias = kit
    return join("case", pieces, nets, pins, width, HEIGHT, t, rule, vias, track_grid, cap, limit, Log())


# RAILS

def test_rail_band_just_inside_and_just_past(kit):
    _, t, rule, _, _ = kit
    keep = t["rail_half"] + rule["Mn_b"]
    assert keep == 430
    rails = (0, HEIGHT)
    assert clear_of_rails(Box(0, keep, 200, 1000), rails, t, rule)
    assert not clear_of_rails(Box(0, keep - 5, 200, 1000), rails, t, rule)
    assert clear_of_rails(Box(0, 2000, 200, HEIGHT - keep), rails, t, rule)
    assert not clear_of_rails(Box(0, 2000, 200, HEIGHT - keep + 5), rails, t, rule)


def test_middle_rail_of_a_double_row(kit):
    _, t, rule, _, _ = kit
    rails = (0, HEIGHT, 2 * HEIGHT)
    assert clear_of_rails(Box(0, HEIGHT + 430, 200, HEIGHT + 900), rails, t, rule)
    assert not clear_of_rails(Box(0, HEIGHT - 100, 200, HEIGHT + 100), rails, t, rule)
    assert not clear_of_rails(Box(0, 3200, 200, HEIGHT - 425), rails, t, rule)


def test_join_lines_keep_off_the_rails(kit):
    _, t, rule, track_grid, _ = kit
    xs, ys = grid_lines(4 * SITE, HEIGHT, t, rule, track_grid)
    assert ys == [840, 1260, 1680, 2100, 2520, 2940]
    assert xs == [480, 960, 1440]


def test_slice_metal2_stays_between_the_outer_join_lines(kit):
    template, t, rule, track_grid, _ = kit
    tracks = [round(y * 1000) for y in template.tracks_y]
    allowed = slice_metal2_tracks(t, rule, tracks, HEIGHT, SITE, track_grid)
    assert [tracks[k] for k in allowed] == [1340, 1680, 2020, 2360]


# COUNTS BEFORE THE PROOF

def blocking(offset, width, y):
    return ("m", Box(offset, y - 400, offset + width, y + 400))


def test_passing_nets_are_those_between_their_slices():
    pieces = [piece("a", 0, 960, {"n": [], "p": []}), piece("b", 960, 960, {"q": []}),
              piece("c", 1920, 960, {"n": [], "q": []}), piece("d", 2880, 960, {"p": []})]
    row = (0, HEIGHT)
    assert passing(pieces, ["n", "p", "q"]) == {("a", row): [], ("b", row): ["n", "p"], ("c", row): ["p"],
                                                 ("d", row): []}


def test_nets_pass_only_the_slices_of_their_own_row():
    bottom, top = (0, HEIGHT), (HEIGHT, 2 * HEIGHT)
    pieces = [Piece("low", 0, 960, {"n"}, [], [], {}, (bottom,)), Piece("high", 0, 960, {"q"}, [], [], {}, (top,)),
              Piece("low_middle", 960, 960, set(), [], [], {}, (bottom,)),
              Piece("crossing n", 1920, 960, {"n"}, [], [], {}, (bottom, top))]
    assert passing(pieces, ["n", "q"]) == {("low", bottom): [], ("low_middle", bottom): ["n"],
                                            ("crossing n", bottom): [], ("high", top): [], ("crossing n", top): []}


def test_passage_count_at_the_limit_and_one_past(kit):
    _, t, rule, track_grid, _ = kit
    _, ys = grid_lines(3 * 960, HEIGHT, t, rule, track_grid)
    middle = piece("middle", 960, 960, {}, metal2=[("m", Box(960 + 380, 1195, 960 + 580, 2505))])
    assert open_lines(middle, ys, rule) == [840, 2940]
    two = [piece("left", 0, 960, {"n": [(480, 1680)], "p": [(480, 840)]}), middle,
           piece("right", 1920, 960, {"n": [(2400, 1680)], "p": [(2400, 840)]})]
    check_counts(two, ["n", "p"], [], ys, rule)
    three = [piece("left", 0, 960, {"n": [], "p": [], "q": []}), middle,
             piece("right", 1920, 960, {"n": [], "p": [], "q": []})]
    with pytest.raises(JoinError, match="slice middle: 3 nets must pass it") as error:
        check_counts(three, ["n", "p", "q"], [], ys, rule)
    assert error.value.slices == ("middle",)


def test_a_pin_with_one_point_stops_before_the_proof(kit):
    _, t, rule, track_grid, _ = kit
    _, ys = grid_lines(960, HEIGHT, t, rule, track_grid)
    pieces = [piece("only", 0, 960, {"A": [(480, 1680)]})]
    with pytest.raises(JoinError, match="pin A: 1 access points"):
        check_counts(pieces, [], ["A"], ys, rule)


# THE JOIN

def test_nearer_pair_is_taken_in_either_order(kit):
    near, far = (1440, 1680), (1440, 840)
    for first in ((near, far), (far, near)):
        pieces = [piece("a", 0, 1920, {"n": list(first)}),
                  piece("b", 1920, 1920, {"n": [(2400, 1680), (2880, 2520)]})]
        result = run(kit, pieces, ["n"], [], 3840)
        assert sorted(point for point, _ in result.vias["n"]) == [near, (2400, 1680)]
        assert len(result.wires["n"]) == 2


def test_a_point_walled_in_by_a_slices_metal2_names_that_slice(kit):
    walls = [("m", Box(480 - 100, 1260 - 300, 480 + 100, 1260 + 100)),
             ("m", Box(480 - 100, 2100 - 100, 480 + 100, 2100 + 300)),
             ("m", Box(960 - 100, 1680 - 100, 960 + 100, 1680 + 100))]
    pieces = [piece("walled", 0, 1440, {"n": [(480, 1680)]}, metal2=walls),
              piece("open", 1440, 960, {"n": [(1920, 1680), (1920, 2520)]})]
    with pytest.raises(JoinError, match="Metal2 of slice walled") as error:
        run(kit, pieces, ["n"], [], 2400)
    assert error.value.slices == ("walled",)


def test_pins_keep_two_free_points(kit):
    pieces = [piece("a", 0, 1920, {"A": [(480, 1260), (480, 1680), (960, 2520)], "n": [(1440, 1680)]}),
              piece("b", 1920, 1920, {"n": [(2400, 1680)], "Y": [(2880, 840), (3360, 1680)]})]
    result = run(kit, pieces, ["n"], ["A", "Y"], 3840)
    assert len(result.free["A"]) >= 2 and len(result.free["Y"]) == 2


def test_smallest_piece_just_at_and_just_under_mn_d(kit):
    template, t, rule, track_grid, vias = kit
    pieces = [piece("a", 0, 960, {"n": [(480, 1680)]}), piece("b", 960, 960, {"n": [(1440, 1680)]})]
    # a horizontal wire of one site between the join's two flat pads (0.29 by 0.20 um) is the
    # smaller of the two smallest pieces
    smallest = (SITE + 290) * 200
    for mn_d, fails in ((smallest / 1000, False), (smallest / 1000 + 1, True)):
        joiner = Joiner("case", pieces, ["n"], [], 1920, HEIGHT, t, dict(rule, Mn_d=mn_d), vias, track_grid, 4)
        if fails:
            with pytest.raises(SolveError, match="under Mn_d"):
                joiner.build()
        else:
            joiner.build()


def test_worker_count_from_the_environment(monkeypatch):
    monkeypatch.setenv("EPOCH_TRIM_JOBS", "1")
    assert workers(8) == 1
    monkeypatch.setenv("EPOCH_TRIM_JOBS", "two")
    with pytest.raises(ValueError, match="EPOCH_TRIM_JOBS"):
        workers(8)


def test_join_vias_have_flat_metal2_pads_over_the_slice_landing(kit):
    # a join Via1 keeps the Metal1 landing that the slice holds clear and a pad that leaves the
    # lines 0.42 um above and below it free
    template, t, rule, track_grid, vias = kit
    for landing, drawn in JOIN_VIAS.items():
        assert vias[drawn]["Metal1"] == vias[landing]["Metal1"]
        pad = vias[drawn]["Metal2"]
        assert pad.y2 - pad.y1 == rule["Mn_a"]
        assert track_grid["Metal2"][3] - (pad.y2 - pad.y1) // 2 - rule["Mn_a"] // 2 >= rule["Mn_b"]
    pieces = [piece("a", 0, 960, {"n": [(480, 1680)]}), piece("b", 960, 960, {"n": [(1440, 1680)]})]
    result = run(kit, pieces, ["n"], [], 1920)
    assert sorted(name for _, name in result.vias["n"]) == ["Via1_XX", "Via1_XX"]


@pytest.mark.parametrize("cap, solved", [(2, False), (3, True)])
def test_access_stage_at_a_cap_of_two_is_met_by_the_legal_join(kit, cap, solved):
    _, t, rule, track_grid, vias = kit
    pieces = [piece("a", 0, 1920, {"n": [(480, 1680)], "A": [(960, 840), (960, 1680), (1440, 2520)]}, ),
              piece("b", 1920, 1920, {"n": [(2400, 1680)], "Y": [(2880, 840), (3360, 1680), (3360, 2520)]})]
    pieces[0].pins, pieces[1].pins = frozenset({"A"}), frozenset({"Y"})
    log = Log()
    result = join("case", pieces, ["n"], ["A", "Y"], 3840, HEIGHT, t, rule, vias, track_grid, cap, 20.0, log)
    access = [record for record in log.records if record.stage == "access"]
    assert [record.status for record in access] == ["OPTIMAL"]
    assert (access[0].rounds > 0) is solved
    assert all(len(result.free[pin]) >= 2 for pin in ("A", "Y"))
