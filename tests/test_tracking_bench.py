import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import fresh

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tracking.sp"
SCRIPT = ROOT / "benches" / "tracking_ratios.py"
SECOND = ROOT / "tests" / "cases" / "tracking_second.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

spec = importlib.util.spec_from_file_location("tracking_ratios", SCRIPT)
ratios = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ratios)

CELLS = ("carry", "holdbuf", "dly4", "buf", "sd1", "sd3")


# SYNTHETIC LOGS

def log_text(delays):
    """An ngspice log as the deck prints it: {temperature: {(cell, edge): seconds}}."""
    lines = ["Circuit: tracking"]
    for temperature, found in delays.items():
        lines.append(f"temperature = {temperature:g}")
        for (cell, edge), value in found.items():
            lines.append(f"{edge}_{cell}            =  {value:e} targ=  1e-09 trig=  1e-09")
    return "\n".join(lines) + "\n"


def plain(carry=200e-12, scale=None):
    """Every cell at 200 ps times its factor, the carry at carry, at each temperature (scale by temperature)."""
    scale = dict(scale or {})
    # our two cells move a little with temperature unless the case says how, so that each gain has a value
    for cell in ("holdbuf", "dly4"):
        if not any(key[0] == cell for key in scale):
            scale[cell, 125] = 1.01
    factors = {"carry": 1.0, "holdbuf": 0.9, "dly4": 1.5, "buf": 0.7, "sd1": 1.0, "sd3": 2.0}
    result = {}
    for temperature in (-40, 27, 125):
        found = {}
        for cell in CELLS:
            value = carry if cell == "carry" else 200e-12 * factors[cell] * scale.get((cell, temperature), 1.0)
            found[cell, "rise"] = value
            found[cell, "fall"] = value
        result[temperature] = found
    return result


def figures(delays):
    lines = ratios.report(ratios.read_delays(log_text(delays)))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_hand_calculation_of_a_ratio_a_spread_and_a_gain():
    # holdbuf at 180, 184 and 190 ps over a carry of 200 ps with rise and fall apart by 20 ps:
    # the ratios are 0.9, 0.92 and 0.95, their spread (0.95 - 0.9) / 0.923333 = 0.054152
    delays = plain()
    for temperature, mean in ((-40, 180e-12), (27, 184e-12), (125, 190e-12)):
        delays[temperature]["holdbuf", "rise"] = mean - 10e-12
        delays[temperature]["holdbuf", "fall"] = mean + 10e-12
        delays[temperature]["carry", "rise"] = 190e-12
        delays[temperature]["carry", "fall"] = 210e-12
        # the kit's buffer spreads three times as far: 0.6, 0.66 and 0.75
    for temperature, ratio in ((-40, 0.6), (27, 0.66), (125, 0.75)):
        delays[temperature]["buf", "rise"] = delays[temperature]["buf", "fall"] = ratio * 200e-12
    found = figures(delays)
    assert found["ratio_holdbuf_m40C"] == pytest.approx(0.9, rel=1e-5)
    assert found["ratio_holdbuf_125C"] == pytest.approx(0.95, rel=1e-5)
    assert found["spread_holdbuf"] == pytest.approx(0.05 / 0.923333, rel=1e-4)
    assert found["spread_buf"] == pytest.approx(0.15 / 0.67, rel=1e-4)
    assert found["holdbuf_gain"] == pytest.approx((0.15 / 0.67) / (0.05 / 0.923333), rel=1e-4)


@pytest.mark.parametrize("high", (-40, 27, 125))
def test_the_spread_takes_the_largest_wherever_it_stands(high):
    delays = plain(scale={("dly4", high): 1.1})
    found = figures(delays)
    assert found["spread_dly4"] == pytest.approx(0.1 / (3.1 / 3), rel=1e-5)


