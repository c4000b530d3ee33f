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
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import logic
from .netlist import joined_lines

KIT = "ihp-sg13g2"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
KIT_SPICE = Path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# Input transition (ns, 20% to 80%) and load (pF), the kit's 7 x 7 indices
TRANSITIONS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
GRID = (TRANSITIONS, LOADS)
# A kit reference circuit is only compared at the kit's grid point, in the datasheets
REFERENCE_GRID = ((0.0966,), (0.0234,))
SLEW_LOWER, SLEW_UPPER = 0.2, 0.8
CAPACITANCE_POINT = (0.0966, 0.001)

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
MAX_TRANSIENTS = 64

# Each input change is given twice its ramp, SETTLE and SETTLE_PER_PF times the load before
# the next; the output's level is checked at the end of each, within SETTLED (share of VDD) of
# the rail that the function says.
LEAD = 0.2e-9
SETTLE = 5e-9
SETTLE_PER_PF = 40e-9
SETTLED = 0.01

# The rising edge's energy is what remains of the supply charge after the load's
# C*VDD^2, up to a hundred times larger at 0.3 pF; a step of at most 20 ps keeps
# it within about 1% of a run with ten times tighter tolerances.
# The step was also held to a twentieth of the input ramp, for the whole run. The ramps' corners
# are breakpoints and the truncation error sets the step on the edges, so that bound only slowed
# the settling: ep_maj3_1 at the typical corner took 117 s of runs without it against 203 s with
# it, and its delays moved by at most 0.03%, its slews by 0.11% and its energies by 1.05%
# (both characterisations on 0e13ce3 with ep_maj3_1 added).
OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 abstol=1e-10"
LARGEST_STEP = 20e-12

STATE_NAMES = ("supply_current", "output_level")
MEASURED = re.compile(r"measured (\S+)((?: [a-z_0-9]+=\S*)+) *")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector", re.I)
EDGES = ("rise", "fall")
TABLES = {"rise": ("cell_rise", "rise_transition", "rise_energy"),
          "fall": ("cell_fall", "fall_transition", "fall_energy")}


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
    inputs: tuple
    output: str
    power: str
    ground: str


@dataclass(frozen=True)
class Model:
    """A netlist to characterise: the subcircuit, its ports and function, and files it needs."""
    cell: str
    netlist: Path
    ports: Ports
    function: logic.Function
    includes: tuple = ()
    reference: bool = False     # a circuit of kit cells, characterised at the kit's grid point only


@dataclass(frozen=True)
class Point:
    row: int
    column: int
    transition: float  # ns
    load: float        # pF
    ramp: float        # s, full swing of a measured change
    ramps: tuple       # s, full swing of each input change
    starts: tuple      # s, start of each input change
    end: float         # s

    @property
    def label(self):
        return f"{self.row},{self.column}"

    def window(self, step):
        """From the start of a step to the start of the next, or the end."""
        following = self.starts[step + 1] if step + 1 < len(self.starts) else self.end
        return self.starts[step], following

    def level_time(self, step):
        """Where the output is read: just before the step's change, or at the end (step = len)."""
        return self.starts[step] if step < len(self.starts) else self.end


@dataclass
class Deck:
    text: str
    points: list
    transients: int
    names: dict = field(default_factory=dict)   # label: measurement names


@dataclass
class Arc:
    related: str
    pin: str
    when: str
    sense: str
    edges: list
    cell_rise: list = None
    rise_transition: list = None
    rise_energy: list = None
    cell_fall: list = None
    fall_transition: list = None
    fall_energy: list = None


@dataclass
class CellData:
    cell: str
    corner: Corner
    transitions: list
    loads: list
    inputs: list
    functions: dict
    sequential: bool
    arcs: list
    capacitance: dict
    leakage: dict
    leakage_average: float
    transients: dict
    seconds: float = 0.0
    generator: str = "epoch_trim.characterise"
    select: list = field(default_factory=list)     # select pins, most significant first

    def to_json(self):
        return json.dumps(asdict(self), indent=1) + "\n"


# CORNERS, PORTS AND FUNCTION

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CharacteriseError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def load_corners(path):
    path = Path(path)
    data = read_toml(path)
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


