import os
import shutil
import subprocess
from pathlib import Path

import pytest

from epoch_trim import characterise
from epoch_trim.characterise import CharacteriseError, Ports

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
LIMITS = ROOT / "signoff" / "epoch_trim.limits.toml"
CELL = "ep_holdbuf_1"
TYPICAL = "typ_1p20V_25C"
PORTS = Ports(("A", "Y", "VDD", "VSS"), "A", "Y", "VDD", "VSS")
SMALL_GRID = ((0.0966, 0.6408), (0.0234, 0.108))
SECTIONS = {
    "typ_1p20V_25C": ("MOSlv mos_tt", "MOShv mos_tt", "RES res_typ", "CAP cap_typ", "HBT hbt_typ", "DIO dio_tt"),
    "slow_1p08V_125C": ("MOSlv mos_ss", "MOShv mos_ss", "RES res_wcs", "CAP cap_wcs", "HBT hbt_typ", "DIO dio_ss"),
    "fast_1p32V_m40C": ("MOSlv mos_ff", "MOShv mos_ff", "RES res_bcs", "CAP cap_bcs", "HBT hbt_typ", "DIO dio_ff"),
}


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in characterise.load_corners(LIMITS)}


def arc_job(corners, work_dir, grid=SMALL_GRID):
    jobs = characterise.cell_jobs(CELL, ROOT / "build" / "extracted" / f"{CELL}.spice", PORTS,
                                  [corners[TYPICAL]], work_dir, grid)
    return jobs[TYPICAL, "arc"]


def lines_starting(text, word):
    return [line for line in text.splitlines() if line.startswith(word)]


# DECKS

def test_corners_come_from_the_limits_file(corners):
    assert list(corners) == list(SECTIONS)
    assert (corners[TYPICAL].res, corners[TYPICAL].cap) == ("typ", "typ")
    assert corners["fast_1p32V_m40C"].temp == -40


@pytest.mark.parametrize("name", list(SECTIONS))
def test_deck_loads_the_corner_sections_from_pdk_root(name, corners, monkeypatch, tmp_path):
    root = tmp_path / "pdk"
    monkeypatch.setenv("PDK_ROOT", str(root))
    corner = corners[name]
    deck = characterise.arc_deck(CELL, "cell.spice", PORTS, corner)
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

    libs = lines_starting(deck.text, ".lib")
    assert libs == [f".lib {models}/corner{part.split()[0]}.lib {part.split()[1]}" for part in SECTIONS[name]]
    assert f".include {models}/sg13g2_bondpad.lib" in deck.text.splitlines()
    assert f".temp {corner.temp:g}" in deck.text.splitlines()
    assert f"vvdd vdd 0 {corner.vdd:g}" in deck.text.splitlines()
    assert "/opt/pdk" not in deck.text


