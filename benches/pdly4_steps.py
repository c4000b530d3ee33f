import math
import os
import re
import sys
from pathlib import Path

CODES = (0, 1, 2, 3)
EDGES = ("rise", "fall")
LEVELS = ("low", "high")
CHANGES = ((3, 0), (0, 1), (1, 0), (0, 2), (2, 0), (0, 3), (3, 1), (1, 2), (2, 1), (1, 3), (3, 2), (2, 3))

# A's next edge or the next code change comes 4 ns after each measured edge, so a later
# crossing belongs to another edge and the measure found nothing of its own.
WINDOW_PS = 3900.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEADING_WORD = re.compile(r"^\s*(\w+)")
FAILED = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed)", re.IGNORECASE)
NO_CROSSING = re.compile(r"^\s*error:\s*measure\s+(\w+)\s+when\(when\)\s*:\s*out of interval\s*$", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def measure_names():
    names = ["supply"]
    names += [f"delay_{edge}_{code}" for code in CODES for edge in EDGES]
    for node in ("y", "y_light"):
        names += [f"{node}_low_{before}_{after}" for before, after in CHANGES] + [f"{node}_low_least"]
        names += [f"{node}_high_{before}_{after}" for before, after in CHANGES] + [f"{node}_high_most"]
    return names


def crossing_names():
    ways = ("past", "back")
    return [f"y_light_{level}_{way}_{before}_{after}" for level in LEVELS for before, after in CHANGES for way in ways]


def read_values(text, names, crossings=()):
    """The printed values of names and crossings. A crossing that ngspice found none of in its window is None."""
    wanted = {name.lower(): name for name in [*names, *crossings]}
    missed = {name.lower() for name in NO_CROSSING.findall(text)} & set(crossings)
    found = {}
    for line in text.splitlines():
        failed = FAILED.match(line)
        if failed and (failed[1] or failed[2]).lower() in wanted:
            name = wanted[(failed[1] or failed[2]).lower()]
            if name not in missed:
                raise BenchError(f"the measure {name} failed: '{line.strip()}'")
            continue

        leading = LEADING_WORD.match(line)
        if not leading or leading[1].lower() not in wanted:
            continue
        name = wanted[leading[1].lower()]
        parsed = re.match(rf"^\s*\w+\s*=\s*({NUMBER})(?:\s|$)", line)
        if not parsed:
            raise BenchError(f"cannot parse the line '{line.strip()}'")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if name in missed:
            raise BenchError(f"{name} is printed, yet ngspice found no crossing for it")
        value = float(parsed[1])
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        found[name] = value

    missing = [name for name in [*names, *crossings] if name not in found and name not in missed]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found | dict.fromkeys(missed)


def delays_ps(values):
    delays, outside = {}, []
    for code in CODES:
        for edge in EDGES:
            delay = values[f"delay_{edge}_{code}"] * 1e12
            if not 0 < delay < WINDOW_PS:
                outside.append(f"code {code} {edge} {delay:.1f} ps")
            delays[code, edge] = delay
    if outside:
        raise BenchError(f"Y did not follow A within 0 to {WINDOW_PS:g} ps: {'; '.join(outside)}")
    return delays


def steps_ps(delays):
    missing = [f"code {code} {edge}" for code in CODES for edge in EDGES if (code, edge) not in delays]
    if missing:
        raise BenchError(f"no delay for {', '.join(missing)}")
    unusable = [f"code {code} {edge}" for (code, edge), delay in delays.items() if not math.isfinite(delay)]
    if unusable:
        raise BenchError(f"the delay is not a number for {', '.join(unusable)}")
    return {(code, edge): delays[code, edge] - delays[code - 1, edge] for code in CODES[1:] for edge in EDGES}


def least_step(steps):
    if len(steps) != (len(CODES) - 1) * len(EDGES):
        raise BenchError(f"{len(steps)} steps, not {(len(CODES) - 1) * len(EDGES)}")
    return min(steps.values())


def glitches_mv(values, node="y"):
    """Worst excursion of the node from its rail while the code changes, with where it was."""
    supply = values["supply"]
    low = {f"code {before} to {after}": values[f"{node}_low_{before}_{after}"] for before, after in CHANGES}
    high = {f"code {before} to {after}": supply - values[f"{node}_high_{before}_{after}"] for before, after in CHANGES}
    low["beyond the rail"] = -values[f"{node}_low_least"]
    high["beyond the rail"] = values[f"{node}_high_most"] - supply
    worst_low = max(low, key=low.get)
    worst_high = max(high, key=high.get)
    return {"low": (1000 * low[worst_low], worst_low), "high": (1000 * high[worst_high], worst_high)}


def widths_ps(values):
    """Time that Y at 1 fF spends past half supply in each window, 0 ps where its extreme stays on its own side.

    Only the first excursion of a window is timed."""
    half = values["supply"] / 2
    widths = {}
    for level in LEVELS:
        for before, after in CHANGES:
            where = f"code {before} to {after} with A {level}"
            extreme = values[f"y_light_{level}_{before}_{after}"]
            crossed = extreme > half if level == "low" else extreme < half
            past = values[f"y_light_{level}_past_{before}_{after}"]
            back = values[f"y_light_{level}_back_{before}_{after}"]
            if not crossed and past is None and back is None:
                widths[where] = 0.0
            elif not crossed:
                raise BenchError(f"Y at 1 fF stays on its side at {where}, {1000 * extreme:.1f} mV, yet crosses half supply")
            elif past is None:
                raise BenchError(f"Y at 1 fF reaches {1000 * extreme:.1f} mV at {where}, yet never crosses half supply")
            elif back is None or back <= past:
                raise BenchError(f"Y at 1 fF goes past half supply at {where} and does not come back within the window")
            else:
                widths[where] = (back - past) * 1e12
    return widths


def report(values):
    delays = delays_ps(values)
    steps = steps_ps(delays)
    glitches = glitches_mv(values)
    light = glitches_mv(values, "y_light")
    widths = widths_ps(values)
    half = 500 * values["supply"]
    lines = [f"code{code}_{edge}_ps = {delays[code, edge]:.3f}" for code in CODES for edge in EDGES]
    lines += [f"step_{code - 1}_{code}_{edge}_ps = {steps[code, edge]:.6f}" for code in CODES[1:] for edge in EDGES]
    lines.append(f"min_step_ps = {least_step(steps):.6f}")
    for level in LEVELS:
        excursion, where = glitches[level]
        lines.append(f"glitch_{level}_mv = {excursion:.3f}")
        crossing = ", past half supply" if excursion > half else ""
        lines.append(f"worst with A {level}: {where}{crossing}")
    for level in LEVELS:
        excursion, where = light[level]
        lines.append(f"glitch_{level}_1ff_mv = {excursion:.3f}")
        crossing = ", past half supply" if excursion > half else ""
        lines.append(f"worst at 1 fF with A {level}: {where}{crossing}")
    longest = max(widths, key=widths.get)
    lines.append(f"glitch_width_1ff_ps = {widths[longest]:.3f}")
    lines.append(f"longest past half supply at 1 fF: {longest if widths[longest] else 'never past it'}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv:
            log = Path(argv[0])
        elif os.environ.get("SIGNOFF_DIR"):
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise BenchError("give the ngspice log, or set SIGNOFF_DIR to the folder of run.log")
        if not log.is_file():
            raise BenchError(f"{log} does not exist")
        lines = report(read_values(log.read_text(errors="replace"), measure_names(), crossing_names()))
    except BenchError as error:
        print(f"pdly4: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
