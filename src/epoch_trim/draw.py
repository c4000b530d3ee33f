import klayout.db as kdb

from .geometry import Box
from .route import IN_CELL_VIA
from .template import LAYERS


class Drawing:
    """Shapes of one cell by layer, and Metal1 and Metal2 by net, in nm."""

    def __init__(self, name, width, height):
        self.name = name
        self.width = width
        self.height = height
        self.shapes = {}
        self.nets = {}          # (layer, net) -> [Box]
        self.labels = []        # (layer, text, x, y)

    def add(self, layer, box, net=None):
        self.shapes.setdefault(layer, []).append(box)
        if net is not None:
            self.nets.setdefault((layer, net), []).append(box)

    def region(self, layer, net=None):
        boxes = self.shapes.get(layer, []) if net is None else self.nets.get((layer, net), [])
        region = kdb.Region()
        for b in boxes:
            region.insert(kdb.Box(b.x1, b.y1, b.x2, b.y2))
        return region.merged()


def band(d, t, rule, site, width, height, rails, gap=None):
    """The row's own shapes from x = 0 to width, VSS at y = 0: boundary, rails, ties and their
    contacts, implants and well. gap (x1, x2) leaves the well tie open for a poly line under the
    VDD rail, with no tie contact within Cnt_c of its ends."""
    d.add("prBoundary", Box(0, 0, width, height))
    for net, box in rails.items():
        d.add("Metal1", box, net)
    tie = t["tie_half"]
    d.add("Activ", Box(0, -tie, width, tie))
    if gap is None:
        d.add("Activ", Box(0, height - tie, width, height + tie))
    else:
        for x1, x2 in ((0, gap[0]), (gap[1], width)):
            if x2 > x1:
                d.add("Activ", Box(x1, height - tie, x2, height + tie))
    d.add("pSD", Box(-t["psd_overhang"], -t["tie_psd_half"], width + t["psd_overhang"], t["tie_psd_half"]))
    d.add("pSD", Box(-t["psd_overhang"], t["psd_p_bottom"], width + t["psd_overhang"], t["psd_p_top"]))
    d.add("NWell", Box(-t["nwell_overhang"], t["nwell_bottom"], width + t["nwell_overhang"], t["nwell_top"]))
    size, enclosure = rule["Cnt_a"], rule["Cnt_c"]
    cx = site // 2
    while cx + size // 2 + enclosure <= width:
        for y in (0, height):
            contact = Box.around(cx, y, size // 2, size // 2)
            if y == height and gap is not None and contact.x2 + enclosure > gap[0] and contact.x1 - enclosure < gap[1]:
                continue
            d.add("Cont", contact)
        cx += site


def draw(frame, routing, name, pins):
    f, t, rule = frame, frame.t, frame.rule
    width, height = routing.width, f.height
    d = Drawing(name, width, height)

    def x(column):
        return routing.origin + f.offset(column)

    # ROWS, TIES AND WELLS
    band(d, t, rule, f.site_width, width, height, f.rails(width))
    size = rule["Cnt_a"]

    # DIFFUSION
    for box in f.activ_boxes(x):
        d.add("Activ", box)

    # GATES, each line reaching the pads and bridges that meet it
    pad = t["pad_half"]
    reach = {column: [] for column in f.gates}
    for (column, track), net in routing.gate_contacts.items():
        if column in reach:
            reach[column].append(f.tracks[track])
    for (column, track), net in routing.bridges.items():
        for side in (column - 1, column + 1):
            if side in reach:
                reach[side].append(f.tracks[track])
    for column, gate in f.gates.items():
        ends = [y + sign * pad for y in reach[column] for sign in (-1, 1)]
        if "n" in gate.rows:
            ends.append(t["n_bottom"] - t["gate_end"])
        if "p" in gate.rows:
            ends.append(t["p_top_max"] + t["gate_end"])
        d.add("GatPoly", Box(x(column) - gate.half, min(ends), x(column) + gate.half, max(ends)))
    for (column, track), net in routing.bridges.items():
        d.add("GatPoly", f.bridge_box(column, x, f.tracks[track]))
    for (column, track), net in routing.gate_contacts.items():
        y = f.tracks[track]
        d.add("GatPoly", Box.around(x(column), y, f.pad_half(column), pad))
        d.add("Cont", Box.around(x(column), y, size // 2, size // 2))

    # SUPPLY STRAPS AND SIGNAL CONTACTS
    for key, site in sorted(f.sites.items()):
        if not site.contacted:
            continue
        if key in routing.variant:
            variant = routing.variant[key]
            for y in f.contact_rows(site, variant):
                d.add("Cont", Box(x(site.column) - size // 2, y, x(site.column) + size // 2, y + size))
            d.add("Metal1", f.strap(site, x(site.column), variant), site.net)
            continue
        for track in routing.contacts[key]:
            d.add("Cont", Box.around(x(site.column), f.tracks[track], size // 2, size // 2))

    # ROUTES
    hx, hy = t["node_hx"], t["node_hy"]
    for net, nodes in routing.metal1.items():
        for (c, k) in nodes:
            d.add("Metal1", Box.around(x(c), f.tracks[k], hx, hy), net)
            # places either side of a long gate stand apart, and the router takes them as joined
            if (c + 1, k) in nodes and x(c + 1) - x(c) > 2 * hx:
                d.add("Metal1", Box(x(c), f.tracks[k] - hy, x(c + 1), f.tracks[k] + hy), net)
            if (c, k + 1) in nodes:
                d.add("Metal1", Box(x(c) - hx, f.tracks[k], x(c) + hx, f.tracks[k + 1]), net)
    m2x, m2y = t["m2_hx"], t["m2_hy"]
    for net, nodes in routing.metal2.items():
        for (gx, k) in nodes:
            d.add("Metal2", Box.around(gx, f.tracks[k], m2x, m2y), net)
            if (gx, k + 1) in nodes:
                d.add("Metal2", Box(gx - m2x, f.tracks[k], gx + m2x, f.tracks[k + 1]), net)
    for net, nodes in routing.vias.items():
        for (gx, k) in nodes:
            shapes = f.vias[IN_CELL_VIA]
            for layer in ("Metal1", "Via1", "Metal2"):
                b = shapes[layer]
                y = f.tracks[k]
                d.add(layer, Box(gx + b.x1, y + b.y1, gx + b.x2, y + b.y2), None if layer == "Via1" else net)

    # PINS
    for port in pins:
        region = d.region("Metal1", port)
        if region.is_empty():
            continue
        for polygon in region.each():
            for b in polygon_boxes(polygon):
                d.add("Metal1.pin", b, port)
        if port in f.supplies:
            rail = f.rails(width)[port]
            d.labels.append(("Metal1.text", port, width // 2, (rail.y1 + rail.y2) // 2))
        else:
            points = routing.access.get(port) or []
            if points:
                lx, ly = points[0]
            else:
                first = next(region.each()).bbox().center()
                lx, ly = first.x, first.y
            d.labels.append(("Metal1.text", port, lx, ly))
    return d


def polygon_boxes(polygon):
    """Decompose a Manhattan polygon into boxes."""
    region = kdb.Region(polygon)
    return [Box(b.left, b.bottom, b.right, b.top)
            for b in (p.bbox() for p in region.decompose_trapezoids_to_region().each())]


def write_gds(drawing, path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(drawing.name)
    for layer, boxes in drawing.shapes.items():
        number, datatype = LAYERS[layer]
        index = layout.layer(number, datatype)
        region = kdb.Region()
        for b in boxes:
            region.insert(kdb.Box(b.x1, b.y1, b.x2, b.y2))
        if layer not in ("Cont", "Via1"):
            region.merge()
        cell.shapes(index).insert(region)
    for layer, text, lx, ly in drawing.labels:
        number, datatype = LAYERS[layer]
        cell.shapes(layout.layer(number, datatype)).insert(kdb.Text(text, kdb.Trans(lx, ly)))
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