def test_spiceinit_has_one_thread_and_the_kit_models(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = characterise.spiceinit_text().splitlines()
    assert "set num_threads=1" in lines
    osdi = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    assert [line for line in lines if line.startswith("osdi")] == [
        f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]


def test_arc_deck_runs_every_grid_point_with_a_full_swing_ramp(corners):
    corner = corners[TYPICAL]
    deck = characterise.arc_deck(CELL, "cell.spice", PORTS, corner)
    assert deck.transients == 49
    assert len(lines_starting(deck.text, "tran ")) == 49
    assert len(lines_starting(deck.text, 'echo "measured')) == 49

    point = deck.points[8]
    assert (point.label, point.ramp) == ("1,1", pytest.approx(0.0966e-9 / 0.6))
    block = deck.text.split("alter cload = ")[1 + 8].splitlines()
    assert block[0] == "2.34e-14"
    levels = [float(word) for word in block[1].split("= [")[1].split()[:-1]]
    assert levels[4] - levels[2] == pytest.approx(point.ramp)
    assert (levels[3], levels[5]) == (0, corner.vdd)


def test_ngspice_runs_in_its_folder_with_the_kit_named(corners, monkeypatch, tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\necho "$PDK $PWD" > seen.txt\nexit 3\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    job = arc_job(corners, tmp_path / "work")

    with pytest.raises(CharacteriseError) as caught:
        characterise.run_job(job)
    assert "exited with code 3" in str(caught.value)
    assert (job.folder / "seen.txt").read_text().split() == ["ihp-sg13g2", str(job.folder)]
    assert "set num_threads=1" in (job.folder / ".spiceinit").read_text()


# PARSING

def test_clean_output_parses(corners, tmp_path):
    results = arc_job(corners, tmp_path).parse((CASES / "arc_good.out").read_text())
    assert sorted(results) == ["0,0", "0,1", "1,0", "1,1"]
    assert results["0,0"]["delay_rise"] == pytest.approx(1.75773e-10)
    assert results["1,1"]["charge_rise"] == pytest.approx(-1.3197e-13)


@pytest.mark.parametrize("case, phrase", [
    ("arc_missing.out", "measurement delay_fall is missing at 1,0"),
    ("arc_not_a_number.out", "measurement charge_rise at 0,1 is not a number: 'nan'"),
    ("arc_unparsed.out", "cannot parse the ngspice line 'measured 1,1 delay_rise=5.77454E-10"),
])
def test_bad_output_names_cell_arc_and_corner(case, phrase, corners, tmp_path):
    with pytest.raises(CharacteriseError) as caught:
        arc_job(corners, tmp_path).parse((CASES / case).read_text())
    message = str(caught.value)
    assert message.startswith(f"{CELL} A->Y {TYPICAL}: ")
    assert phrase in message
    assert "\n" not in message


# TABLE CHECKS

LOADS = (0.001, 0.0234, 0.039)


@pytest.mark.parametrize("row", [[0.2, 0.1, 0.3], [0.1, 0.3, 0.2], [0.1, 0.2, 0.2]])
def test_delay_not_growing_with_load_fails(row):
    with pytest.raises(CharacteriseError) as caught:
        characterise.check_delays([[0.1, 0.2, 0.3], row], LOADS, f"{CELL} A->Y {TYPICAL}", "cell_rise")
    assert f"{CELL} A->Y {TYPICAL}: cell_rise does not grow with load in row 1" in str(caught.value)


@pytest.mark.parametrize("first, second", [([0.1, 0.2, 0.3], [0.15, 0.25, 0.35]),
                                           ([0.15, 0.25, 0.35], [0.1, 0.2, 0.3])])
def test_neighbours_along_the_transition_may_come_in_either_order(first, second):
    characterise.check_delays([first, second], LOADS, f"{CELL} A->Y {TYPICAL}")


def test_negative_delay_fails():
    with pytest.raises(CharacteriseError, match="delay at 0,0 is negative"):
        characterise.check_delays([[-0.01, 0.2, 0.3]], LOADS, f"{CELL} A->Y {TYPICAL}")


# ONE REAL RUN

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on the PATH, so the cell cannot be extracted"
    out = tmp_path_factory.mktemp("extract")
    done = subprocess.run([signoff, "extract", "signoff/epoch_trim.toml", CELL, "--out", str(out / "signoff"),
                           "--to", str(out / "extracted")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out / "extracted" / f"{CELL}.spice"


def test_typical_corner_on_a_small_grid(extracted, corners, tmp_path):
    data = characterise.characterise_cell(CELL, extracted, [corners[TYPICAL]], tmp_path, workers=2, grid=SMALL_GRID)
    one = data[TYPICAL]
    assert one.transients == {"A->Y": 4, "capacitance": 1}
    arc = one.arcs[0]
    for table in (arc.cell_rise, arc.cell_fall):
        for row in table:
            assert all(value > 0 for value in row)
            assert row[1] > row[0]
    assert all(value > 0 for table in (arc.rise_transition, arc.fall_transition) for row in table for value in row)
    assert one.capacitance["A"]["rise"] > 0 and one.capacitance["A"]["fall"] > 0
    assert one.leakage["!A"] > 0 and one.leakage["A"] > 0
