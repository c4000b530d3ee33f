"""Post script of benches/tracking.sp: each delay cell's delay over the carry gate's, at each
temperature of the run, the spread of that ratio over temperature, and the gains of the tracking rows.

The delay of a cell is the mean of its rise and fall delays at the kit's grid point. The spread is
the largest ratio less the least, over their mean. A gain is the spread of the kit's cell over the
spread of ours: holdbuf_gain sets sg13g2_buf_1 against ep_holdbuf_1, dly4_gain sg13g2_dlygate4sd3_1
against ep_dly4_1.

Reads the ngspice log: run.log in $SIGNOFF_DIR, or the file given. Prints "name = value" lines."""
import math
import os
import re
import sys
from pathlib import Path

CARRY = "carry"
CELLS = ("holdbuf", "dly4", "buf", "sd1", "sd3")
EDGES = ("rise", "fall")
TEMPERATURES = (-40, 27, 125)
GAINS = {"holdbuf_gain": ("buf", "holdbuf"), "dly4_gain": ("sd3", "dly4")}
# every edge is measured within 8 ns of its cause (benches/tracking.sp)
WINDOW_S = 8e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TEMPERATURE = re.compile(rf"^\s*temperature\s*=\s*(\S+)\s*$")
MEASURED = re.compile(rf"^\s*(rise|fall)_(\w+)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*error:?\s*measure\s+(\w+)|\bmeas\w*\s+\w+\s+(\w+)\b.*\bfailed", re.IGNORECASE)


class BenchError(Exception):
    pass


def read_delays(text):
    """{temperature: {(cell, edge): seconds}} from the log; every cell, edge and temperature once."""
    delays, current = {}, None
    for line in text.splitlines():
        failed = FAILED.search(line)
        if failed:
            raise BenchError(f"a measure failed: '{line.strip()}'")
        heading = TEMPERATURE.match(line)
        if heading:
            try:
                current = float(heading[1])
            except ValueError:
                raise BenchError(f"cannot parse the line '{line.strip()}'") from None
            if current in delays:
                raise BenchError(f"the temperature {heading[1]} comes twice")
            delays[current] = {}
            continue
        measured = MEASURED.match(line)
        if not measured:
            continue
        edge, cell, value = measured[1], measured[2].lower(), measured[3]
        if cell not in (CARRY, *CELLS):
            continue
        if current is None:
            raise BenchError(f"a delay before any temperature: '{line.strip()}'")
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"cannot parse the line '{line.strip()}'")
        if (cell, edge) in delays[current]:
            raise BenchError(f"{edge}_{cell} is printed twice at {current:g} C")
        delays[current][cell, edge] = float(value)

    missing = [f"{t:g} C" for t in TEMPERATURES if float(t) not in delays]
    if missing:
        raise BenchError(f"no delays at {', '.join(missing)}")
    extra = sorted(set(delays) - {float(t) for t in TEMPERATURES})
    if extra:
        raise BenchError(f"delays at {', '.join(f'{t:g}' for t in extra)} C, which the row does not name")
    for temperature, found in delays.items():
        gaps = [f"{edge}_{cell}" for cell in (CARRY, *CELLS) for edge in EDGES if (cell, edge) not in found]
        if gaps:
            raise BenchError(f"no value for {', '.join(gaps)} at {temperature:g} C")
        odd = [f"{edge}_{cell} {value:g} s" for (cell, edge), value in found.items()
               if not (math.isfinite(value) and 0 < value < WINDOW_S)]
        if odd:
            raise BenchError(f"at {temperature:g} C the output did not follow A within 0 to 8 ns: {'; '.join(odd)}")
    return delays


def ratios(delays):
    """{(cell, temperature): mean delay of the cell over the carry gate's}."""
    result = {}
    for temperature, found in delays.items():
        carry = (found[CARRY, "rise"] + found[CARRY, "fall"]) / 2
        for cell in CELLS:
            result[cell, temperature] = (found[cell, "rise"] + found[cell, "fall"]) / 2 / carry
    return result


def spread(values):
    """Largest less least over the mean."""
    values = list(values)
    if len(values) < 2:
        raise BenchError(f"a spread needs two values or more, not {len(values)}")
    mean = sum(values) / len(values)
    if not mean > 0:
        raise BenchError(f"the mean ratio is {mean:g}")
    return (max(values) - min(values)) / mean


def gains(spreads):
    result = {}
    for name, (kit, ours) in GAINS.items():
        if not spreads[ours] > 0:
            raise BenchError(f"the spread of {ours} is {spreads[ours]:g}, so {name} has no value")
        result[name] = spreads[kit] / spreads[ours]
    return result


def report(delays):
    lines = []
    table = ratios(delays)
    for (cell, temperature), value in table.items():
        lines.append(f"ratio_{cell}_{'m' if temperature < 0 else ''}{abs(temperature):g}C = {value:.6g}")
    spreads = {cell: spread(table[cell, t] for t in delays) for cell in CELLS}
    lines += [f"spread_{cell} = {value:.6g}" for cell, value in spreads.items()]
    lines += [f"{name} = {value:.6g}" for name, value in gains(spreads).items()]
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
        lines = report(read_delays(log.read_text(errors="replace")))
    except BenchError as error:
        print(f"tracking_ratios: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
