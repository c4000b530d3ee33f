import shutil
from pathlib import Path

import pytest

from epoch_trim import build, netlist
from epoch_trim.build import BuildError
from epoch_trim.netlist import NetlistError
from epoch_trim.template import Template

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ROOT / "tests" / "cases" / "inputs"
GOOD = "two_inverters"


@pytest.fixture(scope="module")
def template():
    return Template.load()


def case_cells(tmp_path, case, edit=None):
    """One cell folder from a schematic of tests/cases/inputs and the shared options file."""
    folder = tmp_path / "cells" / case
    folder.mkdir(parents=True)
    shutil.copyfile(INPUTS / f"{case}.cdl", folder / f"{case}.cdl")
    options = (INPUTS / f"{GOOD}.toml").read_text()
    (folder / f"{case}.toml").write_text(edit(options) if edit else options)
    return tmp_path / "cells"


def fails(error, match, tmp_path, case, template=None, edit=None):
    cells = case_cells(tmp_path, case, edit)
    with pytest.raises(error, match=match) as caught:
        build.build_cell(case, tmp_path / "out", template, cells=cells)
    assert "\n" not in str(caught.value)
    assert case in str(caught.value)
    assert not (tmp_path / "out").exists()


def one_error_line(capsys, status):
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("build: ")
    return lines[0]


# GOOD CASE

def test_good_case_passes_the_checks(tmp_path, template):
    cells = case_cells(tmp_path, GOOD)

    _, options, schematic, (width, height) = build.check_inputs(GOOD, cells / GOOD, template)

    assert schematic.ports == ["A", "Y", "VDD", "VSS"]
    assert options["nearest"] == "sg13g2_buf_1"
    assert width > 0 and height > 0
    assert not (tmp_path / "out").exists()


# SCHEMATIC

def test_port_listed_twice(tmp_path, template):
    fails(NetlistError, "port A is listed twice in .SUBCKT port_twice", tmp_path, "port_twice", template)


def test_missing_ends(tmp_path, template):
    fails(NetlistError, ".SUBCKT no_ends has no .ENDS", tmp_path, "no_ends", template)


def test_ends_of_another_subcircuit_only(tmp_path):
    path = tmp_path / "two.cdl"
    path.write_text((INPUTS / f"{GOOD}.cdl").read_text() + (INPUTS / "no_ends.cdl").read_text())

    with pytest.raises(NetlistError, match=".SUBCKT no_ends has no .ENDS"):
        netlist.read(path, "no_ends")


def test_same_port_in_another_subcircuit_is_read(tmp_path):
    path = tmp_path / "two.cdl"
    path.write_text((INPUTS / "port_twice.cdl").read_text() + (INPUTS / f"{GOOD}.cdl").read_text())

    assert netlist.read(path, GOOD).ports == ["A", "Y", "VDD", "VSS"]


# DEVICE SIZES

def test_narrower_than_activ(tmp_path, template):
    fails(BuildError, r"under_activ: MN1 is 0.1 um wide, under the kit's minimum Activ width Act_a \(0.15 um\)",
          tmp_path, "under_activ", template)


def test_narrower_than_one_contact(tmp_path, template):
    fails(BuildError, r"under_contact: MP1 is 0.2 um wide, under the 0.3 um .* one diffusion contact "
          r"\(Cnt_a \+ 2 Cnt_c\)", tmp_path, "under_contact", template)


def test_shorter_than_gate_length(tmp_path, template):
    fails(BuildError, r"short_gate: MN2 is 0.1 um long, under the kit's minimum gate length Gat_a \(0.13 um\)",
          tmp_path, "short_gate", template)


# OPTIONS

def test_nearest_cell_the_kit_lacks(tmp_path, template):
    edit = lambda text: text.replace('"sg13g2_buf_1"', '"sg13g2_nokit_1"')

    fails(BuildError, f"{GOOD}: the kit has no cell sg13g2_nokit_1", tmp_path, GOOD, template, edit)


def test_nearest_not_a_name(tmp_path, template):
    edit = lambda text: text.replace('nearest = "sg13g2_buf_1"', "nearest = 3")

    fails(BuildError, f"{GOOD}: nearest must name one of the kit's cells", tmp_path, GOOD, template, edit)


def test_output_without_function(tmp_path, template):
    edit = lambda text: text.replace('Y = "A"', 'Z = "A"')

    fails(BuildError, rf"{GOOD}: output Y has no entry in \[function\]", tmp_path, GOOD, template, edit)