def read_order(path, cell):
    """The port order of .subckt cell in a SPICE file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CharacteriseError(f"{cell}: {path}: {error.strerror}") from None
    order, nets = None, set()
    for line in joined_lines(lines):
        words = line.split()
        if not words:
            continue
        if order is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                order = tuple(words[2:])
                nets.update(order)
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0].upper() in "MX":
            nets.update([word for word in words[1:] if "=" not in word][:-1])
        elif words[0][0].upper() in "RCDL":
            nets.update(words[1:3])
    if order is None:
        raise CharacteriseError(f"{cell}: {path} has no .subckt {cell}")

    # ngspice folds case, so nets named alike but for case would be shorted in every run
    spellings = {}
    for net in nets:
        spellings.setdefault(net.lower(), set()).add(net)
    clashes = sorted(" and ".join(sorted(names)) for names in spellings.values() if len(names) > 1)
    if clashes:
        raise CharacteriseError(f"{cell}: {path}: nets {'; '.join(clashes)} differ only in case, so ngspice would "
                                f"short them")
    return order


def read_ports(path, cell, output):
    """VDD and VSS, the output, and every other port an input, in the subcircuit's order."""
    order = read_order(path, cell)
    supplies = {port.upper(): port for port in order if port.upper() in ("VDD", "VSS")}
    signals = [port for port in order if port.upper() not in ("VDD", "VSS")]
    if len(supplies) != 2 or output not in signals or len(signals) < 2:
        raise CharacteriseError(f"{cell}: {path}: ports {' '.join(order)} are not inputs, the output {output}, "
                                f"VDD and VSS")
    inputs = tuple(port for port in signals if port != output)
    return Ports(order, inputs, output, supplies["VDD"], supplies["VSS"])


def make_model(cell, netlist_path, output, function_text, includes=(), reference=False, select=()):
    ports = read_ports(netlist_path, cell, output)
    strays = [pin for pin in select if pin not in ports.inputs]
    if strays:
        raise CharacteriseError(f"{cell}: select pin {', '.join(map(str, strays))} is not an input port of "
                                f"{Path(netlist_path).name} ({' '.join(ports.inputs)})")
    try:
        function = logic.Function(output, function_text, ports.inputs, select)
    except logic.LogicError as error:
        raise CharacteriseError(f"{cell}: {error}") from None
    unread = [port for port in ports.inputs if port not in logic.names(function.tree) and port not in select]
    if unread:
        raise CharacteriseError(f"{cell}: the function {output} = {function_text} reads no {', '.join(unread)}")
    return Model(cell, Path(netlist_path), ports, function, tuple(includes), reference)


def read_select(options, where):
    """The select pins of a [select] table, most significant first; () for a cell without one."""
    if "select" not in options:
        return ()
    table = options["select"]
    pins = table.get("pins") if isinstance(table, dict) else None
    if not isinstance(pins, list) or not all(isinstance(pin, str) for pin in pins):
        raise CharacteriseError(f"{where}: [select] needs pins, a list of port names")
    if not pins:
        raise CharacteriseError(f"{where}: [select] pins is empty")
    return tuple(pins)


def read_cell(cell, netlist_path, cells_dir="cells"):
    """The model of one of our cells: its one output's function and select pins from
    cells/NAME/NAME.toml, and the kit's reference circuit named in its [reference] table, if it
    has one."""
    path = Path(cells_dir) / cell / f"{cell}.toml"
    try:
        options = read_toml(path)
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell}: {error}") from None
    functions = options.get("function", {})
    if len(functions) != 1:
        raise CharacteriseError(f"{cell}: {path}: [function] must hold exactly one output")
    [(output, text)] = functions.items()
    select = read_select(options, f"{cell}: {path}")
    models = [make_model(cell, netlist_path, output, text, select=select)]
    reference = options.get("reference")
    if reference:
        for key in ("name", "netlist", "cells"):
            if key not in reference:
                raise CharacteriseError(f"{cell}: {path}: no '{key}' in [reference]")
        kit = pdk_root() / KIT / KIT_SPICE
        models.append(make_model(reference["name"], Path(cells_dir) / cell / reference["netlist"], output, text,
                                 (kit,), reference=True, select=select))
    return models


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


