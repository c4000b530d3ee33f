import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from . import rules

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    width: float       # um, one finger
    length: float      # um
    parent: str = ""   # schematic device a finger comes from

    @property
    def row(self):
        return self.kind


@dataclass
class Schematic:
    name: str
    ports: list
    devices: list

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in found:
                    found.append(net)
        return found


def parse_value(text, where):
    match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)(e-?\d+)?([a-z]?)", text.lower())
    if not match or match.group(3) not in SCALE:
        raise NetlistError(f"{where}: cannot read the size '{text}'")
    value = round(float(match.group(1) + (match.group(2) or "")) * SCALE[match.group(3)], 6)
    if value <= 0:
        raise NetlistError(f"{where}: the size '{text}' is not positive")
    return value


def joined_lines(lines):
    """SPICE lines with their '+' continuations joined on."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read(path, name=None):
    """Read one subcircuit of a CDL or SPICE file written with the kit's device names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    schematic = None
    ended = False
    for number, line in enumerate(joined_lines(lines), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if schematic is not None:
                raise NetlistError(f"{where}: nested .SUBCKT")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            if name is None or words[1] == name:
                for port in words[2:]:
                    if words[2:].count(port) > 1:
                        raise NetlistError(f"{where}: port {port} is listed twice in .SUBCKT {words[1]}")
                schematic = Schematic(words[1], words[2:], [])
            continue
        if head == ".ends":
            if schematic is not None:
                ended = True
                break
            continue
        if schematic is None:
            continue
        if head[0] != "m":
            raise NetlistError(f"{where}: only MOS devices are read, not '{words[0]}'")
        if len(words) < 6:
            raise NetlistError(f"{where}: cannot read '{line}'")
        model = words[5]
        if model not in (NMOS, PMOS):
            raise NetlistError(f"{where}: unknown device {model}")
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"{where}: cannot read '{word}'")
            key, value = word.split("=", 1)
            params[key.lower()] = value
        for key in params:
            if key not in ("w", "l", "m", "ng"):
                raise NetlistError(f"{where}: parameter {key} is not read")
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise NetlistError(f"{where}: m and ng must be 1; fold in the options instead")
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{where}: w and l are needed")
        schematic.devices.append(Device(
            name=words[0], kind="n" if model == NMOS else "p",
            drain=words[1], gate=words[2], source=words[3], bulk=words[4],
            width=parse_value(params["w"], where), length=parse_value(params["l"], where)))

    if schematic is None:
        raise NetlistError(f"{path}: no .SUBCKT {name or ''}".rstrip())
    if not ended:
        raise NetlistError(f"{path}: .SUBCKT {schematic.name} has no .ENDS")
    if not schematic.devices:
        raise NetlistError(f"{path}: {schematic.name} has no devices")
    names = [device.name for device in schematic.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: device names repeat")
    # SPICE and the LVS deck fold case, so s1 and S1 would be one net there and two here
    seen = {}
    nets = set(schematic.ports)
    for device in schematic.devices:
        nets.update((device.drain, device.gate, device.source, device.bulk))
    for net in sorted(nets):
        other = seen.setdefault(net.lower(), net)
        if other != net:
            raise NetlistError(f"{path}: nets {other} and {net} differ only in case")
    return schematic


def on_grid(value, grid):
    return abs(round(value / grid) * grid - value) <= 1e-9


def finger_count(width, limit, narrowest, grid):
    """The fewest equal fingers on the grid, each at most limit and at least narrowest wide, or None."""
    least = max(1, math.ceil(round(width / limit, 6)))
    # a device narrower than one contact keeps its single finger; check_inputs stops it
    most = max(least, math.floor(round(width / narrowest, 6)))
    return next((count for count in range(least, most + 1) if on_grid(width / count, grid)), None)


def folding_widths(width, limit, narrowest, grid):
    """The nearest widths on the grid below and above width that fold."""
    steps = round(width / grid, 6)
    # the next multiple of the least count above width folds, and it is under twice width
    below = (round(step * grid, 6) for step in range(math.ceil(steps) - 1, 0, -1))
    above = (round(step * grid, 6) for step in range(math.floor(steps) + 1, 2 * math.floor(steps) + 2))
    found = (next((candidate for candidate in side if finger_count(candidate, limit, narrowest, grid)), None)
             for side in (below, above))
    return [candidate for candidate in found if candidate is not None]


def fold(devices, n_max, p_max, grid=0.005):
    """Split devices wider than their row into the fewest equal fingers on the grid."""
    contact = rules.load(names=("Cnt_a", "Cnt_c"))
    narrowest = round(contact["Cnt_a"] + 2 * contact["Cnt_c"], 6)
    folded = []
    for device in devices:
        limit = n_max if device.kind == "n" else p_max
        count = finger_count(device.width, limit, narrowest, grid)
        if count is None:
            near = folding_widths(device.width, limit, narrowest, grid)
            raise NetlistError(
                f"{device.name}: w={device.width:g} does not split into equal fingers of {narrowest:g} to "
                f"{limit:g} um on the {grid:g} um grid; w=" + " or ".join(f"{width:g}" for width in near) + " would")
        if count == 1:
            folded.append(replace(device, parent=device.name))
            continue
        finger = device.width / count
        for index in range(count):
            folded.append(replace(device, name=f"{device.name}_f{index}", width=round(finger, 6),
                                  parent=device.name))
    return folded
