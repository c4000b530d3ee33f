import re
import tomllib
from pathlib import Path

import pytest

from epoch_trim import brute, netlist, place, solve
from epoch_trim.geometry import nm
from epoch_trim.netlist import Device
from epoch_trim.template import Template

HERE = Path(__file__).resolve().parent
CELLS = HERE.parent / "cells"
CASES = sorted((HERE / "cases").glob("*.cdl"))
SUPPLIES = {"VDD", "VSS"}
LIMIT = 20.0


def cell_slices(cell):
    folder = CELLS / cell
    devices = {device.name: device for device in netlist.read(folder / f"{cell}.cdl", cell).devices}
    with open(folder / f"{cell}.toml", "rb") as handle:
        options = tomllib.load(handle)
    return [(entry["name"], [devices[name] for name in entry["devices"]]) for entry in options["slice"]]


def check_placement(result):
    """Count breaks from the placement itself and hold it to the column rules."""
    by_slot = {}
    breaks = 0
    for kind in ("n", "p"):
        row = sorted((placed for placed in result.placed if placed.device.kind == kind),
                     key=lambda placed: placed.slot)
        for left, right in zip(row, row[1:]):
            assert right.slot > left.slot
            if right.slot == left.slot + 1:
                assert place.shares(left.device, right.device, left.flip, right.flip)
            else:
                breaks += 1
        for placed in row:
            by_slot.setdefault(placed.slot, []).append(placed.device.gate)
    for gates in by_slot.values():
        assert len(set(gates)) == 1
    assert breaks == result.breaks
    assert max(by_slot) + 1 == result.slots


def compare(cell, slice_name, devices):
    result = place.place_slice(cell, slice_name, devices, SUPPLIES, LIMIT, solve.Log())
    fewest_breaks, fewest_slots, _ = brute.enumerate_slice(devices)

    check_placement(result)
    assert result.breaks == fewest_breaks
    assert result.slots <= fewest_slots


# SOLVER AGAINST ENUMERATION

@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path):
    schematic = netlist.read(path)

    compare(schematic.name, "main", schematic.devices)


def test_holdbuf_slices():
    slices = cell_slices("ep_holdbuf_1")

    assert all(len(devices) <= brute.LIMIT for _, devices in slices)
    for slice_name, devices in slices:
        compare("ep_holdbuf_1", slice_name, devices)


def test_dly4_too_large_to_enumerate():
    [(_, devices)] = cell_slices("ep_dly4_1")

    assert len(devices) == 12
    with pytest.raises(ValueError, match="at most 6 devices, not 12"):
        brute.enumerate_slice(devices)


def test_seven_devices():
    devices = [Device(f"MN{i}", "n", f"d{i}", "A", f"s{i}", "VSS", 0.42, 0.13) for i in range(7)]

    with pytest.raises(ValueError, match="not 7"):
        brute.enumerate_slice(devices)


# TIME LIMIT

def test_tiny_limit():
    [(slice_name, devices)] = cell_slices("ep_holdbuf_1")

    with pytest.raises(solve.SolveError) as caught:
        place.place_slice("ep_holdbuf_1", slice_name, devices, SUPPLIES, 1e-9, solve.Log())

    match = re.match(r"ep_holdbuf_1: main: stage (\w+) ended (\w+) ", str(caught.value))
    assert match, str(caught.value)
    assert match.group(1) in ("breaks", "columns", "span")
    assert match.group(2) != "OPTIMAL"


# ROW BREAKS

def test_unequal_widths_share_in_both_orders():
    narrow = Device("MN1", "n", "x", "A", "a", "VSS", 0.42, 0.13)
    wide = Device("MN2", "n", "b", "B", "x", "VSS", 0.50, 0.13)

    assert place.row_breaks([(narrow, False), (wide, False)]) == 0
    assert place.row_breaks([(wide, True), (narrow, True)]) == 0


def test_unequal_widths_break_where_the_cell_forbids_them():
    narrow = Device("MN1", "n", "x", "A", "a", "VSS", 0.42, 0.13)
    wide = Device("MN2", "n", "b", "B", "x", "VSS", 0.50, 0.13)

    assert place.row_breaks([(narrow, False), (wide, False)], unequal=False) == 1
    assert place.row_breaks([(wide, True), (narrow, True)], unequal=False) == 1


@pytest.mark.parametrize("unequal", [True, False])
def test_solver_and_enumeration_agree_under_either_rule(unequal):
    schematic = netlist.read(HERE / "cases" / "unequal_widths.cdl")
    result = place.place_slice(schematic.name, "main", schematic.devices, SUPPLIES, LIMIT, solve.Log(),
                               unequal=unequal)
    assert result.breaks == brute.enumerate_slice(schematic.devices, unequal)[0] == (0 if unequal else 2)