@pytest.mark.parametrize("low", (-40, 27, 125))
def test_the_spread_takes_the_least_wherever_it_stands(low):
    delays = plain(scale={("dly4", low): 0.9})
    found = figures(delays)
    assert found["spread_dly4"] == pytest.approx(0.1 / (2.9 / 3), rel=1e-5)


def test_the_gain_is_the_kit_cell_over_ours_not_the_other_way():
    # sd3 spreads 0.2 / 1.0 and dly4 0.02 / 1.0 about their means, so the gain is 10, not 0.1
    delays = plain(scale={("sd3", -40): 0.9, ("sd3", 125): 1.1, ("dly4", -40): 0.99, ("dly4", 125): 1.01})
    found = figures(delays)
    assert found["dly4_gain"] == pytest.approx(10.0, rel=1e-4)


def test_a_cell_that_does_not_move_with_temperature_leaves_no_gain():
    with pytest.raises(ratios.BenchError, match="spread of holdbuf is 0"):
        figures(plain(scale={("holdbuf", 27): 1.0}))


# LIMITS AND DAMAGED LOGS

def test_a_delay_just_inside_the_window_is_read():
    delays = plain()
    delays[27]["sd3", "rise"] = 7.99e-9
    figures(delays)


def test_a_delay_just_past_the_window_fails():
    delays = plain()
    delays[27]["sd3", "rise"] = 8.01e-9
    with pytest.raises(ratios.BenchError, match="did not follow A"):
        figures(delays)


def test_a_negative_delay_fails():
    delays = plain()
    delays[125]["buf", "fall"] = -1e-12
    with pytest.raises(ratios.BenchError, match="did not follow A"):
        figures(delays)


def text_of():
    return log_text(plain())


@pytest.mark.parametrize("damage, message", [
    (lambda text: re.sub(r"(?m)^rise_sd1 .*\n", "", text, count=1), "no value for rise_sd1"),
    (lambda text: text.replace("temperature = 125\n", ""), "printed twice"),
    (lambda text: text.replace("temperature = 27", "temperature = 26"), "no delays at 27 C"),
    (lambda text: re.sub(r"(?m)^(fall_carry\s+=\s+)\S+", r"\1nan", text, count=1), "cannot parse"),
    (lambda text: re.sub(r"(?m)^(fall_carry\s+=\s+)\S+", r"\1 2.0e-10e", text, count=1), "cannot parse"),
    (lambda text: text + "error: measure rise_buf  : out of interval\n", "a measure failed"),
    (lambda text: text.replace("temperature = -40", "temperature = cold"), "cannot parse"),
    (lambda text: "rise_carry = 1e-10\n" + text, "before any temperature"),
    (lambda text: text + "temperature = 27\n", "comes twice"),
    (lambda text: "", "no delays at -40 C"),
])
def test_a_damaged_log_fails(damage, message):
    with pytest.raises(ratios.BenchError, match=message):
        ratios.report(ratios.read_delays(damage(text_of())))


def test_the_script_fails_on_a_missing_log(tmp_path):
    done = subprocess.run(["python3", str(SCRIPT), str(tmp_path / "run.log")], capture_output=True, text=True)
    assert done.returncode == 1 and "does not exist" in done.stderr


# A SECOND SIMULATION

def netlists():
    paths = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("ep_maj3_1", "ep_holdbuf_1", "ep_dly4_1")]
    for path in paths:
        fresh(path, [ROOT / "build" / "gds" / f"{path.stem}.gds"], "extract")
    return paths


def run(deck_text, folder, name):
    from epoch_trim.characterise import spiceinit_text
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / name).write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout + done.stderr


def with_models(text, paths):
    head = [f".lib {KIT / 'libs.tech/ngspice/models/cornerMOSlv.lib'} mos_tt",
            f".include {KIT / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
            *(f".include {path}" for path in paths)]
    title, rest = text.split("\n", 1)
    return "\n".join([title, *head, rest])


