import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pdly4.sp"
SCRIPT = ROOT / "benches" / "pdly4_steps.py"
LIMITS = ROOT / "signoff" / "epoch_trim.limits.toml"
CONFIG = ROOT / "signoff" / "epoch_trim.toml"
PENDING = ROOT / "signoff" / "pending"

SUPPLY = 1.2
CHANGES = ((3, 0), (0, 1), (1, 0), (0, 2), (2, 0), (0, 3), (3, 1), (1, 2), (2, 1), (1, 3), (3, 2), (2, 3))
CROSSINGS = [f"y_light_{level}_{way}_{before}_{after}"
             for level in ("low", "high") for before, after in CHANGES for way in ("past", "back")]
POSITIONS = [(code, edge) for code in (1, 2, 3) for edge in ("rise", "fall")]

spec = importlib.util.spec_from_file_location("pdly4_steps", SCRIPT)
steps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(steps)


# SYNTHETIC LOGS

def delays_from_steps(first_rise, first_fall, increments):
    delays = {(0, "rise"): first_rise, (0, "fall"): first_fall}
    for code in (1, 2, 3):
        for edge in ("rise", "fall"):
            delays[code, edge] = delays[code - 1, edge] + increments[code, edge]
    return delays


def measures(delays, low=None, high=None, supply=SUPPLY, light=None):
    """ngspice's measures for the given delays in ps, with both outputs at their rails unless low, high or light say otherwise.

    A crossing at 1 fF given as None is logged as ngspice logs a window with no crossing."""
    values = {"supply": supply}
    values |= {f"delay_{edge}_{code}": delay * 1e-12 for (code, edge), delay in delays.items()}
    for node in ("y", "y_light"):
        values |= {f"{node}_low_{before}_{after}": 2e-6 for before, after in CHANGES} | {f"{node}_low_least": -3e-6}
        values |= {f"{node}_high_{before}_{after}": supply - 2e-6 for before, after in CHANGES}
        values |= {f"{node}_high_most": supply + 3e-6}
    values |= dict.fromkeys(CROSSINGS)
    return values | (low or {}) | (high or {}) | (light or {})


def log_text(values, extra=()):
    lines = ["Circuit: * pdly4", "", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""]
    for name, value in values.items():
        if value is None:
            lines += ["", f"Error: measure  {name}  when(WHEN) : out of interval",
                      f" .meas tran {name} when v(y_light)=    6.000000000000000e-01     rise=1 from=50n to=52.9n failed!", ""]
        else:
            lines.append(f"{name:<20}=  {value:.6e}" + (" targ=  1.0e-08 trig=  9.9e-09" if name.startswith("delay") else ""))
    return "\n".join([*lines, *extra]) + "\n"


