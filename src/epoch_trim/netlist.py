import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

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


def fold(devices, n_max, p_max, grid=0.005):
    """Split devices wider than their row into equal fingers on the grid."""
    folded = []
    for device in devices:
        limit = n_max if device.kind == "n" else p_max
        count = max(1, math.ceil(round(device.width / limit, 6)))
        finger = device.width / count
        if abs(round(finger / grid) * grid - finger) > 1e-9:
            raise NetlistError(
                f"{device.name}: w={device.width} does not split into {count} fingers on the {grid} um grid")
        if count == 1:
            folded.append(replace(device, parent=device.name))
            continue
        for index in range(count):
            folded.append(replace(device, name=f"{device.name}_f{index}", width=round(finger, 6),
                                  parent=device.name))
    return folded
