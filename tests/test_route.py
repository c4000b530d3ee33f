import shutil
from pathlib import Path

import pytest

from conftest import CELLS
from epoch_trim import build
from epoch_trim.geometry import Box
from epoch_trim.solve import SolveError

ROOT = Path(__file__).resolve().parents[1]


def test_every_stage_proven(clean_build):
    _, results = clean_build
    for name in CELLS:
        _, log = results[name]
        for record in log.records:
            print(f"{name} {record.part} {record.stage} {record.status} "
                  f"{record.deterministic:.3f} of {record.limit:g}")
            assert record.deterministic <= record.limit
            if record.stage == "legal" and record.status == "INFEASIBLE":
                continue
            # the join's stage alone only bounds the least Metal2, from each net's best bound
            if record.stage == "alone":
                assert record.status in ("OPTIMAL", "FEASIBLE"), (name, record)
                continue
            assert record.status == "OPTIMAL", (name, record)


def test_last_legal_stage_is_the_one_drawn(clean_build):
    """In each routed part (the cell, or each slice and the join of a cell of several slices) the
    last legal stage is the one drawn, and every one before it was proven infeasible."""
    _, results = clean_build
    for name in CELLS:
        routing, log = results[name]
        parts = {}
        for record in log.records:
            if record.stage == "legal":
                part = record.part.split(" route ")[0] if record.part.startswith("slice ") else \
                    "join" if record.part.startswith("join") else "cell"
                parts.setdefault(part, []).append(record)
        assert parts
        for part, legal in parts.items():
            assert legal[-1].status == "OPTIMAL", (name, part)
            assert all(r.status == "INFEASIBLE" for r in legal[:-1]), (name, part)
        if list(parts) == ["cell"]:
            assert f"w={routing.width / 1000:.2f}" in parts["cell"][-1].part


def test_two_access_points_a_pin(clean_build):
    _, results = clean_build
    for name in CELLS:
        routing, _ = results[name]
        for pin, points in routing.access.items():
            assert len(points) >= 2, (name, pin, points)
            assert len(set(points)) == len(points)


def test_delay_cells_route_in_metal1(clean_build):
    _, results = clean_build
    for name in ("ep_holdbuf_1", "ep_dly4_1"):
        routing, _ = results[name]
        assert not any(routing.metal2.values())
        assert not any(routing.vias.values())


def copy_cell(tmp_path, name, edit):
    folder = tmp_path / "cells" / name
    shutil.copytree(ROOT / "cells" / name, folder)
    options = folder / f"{name}.toml"
    options.write_text(edit(options.read_text()))
    return tmp_path / "cells"


def test_tiny_route_limit_stops_the_build(tmp_path):
    cells = copy_cell(tmp_path, "ep_holdbuf_1",
                      lambda text: text.replace("route_limit = 60.0", "route_limit = 1e-9"))
    with pytest.raises(SolveError) as caught:
        build.build_cell("ep_holdbuf_1", tmp_path / "out", cells=cells)
    message = str(caught.value)
    assert "ep_holdbuf_1" in message and "route" in message and "legal" in message
    assert "OPTIMAL" not in message and "INFEASIBLE" not in message


def test_tiny_place_limit_stops_the_build(tmp_path):
    cells = copy_cell(tmp_path, "ep_dly4_1",
                      lambda text: text.replace("place_limit = 30.0", "place_limit = 1e-9"))
    with pytest.raises(SolveError) as caught:
        build.build_cell("ep_dly4_1", tmp_path / "out", cells=cells)
    message = str(caught.value)
    assert "ep_dly4_1: main: stage breaks ended" in message
    assert "OPTIMAL" not in message


def test_unroutable_placements_stop_the_build(tmp_path, monkeypatch):
    cells = copy_cell(tmp_path, "ep_holdbuf_1", lambda text: text.replace("place_tries = 12", "place_tries = 3"))
    calls = []

    def unroutable(frame, cell, limit, log, access_cap, extra_sites, **crossings):
        calls.append(tuple(sorted((p.device.name, p.slot, p.flip) for p in frame.placed)))
        return None

    monkeypatch.setattr(build, "route", unroutable)
    with pytest.raises(SolveError, match="the first 3 placements, or all there are, are each proven unroutable"):
        build.build_cell("ep_holdbuf_1", tmp_path / "out", cells=cells)
    assert len(calls) == 3
    assert len(set(calls)) == 3


