import json
import shutil
from pathlib import Path

import pytest

from epoch_trim import build
from epoch_trim.build import BuildError
from epoch_trim.template import Template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cells"
CASE = "two_stage_buffer"
CELL = "ep_holdbuf_1"
REASONS = {
    "MN1": "first stage, one contact column",
    "MP1": "about 1.5 times MN1",
    "MN2": "output drive of sg13g2_buf_1",
    "MP2": "output drive of sg13g2_buf_1",
}
ONE_SLICE = [("main", ["MN1", "MP1", "MN2", "MP2"])]


@pytest.fixture(scope="module")
def template():
    return Template.load()


def options_text(sizes=REASONS, slices=ONE_SLICE, drop=None):
    parts = {
        "summary": ['summary = "Two inverters in series."'],
        "nearest": ['nearest = "sg13g2_buf_1"'],
        "supplies": ['supplies = ["VDD", "VSS"]'],
        "function": ["", "[function]", 'Y = "A"'],
        "solver": ["", "[solver]", "place_limit = 20.0", "route_limit = 60.0", "access_cap = 4",
                   "extra_sites = 2", "place_tries = 4"],
        "slice": [line for name, devices in slices for line in
                  ("", "[[slice]]", f'name = "{name}"', f"devices = {json.dumps(devices)}")],
        "sizes": ["", "[sizes]"] + [f"{device} = {json.dumps(reason)}" for device, reason in sizes.items()],
    }
    return "\n".join(line for key, lines in parts.items() if key != drop for line in lines) + "\n"


def case_cells(tmp_path, options):
    cells = tmp_path / "cells"
    folder = cells / CASE
    folder.mkdir(parents=True)
    shutil.copyfile(CASES / f"{CASE}.cdl", folder / f"{CASE}.cdl")
    if options is not None:
        (folder / f"{CASE}.toml").write_text(options)
    return cells


def fails(match, tmp_path, template, options):
    cells = case_cells(tmp_path, options)
    with pytest.raises(BuildError, match=match) as caught:
        build.build_cell(CASE, tmp_path / "out", template, cells=cells)
    assert "\n" not in str(caught.value)
    assert not (tmp_path / "out").exists()


# OPTIONS THE CASE BUILDS WITH

def test_case_builds(tmp_path, template):
    cells = case_cells(tmp_path, options_text())

    routing, _ = build.build_cell(CASE, tmp_path / "out", template, cells=cells)

    assert routing.width > 0
    assert (tmp_path / "out" / "gds" / f"{CASE}.gds").is_file()
    for suffix in ("lef", "v", "md"):
        assert (tmp_path / "out" / "views" / CASE / f"{CASE}.{suffix}").is_file(), suffix


# SIZES

def test_size_without_reason(tmp_path, template):
    sizes = {device: reason for device, reason in REASONS.items() if device != "MP1"}

    fails("no reason given for the size of MP1", tmp_path, template, options_text(sizes=sizes))


@pytest.mark.parametrize("reason", ["", "  "], ids=["empty", "blank"])
def test_size_with_blank_reason(tmp_path, template, reason):
    sizes = {**REASONS, "MP1": reason}

    fails("no reason given for the size of MP1", tmp_path, template, options_text(sizes=sizes))


# SLICES

def test_slice_names_unknown_device(tmp_path, template):
    slices = [("main", ["MN1", "MP1", "MN2", "MP2", "MN9"])]

    fails("slice main names unknown device MN9", tmp_path, template, options_text(slices=slices))


def test_device_in_two_slices(tmp_path, template):
    slices = [("first", ["MN1", "MP1", "MN2"]), ("second", ["MN2", "MP2"])]

    fails("device MN2 is in two slices", tmp_path, template, options_text(slices=slices))


def test_device_in_no_slice(tmp_path, template):
    slices = [("first", ["MN1", "MP1"]), ("second", ["MN2"])]

    fails("devices in no slice: MP2$", tmp_path, template, options_text(slices=slices))


# OPTIONS FILE

def test_options_file_missing(tmp_path, template):
    fails(f"{CASE}.toml: No such file", tmp_path, template, None)


@pytest.mark.parametrize("text", [
    options_text().replace('Y = "A"', "Y = A"),
    options_text().replace('Y = "A"', 'Y = "A'),
    options_text().replace("[function]", "[function"),
], ids=["bare value", "open string", "open table header"])
def test_garbled_options(tmp_path, template, text):
    fails(f"{CASE}.toml: ", tmp_path, template, text)