def run_main(tmp_path, text, capsys):
    log = tmp_path / "run.log"
    log.write_text(text)
    code = steps.main([str(log)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    found = {}
    for line in out.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            found[name] = float(value)
    return found


EVEN = {(1, "rise"): 170.0, (1, "fall"): 160.0, (2, "rise"): 190.0, (2, "fall"): 180.0,
        (3, "rise"): 150.0, (3, "fall"): 140.0}


# STEP ARITHMETIC

@pytest.mark.parametrize("slower", ["rise", "fall"])
@pytest.mark.parametrize("position", POSITIONS, ids=[f"{code}{edge}" for code, edge in POSITIONS])
def test_least_step_found_wherever_it_sits(position, slower):
    increments = dict(EVEN)
    increments[position] = 25.0
    first = (320.0, 290.0) if slower == "rise" else (290.0, 320.0)
    found = steps.steps_ps(delays_from_steps(*first, increments))

    assert found == pytest.approx(increments)
    assert steps.least_step(found) == pytest.approx(25.0)
    assert min(found, key=found.get) == position


def test_steps_are_later_code_less_earlier():
    delays = {(0, "rise"): 300.0, (1, "rise"): 480.0, (2, "rise"): 700.0, (3, "rise"): 850.0,
              (0, "fall"): 280.0, (1, "fall"): 460.0, (2, "fall"): 650.0, (3, "fall"): 805.0}
    found = steps.steps_ps(delays)

    assert found == pytest.approx({(1, "rise"): 180.0, (2, "rise"): 220.0, (3, "rise"): 150.0,
                                   (1, "fall"): 180.0, (2, "fall"): 190.0, (3, "fall"): 155.0})


def limit_row():
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "pdly4_monotonic"]
    assert len(rows) == 1, "the limits name pdly4_monotonic once"
    return rows[0]


@pytest.mark.parametrize("least, holds", [(0.999, False), (1.001, True)])
def test_limit_edges(tmp_path, capsys, least, holds):
    row = limit_row()
    assert row["figure"] == "pdly4.min_step_ps" and row["min"] == 1 and row["cell"] == "ep_pdly4_2h"
    increments = dict(EVEN)
    increments[2, "fall"] = least

    code, out, err = run_main(tmp_path, log_text(measures(delays_from_steps(320.0, 290.0, increments))), capsys)

    assert code == 0, err
    printed = figures(out)["min_step_ps"]
    assert printed == pytest.approx(least, abs=1e-6)
    assert (printed >= row["min"]) is holds


def test_non_monotonic_gives_a_negative_step(tmp_path, capsys):
    increments = dict(EVEN)
    increments[2, "rise"] = -12.5

    code, out, err = run_main(tmp_path, log_text(measures(delays_from_steps(320.0, 290.0, increments))), capsys)

    assert code == 0, err
    printed = figures(out)
    assert printed["min_step_ps"] == pytest.approx(-12.5, abs=1e-6)
    assert printed["step_1_2_rise_ps"] == pytest.approx(-12.5, abs=1e-6)
    assert printed["code2_rise_ps"] < printed["code1_rise_ps"]


def test_every_delay_and_step_is_printed(tmp_path, capsys):
    delays = delays_from_steps(320.0, 290.0, EVEN)
    code, out, err = run_main(tmp_path, log_text(measures(delays)), capsys)

    assert code == 0, err
    printed = figures(out)
    for (number, edge), delay in delays.items():
        assert printed[f"code{number}_{edge}_ps"] == pytest.approx(delay, abs=1e-3)
    for (number, edge), increment in EVEN.items():
        assert printed[f"step_{number - 1}_{number}_{edge}_ps"] == pytest.approx(increment, abs=1e-6)
    assert printed["min_step_ps"] == pytest.approx(140.0, abs=1e-6)


# GLITCH ARITHMETIC

def test_glitch_is_the_worst_excursion_from_the_rail(tmp_path, capsys):
    delays = delays_from_steps(320.0, 290.0, EVEN)
    values = measures(delays, low={"y_low_0_2": 0.0421, "y_low_least": -0.0105},
                      high={"y_high_1_2": SUPPLY - 0.7, "y_high_3_0": SUPPLY - 0.12, "y_high_most": SUPPLY + 0.04})

    code, out, err = run_main(tmp_path, log_text(values), capsys)

    assert code == 0, err
    printed = figures(out)
    assert printed["glitch_low_mv"] == pytest.approx(42.1, abs=1e-3)
    assert printed["glitch_high_mv"] == pytest.approx(700.0, abs=1e-3)
    assert "worst with A low: code 0 to 2\n" in out
    assert "worst with A high: code 1 to 2, past half supply\n" in out


def test_glitch_counts_an_overshoot_past_the_rail(tmp_path, capsys):
    values = measures(delays_from_steps(320.0, 290.0, EVEN), low={"y_low_least": -0.055}, high={"y_high_most": SUPPLY + 0.066})

    code, out, err = run_main(tmp_path, log_text(values), capsys)

    assert code == 0, err
    assert figures(out)["glitch_low_mv"] == pytest.approx(55.0, abs=1e-3)
    assert figures(out)["glitch_high_mv"] == pytest.approx(66.0, abs=1e-3)
    assert "worst with A low: beyond the rail\n" in out
    assert "worst with A high: beyond the rail\n" in out


# LIGHT LOAD ARITHMETIC

def dip(level, change, extreme, past=None, back=None):
    """A window at 1 fF where Y reaches extreme volts, goes past half supply at past and comes back at back, in ns."""
    before, after = change
    return {f"y_light_{level}_{before}_{after}": extreme,
            f"y_light_{level}_past_{before}_{after}": past and past * 1e-9,
            f"y_light_{level}_back_{before}_{after}": back and back * 1e-9}


def test_light_load_figures_come_from_the_light_load(tmp_path, capsys):
    light = dip("high", (3, 0), 0.40, 91.1431, 91.1992) | dip("low", (0, 2), 0.75, 59.1302, 59.1618) | dip("high", (2, 1), 0.9)
    values = measures(delays_from_steps(320.0, 290.0, EVEN), low={"y_low_1_3": 0.021}, high={"y_high_2_0": SUPPLY - 0.083},
                      light=light)

    code, out, err = run_main(tmp_path, log_text(values), capsys)

    assert code == 0, err
    printed = figures(out)
    assert printed["glitch_low_mv"] == pytest.approx(21.0, abs=1e-3)
    assert printed["glitch_high_mv"] == pytest.approx(83.0, abs=1e-3)
    assert printed["glitch_low_1ff_mv"] == pytest.approx(750.0, abs=1e-3)
    assert printed["glitch_high_1ff_mv"] == pytest.approx(800.0, abs=1e-3)
    assert printed["glitch_width_1ff_ps"] == pytest.approx(56.1, abs=1e-3)
    assert "worst at 1 fF with A low: code 0 to 2, past half supply\n" in out
    assert "worst at 1 fF with A high: code 3 to 0, past half supply\n" in out
    assert "longest past half supply at 1 fF: code 3 to 0 with A high\n" in out


def test_light_load_width_is_the_longest_window(tmp_path, capsys):
    light = dip("high", (3, 0), 0.45, 91.1431, 91.1492) | dip("low", (3, 1), 0.70, 68.1302, 68.2011)

    code, out, err = run_main(tmp_path, log_text(measures(delays_from_steps(320.0, 290.0, EVEN), light=light)), capsys)

    assert code == 0, err
    assert figures(out)["glitch_width_1ff_ps"] == pytest.approx(70.9, abs=1e-3)
    assert "longest past half supply at 1 fF: code 3 to 1 with A low\n" in out


def test_light_load_short_of_half_supply_gives_no_width(tmp_path, capsys):
    light = dip("high", (3, 0), 0.61) | dip("low", (2, 0), 0.59)

    code, out, err = run_main(tmp_path, log_text(measures(delays_from_steps(320.0, 290.0, EVEN), light=light)), capsys)

    assert code == 0, err
    printed = figures(out)
    assert printed["glitch_high_1ff_mv"] == pytest.approx(590.0, abs=1e-3)
    assert printed["glitch_low_1ff_mv"] == pytest.approx(590.0, abs=1e-3)
    assert printed["glitch_width_1ff_ps"] == 0
    assert "longest past half supply at 1 fF: never past it\n" in out


# BAD INPUT

def without(name):
    return lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))


