from dataclasses import replace
from pathlib import Path

import pytest

from epoch_trim import netlist
from epoch_trim.netlist import Device, NetlistError
from epoch_trim.template import Template

CELLS = Path(__file__).resolve().parents[1] / "cells"
CASES = Path(__file__).resolve().parent / "cases"
INVERTER = "MN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u"


def write(tmp_path, *lines):
    path = tmp_path / "case.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path


def subcircuit(tmp_path, *devices):
    return write(tmp_path, ".SUBCKT case A Y VDD VSS", *devices, ".ENDS")


def fails(match, path, name=None):
    with pytest.raises(NetlistError, match=match) as caught:
        netlist.read(path, name)
    assert "\n" not in str(caught.value)


# REAL CELLS

def test_nets_that_differ_only_in_case(tmp_path):
    fails("nets S1 and s1 differ only in case", write(
        tmp_path, ".SUBCKT case A S1 Y VDD VSS", "MN1 s1 S1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u",
        "MN2 Y s1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u", ".ENDS"))


def test_the_programmable_delay_keeps_its_select_nets_apart():
    schematic = netlist.read(CELLS / "ep_pdly4_2h" / "ep_pdly4_2h.cdl", "ep_pdly4_2h")
    assert schematic.ports == ["A", "S0", "S1", "Y", "VDD", "VSS"]
    assert len(schematic.devices) == 56
    # each select pin drives its own mux: a select inverter and one input NAND
    for pin, mux in (("S0", "A"), ("S1", "B")):
        gated = sorted(d.name for d in schematic.devices if d.gate == pin)
        assert gated == [f"MN{mux}0", f"MN{mux}4", f"MP{mux}0", f"MP{mux}4"]
    # SPICE and the kit's LVS read names without case, so no two nets may differ in case alone
    nets = schematic.nets()
    assert len({net.lower() for net in nets}) == len(nets)

@pytest.mark.parametrize("cell, count", [("ep_holdbuf_1", 6), ("ep_dly4_1", 12)])
def test_real_cell(cell, count):
    schematic = netlist.read(CELLS / cell / f"{cell}.cdl", cell)

    assert schematic.name == cell
    assert schematic.ports == ["A", "Y", "VDD", "VSS"]
    assert len(schematic.devices) == count
    for device in schematic.devices:
        assert device.kind == ("n" if device.name.startswith("MN") else "p")
        assert device.bulk == ("VSS" if device.kind == "n" else "VDD")
        assert device.length == 0.13
        assert 0.42 <= device.width <= 1.12


def test_continuation_and_second_subcircuit(tmp_path):
    path = write(tmp_path,
                 ".SUBCKT first A Y VSS", INVERTER, ".ENDS",
                 ".SUBCKT second A Y VDD", "MP1 Y A VDD VDD sg13_lv_pmos", "+ w=0.64u l=0.13u", ".ENDS")

    schematic = netlist.read(path, "second")

    assert [device.name for device in schematic.devices] == ["MP1"]
    assert schematic.devices[0].width == 0.64


# READ ERRORS

@pytest.mark.parametrize("model", ["sg13_hv_nmos", "nmos"])
def test_unknown_model(tmp_path, model):
    fails(f"unknown device {model}", subcircuit(tmp_path, f"MN1 Y A VSS VSS {model} w=0.50u l=0.13u"))


@pytest.mark.parametrize("sizes", ["w=0.50u", "l=0.13u", ""])
def test_missing_size(tmp_path, sizes):
    fails("w and l are needed", subcircuit(tmp_path, f"MN1 Y A VSS VSS sg13_lv_nmos {sizes}"))


def test_other_parameter(tmp_path):
    fails("parameter ad is not read", subcircuit(tmp_path, INVERTER + " ad=0.1p"))


@pytest.mark.parametrize("parameter", ["m=2", "ng=2"])
def test_multiplier(tmp_path, parameter):
    fails("m and ng must be 1", subcircuit(tmp_path, f"{INVERTER} {parameter}"))