def schedule(row, column, transition, load, measured):
    """Start times of the input changes; measured holds a flag for each. A change that only
    leads to the measured ones ramps at the grid's fastest slew to keep the transient short."""
    ramp = transition * 1e-9 / (SLEW_UPPER - SLEW_LOWER)
    leading = min(ramp, TRANSITIONS[0] * 1e-9 / (SLEW_UPPER - SLEW_LOWER))
    ramps = tuple(ramp if flag else leading for flag in measured)
    starts, time_now = [], LEAD
    for each in ramps:
        starts.append(time_now)
        time_now += each + 2 * each + SETTLE + SETTLE_PER_PF * load
    return Point(row, column, transition, load, ramp, ramps, tuple(starts), time_now)


def circuit_lines(model, corner, nodeset=None, initial=None):
    ports = model.ports
    nodes = " ".join(port.lower() for port in ports.order)
    power, ground = ports.power.lower(), ports.ground.lower()
    lines = [*model_lines(corner), ".option seed=1",
             *(f'.include "{Path(path).resolve()}"' for path in model.includes),
             f'.include "{Path(model.netlist).resolve()}"',
             f"xcell {nodes} {model.cell}",
             f"v{power} {power} 0 {corner.vdd:g}",
             f"v{ground} {ground} 0 0",
             *(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in ports.inputs),
             f"cload {ports.output.lower()} 0 1f",
             f".option noinit {OPTIONS}"]
    if nodeset is not None:
        lines.append(f".nodeset v({ports.output.lower()})={nodeset:g}")
    if initial is not None:
        lines.append(f".ic v({ports.output.lower()})={initial:g}")
    return lines


def stimulus_lines(point, model, steps, vdd, vector=None):
    """One pwl a input, from the vector (default: all low); each step ramps one of them."""
    lines = []
    vector = vector or (0,) * len(model.ports.inputs)
    for pin, value in zip(model.ports.inputs, vector):
        level = vdd if value else 0.0
        corners = [0, level]
        for start, ramp, step in zip(point.starts, point.ramps, steps):
            if step.pin == pin:
                new = vdd if step.rising else 0.0
                corners += [start, level, start + ramp, new]
                level = new
        corners += [point.end, level]
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(f'{value:.9g}' for value in corners)} ]")
    largest = LARGEST_STEP
    return [f"alter cload = {point.load * 1e-12:.6g}", *lines,
            f"tran {largest / 10:.6g} {point.end + LEAD:.9g} 0 {largest:.6g}"]


def level_lines(point, output, steps):
    """The output before the first step and at the end of each: level_0 to level_N."""
    return [f"meas tran level_{index} find v({output}) at={point.level_time(index):.9g}"
            for index in range(steps + 1)]


def echo_line(label, names):
    return f'echo "measured {label} ' + " ".join(f"{name}=$&{name}" for name in names) + '"'


def group_label(model, group):
    text = f"{group.pin}->{model.ports.output}"
    return f"{text} when {group.when}" if group.when else text


def group_folder(group):
    text = f"arc_{group.pin}"
    return f"{text}_when_{group.when.replace('&', '_').replace('!', 'n')}" if group.when else text


def group_start(group):
    """A group's transients start just before its first edge; a state-holding cell's output
    is set there by an initial condition."""
    first = group.edges[0]
    return first.before, first.state