def test_the_bench_ratio_agrees_with_a_second_deck_at_27_c(tmp_path):
    """The second deck (tests/cases/tracking_second.sp) drives each cell from a source of its own,
    a pulse rather than a piecewise line, at .temp 27 rather than the control loop's option, and
    reads each delay from the times of the crossings. Each edge's ratio of ep_holdbuf_1 to the
    carry gate must agree within 1.5%; holdbuf's rise and fall over the carry's differ by about 3.5%,
    so a swapped edge, as well as a factor of 2, falls outside."""
    paths = netlists()
    bench = run(with_models(DECK.read_text(), paths), tmp_path / "bench", "deck.sp")
    delays = ratios.read_delays(bench)[27.0]
    second = run(with_models(SECOND.read_text(), paths), tmp_path / "second", "deck.sp")
    found = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+.\deE]+)", second))
    for edge in ("rise", "fall"):
        first = delays["holdbuf", edge] / delays["carry", edge]
        other = float(found[f"holdbuf_{edge}"]) / float(found[f"carry_{edge}"])
        assert first == pytest.approx(other, rel=0.015), edge
    swapped = (delays["holdbuf", "rise"] / delays["carry", "rise"]) / (delays["holdbuf", "fall"] / delays["carry", "fall"])
    assert abs(swapped - 1) > 0.015


# THE TABLE FOR THE DATASHEETS

table_spec = importlib.util.spec_from_file_location("tracking_table", ROOT / "benches" / "tracking_table.py")
table = importlib.util.module_from_spec(table_spec)
table_spec.loader.exec_module(table)


def post_logs(tmp_path, drop=None):
    """post.log of each corner as benches/tracking_ratios.py prints it, from the synthetic delays."""
    lines = ratios.report(ratios.read_delays(log_text(plain(scale={("sd3", 125): 1.2}))))
    for corner in table.CORNERS:
        folder = tmp_path / "tracking" / corner
        folder.mkdir(parents=True)
        kept = [line for line in lines if not (drop and line.startswith(drop + " "))]
        (folder / "post.log").write_text("\n".join(kept) + "\n")
    return lines


def test_the_table_holds_every_figure_of_every_corner(tmp_path):
    lines = post_logs(tmp_path)
    rows = table.rows(tmp_path)
    assert len(rows) == 3 * len(lines)
    value = dict(line.split(" = ") for line in lines)["dly4_gain"]
    assert ["fast_1p32V_m40C", "dly4_gain", f"{float(value):.6g}"] in rows


def test_a_missing_figure_stops_the_table(tmp_path):
    post_logs(tmp_path, drop="spread_sd3")
    with pytest.raises(table.TableError, match="no spread_sd3"):
        table.rows(tmp_path)


def test_a_missing_corner_stops_the_table(tmp_path):
    post_logs(tmp_path)
    (tmp_path / "tracking" / "slow_1p08V_125C" / "post.log").unlink()
    with pytest.raises(table.TableError, match="does not exist"):
        table.rows(tmp_path)


def test_the_datasheet_reads_the_table_and_refuses_a_damaged_one(tmp_path):
    from epoch_trim import datasheet
    post_logs(tmp_path)
    text = ["# Generated by benches/tracking_table.py from a case", "corner,figure,value"]
    text += [",".join(row) for row in table.rows(tmp_path)]
    path = tmp_path / "tracking.csv"
    path.write_text("\n".join(text) + "\n")
    found = datasheet.tracking_figures("ep_dly4_1", path)
    assert found["kit"] == "sg13g2_dlygate4sd3_1" and len(found["rows"]) == 3
    assert found["rows"][0]["ours"][1] == pytest.approx(1.5 * 1.0 / 1.0, rel=1e-5)
    path.write_text("\n".join(text[:-1] + ["fast_1p32V_m40C,dly4_gain"]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot parse"):
        datasheet.tracking_figures("ep_dly4_1", path)
    path.write_text("\n".join(line for line in text if "spread_sd3" not in line) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="no spread_sd3"):
        datasheet.tracking_figures("ep_dly4_1", path)
