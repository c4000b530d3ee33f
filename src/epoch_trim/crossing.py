from .draw import Drawing, band
from .geometry import Box

SITES = 2                   # one site leaves the line short of Gat_d to p Activ on both sides


def tie_gap(line, t, rule, width, last, first=False):
    """x range of the well tie left open around a poly line at x = line. On each side the tie runs
    on into the neighbouring slice or crossing, but where the crossing ends the cell (last at its
    right edge, first at its left) that piece would stand alone, so it is kept only where it
    reaches Act_d."""
    reach = rule["Gat_a"] // 2 + rule["Gat_d"]
    left, right = line - reach, line + reach
    if last and (width - right) * 2 * t["tie_half"] < rule["Act_d"] * 1000:
        right = width
    if first and left * 2 * t["tie_half"] < rule["Act_d"] * 1000:
        left = 0
    return left, right


def crossing_row(name, net, t, rule, site, height, tracks, rails, grid_y, landing, last, first=False):
    """One row's half of a crossing, in that row's coordinates (VSS at y = 0): a GatPoly line on the
    middle site line from a contact pad on the track nearest VDD up to the VDD rail, where the other
    row's half meets it, and Metal1 from the pad down two tracks for the join's Via1.

    landing is the half height of a Via1_XY landing on Metal1. Returns the drawing and the access
    points {(x, y): [via names]}."""
    width = SITES * site
    line = width // 2
    d = Drawing(name, width, height)
    band(d, t, rule, site, width, height, rails, tie_gap(line, t, rule, width, last, first))

    top, low = tracks[-1], tracks[-3]
    pad, half, cut = t["pad_half"], rule["Gat_a"] // 2, rule["Cnt_a"] // 2
    d.add("GatPoly", Box(line - half, top, line + half, height))
    d.add("GatPoly", Box.around(line, top, pad, pad))
    d.add("Cont", Box.around(line, top, cut, cut))
    strip = Box(line - t["node_hx"], low - t["node_hy"], line + t["node_hx"], top + t["node_hy"])
    d.add("Metal1", strip, net)

    points = {(line, y): ["Via1_XY"] for y in grid_y if y - landing >= strip.y1 and y + landing <= strip.y2}
    return d, points
