import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from .netlist import joined_lines

KIT = "ihp-sg13g2"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# Input transition (ns, 20% to 80%) and load (pF), the kit's 7 x 7 indices
TRANSITIONS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
GRID = (TRANSITIONS, LOADS)
SLEW_LOWER, SLEW_UPPER = 0.2, 0.8
CAPACITANCE_POINT = (0.0966, 0.001)

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
MAX_TRANSIENTS = 64

# Each edge is given twice its ramp, SETTLE and SETTLE_PER_PF times the load before
# the next; every point checks that the output came within SETTLED (share of VDD) of its rail.
LEAD = 0.2e-9
SETTLE = 5e-9
SETTLE_PER_PF = 40e-9
SETTLED = 0.01

# The rising edge's energy is what remains of the supply charge after the load's
# C*VDD^2, up to a hundred times larger at 0.3 pF; a step of at most 20 ps keeps
# it within about 1% of a run with ten times tighter tolerances.
OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 abstol=1e-10"
STEPS_PER_RAMP = 20
LARGEST_STEP = 20e-12

ARC_NAMES = ("delay_rise", "delay_fall", "transition_rise", "transition_fall",
             "charge_rise", "charge_fall", "start_level", "high_level", "end_level")
PIN_NAMES = ("charge_rise", "charge_fall", "start_level", "high_level", "end_level")
STATE_NAMES = ("supply_current", "output_level")
MEASURED = re.compile(r"measured (\S+)((?: [a-z_]+=\S*)+) *")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector", re.I)


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


@dataclass(frozen=True)
class Ports:
    order: tuple
    input: str
    output: str
    power: str
    ground: str


@dataclass(frozen=True)
class Point:
    row: int
    column: int
    transition: float  # ns
    load: float        # pF
    ramp: float        # s, full swing
    rise: float        # s, start of the rising input
    fall: float        # s, start of the falling input
    end: float         # s

    @property
    def label(self):
        return f"{self.row},{self.column}"


@dataclass
class Deck:
    text: str
    points: list
    transients: int


@dataclass
class Arc:
    related: str
    pin: str
    sense: str
    cell_rise: list
    rise_transition: list
    cell_fall: list
    fall_transition: list
    rise_energy: list
    fall_energy: list


@dataclass
class CellData:
    cell: str
    corner: Corner
    transitions: list
    loads: list
    inputs: list
    functions: dict
    arcs: list
    capacitance: dict
    leakage: dict
    leakage_average: float
    transients: dict
    seconds: float = 0.0
    generator: str = "epoch_trim.characterise"

    def to_json(self):
        return json.dumps(asdict(self), indent=1) + "\n"


# CORNERS AND PORTS