def test_and2_routes(tmp_path):
    routing, _ = build.build_cell("and2_narrow_inverter", tmp_path / "out", cells=ROOT / "tests" / "cases" / "cells")
    assert not any(routing.metal2.values())


def test_bridge_keeps_the_gate_line_clear():
    from epoch_trim import netlist, route as router
    from epoch_trim.frame import Frame
    from epoch_trim.place import Placed
    from epoch_trim.template import Template

    template = Template.load()
    case = ROOT / "tests" / "cases" / "cells" / "bridge_beside_break" / "bridge_beside_break.cdl"
    devices = {d.name: d for d in netlist.read(case).devices}
    slots = {"MNB": (0, True), "MN1": (1, False), "MN2": (2, True), "MPW": (0, True), "MP2": (2, False)}
    placed = [Placed(devices[name], slot, flip) for name, (slot, flip) in slots.items()]
    frame = Frame(template, placed, 3, ["A", "B", "X", "Y"], ("VDD", "VSS"))
    routing = router.Router(frame, 2880, 515, 4)
    routing.build()

    gate_half, pad = frame.t["gate_half"], frame.t["pad_half"]
    activ = frame.activ_boxes(routing.x)
    assert routing.bridge
    for (column, track), _ in routing.bridge.items():
        y = frame.tracks[track]
        for side in (column - 1, column + 1):
            if side not in frame.gates:
                continue
            line = Box(routing.x(side) - gate_half, y - pad, routing.x(side) + gate_half, y + pad)
            others = [box for p, box in zip(frame.placed, activ) if 2 * p.slot + 1 != side]
            for box in others:
                assert not line.overlaps(box) and line.distance(box) >= frame.rule["Gat_d"], (column, track)


def test_cut_placements_are_all_new_and_run_out():
    from epoch_trim import netlist
    from epoch_trim.place import PlacementsExhausted, pattern, place_slice
    from epoch_trim.solve import Log

    case = ROOT / "tests" / "cases" / "cells" / "two_stage_buffer.cdl"
    devices = netlist.read(case).devices[:2]
    tried = []
    with pytest.raises(PlacementsExhausted):
        for _ in range(40):
            tried.append(place_slice("inverter", "main", devices, {"VDD", "VSS"}, 20.0, Log(), excluded=tried))
    seen = [pattern(placement) for placement in tried]
    assert len(seen) == len({repr(sorted(held.items())) for _, held in seen})
    assert all(0 in {k for (_, k) in held} for _, held in seen)
    assert len(tried) < 40


def test_metal2_pieces_meet_the_minimum_area(clean_build):
    import klayout.db as kdb

    from epoch_trim import rules
    from epoch_trim.template import LAYERS

    least = rules.load()["Mn_d"]
    out, results = clean_build
    pieces = 0
    for name in CELLS:
        layout = kdb.Layout()
        layout.read(str(out / "gds" / f"{name}.gds"))
        index = layout.find_layer(*LAYERS["Metal2"])
        if index is None:
            continue
        for polygon in kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged().each():
            pieces += 1
            assert polygon.area() * layout.dbu ** 2 >= least - 1e-9, (name, polygon.bbox())
    assert pieces, "no built cell has in-cell Metal2, so the rule is not exercised"


