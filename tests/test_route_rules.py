from types import SimpleNamespace

import pytest
from ortools.sat.python import cp_model

from epoch_trim.geometry import Box, nm
from epoch_trim.route import IN_CELL_VIA, Router
from epoch_trim.template import Template


@pytest.fixture(scope="module")
def frame():
    template = Template.load()
    pitch = nm(template.values["column"])
    return SimpleNamespace(
        offset=lambda column: column * pitch,
        t={key: nm(value) for key, value in template.values.items()},
        rule={key: nm(value) for key, value in template.r.items()},
        tracks=[nm(y) for y in template.tracks_y],
        vias={name: {layer: Box(*(nm(v) for v in rect)) for layer, rect in shapes.items()}
              for name, shapes in template.vias.items()})


def bare_router(frame, columns, nets=("a", "b")):
    """A router holding only a grid of Metal1 places, for one rule at a time."""
    router = Router.__new__(Router)
    router.f = frame
    router.origin = 0
    router.pitch = frame.t["column"]
    router.columns = list(columns)
    router.ntracks = len(frame.tracks)
    router.nets = list(nets)
    router.model = cp_model.CpModel()
    router.supply = []
    router.exit = {}
    router.nearby = {}
    nodes = [(c, k) for c in router.columns for k in range(router.ntracks)]
    boxes = {v: router.box1(v) for v in nodes}
    x1 = {(n, v): router.model.new_bool_var("") for n in nets for v in nodes}
    for v in nodes:
        router.model.add_at_most_one(x1[n, v] for n in nets)
    return router, nodes, boxes, x1


def feasible(router, *fixed):
    model = router.model.clone()
    model.add_bool_and(fixed)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    status = solver.solve(model)
    assert status in (cp_model.OPTIMAL, cp_model.INFEASIBLE)
    return status == cp_model.OPTIMAL


# CONTACT PAD AND THE NEXT TRACK

def conflict_count(router, first, second):
    boxes = {(0, 0): first, (0, 1): second}
    used = {(n, v): router.model.new_bool_var("") for n in router.nets for v in boxes}
    before = len(router.model.proto.constraints)
    router.conflicts(list(boxes), boxes, used, router.f.rule["M1_b"])
    return len(router.model.proto.constraints) - before


def test_contact_pad_beside_a_wire_on_the_next_track(frame):
    router, _, boxes, _ = bare_router(frame, range(1))
    pad, wire = boxes[(0, 2)], boxes[(0, 3)]
    grown = Box(pad.x1, pad.y1, pad.x2, pad.y2 + frame.rule["grid"])

    assert wire.y1 - pad.y2 == frame.rule["M1_b"]
    assert conflict_count(router, pad, wire) == 0
    assert conflict_count(router, grown, wire) > 0


# VIA1 LANDING

def landed(frame, track, shift=0):
    router, nodes, boxes, x1 = bare_router(frame, range(6))
    x = router.x(2)
    y = frame.tracks[track] + shift
    shape = frame.vias[IN_CELL_VIA]["Metal1"]
    metal1 = Box(x + shape.x1, y + shape.y1, x + shape.x2, y + shape.y2)
    via = router.model.new_bool_var("via")
    router.landing(via, "a", metal1, nodes, boxes, x1)
    router.keep_clear(via, "a", metal1, nodes, boxes, x1)
    return router, x1, via


@pytest.mark.parametrize("side", [-1, 1])
def test_via_landing_blocks_both_neighbouring_tracks(frame, side):
    router, x1, via = landed(frame, 3)

    assert not feasible(router, via, x1["b", (2, 3 + side)])
    assert feasible(router, via, x1["b", (2, 3 + 2 * side)])
    assert feasible(router, x1["b", (2, 3 + side)])


def test_via_landing_keeps_the_neighbours_own_net_joined(frame):
    router, x1, via = landed(frame, 3)

    assert not feasible(router, via, x1["a", (2, 3)], x1["a", (3, 4)], x1["a", (3, 3)].Not())
    assert feasible(router, via, x1["a", (2, 3)], x1["a", (3, 4)], x1["a", (3, 3)])
    assert feasible(router, via, x1["a", (2, 3)], x1["a", (4, 4)])


def test_via_landing_must_touch_its_net(frame):
    router, x1, via = landed(frame, 3)

    for (net, place), literal in x1.items():
        if net == "a":
            router.model.add(literal == 0)
    assert not feasible(router, via)


# WIDE METAL

def wide_block(router, x1, length, columns=range(4)):
    return [x1["a", (c, k)] for c in columns[:length] for k in (2, 3)]


@pytest.mark.parametrize("side", [1, 4])
def test_wide_run_keeps_m1_e_from_a_run_as_long(frame, side):
    router, nodes, _, x1 = bare_router(frame, range(6))
    router.wide_metal(nodes, x1)
    block = [x1["a", (c, k)] for c in range(4) for k in (2, 3)]
    beside = [x1["b", (c, side)] for c in range(4)]

    assert not feasible(router, *block, *beside)
    assert feasible(router, *block, *beside[:3])
    assert feasible(router, *[x1["a", (c, k)] for c in range(3) for k in (2, 3)],
                    *[x1["b", (c, side)] for c in range(3)])
    assert feasible(router, *block, *[x1["b", (c, 0 if side == 1 else 5)] for c in range(4)])


# MINIMUM AREA

def with_metal2(frame):
    router, nodes1, _, x1 = bare_router(frame, range(3))
    nodes2 = [(480, k) for k in range(router.ntracks)]
    x2 = {(n, v): router.model.new_bool_var("") for n in router.nets for v in nodes2}
    router.minimum_area(nodes1, x1, nodes2, x2)
    return router, x1, x2


def test_metal2_piece_at_least_three_tracks_tall(frame):
    router, _, x2 = with_metal2(frame)
    run = [x2["a", (480, k)] for k in range(2, 5)]

    assert 2 * frame.t["m2_hx"] * (frame.t["track_pitch"] + 2 * frame.t["m2_hy"]) < frame.rule["Mn_d"] * 1000
    assert not feasible(router, *run[:2], x2["a", (480, 1)].Not(), x2["a", (480, 4)].Not())
    assert feasible(router, *run, x2["a", (480, 1)].Not(), x2["a", (480, 5)].Not())


def test_metal1_place_needs_a_neighbour_or_a_run_of_three(frame):
    router, x1, _ = with_metal2(frame)
    alone = [x1["a", (0, 3)], x1["a", (1, 3)]]
    others = [x1["a", v].Not() for v in ((0, 2), (0, 4), (1, 2), (1, 4), (2, 3))]

    assert not feasible(router, *alone, *others)
    assert feasible(router, *alone, x1["a", (2, 3)], *others[:4])
    assert feasible(router, x1["a", (0, 3)], x1["a", (0, 4)])
