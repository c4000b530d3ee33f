from dataclasses import dataclass, field

from .geometry import Box, nm


class FrameError(Exception):
    pass


@dataclass
class Site:
    """One diffusion column of one row."""
    column: int
    row: str
    net: str
    width: int          # Activ height, nm
    contacted: bool = False
    tracks: tuple = ()  # tracks a single contact fits on
    shared: bool = False
    stepped: bool = False   # shared by devices of unequal width


@dataclass
class Gate:
    column: int
    net: str
    length: int         # nm
    rows: dict = field(default_factory=dict)   # row -> Activ height, nm

    @property
    def half(self):
        return self.length // 2


class Frame:
    """Device columns of a placed cell on the half-slot lattice, in nm."""

    def __init__(self, template, placed, slots, ports, supplies):
        self.t = {key: nm(value) for key, value in template.values.items()}
        self.rule = {key: nm(value) for key, value in template.r.items()}
        self.height = nm(template.row_height)
        self.site_width = nm(template.site_width)
        self.tracks = [nm(y) for y in template.tracks_y]
        self.vias = {name: {layer: Box(*(nm(v) for v in rect)) for layer, rect in shapes.items()}
                     for name, shapes in template.vias.items()}
        self.track_grid = {layer: tuple(nm(v) for v in values)
                           for layer, values in template.tracks.items()}
        self.placed = placed
        self.slots = slots
        self.ports = list(ports)
        self.power, self.ground = supplies
        self.supplies = {self.power, self.ground}
        self.pitch = self.t["column"]
        self.sites = {}
        self.gates = {}
        self._collect()
        self._offsets()

    # DEVICES ON COLUMNS
    def _collect(self):
        for p in self.placed:
            device = p.device
            length = nm(device.length)
            if length < self.rule["Gat_a"] or (length - self.rule["Gat_a"]) % 10:
                raise FrameError(f"{device.name}: l={device.length:g}u is not Gat_a or more on a 10 nm step")
            width = nm(device.width)
            gate_column = 2 * p.slot + 1
            for column, net in ((2 * p.slot, p.left), (2 * p.slot + 2, p.right)):
                key = (column, device.kind)
                if key in self.sites:
                    site = self.sites[key]
                    if site.net != net:
                        raise FrameError(f"{device.name}: diffusion at column {column} is shared wrongly")
                    # contacts go where both devices' Activ is
                    site.stepped = site.width != width
                    site.width = min(site.width, width)
                    site.shared = True
                else:
                    self.sites[key] = Site(column, device.kind, net, width)
            gate = self.gates.setdefault(gate_column, Gate(gate_column, device.gate, length))
            if gate.net != device.gate:
                raise FrameError(f"column {gate_column} holds gates of {gate.net} and {device.gate}")
            if gate.length != length:
                raise FrameError(f"column {gate_column} holds gates {gate.length} and {length} nm long")
            if device.kind in gate.rows:
                raise FrameError(f"column {gate_column} holds two {device.kind} devices")
            gate.rows[device.kind] = width

        counts = {}
        for site in self.sites.values():
            counts.setdefault(site.net, set()).add(("site", site.column, site.row))
        for gate in self.gates.values():
            counts.setdefault(gate.net, set()).add(("gate", gate.column))
        for gate in self.gates.values():
            if gate.net in self.supplies:
                raise FrameError(f"gate tied to {gate.net} at column {gate.column} is not drawn yet")
        self.routed = sorted(net for net, where in counts.items()
                             if net not in self.supplies
                             and (len(where) > 1 or net in self.ports))
        for port in self.ports:
            if port not in counts and port not in self.supplies:
                raise FrameError(f"net {port} touches no device in the row")
        for site in self.sites.values():
            site.contacted = site.net in self.supplies or site.net in self.routed
            site.tracks = tuple(self.contact_tracks(site))
            if site.contacted and not site.tracks:
                raise FrameError(f"diffusion of {site.net} at column {site.column} has no track for a contact")

    @property
    def device_columns(self):
        return 2 * self.slots

    # COLUMN POSITIONS
    def _offsets(self):
        """A long gate moves its own column and everything right of it by half its extra
        length a side, so that its diffusion contacts keep Cnt_f. Two gates of one net at a
        tight diffusion column come Gat_b apart, so the columns right of it move back."""
        self.tight = [column for column in range(2, self.device_columns, 2) if self.is_tight(column)]
        shrink = self.pitch - (self.rule["Gat_a"] + self.rule["Gat_b"]) // 2
        self.grown = [0]
        for column in range(self.device_columns):
            step = 0
            for gate_column in (column, column + 1):
                if gate_column in self.gates:
                    step += (self.gates[gate_column].length - self.rule["Gat_a"]) // 2
            if column in self.tight or column + 1 in self.tight:
                step -= shrink
            self.grown.append(self.grown[-1] + step)

    def is_tight(self, column):
        """A diffusion column that is the uncontacted inner node of a stack in both rows, shared
        at equal widths, between two gates of one net and the minimum length."""
        sites = [self.sites.get((column, row)) for row in ("n", "p")]
        if any(site is None or not site.shared or site.contacted or site.stepped for site in sites):
            return False
        left, right = self.gates.get(column - 1), self.gates.get(column + 1)
        if left is None or right is None or left.net != right.net:
            return False
        return left.length == right.length == self.rule["Gat_a"]

    def offset(self, column):
        """x of a column from column 0, in nm."""
        inside = min(max(column, 0), self.device_columns)
        return column * self.pitch + self.grown[inside]

    def gate_half(self, column):
        gate = self.gates.get(column)
        return gate.half if gate else self.t["gate_half"]

    def pad_half(self, column):
        """A contact pad is at least as wide as its gate."""
        return max(self.t["pad_half"], self.gate_half(column))

    # FIXED SHAPES, in device-relative columns; x comes from the lattice
    def activ_range(self, row, width):
        """n devices stand on the n row's bottom, p devices hang from the p row's top."""
        if row == "n":
            return self.t["n_bottom"], self.t["n_bottom"] + width
        return self.t["p_top_max"] - width, self.t["p_top_max"]

    def activ_boxes(self, x):
        """A device's Activ covers its diffusion columns; where it shares one with a narrower
        device, it stops Gat_d short of that device's gate, and the step lies there."""
        boxes = []
        for p in self.placed:
            width = nm(p.device.width)
            bottom, top = self.activ_range(p.device.kind, width)
            left, right = 2 * p.slot, 2 * p.slot + 2
            x1 = x(left) - self.t["act_half"]
            x2 = x(right) + self.t["act_half"]
            if self.sites[left, p.device.kind].width < width and left - 1 in self.gates:
                x1 = x(left - 1) + self.gate_half(left - 1) + self.rule["Gat_d"]
            if self.sites[right, p.device.kind].width < width and right + 1 in self.gates:
                x2 = x(right + 1) - self.gate_half(right + 1) - self.rule["Gat_d"]
            boxes.append(Box(x1, bottom, x2, top))
        return boxes

    def bridge_box(self, column, x, y):
        """Poly at a diffusion column between the rows, joined to its gate neighbours."""
        pad = self.t["pad_half"]
        left = x(column - 1) if column - 1 in self.gates else x(column) - pad
        right = x(column + 1) if column + 1 in self.gates else x(column) + pad
        return Box(left, y - pad, right, y + pad)

    def contact_rows(self, site, variant="full"):
        """y of the lower edge of each diffusion contact of a site."""
        bottom, top = self.activ_range(site.row, site.width)
        size, space, enclosure = self.rule["Cnt_a"], self.rule["Cnt_b"], self.rule["Cnt_c"]
        pitch = size + space
        count = (top - bottom - 2 * enclosure - size) // pitch + 1
        if count < 1:
            raise FrameError(f"diffusion at column {site.column} is too narrow for a contact")
        from_top = site.row == "p" and site.net in self.supplies
        if from_top:
            rows = [top - enclosure - size - k * pitch for k in range(count)]
        else:
            rows = [bottom + enclosure + k * pitch for k in range(count)]
        if variant == "short":
            rows = rows[:1]
        return sorted(rows)

    def contact_tracks(self, site):
        """Tracks on which one diffusion contact fits inside the site's Activ."""
        bottom, top = self.activ_range(site.row, site.width)
        reach = self.rule["Cnt_a"] // 2 + self.rule["Cnt_c"]
        return [k for k, y in enumerate(self.tracks) if y - reach >= bottom and y + reach <= top]

    def variants(self, site):
        """Supply straps to the rail; a signal diffusion's contacts are the router's choice."""
        if not site.contacted or site.net not in self.supplies:
            return []
        if len(self.contact_rows(site)) > 1:
            return ["short", "full"]
        return ["full"]

    def strap(self, site, x, variant):
        """Metal1 from the rail over a supply diffusion's contacts.

        The far end is flush with the last contact, which leaves its end caps on
        the sides (M1_c1 allows two opposite sides at M1_c), so the strap ends
        where a track place would and keeps the next track free.
        """
        rows = self.contact_rows(site, variant)
        y1 = rows[0]
        y2 = rows[-1] + self.rule["Cnt_a"]
        if site.net == self.ground:
            y1 = 0
        elif site.net == self.power:
            y2 = self.height
        return Box(x - self.t["node_hx"], y1, x + self.t["node_hx"], y2)

    def rails(self, width):
        half = self.t["rail_half"]
        return {self.ground: Box(0, -half, width, half),
                self.power: Box(0, self.height - half, width, self.height + half)}