def replaced(name, value):
    return lambda text: re.sub(rf"(?m)^{name} .*$", f"{name:<20}=  {value}", text)


def appended(*lines):
    return lambda text: text + "\n".join(lines) + "\n"


BROKEN = {
    "missing code": (without("delay_fall_2"), "no value for delay_fall_2"),
    "missing glitch window": (without("y_high_1_2"), "no value for y_high_1_2"),
    "missing 1 fF window": (without("y_light_low_0_3"), "no value for y_light_low_0_3"),
    "missing 1 fF rail": (without("y_light_high_most"), "no value for y_light_high_most"),
    "missing crossing": (lambda text: re.sub(r"(?m)^.*\by_light_high_back_1_2\b.*$", "", text),
                         "no value for y_light_high_back_1_2"),
    "crossing without its error": (lambda text: re.sub(r"(?m)^Error: measure  y_light_low_past_2_1 .*$", "", text),
                                   "the measure y_light_low_past_2_1 failed"),
    "crossing failed otherwise": (lambda text: text.replace("y_light_low_past_2_1  when(WHEN) : out of interval",
                                                            "y_light_low_past_2_1  when(WHEN) : no such vector as 'v(y_light)'"),
                                  "the measure y_light_low_past_2_1 failed"),
    "unparsed 1 fF value": (replaced("y_light_high_2_0", "1.19x"), "cannot parse"),
    "crossing printed as well": (appended("y_light_high_past_0_1 =   9.413000e-08"),
                                 "y_light_high_past_0_1 is printed, yet ngspice found no crossing"),
    "unparsed value": (replaced("delay_rise_1", "3.2e-10x"), "cannot parse"),
    "word for a value": (replaced("delay_rise_1", "failed"), "cannot parse"),
    "nan": (replaced("delay_rise_1", "nan"), "cannot parse"),
    "failed measure": (appended("Error: measure  delay_rise_3  trig(TARG) : out of interval",
                                " .meas tran delay_rise_3 trig v(a) val=0.6 td=41n rise=1 targ v(y) val=0.6 td=41n rise=1 failed!"),
                       "the measure delay_rise_3 failed"),
    "printed twice": (appended("delay_fall_0        =  2.000000e-10"), "delay_fall_0 is printed twice"),
    "crossing of a later edge": (replaced("delay_rise_0", "2.431623e-08 targ=  2.939673e-08 trig=  5.080500e-09"),
                                 "code 0 rise 24316.2 ps"),
    "no crossing before A": (replaced("delay_fall_3", "-1.000000e-11"), "code 3 fall -10.0 ps"),
    "empty log": (lambda text: "", "no value for supply"),
}


