import re
import tomllib
from pathlib import Path

import pytest

from epoch_trim import brute, netlist, place, solve
from epoch_trim.netlist import Device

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
    fewest_breaks, fewest_slots = brute.enumerate_slice(devices)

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

def test_unequal_widths_break_in_both_orders():
    narrow = Device("MN1", "n", "x", "A", "a", "VSS", 0.42, 0.13)
    wide = Device("MN2", "n", "b", "B", "x", "VSS", 0.50, 0.13)

    assert place.row_breaks([(narrow, False), (wide, False)]) == 1
    assert place.row_breaks([(wide, True), (narrow, True)]) == 1


def test_equal_widths_share_in_both_orders():
    left = Device("MN1", "n", "x", "A", "a", "VSS", 0.50, 0.13)
    right = Device("MN2", "n", "b", "B", "x", "VSS", 0.50, 0.13)

    assert place.row_breaks([(left, False), (right, False)]) == 0
    assert place.row_breaks([(right, True), (left, True)]) == 0
