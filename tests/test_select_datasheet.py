import json
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from epoch_trim import datasheet
from epoch_trim.datasheet import DatasheetError, code_table, our_figures

ROOT = Path(__file__).resolve().parents[1]
CELL = "ep_pdly4_2h"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
CODES = ("!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0")
# delays (rise, fall) in ns at the kit's grid point for each code, at each corner
DELAYS = {
    "typ_1p20V_25C": ((0.3207, 0.2982), (0.5083, 0.4753), (0.7100, 0.6639), (0.8632, 0.8111)),
    "slow_1p08V_125C": ((0.4950, 0.4610), (0.7840, 0.7330), (1.0950, 1.0240), (1.3310, 1.2510)),
    "fast_1p32V_m40C": ((0.2200, 0.2050), (0.3490, 0.3260), (0.4870, 0.4550), (0.5920, 0.5560)),
}
SVG = "{http://www.w3.org/2000/svg}"


def grid(value):
    """A 2 x 2 table whose entry at the kit's grid point (0.0966 ns, 0.0234 pF) is value."""
    return [[value, value + 1], [value + 1, value + 2]]


def arc(when, rise, fall, energy=0.002):
    return {"related": "A", "pin": "Y", "when": when, "sense": "positive_unate", "edges": ["rise", "fall"],
            "cell_rise": grid(rise), "rise_transition": grid(rise / 3), "rise_energy": grid(energy),
            "cell_fall": grid(fall), "fall_transition": grid(fall / 3), "fall_energy": grid(energy)}


def record(corner, delays=None, select=("S1", "S0")):
    delays = delays or DELAYS[corner]
    return {"cell": CELL, "corner": {"name": corner}, "transitions": [0.0966, 0.6408], "loads": [0.0234, 0.108],
            "inputs": ["A", "S0", "S1"], "functions": {"Y": "A"}, "sequential": False,
            "arcs": [arc(when, rise, fall) for when, (rise, fall) in zip(CODES, delays)],
            "capacitance": {"A": {"rise": 0.0058, "fall": 0.0056}, "S0": {"rise": 0.0068, "fall": 0.0070},
                            "S1": {"rise": 0.0034, "fall": 0.0035}},
            "leakage": {"!A&!S1&!S0": 680.0}, "leakage_average": 735.0, "select": list(select)}


def write_sheet(folder, records):
    (folder / "solve").mkdir()
    (folder / "solve" / f"{CELL}.md").write_text(f"layout report\n# {CELL}\n\nThe layout part.\n")
    (folder / "char").mkdir()
    for corner, one in records.items():
        (folder / "char" / f"{CELL}.{corner}.json").write_text(json.dumps(one))
    return datasheet.write(CELL, folder / "char", folder / "solve", folder / "out", ROOT / "cells")


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sheet")
    path = write_sheet(folder, {corner: record(corner) for corner in CORNERS})
    return path.read_text(), path.parent


def table_rows(text, heading):
    """The rows of the first table after heading, each a list of its cells."""
    after = text[text.index(heading):]
    block = re.search(r"^\|.*?(?=\n\n|\Z)", after, re.S | re.M).group(0)
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in block.splitlines()[2:]]


# PINS

def test_pin_capacitance_is_the_typical_corners(tmp_path):
    records = {}
    for scale, corner in zip((1.0, 1.5, 2.0), CORNERS):
        records[corner] = record(corner)
        records[corner]["capacitance"]["S0"] = {"rise": 0.004 * scale, "fall": 0.006 * scale}
    text = write_sheet(tmp_path, records).read_text()
    pins = {row[0]: row[2] for row in table_rows(text, "| pin | direction |")}
    assert CORNERS[0] == "typ_1p20V_25C"
    assert pins["S0"] == "5.00"


# THE TABLE

def test_code_table_gives_each_code_at_each_corner(sheet):
    text, _ = sheet
    rows = table_rows(text, "## Delay by code")

    assert len(rows) == 12
    for index, (corner, code) in enumerate((corner, code) for corner in CORNERS for code in range(4)):
        rise, fall = DELAYS[corner][code]
        row = rows[index]
        assert row[0] == (corner if code == 0 else "")
        assert row[1:4] == [str(code), str(code >> 1), str(code & 1)]
        assert row[4:6] == [f"{rise * 1000:.1f}", f"{fall * 1000:.1f}"]
        if code:
            below = DELAYS[corner][code - 1]
            assert row[6:8] == [f"{(rise - below[0]) * 1000:.1f}", f"{(fall - below[1]) * 1000:.1f}"]
        else:
            assert row[6:8] == ["", ""]


def test_code_table_heads_the_select_pins(sheet):
    text, _ = sheet
    assert "| corner | code | S1 | S0 | rise delay (ps) | fall delay (ps) | rise step (ps) | fall step (ps) |" in text
    assert "| S1 | input, select bit 1 | 3.45 |" in text
    assert "| S0 | input, select bit 0 | 6.90 |" in text
    assert "| A | input | 5.70 |" in text
    assert "The delays and slews are those of the slowest code" in text