def arc_deck(model, group, corner, grid=GRID):
    node = group_start(group)
    sequence = model.function.sequence(group, node)
    steps = [step for step, _ in sequence]
    transitions, loads = grid
    measured = [edge is not None for _, edge in sequence]
    points = [schedule(row, column, transition, load, measured)
              for row, transition in enumerate(transitions) for column, load in enumerate(loads)]
    where = f"{model.cell} {group_label(model, group)} {corner.name}"
    if len(points) > MAX_TRANSIENTS:
        raise CharacteriseError(f"{where}: {len(points)} points, more than {MAX_TRANSIENTS} transients in one run")
    output, power = model.ports.output.lower(), model.ports.power.lower()
    middle, lower, upper = (round(share * corner.vdd, 9) for share in (0.5, SLEW_LOWER, SLEW_UPPER))
    initial = node[1] * corner.vdd if model.function.sequential else None
    lines = [f"* {where}, {len(points)} points, {len(steps)} input changes each",
             *circuit_lines(model, corner, initial=initial), ".control"]
    names = {}
    for point in points:
        lines += stimulus_lines(point, model, steps, corner.vdd, node[0])
        measured = []
        for index, (step, edge) in enumerate(sequence):
            if edge is None:
                continue
            start, following = point.window(index)
            source = step.pin.lower()
            into, out_of = ("rise", "fall") if step.rising else ("fall", "rise")
            went = edge.output_edge
            first, second = (lower, upper) if went == "rise" else (upper, lower)
            lines += [f"meas tran delay_{index} trig v({source}) val={middle} td={start:.9g} {into}=1 "
                      f"targ v({output}) val={middle} td={start:.9g} {went}=1",
                      f"meas tran transition_{index} trig v({output}) val={first} td={start:.9g} {went}=1 "
                      f"targ v({output}) val={second} td={start:.9g} {went}=1",
                      f"meas tran charge_{index} integ i(v{power}) from={start:.9g} to={following:.9g}"]
            measured += [f"delay_{index}", f"transition_{index}", f"charge_{index}"]
        lines += level_lines(point, output, len(steps))
        measured += [f"level_{index}" for index in range(len(steps) + 1)]
        names[point.label] = tuple(measured)
        lines += [echo_line(point.label, measured), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return Deck("\n".join(lines) + "\n", points, len(points), names)


def capacitance_steps(model, pin):
    """The pin up and then down from all inputs low."""
    function = model.function
    vector, state = function.start()
    steps = []
    for rising in (True, False):
        index = model.ports.inputs.index(pin)
        vector = tuple((1 if rising else 0) if spot == index else value for spot, value in enumerate(vector))
        state = function.settle(vector, state)
        steps.append(logic.Step(pin, rising, vector, state))
    return steps


def pin_deck(model, corner, states, with_capacitance, nodeset=None):
    """Charge over swing on each input (with_capacitance), then the supply current at each state:
    a list of (label, vector, output state, when) held by an operating point."""
    ports = model.ports
    output, power = ports.output.lower(), ports.power.lower()
    lines = [f"* {model.cell} pin capacitance and leakage at {corner.name}",
             *circuit_lines(model, corner, nodeset), ".control"]
    names, points, transients = {}, [], 0
    if with_capacitance:
        for pin in ports.inputs:
            steps = capacitance_steps(model, pin)
            point = schedule(0, 0, *CAPACITANCE_POINT, [True] * len(steps))
            points.append(point)
            lines += stimulus_lines(point, model, steps, corner.vdd)
            measured = []
            for index, step in enumerate(steps):
                start, following = point.window(index)
                lines.append(f"meas tran charge_{index} integ i(v{pin.lower()}) from={start:.9g} to={following:.9g}")
                measured.append(f"charge_{index}")
            lines += level_lines(point, output, len(steps))
            measured += [f"level_{index}" for index in range(len(steps) + 1)]
            names[f"capacitance_{pin}"] = tuple(measured)
            lines += [echo_line(f"capacitance_{pin}", measured), "destroy all"]
            transients += 1
    for label, vector, _, _ in states:
        for pin, value in zip(ports.inputs, vector):
            volts = corner.vdd if value else 0
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {volts:g} 1 {volts:g} ]")
        currents = [f"input_current_{pin.lower()}" for pin in ports.inputs]
        lines += ["op", f"let supply_current = i(v{power})", f"let output_level = v({output})",
                  *(f"let {name} = i(v{pin.lower()})" for name, pin in zip(currents, ports.inputs)),
                  echo_line(label, (*STATE_NAMES, *currents)), "destroy all"]
        names[label] = (*STATE_NAMES, *currents)
    lines += ["quit", ".endc", ".end"]
    return Deck("\n".join(lines) + "\n", points, transients, names)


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