@pytest.mark.parametrize("line, match", [
    ('pass_inputs = ["Q"]', "pass input Q is not a signal port"),
    ('pass_inputs = ["VSS"]', "pass input VSS is not a signal port"),
    ('pass_inputs = ["A"]', "pass input A touches no diffusion"),
    ('pass_inputs = ["Y"]', r"pass input Y has an entry in \[function\]"),
    ('pass_inputs = "Y"', "pass_inputs must be a list of ports"),
], ids=["not a port", "a supply", "gate only", "an output", "not a list"])
def test_bad_pass_inputs(tmp_path, template, line, match):
    edit = lambda text: text.replace('nearest = "sg13g2_buf_1"', f'nearest = "sg13g2_buf_1"\n{line}')

    fails(BuildError, f"{GOOD}: {match}", tmp_path, GOOD, template, edit)


def test_pass_inputs_of_a_transmission_gate_mux(template):
    folder = ROOT / "tests" / "cases" / "cells" / "tgate_mux2"

    _, options, schematic, _ = build.check_inputs("tgate_mux2", folder, template)
    assert options["pass_inputs"] == ["A", "B"]


def test_function_of_no_output(tmp_path, template):
    edit = lambda text: text.replace('Y = "A"', 'Y = "A"\nQ = "A"')

    fails(BuildError, rf"{GOOD}: \[function\] names Q, which is no output port", tmp_path, GOOD, template, edit)


@pytest.mark.parametrize("supplies, match", [
    ('["VDD", "VPWR"]', "supply VPWR is not a port"),
    ('["VDD"]', "supplies must name exactly two ports"),
    ('"VDD VSS"', "supplies must name exactly two ports"),
], ids=["not a port", "one", "a string"])
def test_bad_supplies(tmp_path, template, supplies, match):
    edit = lambda text: text.replace('["VDD", "VSS"]', supplies)

    fails(BuildError, f"{GOOD}: {match}", tmp_path, GOOD, template, edit)


def test_options_without_summary(tmp_path, template):
    edit = lambda text: text.replace('summary = "Two inverters in series."\n', "")

    fails(BuildError, f"{GOOD}.toml: no 'summary'", tmp_path, GOOD, template, edit)


# OUTPUTS

def test_failed_write_leaves_no_outputs(tmp_path, template, monkeypatch):
    """Routes the good case for real, so it takes seconds and needs a working router."""
    cells = case_cells(tmp_path, GOOD)

    def broken(*args, **keywords):
        raise OSError("disk full")

    monkeypatch.setattr(build, "write_verilog", broken)
    with pytest.raises(OSError, match="disk full"):
        build.build_cell(GOOD, tmp_path / "out", template, cells=cells)
    assert [path for path in (tmp_path / "out").rglob("*") if path.is_file()] == []


# KIT AND CELL

def test_kit_missing_from_pdk_root(tmp_path, monkeypatch):
    cells = case_cells(tmp_path, GOOD)
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))

    with pytest.raises(BuildError, match=f"{GOOD}: the kit ihp-sg13g2 is missing from PDK_ROOT") as caught:
        build.build_cell(GOOD, tmp_path / "out", cells=cells)
    assert ".lef" not in str(caught.value)
    assert not (tmp_path / "out").exists()


def test_pdk_root_not_set(tmp_path, monkeypatch):
    cells = case_cells(tmp_path, GOOD)
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(BuildError, match=f"{GOOD}: PDK_ROOT is not set"):
        build.build_cell(GOOD, tmp_path / "out", cells=cells)


def test_no_such_cell(tmp_path, template):
    (tmp_path / "cells").mkdir()

    with pytest.raises(BuildError, match="ep_absent_1: no such cell"):
        build.build_cell("ep_absent_1", tmp_path / "out", template, cells=tmp_path / "cells")
    assert not (tmp_path / "out").exists()


# MAIN

def test_main_kit_missing(tmp_path, monkeypatch, capsys):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))

    line = one_error_line(capsys, build.main(["ep_holdbuf_1", "--out", str(tmp_path / "out")]))

    assert "ep_holdbuf_1: the kit ihp-sg13g2 is missing" in line and ".lef" not in line
    assert not (tmp_path / "out").exists()


def test_main_no_such_cell(tmp_path, capsys):
    line = one_error_line(capsys, build.main(["ep_absent_1", "--out", str(tmp_path / "out")]))

    assert "ep_absent_1: no such cell" in line
    assert not (tmp_path / "out").exists()
