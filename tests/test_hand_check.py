import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy
import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "hand_check" / "ep_dly4_1_typ.sp"
LIBERTY = ROOT / "lib" / "epoch_trim_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "ep_dly4_1.spice"
CELL = "ep_dly4_1"
KIT = "ihp-sg13g2"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

SLEW = 0.0966
LOAD = 0.0234
SUPPLY = 1.2
WINDOW = 3.0e-9
DELAY_TOLERANCE = 0.03
ENERGY_TOLERANCE = 0.10
MEASURES = ("delay_rise", "delay_fall", "charge_rise", "charge_fall", "y_high", "y_low", "leak_low", "leak_high")


def within(measured, expected, tolerance):
    return abs(measured - expected) <= tolerance * abs(expected)


def nearer(measured, matching, other):
    return abs(measured - matching) < abs(measured - other)


def table_entry(table):
    slews = table.get_array("index_1")[0]
    loads = table.get_array("index_2")[0]
    [row] = numpy.flatnonzero(numpy.isclose(slews, SLEW))
    [column] = numpy.flatnonzero(numpy.isclose(loads, LOAD))
    return float(table.get_array("values")[row, column])


@pytest.fixture(scope="module")
def liberty():
    assert LIBERTY.exists(), f"{LIBERTY} is missing"
    library = parse_liberty(LIBERTY.read_text())
    assert str(library["time_unit"]).strip('"') == "1ns"
    assert library.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    assert str(library["voltage_unit"]).strip('"') == "1V"

    pin = library.get_group("cell", CELL).get_group("pin", "Y")
    [timing] = [group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == "A"]
    [power] = [group for group in pin.get_groups("internal_power") if str(group["related_pin"]).strip('"') == "A"]
    return {
        "function": str(pin["function"]).strip('"'),
        "sense": str(timing["timing_sense"]),
        "delay_rise": table_entry(timing.get_group("cell_rise")),
        "delay_fall": table_entry(timing.get_group("cell_fall")),
        "energy_rise": table_entry(power.get_group("rise_power")),
        "energy_fall": table_entry(power.get_group("fall_power")),
    }


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"

    if not NETLIST.exists():
        signoff = shutil.which("signoff")
        assert signoff, f"{NETLIST} is missing and signoff is not on the PATH to extract it"
        done = subprocess.run([signoff, "extract", "signoff/epoch_trim.toml", CELL], cwd=ROOT,
                              capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
    assert NETLIST.exists(), f"{NETLIST} is still missing after extraction"

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"
    osdi = [kit / "osdi" / f"{name}.osdi" for name in OSDI]
    for path in osdi + [kit / "models" / "cornerMOSlv.lib"]:
        assert path.exists(), f"{path} is missing"

    run = tmp_path_factory.mktemp("hand_check")
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (run / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = Template(DECK.read_text()).substitute(models=kit / "models", netlist=NETLIST)
    (run / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit.parents[2]), OMP_NUM_THREADS="1")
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
    # Internal energy of one output edge, in pJ: supply energy VDD * charge drawn from VDD
    # over a 3 ns window starting 0.1 ns before the input edge, less the static leakage
    # of the state after the edge over the same window, less C * VDD^2 for the edge that
    # charges the load (output rising). ngspice counts i(vdd) into the source's + node,
    # so charge drawn from the supply is minus the integral.
    load_energy = LOAD * 1e-12 * SUPPLY ** 2
    supply_rise = -simulated["charge_rise"] * SUPPLY
    supply_fall = -simulated["charge_fall"] * SUPPLY
    leakage_rise = simulated["leak_high"] * SUPPLY * WINDOW
    leakage_fall = simulated["leak_low"] * SUPPLY * WINDOW
    energy_rise = supply_rise - leakage_rise - load_energy
    energy_fall = supply_fall - leakage_fall
    return {
        "delay_rise": simulated["delay_rise"] * 1e9,
        "delay_fall": simulated["delay_fall"] * 1e9,
        "energy_rise": energy_rise * 1e12,
        "energy_fall": energy_fall * 1e12,
        "energy_sum": (energy_rise + energy_fall) * 1e12,
        "arithmetic": (f"rise {supply_rise * 1e12:.6f} - {leakage_rise * 1e12:.2e} - {load_energy * 1e12:.6f}"
                       f" = {energy_rise * 1e12:.6f} pJ; fall {supply_fall * 1e12:.6f} - {leakage_fall * 1e12:.2e}"
                       f" = {energy_fall * 1e12:.6f} pJ"),
        "y_high": simulated["y_high"],
        "y_low": simulated["y_low"],
    }


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_matches_liberty(measured, liberty, edge):
    mine = measured[f"delay_{edge}"]
    theirs = liberty[f"delay_{edge}"]
    assert within(mine, theirs, DELAY_TOLERANCE), f"{edge}: deck {mine:.6f} ns, Liberty {theirs:.6f} ns"


def test_delays_not_swapped(measured, liberty):
    # at this point the Liberty delays are only about 3.3% apart
    rise, fall = liberty["delay_rise"], liberty["delay_fall"]
    assert abs(rise - fall) > DELAY_TOLERANCE * max(rise, fall), (
        f"Liberty rise {rise} and fall {fall} are within 3%, so this point cannot show a swap")

    assert nearer(measured["delay_rise"], rise, fall), f"deck rise {measured['delay_rise']:.6f} ns"
    assert nearer(measured["delay_fall"], fall, rise), f"deck fall {measured['delay_fall']:.6f} ns"


def test_sense_is_positive(measured, liberty):
    assert liberty["function"] == "A"
    assert liberty["sense"] == "positive_unate"

    assert measured["y_high"] > 0.9 * SUPPLY, f"Y is {measured['y_high']} V with A high"
    assert measured["y_low"] < 0.1 * SUPPLY, f"Y is {measured['y_low']} V with A low"
    assert 0 < measured["delay_rise"] < 1.0 and 0 < measured["delay_fall"] < 1.0


def test_energy_sum_matches_liberty(measured, liberty):
    theirs = liberty["energy_rise"] + liberty["energy_fall"]
    mine = measured["energy_sum"]
    assert within(mine, theirs, ENERGY_TOLERANCE), (
        f"deck {mine:.6f} pJ ({measured['arithmetic']}), Liberty {liberty['energy_rise']}"
        f" + {liberty['energy_fall']} = {theirs:.6f} pJ")


def test_doubled_liberty_would_fail(measured, liberty):
    for edge in ("rise", "fall"):
        assert not within(measured[f"delay_{edge}"], 2 * liberty[f"delay_{edge}"], DELAY_TOLERANCE)
    doubled = 2 * (liberty["energy_rise"] + liberty["energy_fall"])
    assert not within(measured["energy_sum"], doubled, ENERGY_TOLERANCE)


def test_swapped_liberty_would_fail(measured, liberty):
    assert not nearer(measured["delay_rise"], liberty["delay_fall"], liberty["delay_rise"])
    assert not nearer(measured["delay_fall"], liberty["delay_rise"], liberty["delay_fall"])