def check_levels(values, label, steps, vdd, where, output="Y", start=0):
    """The output at each step's end as the function says: steps are logic.Step, after the start state."""
    wanted = [start, *(step.state for step in steps)]
    for index, state in enumerate(wanted):
        level = values[f"level_{index}"]
        if abs(level - state * vdd) > SETTLED * vdd:
            moment = "before the first input change" if index == 0 else f"after input change {index}"
            raise CharacteriseError(f"{where}: at {label} {output} is at {level:.4g} V {moment}, not settled at "
                                    f"{state * vdd:g} V as the function says")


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


def check_codes(arcs, select, loads, where):
    """Each code's delays longer than the code below's at every grid point, rise and fall apart,
    among the groups of one input under one state of any other inputs."""
    ladders = {}
    for arc in arcs:
        code, rest = logic.split_code(arc.when, select)
        ladders.setdefault((arc.related, rest), {})[code] = arc
    for (related, rest), ladder in sorted(ladders.items()):
        for code in range(1, 1 << len(select)):
            lower, upper = ladder.get(code - 1), ladder.get(code)
            if lower is None or upper is None:
                continue
            for table in ("cell_rise", "cell_fall"):
                shorter, longer = getattr(lower, table), getattr(upper, table)
                if shorter is None or longer is None:
                    continue
                for row, (low_values, high_values) in enumerate(zip(shorter, longer)):
                    for column, (low, high) in enumerate(zip(low_values, high_values)):
                        if not high > low:
                            raise CharacteriseError(
                                f"{where}: {related}->{upper.pin} {table} of code {code} ({upper.when}) is "
                                f"{high:.4g} ns at {row},{column} ({loads[column]:g} pF), not longer than code "
                                f"{code - 1}'s {low:.4g} ns")


def significant(value, digits=6):
    return float(f"{value:.{digits}g}")


def resting_states(model):
    """(label, vector, state, when) of every resting state that the cell reaches from all inputs low."""
    return [(f"state_{index}", vector, state, when)
            for index, (vector, state, when) in enumerate(model.function.states())]


def leakage_states(results, states, vdd, where, output="Y", inputs=("A",)):
    """{(vector, state): (VDD's watts, all sources' watts)} from the operating points. Liberty
    takes all sources, so that gate leakage into an input held high counts; the energies take
    VDD's own."""
    watts = {}
    for label, vector, state, when in states:
        values = results[label]
        level = values["output_level"]
        if abs(level - state * vdd) > SETTLED * vdd:
            raise CharacteriseError(f"{where}: at {when} {output} rests at {level:.4g} V, not {state * vdd:g} V")
        supply = -values["supply_current"] * vdd
        total = supply - vdd * sum(values[f"input_current_{pin.lower()}"]
                                   for pin, value in zip(inputs, vector) if value)
        if not (supply > 0 and total > 0):
            raise CharacteriseError(f"{where}: at {when} the supplies give {total:.4g} W, VDD {supply:.4g} W, "
                                    f"not a leakage")
        watts[vector, state] = (supply, total)
    return watts


def edge_energy(point, step_index, step, before, result, vdd, leakage):
    """Supply energy of one input change in pJ, less VDD's leakage in the state before its
    halfway point and in the state after it, and, where the output rises, the load's C*VDD^2."""
    start, following = point.window(step_index)
    halfway = start + point.ramp / 2
    standing = leakage[before][0] * (halfway - start) + leakage[step.vector, step.state][0] * (following - halfway)
    energy = -result[f"charge_{step_index}"] * vdd - standing
    if step.state == 1 and before[1] == 0:
        energy -= point.load * 1e-12 * vdd ** 2
    return energy * 1e12


# CHARACTERISATION

@dataclass
class Job:
    kind: str
    corner: Corner
    deck: Deck
    folder: Path
    where: str
    group: object = None

    def parse(self, text):
        return parse_measured(text, self.deck.names, self.where)


def run_job(job):
    """The parsed results and the run's own time in seconds."""
    start = time.monotonic()
    text = run_deck(job.deck, job.folder, job.where)
    return job.parse(text), time.monotonic() - start


