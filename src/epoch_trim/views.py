from pathlib import Path

import jinja2
import klayout.db as kdb

from .draw import polygon_boxes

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


def directions(schematic, supplies):
    """INPUT for ports on gates only, OUTPUT for ports on diffusion."""
    result = {}
    for port in schematic.ports:
        if port in supplies:
            result[port] = "INOUT"
            continue
        on_diffusion = any(port in (d.drain, d.source) for d in schematic.devices)
        result[port] = "OUTPUT" if on_diffusion else "INPUT"
    return result


def write_lef(drawing, schematic, supplies, site, path):
    power, ground = supplies
    kinds = directions(schematic, supplies)
    pins = []
    pinned = kdb.Region()
    for port in schematic.ports:
        region = drawing.region("Metal1.pin", port)
        if region.is_empty():
            raise ValueError(f"{drawing.name}: port {port} has no pin shape")
        pinned += region
        use = "POWER" if port == power else "GROUND" if port == ground else "SIGNAL"
        pins.append({"name": port, "direction": kinds[port], "use": use,
                     "abutment": port in supplies, "rects": region_rects(region)})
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


def write_verilog(name, schematic, supplies, functions, path):
    kinds = directions(schematic, supplies)
    ports = [p for p in schematic.ports if p not in supplies]
    missing = [p for p in ports if kinds[p] == "OUTPUT" and p not in functions]
    if missing:
        raise ValueError(f"{name}: no function for {', '.join(missing)}")
    text = environment().get_template("cell.v.j2").render(
        name=name, ports=ports,
        inputs=[p for p in ports if kinds[p] == "INPUT"],
        outputs=[p for p in ports if kinds[p] == "OUTPUT"],
        functions=[(p, functions[p]) for p in ports if kinds[p] == "OUTPUT"])
    Path(path).write_text(text)