def test_other_nets_break_at_any_widths():
    narrow = Device("MN1", "n", "x", "A", "a", "VSS", 0.42, 0.13)
    wide = Device("MN2", "n", "b", "B", "y", "VSS", 0.50, 0.13)

    assert place.row_breaks([(narrow, False), (wide, False)]) == 1
    assert place.row_breaks([(wide, True), (narrow, True)]) == 1


def test_equal_widths_share_in_both_orders():
    left = Device("MN1", "n", "x", "A", "a", "VSS", 0.50, 0.13)
    right = Device("MN2", "n", "b", "B", "x", "VSS", 0.50, 0.13)

    assert place.row_breaks([(left, False), (right, False)]) == 0
    assert place.row_breaks([(right, True), (left, True)]) == 0


# TIGHT PITCH

TEMPLATE = Template.load()
PITCH = place.Pitch(2 * nm(TEMPLATE.values["column"]), nm(TEMPLATE.r["Gat_a"] + TEMPLATE.r["Gat_b"]),
                    TEMPLATE.r["Gat_a"])


def with_inner(devices, ports):
    return place.Pitch(PITCH.contacted, PITCH.tight, PITCH.length,
                       place.inner_nets(devices, SUPPLIES, ports, PITCH.length))


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case_extent_agrees(path):
    schematic = netlist.read(path)
    pitch = with_inner(schematic.devices, schematic.ports)
    result = place.place_slice(schematic.name, "main", schematic.devices, SUPPLIES, LIMIT, solve.Log(), pitch=pitch)

    breaks, _, extent = brute.enumerate_slice(schematic.devices, pitch=pitch)
    assert (result.breaks, result.extent) == (breaks, extent)
    assert result.extent == PITCH.contacted * result.slots - (PITCH.contacted - PITCH.tight) * result.tight


def test_holdbuf_stack_stands_tight():
    [(slice_name, devices)] = cell_slices("ep_holdbuf_1")
    pitch = with_inner(devices, ["A", "Y"])
    result = place.place_slice("ep_holdbuf_1", slice_name, devices, SUPPLIES, LIMIT, solve.Log(), pitch=pitch)

    extent = 3 * PITCH.contacted - (PITCH.contacted - PITCH.tight)
    assert (result.breaks, result.slots, result.tight, result.extent) == (0, 3, 1, extent)
    assert brute.enumerate_slice(devices, pitch=pitch) == (0, 3, extent)


def test_stack_of_two_gate_nets_stays_contacted():
    schematic = netlist.read(HERE / "cases" / "nand2_series_parallel.cdl")
    pitch = with_inner(schematic.devices, schematic.ports)
    result = place.place_slice(schematic.name, "main", schematic.devices, SUPPLIES, LIMIT, solve.Log(), pitch=pitch)

    assert result.tight == 0


def test_inner_nets_are_two_ends_of_one_row():
    devices = [Device("MN1", "n", "x", "A", "VSS", "VSS", 0.42, 0.13),
               Device("MN2", "n", "Y", "A", "x", "VSS", 0.42, 0.13),
               Device("MP1", "p", "y", "A", "VDD", "VDD", 0.64, 0.13),
               Device("MP2", "p", "Y", "A", "y", "VDD", 0.64, 0.13),
               Device("MN3", "n", "z", "B", "VSS", "VSS", 0.42, 0.13),
               Device("MP3", "p", "z", "B", "VDD", "VDD", 0.64, 0.13)]
    assert place.inner_nets(devices, SUPPLIES, ["A", "B", "Y"], 0.13) == {"x", "y"}
    assert place.inner_nets(devices, SUPPLIES, ["A", "B", "Y", "x"], 0.13) == {"y"}
    wider = [Device("MN2", "n", "Y", "A", "x", "VSS", 0.74, 0.13) if d.name == "MN2" else d for d in devices]
    assert place.inner_nets(wider, SUPPLIES, ["A", "B", "Y"], 0.13) == {"y"}
    longer = [Device("MP2", "p", "Y", "A", "y", "VDD", 0.64, 0.15) if d.name == "MP2" else d for d in devices]
    assert place.inner_nets(longer, SUPPLIES, ["A", "B", "Y"], 0.13) == {"x"}


@pytest.mark.parametrize("lengths", [(0.13, 0.13), (0.13, 0.15), (0.15, 0.13)])
def test_tight_needs_the_short_length_on_both_sides(lengths):
    left = Device("MN1", "n", "x", "A", "VSS", "VSS", 0.42, lengths[0])
    right = Device("MN2", "n", "Y", "A", "x", "VSS", 0.42, lengths[1])
    up_left = Device("MP1", "p", "y", "A", "VDD", "VDD", 0.64, lengths[0])
    up_right = Device("MP2", "p", "Y", "A", "y", "VDD", 0.64, lengths[1])
    pitch = place.Pitch(510, 310, 0.13, frozenset({"x", "y"}))
    expected = lengths == (0.13, 0.13)
    assert place.tight_boundary((left, False), (right, False), (up_left, False), (up_right, False), pitch) == expected
