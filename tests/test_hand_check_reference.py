import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "hand_check" / "kit_celem2_typ.sp"
RECORD = ROOT / "build" / "char" / "kit_celem2.typ_1p20V_25C.json"
NETLIST = ROOT / "cells" / "ep_celem2_1" / "kit_celem2.spice"
CELL = "kit_celem2"
CORNER = "typ_1p20V_25C"
KIT = "ihp-sg13g2"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
STANDARD_CELLS = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

SLEW = 0.0966
LOAD = 0.0234
SUPPLY = 1.2
RAMP = 0.161e-9
LEAD = 0.1e-9
WINDOW = 3.0e-9
DELAY_TOLERANCE = 0.03
ENERGY_TOLERANCE = 0.10
EDGES = ("rise", "fall")
MEASURES = ("delay_rise", "delay_fall", "charge_rise", "charge_fall",
            "current_before_rise", "current_after_rise", "current_before_fall", "current_after_fall",
            "y_before_rise", "y_after_rise", "y_held", "y_after_fall")


def within(measured, expected, tolerance):
    return abs(measured - expected) <= tolerance * abs(expected)


def nearer(measured, matching, other):
    return abs(measured - matching) < abs(measured - other)


def timing_group(record, related, when):
    [group] = [arc for arc in record["arcs"] if arc["related"] == related and arc["when"] == when]
    return group