@pytest.mark.parametrize("case", BROKEN, ids=list(BROKEN))
def test_broken_log_fails_loudly(tmp_path, capsys, case):
    damage, message = BROKEN[case]
    text = damage(log_text(measures(delays_from_steps(320.0, 290.0, EVEN))))

    code, out, err = run_main(tmp_path, text, capsys)

    assert code != 0
    assert message in err
    assert "min_step_ps" not in out and out == ""


INCONSISTENT = {
    "no crossing past half supply": (dip("high", (2, 0), 0.42), "reaches 420.0 mV at code 2 to 0 with A high, yet never crosses"),
    "no way back": (dip("high", (3, 0), 0.40, 91.1431), "does not come back within the window"),
    "back before past": (dip("low", (0, 2), 0.75, 59.1618, 59.1302), "does not come back within the window"),
    "crossing short of half supply": (dip("low", (1, 2), 0.58, 71.13, 71.16),
                                      "stays on its side at code 1 to 2 with A low, 580.0 mV, yet crosses"),
}


@pytest.mark.parametrize("case", INCONSISTENT, ids=list(INCONSISTENT))
def test_light_load_crossing_must_agree_with_the_extreme(tmp_path, capsys, case):
    light, message = INCONSISTENT[case]

    code, out, err = run_main(tmp_path, log_text(measures(delays_from_steps(320.0, 290.0, EVEN), light=light)), capsys)

    assert code != 0
    assert message in err
    assert out == ""


def test_missing_log_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert steps.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert steps.main([]) != 0
    assert "run.log does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["missing code", "nan delay"])
def test_step_arithmetic_refuses_incomplete_delays(damage):
    delays = delays_from_steps(320.0, 290.0, EVEN)
    if damage == "missing code":
        del delays[3, "fall"]
    else:
        delays[1, "rise"] = math.nan

    with pytest.raises(steps.BenchError):
        steps.steps_ps(delays)