def test_span_is_dropped_before_a_width_is_called_unroutable(monkeypatch):
    from epoch_trim import route as router

    calls = []

    def feasible(self, cell, limit, rounds, log):
        calls.append((self.width, self.origin, self.use_span))
        return not self.use_span

    def optimise(self, cell, limit, rounds, log):
        return (self.width, self.use_span)

    monkeypatch.setattr(router.Router, "feasible", feasible)
    monkeypatch.setattr(router.Router, "optimise", optimise)
    monkeypatch.setattr(router.Router, "build", lambda self: None)
    frame = type("F", (), {"t": {"first_column": 260, "act_half": 150, "edge_act": 110, "edge_node": 220,
                                 "m2_hx": 100, "edge_m2": 105},
                           "device_columns": 4, "pitch": 255, "site_width": 480, "tracks": [0] * 8,
                           "routed": [], "track_grid": {"Metal2": (0, 480, 0, 420)},
                           "offset": lambda self, column: column * 255})()

    assert router.route(frame, "cell", 1.0, None, 4, 1) == (1920, False)
    assert calls == [(1920, 260, True), (1920, 260, False)]


def test_widths_are_proven_without_the_span(clean_build):
    _, results = clean_build
    for name in CELLS:
        _, log = results[name]
        legal = [r for r in log.records if r.stage == "legal"]
        for first, second in zip(legal, legal[1:] + [None]):
            if first.status == "INFEASIBLE" and "unbounded" not in first.part:
                assert second is not None and second.part == first.part + " unbounded", (name, first.part)


# ACTIV STEP

@pytest.mark.parametrize("order", ["narrow first", "wide first"])
def test_activ_step_stands_gat_d_from_the_narrower_gate(order):
    from epoch_trim import netlist
    from epoch_trim.frame import Frame
    from epoch_trim.place import Placed
    from epoch_trim.template import Template

    template = Template.load()
    devices = {d.name: d for d in netlist.read(ROOT / "tests" / "cases" / "unequal_widths.cdl").devices}
    if order == "narrow first":
        slots = {"MN1": (0, True), "MN2": (1, True), "MP1": (0, True), "MP2": (1, True)}
    else:
        slots = {"MN2": (0, False), "MN1": (1, False), "MP2": (0, False), "MP1": (1, False)}
    placed = [Placed(devices[name], slot, flip) for name, (slot, flip) in slots.items()]
    frame = Frame(template, placed, 2, ["A", "B", "Y"], ("VDD", "VSS"))

    def x(column):
        return 1000 + column * frame.pitch

    boxes = {p.device.name: box for p, box in zip(frame.placed, frame.activ_boxes(x))}
    gate_half, gat_d = frame.t["gate_half"], frame.rule["Gat_d"]
    for narrow, wide in (("MN1", "MN2"), ("MP1", "MP2")):
        slot = next(p.slot for p in frame.placed if p.device.name == narrow)
        gate = Box(x(2 * slot + 1) - gate_half, 0, x(2 * slot + 1) + gate_half, frame.height)
        assert boxes[wide].distance(gate) == gat_d
        assert boxes[narrow].overlaps(gate)

    # the shared node takes its contacts within the narrower Activ
    shared = next(site for site in frame.sites.values() if site.net == "n1")
    assert shared.width == 420


# LONG CHANNELS

def long_channel_frame(first_length):
    import dataclasses

    from epoch_trim import netlist
    from epoch_trim.frame import Frame
    from epoch_trim.place import Placed
    from epoch_trim.template import Template

    case = ROOT / "tests" / "cases" / "cells" / "long_channel_pair" / "long_channel_pair.cdl"
    devices = {d.name: d for d in netlist.read(case).devices}
    for name in ("MN1", "MP1"):
        devices[name] = dataclasses.replace(devices[name], length=first_length)
    slots = {"MN1": (0, True), "MP1": (0, True), "MN2": (1, False), "MP2": (1, False)}
    placed = [Placed(devices[name], slot, flip) for name, (slot, flip) in slots.items()]
    return Frame(Template.load(), placed, 2, ["A", "Y"], ("VDD", "VSS"))


@pytest.mark.parametrize("length", [0.13, 0.14, 0.50])
def test_long_gate_keeps_cnt_f_to_its_contacts(length):
    frame = long_channel_frame(length)
    half, cnt_f, cont = round(length * 500), frame.rule["Cnt_f"], frame.rule["Cnt_a"] // 2

    # the long gate at column 1 and the minimum one at column 3
    assert frame.offset(1) - frame.offset(0) - cont - half == cnt_f
    assert frame.offset(2) - frame.offset(1) - half - cont == cnt_f
    assert frame.offset(3) - frame.offset(2) == frame.pitch
    assert frame.offset(4) - frame.offset(3) == frame.pitch
    assert frame.offset(6) - frame.offset(4) == 2 * frame.pitch
    assert frame.pad_half(1) == max(frame.t["pad_half"], half)