def load_corners(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise CharacteriseError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        name = entry.get("name", "?")
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise CharacteriseError(f"{path}: corner {name} has no '{key}'")
        if entry["process"] not in PROCESSES:
            raise CharacteriseError(f"{path}: corner {name}: process {entry['process']} is not one of {', '.join(PROCESSES)}")
        for key in ("res", "cap", "hbt"):
            if entry.get(key, "typ") not in PASSIVES:
                raise CharacteriseError(f"{path}: corner {name}: {key} {entry[key]} is not one of {', '.join(PASSIVES)}")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return corners


def read_ports(path, cell):
    """A port on gates only is the input, one on a drain or source the output."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CharacteriseError(f"{cell}: {path}: {error.strerror}") from None
    order, gates, channels, inside = None, set(), set(), False
    for line in joined_lines(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            order, inside = tuple(words[2:]), True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith(("x", "m")) and len(words) >= 6:
            drain, gate, source = words[1:4]
            gates.add(gate)
            channels.update((drain, source))
    if order is None:
        raise CharacteriseError(f"{cell}: {path} has no .subckt {cell}")

    supplies = {port.upper(): port for port in order if port.upper() in ("VDD", "VSS")}
    signals = [port for port in order if port.upper() not in ("VDD", "VSS")]
    inputs = [port for port in signals if port in gates and port not in channels]
    outputs = [port for port in signals if port in channels]
    if len(supplies) != 2 or len(inputs) != 1 or len(outputs) != 1 or len(signals) != 2:
        raise CharacteriseError(f"{cell}: {path}: ports {' '.join(order)} are not one input, one output, VDD and VSS")
    return Ports(order, inputs[0], outputs[0], supplies["VDD"], supplies["VSS"])


# DECKS

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def spiceinit_text():
    folder = pdk_root() / KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {folder / name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


def model_lines(corner):
    folder = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = (("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"),
                ("RES", f"res_{corner.res}"), ("CAP", f"cap_{corner.cap}"),
                ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{diode}"))
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".temp {corner.temp:g}"]
    return lines


def schedule(row, column, transition, load):
    ramp = transition * 1e-9 / (SLEW_UPPER - SLEW_LOWER)
    settle = 2 * ramp + SETTLE + SETTLE_PER_PF * load
    rise = LEAD
    fall = rise + ramp + settle
    return Point(row, column, transition, load, ramp, rise, fall, fall + ramp + settle)


def circuit_lines(cell, netlist_path, ports, corner):
    nodes = " ".join(port.lower() for port in ports.order)
    source, output = ports.input.lower(), ports.output.lower()
    power, ground = ports.power.lower(), ports.ground.lower()
    return [*model_lines(corner), ".option seed=1",
            f'.include "{Path(netlist_path).resolve()}"',
            f"xcell {nodes} {cell}",
            f"v{power} {power} 0 {corner.vdd:g}",
            f"v{ground} {ground} 0 0",
            f"v{source} {source} 0 pwl(0 0 1 0)",
            f"cload {output} 0 1f",
            f".option noinit {OPTIONS}"]


def edge_lines(point, ports, vdd):
    source = ports.input.lower()
    corners = (0, 0, point.rise, 0, point.rise + point.ramp, vdd, point.fall, vdd,
               point.fall + point.ramp, 0, point.end, 0)
    largest = min(point.ramp / STEPS_PER_RAMP, LARGEST_STEP)
    return [f"alter cload = {point.load * 1e-12:.6g}",
            f"alter @v{source}[pwl] = [ {' '.join(f'{value:.9g}' for value in corners)} ]",
            f"tran {largest / 10:.6g} {point.end + LEAD:.9g} 0 {largest:.6g}"]


def level_lines(point, output):
    return [f"meas tran start_level find v({output}) at={point.rise:.9g}",
            f"meas tran high_level find v({output}) at={point.fall:.9g}",
            f"meas tran end_level find v({output}) at={point.end:.9g}"]


def echo_line(label, names):
    return f'echo "measured {label} ' + " ".join(f"{name}=$&{name}" for name in names) + '"'


def arc_deck(cell, netlist_path, ports, corner, grid=GRID):
    transitions, loads = grid
    points = [schedule(row, column, transition, load)
              for row, transition in enumerate(transitions) for column, load in enumerate(loads)]
    if len(points) > MAX_TRANSIENTS:
        raise CharacteriseError(f"{cell} {ports.input}->{ports.output} {corner.name}: {len(points)} points, "
                                f"more than {MAX_TRANSIENTS} transients in one run")
    source, output, power = ports.input.lower(), ports.output.lower(), ports.power.lower()
    middle, lower, upper = (round(share * corner.vdd, 9) for share in (0.5, SLEW_LOWER, SLEW_UPPER))
    lines = [f"* {cell} {ports.input} to {ports.output} at {corner.name}, {len(points)} points",
             *circuit_lines(cell, netlist_path, ports, corner), ".control"]
    for point in points:
        lines += edge_lines(point, ports, corner.vdd)
        lines += [f"meas tran delay_rise trig v({source}) val={middle} rise=1 targ v({output}) val={middle} rise=1",
                  f"meas tran delay_fall trig v({source}) val={middle} fall=1 targ v({output}) val={middle} fall=1",
                  f"meas tran transition_rise trig v({output}) val={lower} rise=1 targ v({output}) val={upper} rise=1",
                  f"meas tran transition_fall trig v({output}) val={upper} fall=1 targ v({output}) val={lower} fall=1",
                  f"meas tran charge_rise integ i(v{power}) from={point.rise:.9g} to={point.fall:.9g}",
                  f"meas tran charge_fall integ i(v{power}) from={point.fall:.9g} to={point.end:.9g}",
                  *level_lines(point, output), echo_line(point.label, ARC_NAMES), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return Deck("\n".join(lines) + "\n", points, len(points))


def pin_deck(cell, netlist_path, ports, corner):
    """Charge over swing on the input, then the supply current with the input held low and high."""
    point = schedule(0, 0, *CAPACITANCE_POINT)
    source, output, power = ports.input.lower(), ports.output.lower(), ports.power.lower()
    lines = [f"* {cell} {ports.input} capacitance and leakage at {corner.name}",
             *circuit_lines(cell, netlist_path, ports, corner), ".control"]
    lines += edge_lines(point, ports, corner.vdd)
    lines += [f"meas tran charge_rise integ i(v{source}) from={point.rise:.9g} to={point.fall:.9g}",
              f"meas tran charge_fall integ i(v{source}) from={point.fall:.9g} to={point.end:.9g}",
              *level_lines(point, output), echo_line("capacitance", PIN_NAMES), "destroy all"]
    for state, volts in (("low", 0), ("high", corner.vdd)):
        lines += [f"alter @v{source}[pwl] = [ 0 {volts:g} 1 {volts:g} ]", "op",
                  f"let supply_current = i(v{power})", f"let output_level = v({output})",
                  echo_line(state, STATE_NAMES), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return Deck("\n".join(lines) + "\n", [point], 1)


# RUNS AND PARSING

def run_deck(deck, folder, where):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "deck.sp").write_text(deck.text)
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError(f"{where}: ngspice is not on the PATH") from None
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharacteriseError(f"{where}: ngspice exited with code {done.returncode}; see {folder / 'ngspice.out'}")
    return done.stdout + done.stderr


def parse_measured(text, wanted, where):
    """{label: {name: value}} from the echo lines, for each label of wanted its names, all present and finite."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("measured"):
            continue
        match = MEASURED.fullmatch(line)
        if not match:
            raise CharacteriseError(f"{where}: cannot parse the ngspice line '{line.strip()}'")
        found[match.group(1)] = dict(pair.split("=", 1) for pair in match.group(2).split())
    results = {}
    for label, names in wanted.items():
        if label not in found:
            raise CharacteriseError(f"{where}: ngspice printed no measurements for {label}")
        results[label] = {}
        for name in names:
            text_value = found[label].get(name, "")
            if not text_value:
                raise CharacteriseError(f"{where}: measurement {name} is missing at {label}")
            try:
                value = float(text_value)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CharacteriseError(f"{where}: measurement {name} at {label} is not a number: '{text_value}'")
            results[label][name] = value
    for line in text.splitlines():
        if ERROR.search(line):
            raise CharacteriseError(f"{where}: ngspice said '{line.strip()}'")
    return results


def check_levels(values, label, vdd, where):
    for name, wanted in (("start_level", 0.0), ("high_level", vdd), ("end_level", 0.0)):
        if abs(values[name] - wanted) > SETTLED * vdd:
            raise CharacteriseError(f"{where}: at {label} the output is at {values[name]:.4g} V, "
                                    f"not settled at {wanted:g} V ({name}); a buffer's output follows its input")


def check_delays(table, loads, where, name="delay"):
    for row, values in enumerate(table):
        for column, value in enumerate(values):
            if value < 0:
                raise CharacteriseError(f"{where}: {name} at {row},{column} is negative ({value:.4g} ns)")
        for column in range(1, len(values)):
            if not values[column] > values[column - 1]:
                raise CharacteriseError(
                    f"{where}: {name} does not grow with load in row {row}: {values[column - 1]:.4g} ns at "
                    f"{loads[column - 1]:g} pF, {values[column]:.4g} ns at {loads[column]:g} pF")


def significant(value, digits=6):
    return float(f"{value:.{digits}g}")


def grid_tables(points, results, names):
    rows = 1 + max(point.row for point in points)
    columns = 1 + max(point.column for point in points)
    tables = {name: [[0.0] * columns for _ in range(rows)] for name in names}
    for point in points:
        for name in names:
            tables[name][point.row][point.column] = results[point.label][name]
    return tables


def leakage_states(results, vdd, ports, where):
    watts = {}
    for state, when in (("low", f"!{ports.input}"), ("high", ports.input)):
        level = results[state]["output_level"]
        wanted = vdd if state == "high" else 0.0
        if abs(level - wanted) > SETTLED * vdd:
            raise CharacteriseError(f"{where}: with {ports.input} {state} the output rests at {level:.4g} V, not {wanted:g} V")
        power = -results[state]["supply_current"] * vdd
        if not power > 0:
            raise CharacteriseError(f"{where}: with {ports.input} {state} the supply gives {power:.4g} W, not a leakage")
        watts[when] = power
    return watts


def edge_energies(point, result, vdd, leakage, ports):
    """Supply energy of each edge in pJ, less leakage and, for the rising output, the load's C*VDD^2."""
    low, high = leakage[f"!{ports.input}"], leakage[ports.input]
    halfway_rise = point.rise + point.ramp / 2
    halfway_fall = point.fall + point.ramp / 2
    standing_rise = low * (halfway_rise - point.rise) + high * (point.fall - halfway_rise)
    standing_fall = high * (halfway_fall - point.fall) + low * (point.end - halfway_fall)
    load = point.load * 1e-12 * vdd ** 2
    rise = -result["charge_rise"] * vdd - standing_rise - load
    fall = -result["charge_fall"] * vdd - standing_fall
    return rise * 1e12, fall * 1e12


# CHARACTERISATION

@dataclass
class Job:
    kind: str
    corner: Corner
    deck: Deck
    folder: Path
    where: str

    def parse(self, text):
        if self.kind == "arc":
            wanted = {point.label: ARC_NAMES for point in self.deck.points}
        else:
            wanted = {"capacitance": PIN_NAMES, "low": STATE_NAMES, "high": STATE_NAMES}
        return parse_measured(text, wanted, self.where)


def run_job(job):
    return job.parse(run_deck(job.deck, job.folder, job.where))


def cell_jobs(cell, netlist_path, ports, corners, work_dir, grid=GRID):
    """{(corner name, "arc" or "pins"): Job}, one ngspice run each."""
    jobs = {}
    for corner in corners:
        folder = Path(work_dir) / cell / corner.name
        jobs[corner.name, "arc"] = Job("arc", corner, arc_deck(cell, netlist_path, ports, corner, grid),
                                       folder / f"arc_{ports.input}_{ports.output}",
                                       f"{cell} {ports.input}->{ports.output} {corner.name}")
        jobs[corner.name, "pins"] = Job("pins", corner, pin_deck(cell, netlist_path, ports, corner),
                                        folder / "pins", f"{cell} {ports.input} capacitance and leakage {corner.name}")
    return jobs


def assemble(cell, ports, grid, arc_job, arc_results, pin_job, pin_results, seconds):
    corner, (transitions, loads) = arc_job.corner, grid
    for point in arc_job.deck.points:
        check_levels(arc_results[point.label], point.label, corner.vdd, arc_job.where)
    check_levels(pin_results["capacitance"], "the capacitance edge", corner.vdd, pin_job.where)
    leakage = leakage_states(pin_results, corner.vdd, ports, pin_job.where)

    # Delays and transitions
    tables = grid_tables(arc_job.deck.points, arc_results, ARC_NAMES[:4])
    tables = {name: [[significant(value * 1e9) for value in row] for row in table] for name, table in tables.items()}
    check_delays(tables["delay_rise"], loads, arc_job.where, "cell_rise")
    check_delays(tables["delay_fall"], loads, arc_job.where, "cell_fall")
    for name in ("transition_rise", "transition_fall"):
        if any(value <= 0 for row in tables[name] for value in row):
            raise CharacteriseError(f"{arc_job.where}: a {name} is zero or negative")

    # Energies
    energies = {edge: [[0.0] * len(loads) for _ in transitions] for edge in ("rise", "fall")}
    for point in arc_job.deck.points:
        rise, fall = edge_energies(point, arc_results[point.label], corner.vdd, leakage, ports)
        energies["rise"][point.row][point.column] = significant(rise)
        energies["fall"][point.row][point.column] = significant(fall)

    # Input capacitance
    charges = pin_results["capacitance"]
    capacitance = {"rise": significant(-charges["charge_rise"] / corner.vdd * 1e12),
                   "fall": significant(charges["charge_fall"] / corner.vdd * 1e12)}
    for edge, value in capacitance.items():
        if not value > 0:
            raise CharacteriseError(f"{pin_job.where}: the {edge} capacitance of {ports.input} is {value:.4g} pF")

    arc = Arc(ports.input, ports.output, "positive_unate",
              tables["delay_rise"], tables["transition_rise"], tables["delay_fall"], tables["transition_fall"],
              energies["rise"], energies["fall"])
    leakage_pw = {when: significant(watts * 1e12) for when, watts in leakage.items()}
    transients = {f"{ports.input}->{ports.output}": arc_job.deck.transients, "capacitance": pin_job.deck.transients}
    return CellData(cell, corner, list(transitions), list(loads), [ports.input], {ports.output: ports.input},
                    [arc], {ports.input: capacitance}, leakage_pw, significant(sum(leakage_pw.values()) / len(leakage_pw)),
                    transients, round(seconds, 1))


def characterise_cell(cell, netlist_path, corners, work_dir, workers=None, grid=GRID):
    ports = read_ports(netlist_path, cell)
    jobs = cell_jobs(cell, netlist_path, ports, corners, work_dir, grid)

    # Every job in the pool at once; a corner's time is when its last job ends
    start = time.monotonic()
    results, finished = {}, {}
    # the cores this process may use, which taskset narrows and os.cpu_count() does not
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        futures = {pool.submit(run_job, job): key for key, job in jobs.items()}
        total = {corner.name: sum(1 for name, _ in jobs if name == corner.name) for corner in corners}
        done = dict.fromkeys(total, 0)
        try:
            for future in concurrent.futures.as_completed(futures):
                key = futures[future]
                results[key] = future.result()
                finished[key] = time.monotonic() - start
                corner_name, kind = key
                done[corner_name] += 1
                print(f"{cell} {corner_name}: {done[corner_name]} of {total[corner_name]} jobs finished "
                      f"({kind}), {len(results)} of {len(jobs)} in all, {finished[key]:.1f} s", flush=True)
        except CharacteriseError:
            for other in futures:
                other.cancel()
            raise

    data = {}
    for corner in corners:
        arc, pins = (corner.name, "arc"), (corner.name, "pins")
        seconds = max(finished[arc], finished[pins])
        data[corner.name] = assemble(cell, ports, grid, jobs[arc], results[arc], jobs[pins], results[pins], seconds)
    return data


def append_time(path, stage, seconds, code):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as handle:
        handle.write(f"{stage:<28} {seconds:8.1f} s  exit {code}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells with ngspice on their extracted netlists.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--limits", default="signoff/epoch_trim.limits.toml")
    parser.add_argument("--corner", action="append", help="only these corners (default: all)")
    parser.add_argument("--work", help="run folders (default: OUT/work)")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--times", default="build/times.txt")
    args = parser.parse_args(argv)

    out = Path(args.out)
    status = 0
    try:
        corners = load_corners(args.limits)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    if args.corner:
        unknown = sorted(set(args.corner) - {corner.name for corner in corners})
        if unknown:
            print(f"characterise: no corner {', '.join(unknown)} in {args.limits}", file=sys.stderr)
            return 1
        corners = [corner for corner in corners if corner.name in args.corner]

    for cell in args.cells:
        start = time.monotonic()
        try:
            data = characterise_cell(cell, Path(args.netlists) / f"{cell}.spice", corners,
                                     Path(args.work or out / "work"), args.workers)
        except CharacteriseError as error:
            print(f"characterise: {error}", file=sys.stderr)
            append_time(args.times, f"characterise {cell}", time.monotonic() - start, 1)
            status = 1
            continue
        out.mkdir(parents=True, exist_ok=True)
        for name, one in data.items():
            path = out / f"{cell}.{name}.json"
            path.write_text(one.to_json())
            append_time(args.times, f"characterise {cell} {name}", one.seconds, 0)
            arc = one.arcs[0]
            print(f"{cell} {name}: {path}, {one.seconds:.1f} s, cell_rise {arc.cell_rise[0][0]:.4g} to "
                  f"{arc.cell_rise[-1][-1]:.4g} ns")
    return status


if __name__ == "__main__":
    sys.exit(main())