def test_least_and_greatest_steps(sheet):
    text, _ = sheet
    rows = table_rows(text, "| corner | least rise step (ps)")
    typical = rows[0]
    assert typical == ["typ_1p20V_25C", "153.2", "201.7", "147.2", "188.6"]


@pytest.mark.parametrize("rises, least, greatest", [
    ((0.30, 0.40, 0.60, 0.75), 0.10, 0.20),
    ((0.30, 0.50, 0.60, 0.75), 0.10, 0.20),
    ((0.30, 0.40, 0.60, 0.70), 0.10, 0.20),
], ids=["least first", "greatest first", "a tie"])
def test_step_picks_in_either_order(rises, least, greatest):
    delays = [(rise, rise) for rise in rises]
    [corner] = code_table([record(CORNERS[0], delays)])["corners"]

    assert corner["least"]["rise"] == pytest.approx(least)
    assert corner["greatest"]["rise"] == pytest.approx(greatest)
    assert corner["least"]["fall"] == pytest.approx(least)


@pytest.mark.parametrize("first, second", [(0.31, 0.33), (0.33, 0.31)])
def test_a_code_shows_the_slowest_of_its_groups(first, second):
    one = record(CORNERS[0], select=("S",))
    one["arcs"] = [arc("B&!S", first, 0.30), arc("!B&!S", second, 0.29), arc("B&S", 0.50, 0.47),
                   arc("!B&S", 0.52, 0.46)]

    assert datasheet.code_delays(one) == [(0.33, 0.30), (0.52, 0.47)]


@pytest.mark.parametrize("first, second", [(0.002, 0.004), (0.004, 0.002)])
def test_energy_is_one_code_not_the_sum(first, second):
    one = record(CORNERS[0])
    for index, energy in enumerate((0.001, first, second, 0.001)):
        one["arcs"][index].update(rise_energy=grid(energy), fall_energy=grid(energy))

    figures = our_figures(one)

    assert figures["energy"] == pytest.approx(0.008)
    assert (figures["rise"], figures["fall"]) == DELAYS[CORNERS[0]][3]


# THE PLOT

def test_plot_is_written_and_linked(sheet):
    text, folder = sheet
    assert f"![Delay from A to Y against code at the three corners]({CELL}_delay.svg)" in text
    assert sorted(item.name for item in folder.iterdir()) == [f"{CELL}.md", f"{CELL}_delay.svg"]
    first = (folder / f"{CELL}_delay.svg").read_text().splitlines()[0]
    assert first == "<!-- Generated by epoch_trim.datasheet from the characterisation records; do not edit. -->"


def test_plot_draws_each_corner_and_edge(sheet):
    _, folder = sheet
    root = ElementTree.parse(folder / f"{CELL}_delay.svg").getroot()
    lines = root.findall(f"{SVG}polyline")

    assert [(line.get("data-corner"), line.get("class")) for line in lines] == [
        (corner, edge) for corner in CORNERS for edge in ("rise", "fall")]
    for line in lines:
        points = [tuple(map(float, pair.split(","))) for pair in line.get("points").split()]
        across = [x for x, _ in points]
        heights = [y for _, y in points]
        assert len(points) == 4 and across == sorted(across)
        # the SVG's y grows downwards, so a longer delay stands higher
        assert heights == sorted(heights, reverse=True)
    slow_rise, typical_rise = lines[2], lines[0]
    assert float(slow_rise.get("points").split()[-1].split(",")[1]) < float(
        typical_rise.get("points").split()[-1].split(",")[1])


def test_plot_scale_holds_the_longest_delay(sheet):
    _, folder = sheet
    root = ElementTree.parse(folder / f"{CELL}_delay.svg").getroot()
    labels = [int(text.text) for text in root.findall(f"{SVG}text") if text.text.isdigit() and len(text.text) > 1]
    assert max(labels) >= 1331 and max(labels) < 1331 + 500


# GARBLED RECORDS

def test_a_missing_code_fails(tmp_path):
    records = {corner: record(corner) for corner in CORNERS}
    del records["slow_1p08V_125C"]["arcs"][2]

    with pytest.raises(DatasheetError, match=r"ep_pdly4_2h slow_1p08V_125C: no timing group of A for code 2 "
                                             r"\(S1&!S0\)"):
        write_sheet(tmp_path, records)
    assert not (tmp_path / "out" / CELL / f"{CELL}_delay.svg").exists()


def test_corners_with_other_select_pins_fail(tmp_path):
    records = {corner: record(corner) for corner in CORNERS}
    records["fast_1p32V_m40C"]["select"] = ["S0", "S1"]

    with pytest.raises(DatasheetError, match="the corners' records name other select pins"):
        write_sheet(tmp_path, records)


def test_a_code_without_a_fall_table_fails():
    one = record(CORNERS[0])
    one["arcs"][1].pop("cell_fall")

    with pytest.raises(DatasheetError, match="code 1 has no cell_fall table"):
        code_table([one])