def test_least_step_refuses_a_short_list():
    with pytest.raises(steps.BenchError):
        steps.least_step({(1, "rise"): 5.0})


# BENCH ENTRY

def test_bench_entry_names_the_figure():
    benches = [entry for entry in tomllib.loads(CONFIG.read_text()).get("bench", []) if entry["name"] == "pdly4"]
    assert limit_row()["figure"].split(".") == ["pdly4", "min_step_ps"]
    if not benches:
        # Signoff refuses a bench whose cell has no layout, so until then the row waits in pending.
        assert "epoch_trim:spec:pdly4_monotonic" in [line.split(" ")[0] for line in PENDING.read_text().split("\n")]
        return
    assert len(benches) == 1
    assert benches[0]["deck"] == "benches/pdly4.sp"
    assert benches[0]["post"] == "python3 benches/pdly4_steps.py"


def farads(text):
    number, scale = re.fullmatch(r"([\d.]+(?:e-?\d+)?)([fpn]?)", text.lower()).groups()
    return float(number) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1}[scale]


def loads():
    """{output node: its load in fF} for each instance of the cell in the deck."""
    text = DECK.read_text()
    capacitors = {node: farads(value) for node, value in re.findall(r"(?im)^c\w*\s+(\S+)\s+0\s+(\S+)\s*$", text)}
    outputs = re.findall(r"(?im)^x\w*\s+a\s+s0\s+s1\s+(\S+)\s+vdd\s+vss\s+ep_pdly4_2h\s*$", text)
    return {node: capacitors.get(node, 0) * 1e15 for node in outputs}


def test_deck_loads_one_cell_at_each_load():
    assert loads() == pytest.approx({"y": 23.4, "y_light": 1.0})


# STAND-IN CELL
# Each tap is A through ideal delay lines, one for the rising and one for the falling edge;
# the lesser of the two follows the later rise and the earlier fall, the greater the reverse.
# Halfway through each ramp of S1, Y also moves toward the other rail by the dip for A's level;
# the dip follows S1's level and not its slope, since a step in Y across the load stops ngspice.
# An ideal output does not feel its load, so the 1 fF instance gets a stand-in of its own.

FULL_LOAD_DIPS = {"low": 0.2, "high": 0.3}
S1_RAMP_PS = 161.0


def stand_in(rises, falls, dips, name="ep_pdly4_2h"):
    lines = [f".subckt {name} A S0 S1 Y VDD VSS"]
    taps = []
    for code, (rise, fall) in enumerate(zip(rises, falls)):
        for edge, delay in (("rise", rise), ("fall", fall)):
            lines += [f"tline_{edge}{code} A VSS {edge}{code} VSS z0=50 td={delay}p",
                      f"rterminal_{edge}{code} {edge}{code} VSS 50"]
        pick = "min" if rise >= fall else "max"
        taps.append(f"{pick}(v(rise{code}), v(fall{code}))")
    half = "v(VDD)/2"
    select = (f"(v(S1) > {half} ? (v(S0) > {half} ? {taps[3]} : {taps[2]})"
              f" : (v(S0) > {half} ? {taps[1]} : {taps[0]}))")
    share = "min(max(v(S1) / v(VDD), 0), 1)"
    level = "v(tap) / v(VDD)"
    lines += [f"bselect tap VSS v = {select}",
              f"bout Y VSS v = v(tap) + ({dips['low']} * (1 - {level}) - {dips['high']} * {level}) * 4 * {share} * (1 - {share})",
              ".ends"]
    return "\n".join(lines) + "\n"


