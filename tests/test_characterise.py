import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from epoch_trim import characterise, logic
from epoch_trim.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
LIMITS = ROOT / "signoff" / "epoch_trim.limits.toml"
CELL = "ep_holdbuf_1"
ELEMENT = "ep_celem2_1"
TYPICAL = "typ_1p20V_25C"
SMALL_GRID = ((0.0966, 0.6408), (0.0234, 0.108))
SECTIONS = {
    "typ_1p20V_25C": ("MOSlv mos_tt", "MOShv mos_tt", "RES res_typ", "CAP cap_typ", "HBT hbt_typ", "DIO dio_tt"),
    "slow_1p08V_125C": ("MOSlv mos_ss", "MOShv mos_ss", "RES res_wcs", "CAP cap_wcs", "HBT hbt_typ", "DIO dio_ss"),
    "fast_1p32V_m40C": ("MOSlv mos_ff", "MOShv mos_ff", "RES res_bcs", "CAP cap_bcs", "HBT hbt_typ", "DIO dio_ff"),
}


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in characterise.load_corners(LIMITS)}


def model(cell=CELL):
    """The cell's model on its schematic, which has the extracted netlist's port order."""
    return characterise.read_cell(cell, ROOT / "cells" / cell / f"{cell}.cdl", ROOT / "cells")[0]


def arc_job(corners, work_dir, grid=SMALL_GRID):
    jobs = characterise.cell_jobs(model(), [corners[TYPICAL]], work_dir, grid)
    return jobs[TYPICAL, "A->Y"]


def lines_starting(text, word):
    return [line for line in text.splitlines() if line.startswith(word)]


def pwl(block, pin):
    line = next(line for line in block if line.startswith(f"alter @v{pin}[pwl]"))
    return [float(word) for word in line.split("= [")[1].split()[:-1]]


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
    [group] = model().function.groups("A")
    deck = characterise.arc_deck(model(), group, corner)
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
    [group] = model().function.groups("A")
    deck = characterise.arc_deck(model(), group, corner)
    assert deck.transients == 49
    assert len(lines_starting(deck.text, "tran ")) == 49
    assert len(lines_starting(deck.text, 'echo "measured')) == 49

    point = deck.points[8]
    assert (point.label, point.ramp) == ("1,1", pytest.approx(0.0966e-9 / 0.6))
    block = deck.text.split("alter cload = ")[1 + 8].splitlines()
    assert block[0] == "2.34e-14"
    levels = pwl(block, "a")
    assert levels[4] - levels[2] == pytest.approx(point.ramp)
    assert (levels[3], levels[5], levels[7], levels[9]) == (0, corner.vdd, corner.vdd, 0)
    assert levels[2] == pytest.approx(point.starts[0]) and levels[6] == pytest.approx(point.starts[1])


def test_element_deck_starts_at_the_held_state(corners):
    corner = corners[TYPICAL]
    element = model(ELEMENT)
    groups = {group.when: group for group in element.function.groups("A")}
    deck = characterise.arc_deck(element, groups["!B"], corner, SMALL_GRID)
    assert ".ic v(y)=1.2" in deck.text.splitlines()
    point = deck.points[0]
    block = deck.text.split("alter cload = ")[1].splitlines()

    # A high and B low with Y held high, then the measured A down
    assert len(point.starts) == 1 and point.ramps == (point.ramp,)
    assert pwl(block, "a") == pytest.approx([0, 1.2, point.starts[0], 1.2, point.starts[0] + point.ramp, 0,
                                             point.end, 0])
    assert pwl(block, "b") == [0, 0, point.end, 0]
    measures = [line for line in block if line.startswith("meas tran delay_")]
    assert measures == [f"meas tran delay_0 trig v(a) val=0.6 td={point.starts[0]:.9g} fall=1 "
                        f"targ v(y) val=0.6 td={point.starts[0]:.9g} fall=1"]
    assert deck.names[point.label] == ("delay_0", "transition_0", "charge_0", "level_0", "level_1")