def test_gate_length_off_the_grid_fails_before_placement(tmp_path):
    from epoch_trim.build import BuildError

    source = ROOT / "tests" / "cases" / "cells" / "long_channel_pair"
    cells = tmp_path / "cells"
    (cells / "long_channel_pair").mkdir(parents=True)
    (cells / "long_channel_pair" / "long_channel_pair.toml").write_text(
        (source / "long_channel_pair.toml").read_text())
    text = (source / "long_channel_pair.cdl").read_text()
    for length, fails in (("0.135u", True), ("0.14u", False)):
        (cells / "long_channel_pair" / "long_channel_pair.cdl").write_text(text.replace("0.50u", length))
        if fails:
            with pytest.raises(BuildError, match="by a multiple of 10 nm"):
                build.check_inputs("long_channel_pair", cells / "long_channel_pair")
        else:
            build.check_inputs("long_channel_pair", cells / "long_channel_pair")


# TIGHT PITCH

def stacked_frame(ports=("A", "Y")):
    from epoch_trim import netlist
    from epoch_trim.frame import Frame
    from epoch_trim.place import Placed
    from epoch_trim.template import Template

    devices = {d.name: d for d in netlist.read(ROOT / "cells" / "ep_holdbuf_1" / "ep_holdbuf_1.cdl").devices}
    slots = {"MN2": (0, True), "MN1": (1, True), "MN3": (2, False),
             "MP2": (0, True), "MP1": (1, True), "MP3": (2, False)}
    placed = [Placed(devices[name], slot, flip) for name, (slot, flip) in slots.items()]
    return Frame(Template.load(), placed, 3, list(ports), ("VDD", "VSS"))


def test_uncontacted_stack_node_stands_tight():
    frame = stacked_frame()
    tight = frame.rule["Gat_a"] + frame.rule["Gat_b"]

    assert frame.tight == [2]
    assert frame.offset(3) - frame.offset(1) == tight
    assert frame.offset(5) - frame.offset(3) == 2 * frame.pitch
    assert frame.offset(6) == 6 * frame.pitch - (2 * frame.pitch - tight)


def test_contacted_stack_node_keeps_the_contacted_pitch():
    frame = stacked_frame(("A", "Y", "n1"))

    assert frame.tight == []
    assert frame.offset(3) - frame.offset(1) == 2 * frame.pitch


def test_contacts_of_a_tight_pair_keep_cnt_b():
    from ortools.sat.python import cp_model

    from epoch_trim import route as router

    frame = stacked_frame()
    routing = router.Router(frame, 2400, frame.t["first_column"], 4, span=False)
    routing.build()
    pairs = {}
    for (column, track), (net, literal) in routing.contact.items():
        pairs.setdefault(track, {})[column] = literal
    checked = 0
    for track, by_column in pairs.items():
        if 1 in by_column and 3 in by_column:
            statuses = []
            for forced in ((1,), (3,), (1, 3)):
                model = routing.model.clone()
                for column in forced:
                    model.add(model.get_bool_var_from_proto_index(by_column[column].index) == 1)
                solver = cp_model.CpSolver()
                solver.parameters.num_workers = 1
                solver.parameters.random_seed = 1
                solver.parameters.max_deterministic_time = 10
                statuses.append(solver.solve(model))
            if cp_model.INFEASIBLE in statuses[:2]:
                continue
            assert statuses[2] == cp_model.INFEASIBLE
            checked += 1
    assert checked

    # 0.31 um apart the cuts come Cnt_b - 0.03 um close; at the contacted pitch they would clear it
    assert frame.offset(3) - frame.offset(1) - frame.rule["Cnt_a"] < frame.rule["Cnt_b"]
    assert 2 * frame.pitch - frame.rule["Cnt_a"] >= frame.rule["Cnt_b"]