def cell_jobs(model, corners, work_dir, grid=GRID):
    """{(corner name, part): Job}, one ngspice run each. A timing group's run starts just before
    its first edge (group_start). The pins run holds the input capacitances and the supply
    current at each resting state; a state-holding cell takes the states with its output high
    in a second run (hold), whose operating points start from a nodeset on the output."""
    groups = [group for pin in model.ports.inputs for group in model.function.groups(pin)]
    if not groups:
        raise CharacteriseError(f"{model.cell}: no input moves {model.ports.output}")
    states = resting_states(model)
    jobs = {}
    for corner in corners:
        folder = Path(work_dir) / model.cell / corner.name
        for group in groups:
            label = group_label(model, group)
            jobs[corner.name, label] = Job("arc", corner, arc_deck(model, group, corner, grid),
                                           folder / group_folder(group), f"{model.cell} {label} {corner.name}",
                                           group)
        where = f"{model.cell} capacitance and leakage {corner.name}"
        if model.function.sequential:
            low = [state for state in states if state[2] == 0]
            high = [state for state in states if state[2] == 1]
            jobs[corner.name, "pins"] = Job("pins", corner, pin_deck(model, corner, low, True, 0.0),
                                            folder / "pins", where)
            jobs[corner.name, "hold"] = Job("pins", corner, pin_deck(model, corner, high, False, corner.vdd),
                                            folder / "hold", where)
        else:
            jobs[corner.name, "pins"] = Job("pins", corner, pin_deck(model, corner, states, True),
                                            folder / "pins", where)
    return jobs


def assemble(model, grid, jobs, results, seconds):
    """One corner's CellData from its jobs {part: Job} and results {part: parsed}."""
    transitions, loads = grid
    ports, function = model.ports, model.function
    corner = next(iter(jobs.values())).corner
    vdd = corner.vdd

    # Resting states and pin capacitance
    states = resting_states(model)
    pin_results = {}
    for part, job in jobs.items():
        if job.kind == "pins":
            pin_results.update(results[part])
    pins_where = jobs["pins"].where
    leakage = leakage_states(pin_results, states, vdd, pins_where, ports.output, ports.inputs)
    capacitance = {}
    for pin in ports.inputs:
        label = f"capacitance_{pin}"
        steps = capacitance_steps(model, pin)
        check_levels(pin_results[label], f"the capacitance edges of {pin}", steps, vdd, pins_where, ports.output)
        values = {"rise": significant(-pin_results[label]["charge_0"] / vdd * 1e12),
                  "fall": significant(pin_results[label]["charge_1"] / vdd * 1e12)}
        for edge, value in values.items():
            if not value > 0:
                raise CharacteriseError(f"{pins_where}: the {edge} capacitance of {pin} is {value:.4g} pF")
        capacitance[pin] = values

    # Timing groups
    arcs, transients = [], {}
    for part, job in jobs.items():
        if job.kind != "arc":
            continue
        group, points = job.group, job.deck.points
        node = group_start(group)
        sequence = function.sequence(group, node)
        steps = [step for step, _ in sequence]
        for point in points:
            check_levels(results[part][point.label], point.label, steps, vdd, job.where, ports.output, node[1])
        arc = Arc(group.pin, ports.output, group.when, group.sense, [])
        for index, (step, edge) in enumerate(sequence):
            before, node = node, (step.vector, step.state)
            if edge is None:
                continue
            went = edge.output_edge
            delay, slew, energy = TABLES[went]
            tables = {name: [[0.0] * len(loads) for _ in transitions] for name in TABLES[went]}
            for point in points:
                values = results[part][point.label]
                tables[delay][point.row][point.column] = significant(values[f"delay_{index}"] * 1e9)
                tables[slew][point.row][point.column] = significant(values[f"transition_{index}"] * 1e9)
                tables[energy][point.row][point.column] = significant(
                    edge_energy(point, index, step, before, values, vdd, leakage))
            check_delays(tables[delay], loads, job.where, delay)
            if any(value <= 0 for row in tables[slew] for value in row):
                raise CharacteriseError(f"{job.where}: a {slew} is zero or negative")
            for name, table in tables.items():
                setattr(arc, name, table)
            arc.edges.append(went)
        arcs.append(arc)
        transients[part] = job.deck.transients
    transients["capacitance"] = len(ports.inputs)

    if function.select:
        check_codes(arcs, function.select, loads, f"{model.cell} {corner.name}")

    leakage_pw = {when: significant(leakage[vector, state][1] * 1e12) for _, vector, state, when in states}
    return CellData(model.cell, corner, list(transitions), list(loads), list(ports.inputs),
                    {ports.output: function.text}, function.sequential, arcs, capacitance, leakage_pw,
                    significant(sum(leakage_pw.values()) / len(leakage_pw)), transients, round(seconds, 1),
                    select=list(function.select))