def test_subckt_without_name(tmp_path):
    fails("SUBCKT without a name", write(tmp_path, ".SUBCKT", INVERTER, ".ENDS"))


def test_subckt_name_not_found(tmp_path):
    fails("no .SUBCKT ep_absent", subcircuit(tmp_path, INVERTER), "ep_absent")


def test_no_subckt(tmp_path):
    fails("no .SUBCKT", write(tmp_path, "* nothing here", INVERTER))


def test_empty_subcircuit(tmp_path):
    fails("case has no devices", subcircuit(tmp_path, "*.PININFO A:I Y:O"))


def test_repeated_names(tmp_path):
    fails("device names repeat", subcircuit(tmp_path, INVERTER, INVERTER.replace("A", "B")))


@pytest.mark.parametrize("width", [
    "abc",
    "0.5um",
    "-0.5u",
    "1.2.3u",
    ".",
    "0u",
])
def test_garbled_size(tmp_path, width):
    fails("the size", subcircuit(tmp_path, f"MN1 Y A VSS VSS sg13_lv_nmos w={width} l=0.13u"))


# FOLD

def device(kind, width, name="M1"):
    return Device(name, kind, "Y", "A", "VSS", "VSS", width, 0.13)


@pytest.mark.parametrize("kind, width, finger", [("n", 0.75, 0.375), ("p", 1.13, 0.565)])
def test_fold_just_past_limit(kind, width, finger):
    fingers = netlist.fold([device(kind, width)], n_max=0.74, p_max=1.12)

    assert [f.name for f in fingers] == ["M1_f0", "M1_f1"]
    assert [f.width for f in fingers] == [finger, finger]
    assert {f.parent for f in fingers} == {"M1"}


@pytest.mark.parametrize("kind, width", [("n", 0.74), ("p", 1.12)])
def test_fold_at_limit(kind, width):
    whole = device(kind, width)

    fingers = netlist.fold([whole], n_max=0.74, p_max=1.12)

    assert fingers == [replace(whole, parent="M1")]


def test_fold_off_grid():
    with pytest.raises(NetlistError, match=r"w=0.755 does not split .*; w=0.75 or 0.76 would$"):
        netlist.fold([device("n", 0.755)], n_max=0.74, p_max=1.12)


@pytest.fixture(scope="module")
def rows():
    template = Template.load()
    return {"n_max": template.n_max(), "p_max": template.p_max()}


@pytest.mark.parametrize("kind, width, count, finger", [
    ("n", 5.915, 7, 0.845),
    ("n", 5.92, 8, 0.74),
    ("p", 2.23, 2, 1.115),
    ("p", 2.235, 3, 0.745),
])
def test_fold_takes_the_fewest_fingers_on_the_grid(rows, kind, width, count, finger):
    limit = rows[f"{kind}_max"]

    fingers = netlist.fold([device(kind, width)], **rows)

    assert [f.width for f in fingers] == [finger] * count
    assert finger <= limit


@pytest.mark.parametrize("kind, width, near", [
    ("n", 0.955, "0.95 or 0.96"),
    ("p", 1.135, "1.13 or 1.14"),
    ("n", 5.9225, "5.92 or 5.925"),
])
def test_fold_into_no_count(rows, kind, width, near):
    limit = rows[f"{kind}_max"]

    with pytest.raises(NetlistError) as caught:
        netlist.fold([device(kind, width)], **rows)

    assert str(caught.value) == (f"M1: w={width} does not split into equal fingers of 0.3 to {limit} um "
                                 f"on the 0.005 um grid; w={near} would")


def test_fold_case_off_grid(rows):
    schematic = netlist.read(CASES / "fold_off_grid.cdl")

    fingers = netlist.fold(schematic.devices, **rows)

    assert [(f.name, f.width) for f in fingers if f.parent == "MN1"] == [(f"MN1_f{i}", 0.74) for i in range(8)]
    assert [(f.name, f.width) for f in fingers if f.parent == "MP1"] == [(f"MP1_f{i}", 1.12) for i in range(8)]