@pytest.mark.parametrize("key", ["supplies", "function", "solver", "slice", "sizes", "nearest"])
def test_options_without_key(tmp_path, template, key):
    fails(f"{CASE}.toml: no '{key}'$", tmp_path, template, options_text(drop=key))


@pytest.mark.parametrize("text", [
    options_text().replace('name = "main"\n', ""),
    options_text().replace('devices = ["MN1", "MP1", "MN2", "MP2"]\n', ""),
    options_text().replace("place_limit = 20.0\n", ""),
], ids=["slice without name", "slice without devices", "solver without place_limit"])
def test_options_without_inner_key(tmp_path, template, text):
    fails(f"{CASE}.toml: ", tmp_path, template, text)


@pytest.mark.parametrize("lines, phrase", [
    ("unequal_widths = 0\n", "unequal_widths in \\[solver\\] must be true or false"),
    ("unequal_widths = false\n", "unequal_widths = false needs an unequal_widths_reason"),
    ('unequal_widths = false\nunequal_widths_reason = " "\n', "unequal_widths = false needs an unequal_widths_reason"),
], ids=["not a boolean", "no reason", "blank reason"])
def test_unequal_widths_option(tmp_path, template, lines, phrase):
    fails(phrase, tmp_path, template, options_text().replace("place_limit = 20.0\n", "place_limit = 20.0\n" + lines))


# MAIN

def test_main_missing_cell(tmp_path, capsys):
    status = build.main(["ep_absent_1", "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()

    assert status == 1
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("build: ") and "ep_absent_1.toml" in lines[0]
    assert not (tmp_path / "out").exists()


# DETERMINISM

@pytest.fixture(scope="module")
def two_builds(tmp_path_factory):
    outs = [tmp_path_factory.mktemp("first"), tmp_path_factory.mktemp("second")]
    for out in outs:
        build.build_cell(CELL, out)
    return outs


GENERATED = [
    Path("gds") / f"{CELL}.gds",
    Path("views") / CELL / f"{CELL}.lef",
    Path("views") / CELL / f"{CELL}.v",
    Path("views") / CELL / f"{CELL}.md",
    Path("solve") / f"{CELL}.json",
]


@pytest.mark.parametrize("path", GENERATED, ids=[path.name for path in GENERATED])
def test_two_builds_identical(two_builds, path):
    first, second = two_builds

    assert (first / path).read_bytes() == (second / path).read_bytes()


def test_committed_datasheet_holds_the_layout_report(two_builds):
    built = (two_builds[0] / "views" / CELL / f"{CELL}.md").read_text().splitlines()[1:]
    committed = (ROOT / "cells" / CELL / f"{CELL}.md").read_text().splitlines()

    assert committed[0].startswith("<!-- Generated by epoch_trim.datasheet")
    assert committed[1:1 + len(built)] == built


@pytest.mark.parametrize("suffix", ["lef"])
def test_build_equals_committed(two_builds, suffix):
    built = two_builds[0] / "views" / CELL / f"{CELL}.{suffix}"
    committed = ROOT / "cells" / CELL / f"{CELL}.{suffix}"

    assert built.read_bytes() == committed.read_bytes()


# BULK AND SUPPLIES

def test_supplies_swapped(tmp_path, template):
    text = options_text().replace('supplies = ["VDD", "VSS"]', 'supplies = ["VSS", "VDD"]')

    fails("MN1 has its bulk on VSS, not on VDD", tmp_path, template, text)


def test_bulk_off_the_supply(tmp_path, template):
    cells = case_cells(tmp_path, options_text())
    schematic = cells / CASE / f"{CASE}.cdl"
    schematic.write_text(schematic.read_text().replace("MP1 x A VDD VDD", "MP1 x A VDD x"))

    with pytest.raises(BuildError, match="MP1 has its bulk on x, not on VDD"):
        build.build_cell(CASE, tmp_path / "out", template, cells=cells)


def test_committed_verilog_is_the_build_plus_delays(two_builds):
    built = (two_builds[0] / "views" / CELL / f"{CELL}.v").read_text()
    committed = (ROOT / "cells" / CELL / f"{CELL}.v").read_text()

    assert "specify" not in built and "specify" in committed
    body = lambda text: [line for line in text.splitlines()[1:] if line.strip()]
    assert [line for line in body(committed) if "specify" not in line and "=>" not in line] == body(built)


def test_views_and_build_import_one_way():
    source = (ROOT / "src" / "epoch_trim" / "views.py").read_text()
    assert "from .build" not in source and "import build" not in source