def characterise_models(models, corners, work_dir, workers=None, grid=GRID):
    """{(cell, corner name): CellData}; every job of every model and corner in one pool."""
    jobs = {}
    grids = {model.cell: REFERENCE_GRID if model.reference else grid for model in models}
    for model in models:
        for (corner_name, part), job in cell_jobs(model, corners, work_dir, grids[model.cell]).items():
            jobs[model.cell, corner_name, part] = job

    start = time.monotonic()
    results, spent = {}, {}
    # the cores this process may use, which taskset narrows and os.cpu_count() does not
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        futures = {pool.submit(run_job, job): key for key, job in jobs.items()}
        total = {}
        for cell, corner_name, _ in jobs:
            total[cell, corner_name] = total.get((cell, corner_name), 0) + 1
        done = dict.fromkeys(total, 0)
        try:
            for future in concurrent.futures.as_completed(futures):
                key = futures[future]
                results[key], spent[key] = future.result()
                cell, corner_name, part = key
                done[cell, corner_name] += 1
                print(f"{cell} {corner_name}: {done[cell, corner_name]} of {total[cell, corner_name]} jobs "
                      f"finished ({part}, {spent[key]:.1f} s), {len(results)} of {len(jobs)} in all, "
                      f"{time.monotonic() - start:.1f} s", flush=True)
        except CharacteriseError:
            for other in futures:
                other.cancel()
            raise

    data = {}
    for model in models:
        for corner in corners:
            parts = {part: job for (cell, name, part), job in jobs.items() if (cell, name) == (model.cell, corner.name)}
            parsed = {part: results[model.cell, corner.name, part] for part in parts}
            seconds = sum(spent[model.cell, corner.name, part] for part in parts)
            data[model.cell, corner.name] = assemble(model, grids[model.cell], parts, parsed, seconds)
    return data


def characterise_cell(cell, netlist_path, corners, work_dir, workers=None, grid=GRID, cells_dir="cells"):
    """{corner name: CellData} of one of our cells (without its kit reference)."""
    model = read_cell(cell, netlist_path, cells_dir)[0]
    data = characterise_models([model], corners, work_dir, workers, grid)
    return {corner.name: data[cell, corner.name] for corner in corners}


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
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--limits", default="signoff/epoch_trim.limits.toml")
    parser.add_argument("--corner", action="append", help="only these corners (default: all)")
    parser.add_argument("--work", help="run folders (default: OUT/work)")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--times", default="build/times.txt")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        corners = load_corners(args.limits)
        if args.corner:
            unknown = sorted(set(args.corner) - {corner.name for corner in corners})
            if unknown:
                raise CharacteriseError(f"no corner {', '.join(unknown)} in {args.limits}")
            corners = [corner for corner in corners if corner.name in args.corner]
        models = [model for cell in args.cells
                  for model in read_cell(cell, Path(args.netlists) / f"{cell}.spice", args.cells_dir)]
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    start = time.monotonic()
    try:
        data = characterise_models(models, corners, Path(args.work or out / "work"), args.workers)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        append_time(args.times, "characterise", time.monotonic() - start, 1)
        return 1
    # Each corner's time is the sum of its ngspice runs; they share the pool with the other corners
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        seconds = sum(one.seconds for (cell, name), one in data.items() if name == corner.name)
        append_time(args.times, f"characterise {corner.name} (runs)", seconds, 0)
    append_time(args.times, "characterise (all, wall)", time.monotonic() - start, 0)
    for (cell, name), one in data.items():
        path = out / f"{cell}.{name}.json"
        path.write_text(one.to_json())
        delays = [value for arc in one.arcs for table in (arc.cell_rise, arc.cell_fall) if table
                  for row in table for value in row]
        print(f"{cell} {name}: {path}, {one.seconds:.1f} s, delays {min(delays):.4g} to {max(delays):.4g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