@pytest.fixture(scope="module")
def record():
    assert RECORD.exists(), f"{RECORD} is missing, make characterise writes it"
    data = json.loads(RECORD.read_text())
    assert data["cell"] == CELL and data["corner"]["name"] == CORNER
    assert math.isclose(data["corner"]["vdd"], SUPPLY)
    [slew], [load] = data["transitions"], data["loads"]
    assert math.isclose(slew, SLEW) and math.isclose(load, LOAD)

    rising = timing_group(data, "A", "B")
    falling = timing_group(data, "A", "!B")
    assert rising["edges"] == ["rise"], f"A when B has edges {rising['edges']}"
    assert falling["edges"] == ["fall"], f"A when !B has edges {falling['edges']}"
    [[delay_rise]], [[energy_rise]] = rising["cell_rise"], rising["rise_energy"]
    [[delay_fall]], [[energy_fall]] = falling["cell_fall"], falling["fall_energy"]
    return {"delay_rise": delay_rise, "delay_fall": delay_fall, "energy_rise": energy_rise, "energy_fall": energy_fall}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"

    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    kit = root / "libs.tech" / "ngspice"
    osdi = [kit / "osdi" / f"{name}.osdi" for name in OSDI]
    for path in osdi + [kit / "models" / "cornerMOSlv.lib", root / STANDARD_CELLS, NETLIST]:
        assert path.exists(), f"{path} is missing"

    run = tmp_path_factory.mktemp("hand_check_reference")
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (run / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = Template(DECK.read_text()).substitute(models=kit / "models", stdcells=root / STANDARD_CELLS,
                                                 netlist=NETLIST)
    (run / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run, env=environment,
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-4000:]

    values = {}
    for line in output.splitlines():
        found = re.match(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", line.strip(), re.IGNORECASE)
        if found and found.group(1) in MEASURES:
            values[found.group(1)] = float(found.group(2))
    missing = [name for name in MEASURES if name not in values]
    assert not missing, f"ngspice gave no value for {missing}:\n{output[-4000:]}"
    return values


@pytest.fixture(scope="module")
def measured(simulated):
    # Internal energy of one output edge, in pJ. The supply energy is VDD times the charge
    # drawn from VDD over a 3 ns window that opens 0.1 ns before the input's ramp. From it go
    # the standing current read at the window's start, over the time up to the input's 50%
    # crossing, the one read at the window's end, over the rest of the window, and for the
    # rising output the C * VDD^2 that charging the load takes. ngspice counts i(vdd) into the
    # source's + node, so what the supply gives is minus the measured charge and currents.
    # The compared figure is the rise energy plus the fall energy.
    halfway = LEAD + RAMP / 2
    load_energy = LOAD * 1e-12 * SUPPLY ** 2
    energies, parts = {}, []
    for edge in EDGES:
        supply = -simulated[f"charge_{edge}"] * SUPPLY
        standing = -SUPPLY * (simulated[f"current_before_{edge}"] * halfway
                              + simulated[f"current_after_{edge}"] * (WINDOW - halfway))
        load = load_energy if edge == "rise" else 0.0
        energies[edge] = supply - standing - load
        parts.append(f"{edge} {supply * 1e12:.6f} - {standing * 1e12:.2e} - {load * 1e12:.6f}"
                     f" = {energies[edge] * 1e12:.6f} pJ")
    return {
        "delay_rise": simulated["delay_rise"] * 1e9,
        "delay_fall": simulated["delay_fall"] * 1e9,
        "energy_rise": energies["rise"] * 1e12,
        "energy_fall": energies["fall"] * 1e12,
        "energy_sum": (energies["rise"] + energies["fall"]) * 1e12,
        "arithmetic": ", ".join(parts),
    }


@pytest.mark.parametrize("edge", EDGES)
def test_delay_matches_record(measured, record, edge):
    mine = measured[f"delay_{edge}"]
    theirs = record[f"delay_{edge}"]
    assert within(mine, theirs, DELAY_TOLERANCE), f"{edge}: deck {mine:.6f} ns, record {theirs:.6f} ns"


def test_delays_not_swapped(measured, record):
    rise, fall = record["delay_rise"], record["delay_fall"]
    assert abs(rise - fall) > DELAY_TOLERANCE * max(rise, fall), (
        f"record rise {rise} and fall {fall} are within 3%, so this point cannot show a swap")

    assert nearer(measured["delay_rise"], rise, fall), f"deck rise {measured['delay_rise']:.6f} ns"
    assert nearer(measured["delay_fall"], fall, rise), f"deck fall {measured['delay_fall']:.6f} ns"


def test_output_holds(simulated):
    assert simulated["y_before_rise"] < 0.1 * SUPPLY, f"Y is {simulated['y_before_rise']} V with B high, A low"
    assert simulated["y_after_rise"] > 0.9 * SUPPLY, f"Y is {simulated['y_after_rise']} V with A and B high"
    assert simulated["y_held"] > 0.9 * SUPPLY, f"Y is {simulated['y_held']} V once B fell with A high"
    assert simulated["y_after_fall"] < 0.1 * SUPPLY, f"Y is {simulated['y_after_fall']} V with A and B low"


def test_energy_sum_matches_record(measured, record):
    theirs = record["energy_rise"] + record["energy_fall"]
    mine = measured["energy_sum"]
    assert within(mine, theirs, ENERGY_TOLERANCE), (
        f"deck {mine:.6f} pJ ({measured['arithmetic']}), record {record['energy_rise']}"
        f" + {record['energy_fall']} = {theirs:.6f} pJ")


def test_energies_not_swapped(measured, record):
    # the sum cannot show rise and fall energies swapped
    rise, fall = record["energy_rise"], record["energy_fall"]
    assert nearer(measured["energy_rise"], rise, fall), f"deck rise {measured['energy_rise']:.6f} pJ"
    assert nearer(measured["energy_fall"], fall, rise), f"deck fall {measured['energy_fall']:.6f} pJ"


def test_doubled_record_would_fail(measured, record):
    for edge in EDGES:
        assert not within(measured[f"delay_{edge}"], 2 * record[f"delay_{edge}"], DELAY_TOLERANCE)
    doubled = 2 * (record["energy_rise"] + record["energy_fall"])
    assert not within(measured["energy_sum"], doubled, ENERGY_TOLERANCE)


def test_swapped_record_would_fail(measured, record):
    for name in ("delay", "energy"):
        rise, fall = record[f"{name}_rise"], record[f"{name}_fall"]
        assert not nearer(measured[f"{name}_rise"], fall, rise)
        assert not nearer(measured[f"{name}_fall"], rise, fall)
