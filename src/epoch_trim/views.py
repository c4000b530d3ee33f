import itertools
from pathlib import Path

import jinja2
import klayout.db as kdb

from . import logic
from .draw import polygon_boxes
from .options import BuildError, read_options

TEMPLATES = Path(__file__).resolve().parents[2] / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def rect(box):
    return f"{um(box.x1)} {um(box.y1)} {um(box.x2)} {um(box.y2)}"


def region_rects(region):
    boxes = []
    for polygon in region.each():
        boxes.extend(polygon_boxes(polygon))
    return [rect(b) for b in sorted(boxes, key=lambda b: (b.y1, b.x1, b.y2, b.x2))]


def directions(schematic, supplies, pass_inputs=()):
    """INPUT for ports on gates only and for the pass inputs named, OUTPUT for other ports on
    diffusion."""
    result = {}
    for port in schematic.ports:
        if port in supplies:
            result[port] = "INOUT"
            continue
        on_diffusion = any(port in (d.drain, d.source) for d in schematic.devices)
        result[port] = "OUTPUT" if on_diffusion and port not in pass_inputs else "INPUT"
    return result


def write_lef(drawing, schematic, supplies, site, path, pass_inputs=()):
    power, ground = supplies
    kinds = directions(schematic, supplies, pass_inputs)
    pins = []
    pinned = kdb.Region()
    for port in schematic.ports:
        region = drawing.region("Metal1.pin", port)
        if region.is_empty():
            raise ValueError(f"{drawing.name}: port {port} has no pin shape")
        pinned += region
        use = "POWER" if port == power else "GROUND" if port == ground else "SIGNAL"
        # a double-height cell's outer rails are apart inside it, so each is a port of its own
        pieces = [region]
        if port in supplies:
            polygons = sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
            pieces = [kdb.Region(polygon) for polygon in polygons]
        pins.append({"name": port, "direction": kinds[port], "use": use,
                     "abutment": port in supplies, "ports": [region_rects(piece) for piece in pieces]})
    obstructions = []
    for layer in ("Metal1", "Metal2"):
        region = drawing.region(layer)
        if layer == "Metal1":
            region = region - pinned.merged()
        rects = region_rects(region.merged())
        if rects:
            obstructions.append((layer, rects))
    text = environment().get_template("cell.lef.j2").render(
        name=drawing.name, width=um(drawing.width), height=um(drawing.height), site=site,
        pins=pins, obstructions=obstructions)
    Path(path).write_text(text)


def write_verilog(name, schematic, supplies, functions, path, delays=None, source="", pass_inputs=()):
    """Functional model; with delays {(input, output, when): (rise, fall) in ns}, a specify block
    too, in which a path with a when (Liberty's A&!B) holds only under it."""
    kinds = directions(schematic, supplies, pass_inputs)
    ports = [p for p in schematic.ports if p not in supplies]
    missing = [p for p in ports if kinds[p] == "OUTPUT" and p not in functions]
    if missing:
        raise ValueError(f"{name}: no function for {', '.join(missing)}")
    text = environment().get_template("cell.v.j2").render(
        name=name, ports=ports, generator="views" if delays else "build", source=source,
        delays=specify_lines(delays or {}),
        inputs=[p for p in ports if kinds[p] == "INPUT"],
        outputs=[p for p in ports if kinds[p] == "OUTPUT"],
        functions=[(p, functions[p]) for p in ports if kinds[p] == "OUTPUT"])
    Path(path).write_text(text)


def specify_lines(delays):
    """((input, output, condition), (rise, fall)) in the order of input and output, the paths of
    one input and output in the order given; the condition is the when in Verilog's words.

    Where an input's paths all have conditions, an ifnone path with the slowest of them follows,
    because a simulator gives a path no delay while a select pin is unknown."""
    paths = [((input, output, " && ".join(filter(None, when.split("&")))), (rise, fall))
             for (input, output, when), (rise, fall) in delays.items()]
    paths.sort(key=lambda path: path[0][:2])
    lines = []
    for (input, output), group in itertools.groupby(paths, key=lambda path: path[0][:2]):
        group = list(group)
        lines.extend(group)
        if all(condition for (_, _, condition), _ in group):
            slowest = tuple(max(times[edge] for _, times in group) for edge in (0, 1))
            lines.append(((input, output, "ifnone"), slowest))
    return [(key, (f"{rise:.4f}", f"{fall:.4f}")) for key, (rise, fall) in lines]


# SPECIFY DELAYS FROM THE TYPICAL CORNER
TYPICAL = "typ_1p20V_25C"
TRANSITION = 0.0966     # ns, the kit's grid point used in datasheets too
LOAD = 0.0234           # pF


def grid_point(record):
    """Row and column of the kit's grid point in a characterisation record's tables."""
    return record["transitions"].index(TRANSITION), record["loads"].index(LOAD)


def point_value(table, record):
    row, column = grid_point(record)
    return table[row][column]


def specify_delays(record):
    """Delays at the kit's grid point, read from one characterisation record: {(input, output,
    when): (rise, fall)}, the slowest rise and the slowest fall over an input's timing groups.
    A select cell keeps one path for each code, in code order, with the code as its when; other
    cells have one path an input, with no when."""
    select = record.get("select", [])
    by_code = {"": record["arcs"]}
    if select:
        try:
            by_code = {logic.code_text(code, select): arcs
                       for code, arcs in logic.arcs_by_code(record["arcs"], select).items()}
        except logic.LogicError as error:
            raise ValueError(f"{record['cell']}: {error}") from None
    delays = {}
    for when, arcs in by_code.items():
        for arc in arcs:
            key = (arc["related"], arc["pin"], when)
            rise, fall = delays.get(key, (None, None))
            if arc.get("cell_rise"):
                value = point_value(arc["cell_rise"], record)
                rise = value if rise is None else max(rise, value)
            if arc.get("cell_fall"):
                value = point_value(arc["cell_fall"], record)
                fall = value if fall is None else max(fall, value)
            delays[key] = (rise, fall)
    for (related, pin, when), (rise, fall) in delays.items():
        if rise is None or fall is None:
            under = f" under {when}" if when else ""
            raise ValueError(f"{record['cell']}: {related} moves {pin} only one way{under}, so no specify delay "
                             f"has both a rise and a fall")
    return delays


def main(argv=None):
    import argparse
    import json
    import sys

    from . import netlist

    parser = argparse.ArgumentParser(description="Write each cell's Verilog with delays from the typical corner.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--out", default="build/views")
    parser.add_argument("--cells-dir", default="cells")
    args = parser.parse_args(argv)
    for name in args.cells:
        folder = Path(args.cells_dir) / name
        try:
            record = json.loads((Path(args.char) / f"{name}.{TYPICAL}.json").read_text())
            options = read_options(folder / f"{name}.toml")
            schematic = netlist.read(folder / f"{name}.cdl", name)
            delays = specify_delays(record)
        except (OSError, ValueError, KeyError, netlist.NetlistError, BuildError) as error:
            print(f"views: {name}: {error}", file=sys.stderr)
            return 1
        out = Path(args.out) / name
        out.mkdir(parents=True, exist_ok=True)
        write_verilog(name, schematic, tuple(options["supplies"]), options["function"], out / f"{name}.v",
                      delays, f" and the {TYPICAL} characterisation", options.get("pass_inputs", ()))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
