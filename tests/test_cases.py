import json
import re
from pathlib import Path

import pytest

from conftest import fresh, listed_miss, made_sources

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cells"
NAMES = ("maj3_mirror", "aoi_mux2", "long_channel_pair", "stack2_inverter", "three_gate_stack", "tgate_mux2",
         "tight_unequal", "long_columns_a", "stack2_stack3_one_input", "notch_beside_tight", "landing_notch",
         "mirror_sum", "stacked_chain8", "nand_mux2", "pin_beside_join", "metal2_passed_twice",
         "metal2_passed_thrice", "double_two_crossings")
SITE = 480
REPORT = ROOT / "build" / "cases.md"
MAKEFILE = ROOT / "Makefile"
REPORTS = ROOT / "build" / "cases" / "reports"


def inputs_of(name):
    """Files a case's build reads, as the Makefile lists them."""
    folder = CASES / name
    return [folder / f"{name}.cdl", folder / f"{name}.toml", *made_sources()]


def read_report(name):
    path = REPORTS / f"{name}.json"
    fresh(path, inputs_of(name), "cases")
    report = json.loads(path.read_text())
    if report.get("case") != name or "built" not in report:
        pytest.fail(f"{path} is not a case report of {name}")
    return name, (report if report["built"] else None), report.get("error", "")


@pytest.fixture(scope="module")
def case_builds():
    results = [read_report(name) for name in NAMES]
    lines = ["| case | width (um) | placements tried | tight pairs | Metal2 places and Via1 | "
             "largest deterministic time | deterministic time, all stages | wall time (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, figures, error in results:
        if figures is None:
            lines.append(f"| {name} | did not build: {error} | | | | | | |")
        else:
            lines.append(f"| {name} | {figures['width']:.2f} | {figures['placements']} | {figures['tight']} "
                         f"| {figures['metal2']} | {figures['largest']} | {figures['deterministic']:.2f} "
                         f"| {figures['wall']:.0f} |")
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return {name: (figures, error) for name, figures, error in results}


def test_make_builds_exactly_these_cases():
    text = MAKEFILE.read_text()
    match = re.search(r"^CASES := ((?:.*\\\n)*.*)$", text, re.M)
    assert match, "no CASES in the Makefile"
    listed = match.group(1).replace("\\\n", " ").split()
    assert sorted(listed) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_case_routes_in_one_row(case_builds, name):
    figures, error = case_builds[name]
    if figures is None and listed_miss(name):
        pytest.xfail(f"listed in signoff/pending: {error}")
    assert figures is not None, error
    assert figures["proven"]


@pytest.mark.parametrize("name, tight", [("stack2_inverter", 1), ("three_gate_stack", 0), ("tight_unequal", 0)])
def test_only_gates_of_one_net_stand_tight(case_builds, name, tight):
    figures, error = case_builds[name]
    assert figures is not None, error
    assert figures["tight"] == tight


def test_long_gates_count_in_the_extent(case_builds):
    figures, error = case_builds["long_columns_a"]
    assert figures is not None, error
    # two slots of 0.51 um and one of the 1.0 um gate, whose 0.87 um over Gat_a widens its slot
    assert figures["extent"] == 3 * 510 + 870


# CELLS OF SEVERAL SLICES

SLICED = ("stacked_chain8", "nand_mux2", "pin_beside_join", "metal2_passed_twice", "metal2_passed_thrice",
          "aoi_mux2", "mirror_sum", "double_two_crossings")


def built_or_listed(case_builds, name):
    figures, error = case_builds[name]
    if figures is None and listed_miss(name):
        pytest.xfail(f"listed in signoff/pending: {error}")
    assert figures is not None, error
    return figures


@pytest.mark.parametrize("name", SLICED)
def test_slices_stand_on_whole_sites(case_builds, name):
    figures = built_or_listed(case_builds, name)
    assert len(figures["sliced"]) > 1
    for entry in figures["sliced"]:
        assert entry["offset"] % SITE == 0 and entry["width"] % SITE == 0, entry


def test_pin_held_by_one_slice_keeps_two_free_points(case_builds):
    figures = built_or_listed(case_builds, "pin_beside_join")
    assert figures["access"]["B"] >= 2
    assert "m" in next(s for s in figures["sliced"] if s["name"] == "inv_a")["leaving"]


def test_slice_with_metal2_passed_by_two_nets(case_builds):
    figures = built_or_listed(case_builds, "metal2_passed_twice")
    celem = next(s for s in figures["sliced"] if s["name"] == "celem")
    assert celem["metal2"] > 0 and celem["metal2_allowed"]


def test_join_fails_once_and_succeeds_after_the_slice_is_routed_again(case_builds):
    figures = built_or_listed(case_builds, "metal2_passed_thrice")
    celem = next(s for s in figures["sliced"] if s["name"] == "celem")
    assert celem["routed"] == 2 and not celem["metal2_allowed"] and celem["metal2"] == 0


def test_two_nets_cross_the_rail_side_by_side(case_builds):
    figures = built_or_listed(case_builds, "double_two_crossings")
    crossings = sorted((s["offset"], s["name"]) for s in figures["sliced"] if s["row"] == "both")
    assert [name for _, name in crossings] == ["crossing m", "crossing n"]
    assert crossings[1][0] - crossings[0][0] == 2 * SITE
    assert figures["width"] * 1000 == crossings[1][0] + 2 * SITE