def deck_body():
    """The deck as signoff runs it, less its title line and .end, with its 1 fF instance on the stand-in of its own."""
    lines = DECK.read_text().split("\n")[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    light = [node for node, load in loads().items() if load == pytest.approx(1.0)]
    body, count = re.subn(rf"(?im)^(x\w*\s+a\s+s0\s+s1\s+{light[0]}\s+vdd\s+vss\s+)ep_pdly4_2h\s*$", r"\1ep_pdly4_2h_light", body)
    assert count == 1
    return body


def run_stand_in(folder, rises, falls, light_dips):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
    cells = stand_in(rises, falls, FULL_LOAD_DIPS) + stand_in(rises, falls, light_dips, "ep_pdly4_2h_light")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(f"* pdly4 on a stand-in\n.option seed=1\n.param vdd={SUPPLY}\n.include cells.spice\n"
                                   f"{deck_body()}\n.param vdd={SUPPLY}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    assert done.returncode == 0, log[-4000:]
    # As in signoff, a measure that found nothing is left to the post script.
    assert not re.search(r"(?im)^\s*error(?!: measure )|timestep too small", log), log[-4000:]

    post = subprocess.run([sys.executable, str(SCRIPT.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=60)
    assert post.returncode == 0, post.stderr
    return figures(post.stdout)


STAND_INS = {
    "monotonic": ((150, 260, 420, 530), (110, 300, 380, 560)),
    "non-monotonic": ((150, 260, 240, 530), (110, 300, 380, 560)),
}


@pytest.mark.parametrize("name", STAND_INS, ids=list(STAND_INS))
def test_deck_measures_a_stand_in_of_known_delays(tmp_path, name):
    rises, falls = STAND_INS[name]
    printed = run_stand_in(tmp_path, rises, falls, FULL_LOAD_DIPS)

    for code in range(4):
        assert printed[f"code{code}_rise_ps"] == pytest.approx(rises[code], abs=1.0), f"code {code} rise"
        assert printed[f"code{code}_fall_ps"] == pytest.approx(falls[code], abs=1.0), f"code {code} fall"
    expected = min(min(b - a for a, b in zip(rises, rises[1:])), min(b - a for a, b in zip(falls, falls[1:])))
    assert printed["min_step_ps"] == pytest.approx(expected, abs=1.0)
    assert printed["glitch_low_mv"] == pytest.approx(1000 * FULL_LOAD_DIPS["low"], abs=10.0)
    assert printed["glitch_high_mv"] == pytest.approx(1000 * FULL_LOAD_DIPS["high"], abs=10.0)


LIGHT_DIPS = {
    "past half with A high": {"low": 0.4, "high": 0.8},
    "past half with A low": {"low": 0.7, "high": 0.5},
    "short of half": {"low": 0.55, "high": 0.59},
}


def past_half_ps(dip):
    """How long a dip of that many volts holds Y past half supply."""
    return S1_RAMP_PS * math.sqrt(1 - SUPPLY / 2 / dip) if dip > SUPPLY / 2 else 0.0


@pytest.mark.parametrize("name", LIGHT_DIPS, ids=list(LIGHT_DIPS))
def test_deck_measures_the_dip_at_1ff(tmp_path, name):
    dips = LIGHT_DIPS[name]
    rises, falls = STAND_INS["monotonic"]
    printed = run_stand_in(tmp_path, rises, falls, dips)

    width = max(past_half_ps(dip) for dip in dips.values())
    assert printed["glitch_width_1ff_ps"] == pytest.approx(width, abs=2.0 if width else 0)
    assert printed["glitch_low_1ff_mv"] == pytest.approx(1000 * dips["low"], abs=5.0)
    assert printed["glitch_high_1ff_mv"] == pytest.approx(1000 * dips["high"], abs=5.0)
    assert printed["glitch_low_mv"] == pytest.approx(1000 * FULL_LOAD_DIPS["low"], abs=5.0)
    assert printed["glitch_high_mv"] == pytest.approx(1000 * FULL_LOAD_DIPS["high"], abs=5.0)
    assert printed["min_step_ps"] == pytest.approx(80.0, abs=1.0)
