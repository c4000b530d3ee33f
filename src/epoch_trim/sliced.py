import os
from dataclasses import dataclass, field

from .draw import Drawing, polygon_boxes
from .geometry import Box
from .join import Piece, clear_of_rails, grid_lines

SLICE_ACCESS = 3            # access points of a pin that the join also reaches


@dataclass
class SlicedRouting:
    """Figures of a cell routed in two levels, in the names the single-model Routing uses."""
    width: int
    metal2: dict                # net -> set of slice places and join wires
    vias: dict                  # net -> set of slice and join Via1
    access: dict                # pin -> [(x, y)] free after the join
    join: object
    slices: list = field(default_factory=list)


def workers(jobs):
    """Processes for the slices: the cores this process may use, or EPOCH_TRIM_JOBS where set."""
    cores = len(os.sched_getaffinity(0))
    limit = os.environ.get("EPOCH_TRIM_JOBS")
    if limit:
        if not limit.isdigit() or int(limit) < 1:
            raise ValueError(f"EPOCH_TRIM_JOBS must be a whole number of processes, not '{limit}'")
        cores = min(cores, int(limit))
    return max(1, min(cores, jobs))


def slice_metal2_tracks(t, rule, tracks, height, site_width, track_grid):
    """Tracks on which a slice's vertical Metal2 keeps Mn_b from wires on the outermost join lines,
    so that those lines pass every slice."""
    _, ys = grid_lines(site_width * 2, height, t, rule, track_grid)
    if not ys:
        return ()
    half = rule["Mn_a"] // 2
    low, high = ys[0] + half + rule["Mn_b"], ys[-1] - half - rule["Mn_b"]
    return tuple(k for k, y in enumerate(tracks) if y - t["m2_hy"] >= low and y + t["m2_hy"] <= high)


def placed(box, dx, mirror=None):
    """A box moved right by dx and, for the top row of a double-height cell, mirrored about
    y = mirror / 2 (mirror is the cell's height)."""
    if mirror is None:
        return Box(box.x1 + dx, box.y1, box.x2 + dx, box.y2)
    return Box(box.x1 + dx, mirror - box.y2, box.x2 + dx, mirror - box.y1)


def placed_point(point, dx, mirror=None):
    x, y = point
    return (x + dx, y if mirror is None else mirror - y)


def piece_of(name, routing, drawing, offset, leaving, pins, row, mirror=None):
    """A routed slice as the join sees it, in cell coordinates; row is its y range there."""
    metal2 = [(net, placed(box, offset, mirror)) for (layer, net), boxes in drawing.nets.items()
              if layer == "Metal2" for box in boxes]
    cuts = [placed(box, offset, mirror) for box in drawing.shapes.get("Via1", [])]
    points = {}
    for port, found in routing.access_vias.items():
        if port in leaving:
            points[port] = {placed_point(point, offset, mirror): names for point, names in found.items() if names}
    return Piece(name, offset, routing.width, set(leaving), metal2, cuts, points, (row,), frozenset(pins))


def merge(name, parts, width, height, join, vias, pins, supplies):
    """One drawing of the parts, each (drawing, x offset, mirror height or None), and the join's
    Metal2 and Via1, with one label a pin and one for each supply (port, y). A shape drawn twice,
    such as the VDD rail of both rows, is kept once."""
    d = Drawing(name, width, height)
    seen = set()
    for drawing, offset, mirror in parts:
        owner = {}
        for (layer, net), boxes in drawing.nets.items():
            for box in boxes:
                owner.setdefault((layer, box), net)
        for layer, boxes in drawing.shapes.items():
            for box in boxes:
                moved = placed(box, offset, mirror)
                if (layer, moved) in seen:
                    continue
                seen.add((layer, moved))
                d.add(layer, moved, owner.get((layer, box)))
    for net, wires in join.wires.items():
        for box in wires:
            d.add("Metal2", box, net)
    for net, placed_vias in join.vias.items():
        for (x, y), via in placed_vias:
            for layer in ("Metal1", "Via1", "Metal2"):
                b = vias[via][layer]
                d.add(layer, Box(x + b.x1, y + b.y1, x + b.x2, y + b.y2), None if layer == "Via1" else net)
    # crossings and padding draw rails too, and the supply pins run the whole width
    for port in sorted({port for port, _ in supplies}):
        for polygon in d.region("Metal1", port).each():
            for box in polygon_boxes(polygon):
                d.add("Metal1.pin", box, port)
    for port, y in supplies:
        d.labels.append(("Metal1.text", port, width // 2, y))
    for port in pins:
        points = join.free.get(port) or []
        if not points:
            raise ValueError(f"{name}: pin {port} has no free access point for its label")
        d.labels.append(("Metal1.text", port, *points[0]))
    return d


def rail_offenders(drawing, row_height, t, rule):
    """Metal2 boxes that come within Mn_b of a via stack's pad on one of the cell's rails."""
    rails = range(0, drawing.height + 1, row_height)
    return [box for box in drawing.shapes.get("Metal2", []) if not clear_of_rails(box, rails, t, rule)]