def test_buffer_deck_has_no_initial_condition(corners):
    [group] = model().function.groups("A")
    assert ".ic" not in characterise.arc_deck(model(), group, corners[TYPICAL], SMALL_GRID).text


def test_element_has_two_runs_of_pins_and_a_run_a_group(corners, tmp_path):
    jobs = characterise.cell_jobs(model(ELEMENT), [corners[TYPICAL]], tmp_path, SMALL_GRID)
    assert sorted(part for _, part in jobs) == ["A->Y when !B", "A->Y when B", "B->Y when !A", "B->Y when A",
                                                "hold", "pins"]
    hold = jobs[TYPICAL, "hold"].deck.text
    assert ".nodeset v(y)=1.2" in hold.splitlines()
    assert hold.count("\nop\n") == 3 and "tran " not in hold
    assert jobs[TYPICAL, "pins"].deck.text.count("\nop\n") == 3


def test_ports_come_from_the_subcircuit_and_the_function(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ep_fake_1 B A VSS Y VDD\n.ends\n")
    made = characterise.make_model("ep_fake_1", netlist, "Y", "A & B")
    assert (made.ports.inputs, made.ports.power, made.ports.ground) == (("B", "A"), "VDD", "VSS")
    with pytest.raises(CharacteriseError, match="reads no B"):
        characterise.make_model("ep_fake_1", netlist, "Y", "A")
    with pytest.raises(CharacteriseError, match="not inputs, the output Z"):
        characterise.make_model("ep_fake_1", netlist, "Z", "A")
    with pytest.raises(CharacteriseError, match="has no .subckt ep_other_1"):
        characterise.make_model("ep_other_1", netlist, "Y", "A")
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.make_model("ep_fake_1", netlist, "Y", "A + B")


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
    assert results["0,0"]["delay_0"] == pytest.approx(1.81021e-10)
    assert results["1,1"]["charge_0"] == pytest.approx(-1.32428e-13)


@pytest.mark.parametrize("case, phrase", [
    ("arc_missing.out", "measurement delay_1 is missing at 1,0"),
    ("arc_not_a_number.out", "measurement charge_0 at 0,1 is not a number: 'nan'"),
    ("arc_unparsed.out", "cannot parse the ngspice line 'measured 1,1 delay_0=5.87214E-10"),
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


# LEVELS AND STATES

STEPS = (logic.Step("A", True, (1,), 1), logic.Step("A", False, (0,), 0))


@pytest.mark.parametrize("error, fails", [(0.0119, False), (0.0121, True)])
def test_output_level_within_one_percent_of_the_rail(error, fails):
    values = {"level_0": 0.0, "level_1": 1.2 - error, "level_2": 0.0}
    if fails:
        with pytest.raises(CharacteriseError, match="Y is at 1.188 V after input change 1, not settled at 1.2 V"):
            characterise.check_levels(values, "0,0", STEPS, 1.2, "where")
    else:
        characterise.check_levels(values, "0,0", STEPS, 1.2, "where")
    values = {"level_0": 0.0, "level_1": 1.2, "level_2": error}
    if fails:
        with pytest.raises(CharacteriseError, match="after input change 2"):
            characterise.check_levels(values, "0,0", STEPS, 1.2, "where")


def test_output_at_the_other_rail_fails():
    with pytest.raises(CharacteriseError, match="before the first input change, not settled at 0 V"):
        characterise.check_levels({"level_0": 1.2, "level_1": 1.2, "level_2": 0.0}, "0,0", STEPS, 1.2, "where")


def test_leakage_needs_the_state_and_a_positive_power():
    states = characterise.resting_states(model(ELEMENT))
    currents = {label: {"supply_current": -1e-10, "output_level": state * 1.2, "input_current_a": 0.0,
                        "input_current_b": 0.0} for label, _, state, _ in states}
    watts = characterise.leakage_states(currents, states, 1.2, "where", inputs=("A", "B"))
    assert len(watts) == 6 and all(value == pytest.approx((1.2e-10, 1.2e-10)) for value in watts.values())

    label, _, state, when = next(state for state in states if state[3] == "!A&B&Y")
    wrong = dict(currents, **{label: dict(currents[label], output_level=0.0)})
    with pytest.raises(CharacteriseError, match="at !A&B&Y Y rests at 0 V, not 1.2 V"):
        characterise.leakage_states(wrong, states, 1.2, "where", inputs=("A", "B"))
    wrong = dict(currents, **{label: dict(currents[label], supply_current=1e-12)})
    with pytest.raises(CharacteriseError, match="not a leakage"):
        characterise.leakage_states(wrong, states, 1.2, "where", inputs=("A", "B"))


def test_leakage_counts_the_inputs_held_high():
    states = characterise.resting_states(model(ELEMENT))
    currents = {label: {"supply_current": -1e-10, "output_level": state * 1.2, "input_current_a": -2e-11,
                        "input_current_b": -5e-11} for label, _, state, _ in states}
    watts = characterise.leakage_states(currents, states, 1.2, "where", inputs=("A", "B"))
    assert watts[(0, 0), 0] == pytest.approx((1.2e-10, 1.2e-10))
    assert watts[(1, 0), 1] == pytest.approx((1.2e-10, 1.2 * 1.2e-10))
    assert watts[(0, 1), 0] == pytest.approx((1.2e-10, 1.2 * 1.5e-10))
    assert watts[(1, 1), 1] == pytest.approx((1.2e-10, 1.2 * 1.7e-10))


# ONE REAL RUN

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on the PATH, so the cells cannot be extracted"
    out = tmp_path_factory.mktemp("extract")
    done = subprocess.run([signoff, "extract", "signoff/epoch_trim.toml", CELL, ELEMENT, "--out",
                           str(out / "signoff"), "--to", str(out / "extracted")], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out / "extracted"


def test_typical_corner_on_a_small_grid(extracted, corners, tmp_path):
    data = characterise.characterise_cell(CELL, extracted / f"{CELL}.spice", [corners[TYPICAL]], tmp_path,
                                          workers=2, grid=SMALL_GRID, cells_dir=ROOT / "cells")
    one = data[TYPICAL]
    assert one.transients == {"A->Y": 4, "capacitance": 1}
    [arc] = one.arcs
    assert (arc.when, arc.sense, arc.edges) == ("", "positive_unate", ["rise", "fall"])
    for table in (arc.cell_rise, arc.cell_fall):
        for row in table:
            assert all(value > 0 for value in row)
            assert row[1] > row[0]
    assert all(value > 0 for table in (arc.rise_transition, arc.fall_transition) for row in table for value in row)
    assert one.capacitance["A"]["rise"] > 0 and one.capacitance["A"]["fall"] > 0
    assert one.leakage["!A"] > 0 and one.leakage["A"] > 0


def test_element_rises_when_both_inputs_are_high_and_falls_when_both_are_low(extracted, corners, tmp_path):
    data = characterise.characterise_cell(ELEMENT, extracted / f"{ELEMENT}.spice", [corners[TYPICAL]], tmp_path,
                                          workers=2, grid=SMALL_GRID, cells_dir=ROOT / "cells")
    one = data[TYPICAL]
    arcs = {(arc.related, arc.when): arc for arc in one.arcs}
    assert sorted(arcs) == [("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    for pin, other in (("A", "B"), ("B", "A")):
        rising, falling = arcs[pin, other], arcs[pin, f"!{other}"]
        assert (rising.edges, falling.edges) == (["rise"], ["fall"])
        assert rising.cell_fall is None and falling.cell_rise is None
        assert all(value > 0 for row in rising.cell_rise + falling.cell_fall for value in row)
    assert one.sequential and len(one.leakage) == 6
    assert all(value > 0 for value in one.leakage.values())


# SELECT PINS

SELECT_CELL = "ep_pdly4_2h"
CODES = ("!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0")


def runnable_schematic(folder):
    """The programmable delay's schematic as ngspice reads it: the kit's devices are subcircuits,
    so M becomes X."""
    text = (ROOT / "cells" / SELECT_CELL / f"{SELECT_CELL}.cdl").read_text()
    path = Path(folder) / f"{SELECT_CELL}.spice"
    path.write_text(re.sub(r"^M", "XM", text, flags=re.M))
    return path


def select_model(folder):
    return characterise.read_cell(SELECT_CELL, runnable_schematic(folder), ROOT / "cells")[0]


def test_select_cell_has_a_run_for_each_code(corners, tmp_path):
    jobs = characterise.cell_jobs(select_model(tmp_path), [corners[TYPICAL]], tmp_path / "work", SMALL_GRID)

    assert [part for _, part in jobs] == [f"A->Y when {code}" for code in CODES] + ["pins"]
    for code, levels in zip(CODES, ((0, 0), (0, 1), (1, 0), (1, 1))):
        deck = jobs[TYPICAL, f"A->Y when {code}"].deck
        for block, point in zip(deck.text.split("alter cload = ")[1:], deck.points):
            lines = block.splitlines()
            for pin, level in zip(("s1", "s0"), levels):
                assert pwl(lines, pin) == pytest.approx([0, level * 1.2, point.end, level * 1.2])
            assert pwl(lines, "a")[1] == 0 and len(point.starts) == 2


def test_pins_run_covers_the_select_pins(corners, tmp_path):
    jobs = characterise.cell_jobs(select_model(tmp_path), [corners[TYPICAL]], tmp_path / "work", SMALL_GRID)
    deck = jobs[TYPICAL, "pins"].deck

    assert [label for label in deck.names if label.startswith("capacitance")] == [
        "capacitance_A", "capacitance_S0", "capacitance_S1"]
    assert "meas tran charge_0 integ i(vs1)" in deck.text
    assert deck.text.count("\nop\n") == 8


SELECT_OPTIONS = """summary = "a select cell"
[function]
Y = "{function}"
{select}
"""


@pytest.mark.parametrize("function, select, phrase", [
    ("A", '[select]\npins = ["S1", "S2"]', "select pin S2 is not an input port"),
    ("A", '[select]\npins = ["Y", "S0"]', "select pin Y is not an input port"),
    ("A", '[select]\npins = ["S1", "S1"]', "a select pin is named twice"),
    ("A & S0", '[select]\npins = ["S1", "S0"]', "select pin S0 is read by the function"),
    ("A", '[select]\npins = []', "[select] pins is empty"),
    ("A", '[select]\norder = ["S1", "S0"]', "[select] needs pins, a list of port names"),
    ("A", '[select]\npins = "S1 S0"', "[select] needs pins, a list of port names"),
    ("A", '', "reads no S0, S1"),
], ids=["not a port", "the output", "twice", "in the function", "empty", "no pins", "not a list", "no table"])
def test_garbled_select_fails(function, select, phrase, tmp_path):
    folder = tmp_path / "cells" / SELECT_CELL
    folder.mkdir(parents=True)
    (folder / f"{SELECT_CELL}.toml").write_text(SELECT_OPTIONS.format(function=function, select=select))

    with pytest.raises(CharacteriseError) as caught:
        characterise.read_cell(SELECT_CELL, runnable_schematic(tmp_path), tmp_path / "cells")

    assert str(caught.value).startswith(f"{SELECT_CELL}: ")
    assert phrase in str(caught.value)


def test_committed_schematic_has_no_nets_alike_but_for_case():
    order = characterise.read_order(ROOT / "cells" / SELECT_CELL / f"{SELECT_CELL}.cdl", SELECT_CELL)
    assert order == ("A", "S0", "S1", "Y", "VDD", "VSS")


# An inverted select named s1 beside the port S1 is one net to ngspice, which holds Y low while S1 is low
def test_inner_net_alike_a_port_but_for_case_fails(tmp_path):
    schematic = runnable_schematic(tmp_path)
    schematic.write_text(re.sub(r"\bs1n\b", "s1", schematic.read_text()))

    with pytest.raises(CharacteriseError, match="nets S1 and s1 differ only in case, so ngspice would short them"):
        characterise.read_cell(SELECT_CELL, schematic, ROOT / "cells")


def test_nets_alike_but_for_case_fail(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ep_fake_1 A Y VDD VSS\nXM1 y a VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                       "XM2 Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u\n.ends\n")
    with pytest.raises(CharacteriseError, match="nets A and a; Y and y differ only in case"):
        characterise.read_order(netlist, "ep_fake_1")


# The codes' delays at one grid point: rise then fall, per code
def code_arcs(delays):
    return [characterise.Arc("A", "Y", code, "positive_unate", ["rise", "fall"],
                             cell_rise=[[rise]], cell_fall=[[fall]])
            for code, (rise, fall) in zip(CODES, delays)]


def test_longer_codes_pass():
    delays = [(0.30, 0.28), (0.50, 0.47), (0.70, 0.66), (0.70 + 1e-6, 0.66 + 1e-6)]
    characterise.check_codes(code_arcs(delays), ("S1", "S0"), [0.0234], "where")


@pytest.mark.parametrize("delays, phrase", [
    ([(0.30, 0.28), (0.50, 0.47), (0.70, 0.66), (0.70, 0.80)],
     "A->Y cell_rise of code 3 (S1&S0) is 0.7 ns at 0,0 (0.0234 pF), not longer than code 2's 0.7 ns"),
    ([(0.30, 0.28), (0.50, 0.47), (0.70, 0.66), (0.80, 0.66)], "cell_fall of code 3 (S1&S0) is 0.66 ns"),
    ([(0.50, 0.28), (0.30, 0.47), (0.70, 0.66), (0.80, 0.70)], "cell_rise of code 1 (!S1&S0) is 0.3 ns"),
    ([(0.30, 0.28), (0.50, 0.47), (0.48, 0.66), (0.80, 0.70)], "cell_rise of code 2 (S1&!S0) is 0.48 ns"),
], ids=["equal", "fall only", "swapped low", "swapped high"])
def test_a_code_no_longer_than_the_one_below_fails(delays, phrase):
    with pytest.raises(CharacteriseError) as caught:
        characterise.check_codes(code_arcs(delays), ("S1", "S0"), [0.0234], "where")
    assert phrase in str(caught.value)


def test_select_cell_at_the_kit_grid_point(corners, tmp_path):
    model = select_model(tmp_path)
    data = characterise.characterise_models([model], [corners[TYPICAL]], tmp_path / "work", workers=2,
                                            grid=characterise.REFERENCE_GRID)
    one = data[SELECT_CELL, TYPICAL]

    assert one.select == ["S1", "S0"] and one.functions == {"Y": "A"}
    assert [(arc.related, arc.when, arc.sense, arc.edges) for arc in one.arcs] == [
        ("A", code, "positive_unate", ["rise", "fall"]) for code in CODES]
    rises = [arc.cell_rise[0][0] for arc in one.arcs]
    falls = [arc.cell_fall[0][0] for arc in one.arcs]
    assert rises == sorted(rises) and falls == sorted(falls) and rises[0] > 0
    assert sorted(one.capacitance) == ["A", "S0", "S1"]
    assert all(value > 0 for values in one.capacitance.values() for value in values.values())
    assert list(one.leakage) == [f"{level}&{code}" for level in ("!A", "A") for code in CODES]
    assert all(value > 0 for value in one.leakage.values())
