from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .geometry import Box
from .solve import SolveError, StageRecord, progress, set_objective, single_solver

IN_CELL_VIA = "Via1_XY"
ROUNDS = 400                  # connectivity cut rounds a stage may take
LAYERS = 8                    # rings of cuts around a piece of a net
MARGIN = 2                    # columns a net may run past its outermost terminals
PORT_MARGIN = 4               # the same for a pin, which also needs room for access points and their landings
ACCESS_VIAS = ("Via1_XY", "Via1_YY")


@dataclass
class Routing:
    width: int
    origin: int                 # x of device column 0, nm
    columns: list
    variant: dict               # supply site (column, row) -> "short" or "full"
    contacts: dict              # signal site (column, row) -> [track]
    metal1: dict                # net -> set of (column, track)
    metal2: dict                # net -> set of (x, track), x in nm on the site grid
    vias: dict                  # net -> set of (x, track)
    bridges: dict               # (column, track) -> net, poly between the rows at a diffusion column
    gate_contacts: dict         # (column, track) -> net
    access: dict                # port -> [(x, y)]
    stages: list = field(default_factory=list)
    access_vias: dict = field(default_factory=dict)   # port -> {(x, y): [via names whose landing holds]}


def touching_places(shape, nodes, boxes):
    return [v for v in nodes if boxes[v].distance(shape) == 0]


def run_length(pitch, half, rule_length):
    """Fewest grid places in a row whose drawn extent reaches rule_length."""
    count = 1
    while (count - 1) * pitch + 2 * half < rule_length:
        count += 1
    return count


class Router:
    """CP-SAT router of one placed cell at one width and origin.

    Metal1 places lie on every device column and track, Metal2 places on the
    site grid's columns and the same tracks, joined to Metal1 by Via1.
    """

    def __init__(self, frame, width, origin, access_cap, span=True, metal2_tracks=None, min_access=2, label=""):
        self.f = frame
        self.label = label
        self.metal2_tracks = None if metal2_tracks is None else set(metal2_tracks)
        self.min_access = min_access
        self.nearby = {}
        self.use_span = span
        self.width = width
        self.origin = origin
        self.cap = access_cap
        t = frame.t
        self.pitch = frame.pitch
        low = t["edge_node"]
        first = -((origin - low) // self.pitch)
        last = first
        while self.x(last + 1) <= width - low:
            last += 1
        self.columns = list(range(first, last + 1))
        self.ntracks = len(frame.tracks)
        self.nets = list(frame.routed)
        x_offset, x_pitch, _, _ = frame.track_grid["Metal2"]
        self.m2_columns = []
        gx = x_offset
        while gx + t["m2_hx"] <= width - t["edge_m2"]:
            if gx - t["m2_hx"] >= t["edge_m2"]:
                self.m2_columns.append(gx)
            gx += x_pitch

    def x(self, column):
        return self.origin + self.f.offset(column)

    @property
    def part(self):
        where = f"{self.label} " if self.label else ""
        return f"{where}route w={self.width / 1000:.2f} x0={self.origin / 1000:.3f}{'' if self.use_span else ' unbounded'}"

    def box1(self, node):
        c, k = node
        return Box.around(self.x(c), self.f.tracks[k], self.f.t["node_hx"], self.f.t["node_hy"])

    def box2(self, node):
        gx, k = node
        return Box.around(gx, self.f.tracks[k], self.f.t["m2_hx"], self.f.t["m2_hy"])

    def via_shape(self, name, layer, x, y):
        b = self.f.vias[name][layer]
        return Box(x + b.x1, y + b.y1, x + b.x2, y + b.y2)

    def both(self, literals):
        """A literal that implies every one of literals."""
        if len(literals) == 1:
            return literals[0]
        joined = self.model.new_bool_var("")
        for literal in literals:
            self.model.add_implication(joined, literal)
        return joined

    def build(self):
        f, rule = self.f, self.f.rule
        m = cp_model.CpModel()
        self.model = m
        nets = self.nets
        nodes1 = [(c, k) for c in self.columns for k in range(self.ntracks)]
        nodes2 = [(gx, k) for gx in self.m2_columns for k in range(self.ntracks)]
        self.nodes1, self.nodes2 = nodes1, nodes2
        boxes1 = {v: self.box1(v) for v in nodes1}
        boxes2 = {v: self.box2(v) for v in nodes2}
        self.boxes1 = boxes1

        x1 = {(n, v): m.new_bool_var(f"m1_{n}_{v[0]}_{v[1]}") for n in nets for v in nodes1}
        x2 = {(n, v): m.new_bool_var(f"m2_{n}_{v[0]}_{v[1]}") for n in nets for v in nodes2}
        self.x1, self.x2 = x1, x2

        # SPAN: a net's metal stays within its terminals' columns and a margin. This narrows
        # the search only; an infeasible width is proven again without it.
        for n in nets if self.use_span else ():
            columns = [s.column for s in f.sites.values() if s.net == n and s.contacted]
            columns += [g.column for g in f.gates.values() if g.net == n]
            margin = PORT_MARGIN if n in f.ports else MARGIN
            low, high = min(columns) - margin, max(columns) + margin
            for v in nodes1:
                if not low <= v[0] <= high:
                    m.add(x1[n, v] == 0)
            for v in nodes2:
                if not self.x(low) <= v[0] <= self.x(high):
                    m.add(x2[n, v] == 0)
        for v in nodes1:
            m.add_at_most_one(x1[n, v] for n in nets)
        for v in nodes2:
            m.add_at_most_one(x2[n, v] for n in nets)

        # METAL2 TRACKS: a slice keeps its Metal2 off the lines that the join needs
        if self.metal2_tracks is not None:
            for v in nodes2:
                if v[1] not in self.metal2_tracks:
                    for n in nets:
                        m.add(x2[n, v] == 0)

        # SUPPLY SHAPES: rails, and straps whose length is a choice
        supply = [(box, None) for box in f.rails(self.width).values()]
        self.variant = {}
        for key, site in sorted(f.sites.items()):
            options = f.variants(site)
            if not options:
                continue
            if site.column < 0 or site.column > f.device_columns:
                raise SolveError(f"site outside the cell at column {site.column}")
            literals = {name: m.new_bool_var(f"strap_{key[0]}_{key[1]}_{name}") for name in options}
            m.add_exactly_one(literals.values())
            self.variant[key] = literals
            for name, literal in literals.items():
                supply.append((f.strap(site, self.x(site.column), name), literal))
        self.supply = supply
        for box, literal in supply:
            keep_out = rule["M1_e"] if literal is None else rule["M1_b"]
            for v in nodes1:
                if box.overlaps(boxes1[v]) or box.distance(boxes1[v]) < keep_out:
                    for n in nets:
                        if literal is None:
                            m.add(x1[n, v] == 0)
                        else:
                            m.add_implication(literal, x1[n, v].Not())

        # SPACING between Metal1 places of different nets
        self.conflicts(nodes1, boxes1, x1, rule["M1_b"])
        self.conflicts(nodes2, boxes2, x2, rule["Mn_b"])
        self.notches(nodes1, boxes1, x1, rule["M1_b"])

        # SIGNAL DIFFUSION: one contact on any track it covers, or several
        self.site_contacts = {}
        for key, site in sorted(f.sites.items()):
            if not site.contacted or site.net in f.supplies:
                continue
            literals = {}
            for k in site.tracks:
                v = (site.column, k)
                if v not in boxes1:
                    raise SolveError(f"diffusion at column {site.column} lies outside the routing grid")
                literal = m.new_bool_var(f"dcont_{key[0]}_{key[1]}_{k}")
                m.add_implication(literal, x1[site.net, v])
                literals[k] = literal
            m.add_bool_or(literals.values())
            self.site_contacts[key] = (site, literals)

        self.gates_and_bridges(x1)
        self.wide_metal(nodes1, x1)
        self.minimum_area(nodes1, x1, nodes2, x2)
        self.in_cell_vias(nodes1, boxes1, x1, nodes2, x2)
        self.crossings(x1, boxes1)
        self.connectivity(nodes1, boxes1, x1, nodes2, x2)
        self.pin_access(nodes1, boxes1, x1, nodes2, boxes2, x2)

        self.metal2_total = sum(x2.values()) + sum(self.vias.values())
        self.contact_total = (sum(lit for _, lits in self.site_contacts.values() for lit in lits.values())
                              + sum(lits["full"] for lits in self.variant.values() if len(lits) > 1))
        self.metal1_total = (sum(x1.values()) + sum(b for _, b in self.bridge.values())
                             + sum(c for _, c in self.contact.values()))
        self.decision = (list(x1.values()) + list(x2.values()) + list(self.vias.values())
                         + [b for _, b in self.bridge.values()] + [c for _, c in self.contact.values()]
                         + [lit for _, lits in self.site_contacts.values() for lit in lits.values()]
                         + [lit for lits in self.variant.values() for lit in lits.values()])
        for variable in list(x1.values()) + list(x2.values()) + list(self.vias.values()):
            m.add_hint(variable, 0)

    def conflicts(self, nodes, boxes, used, space):
        m, nets = self.model, self.nets
        for i, u in enumerate(nodes):
            for v in nodes[i + 1:]:
                if boxes[u].distance(boxes[v]) >= space:
                    continue
                for n in nets:
                    others = [used[o, v] for o in nets if o != n]
                    if others:
                        m.add(used[n, u] + sum(others) <= 1)

    def notches(self, nodes, boxes, used, space):
        """Two places of one net on a track that come closer than space without touching (two
        columns apart beside a tight pair) hold every place between them."""
        grid = set(nodes)
        for c, k in nodes:
            step = 2
            while (c + step, k) in grid:
                gap = boxes[c, k].distance(boxes[c + step, k])
                if gap >= space:
                    break
                if gap > 0:
                    between = [(c + i, k) for i in range(1, step)]
                    for n in self.nets:
                        for v in between:
                            self.model.add_bool_or([used[n, (c, k)].Not(), used[n, (c + step, k)].Not(),
                                                    used[n, v]])
                step += 1

    # GATE CONTACTS on any track where the pad clears the diffusion
    def gates_and_bridges(self, x1):
        f, t, rule, m = self.f, self.f.t, self.f.rule, self.model
        gates = f.gates
        activ = f.activ_boxes(self.x)
        pad, cut = t["pad_half"], rule["Cnt_a"] // 2

        def clear(poly, y=None, x=None):
            if any(poly.overlaps(a) or poly.distance(a) < rule["Gat_d"] for a in activ):
                return False
            if x is None:
                return True
            hole = Box.around(x, y, cut, cut)
            return all(hole.distance(a) >= rule["Cnt_e"] for a in activ)

        tracks = range(self.ntracks)
        self.bridge = {}
        self.contact = {}
        for c in range(0, f.device_columns + 1, 2):
            left, right = gates.get(c - 1), gates.get(c + 1)
            candidates = {g.net for g in (left, right) if g is not None}
            if len(candidates) != 1:
                continue
            net = candidates.pop()
            for k in tracks:
                y = f.tracks[k]
                # the gate lines that reach the bridge run its full height, on their full width
                reach = f.bridge_box(c, self.x, y)
                reach = Box(reach.x1 - (f.gate_half(c - 1) if c - 1 in gates else 0), reach.y1,
                            reach.x2 + (f.gate_half(c + 1) if c + 1 in gates else 0), reach.y2)
                if not clear(reach):
                    continue
                bridge = m.new_bool_var(f"bridge_{c}_{k}")
                self.bridge[c, k] = (net, bridge)
                if clear(Box.around(self.x(c), y, f.pad_half(c), pad), y, self.x(c)):
                    literal = m.new_bool_var(f"cont_{c}_{k}")
                    m.add_implication(literal, bridge)
                    self.contact[c, k] = (net, literal)
        for c, gate in gates.items():
            for k in tracks:
                y = f.tracks[k]
                if clear(Box.around(self.x(c), y, f.pad_half(c), pad), y, self.x(c)):
                    self.contact[c, k] = (gate.net, m.new_bool_var(f"cont_{c}_{k}"))
        for (c, k), (net, literal) in self.contact.items():
            if (c, k) not in self.boxes1:
                m.add(literal == 0)
                continue
            m.add_implication(literal, x1[net, (c, k)])

        # a pad on a gate of a tight pair reaches within Gat_b of the other gate's line, so it
        # stands only where the bridge between the two fills the gap on its track
        for column in f.tight:
            for gate in (column - 1, column + 1):
                for k in tracks:
                    if (gate, k) not in self.contact:
                        continue
                    literal = self.contact[gate, k][1]
                    if (column, k) in self.bridge:
                        m.add_implication(literal, self.bridge[column, k][1])
                    else:
                        m.add(literal == 0)

        # contacts on one track keep Cnt_b, which at a tight pair holds two gates of one net apart
        on_track = sorted(self.contact)
        for i, (c, k) in enumerate(on_track):
            for d, k2 in on_track[i + 1:]:
                if k2 == k and abs(self.x(d) - self.x(c)) - rule["Cnt_a"] < rule["Cnt_b"]:
                    m.add_bool_or([self.contact[c, k][1].Not(), self.contact[d, k][1].Not()])

        # one pad track for the poly that meets a gate column
        for c in gates:
            touching = [(k, lit) for (cc, k), (_, lit) in self.contact.items() if cc == c]
            touching += [(k, lit) for (cc, k), (_, lit) in self.bridge.items() if abs(cc - c) == 1]
            for i, (k, first) in enumerate(touching):
                for k2, second in touching[i + 1:]:
                    if k != k2:
                        m.add_bool_or([first.Not(), second.Not()])

        for c, gate in gates.items():
            ways = [lit for (cc, _), (_, lit) in self.contact.items() if cc == c]
            for side in (-1, 1):
                near, far = c + side, c + 2 * side
                for (cc, k), (_, bridge) in self.bridge.items():
                    if cc != near:
                        continue
                    if (near, k) in self.contact:
                        ways.append(self.contact[near, k][1])
                    if far in gates and (far, k) in self.contact:
                        ways.append(self.both([bridge, self.contact[far, k][1]]))
            if not ways:
                raise SolveError(f"gate at column {c} has no place for a contact")
            m.add_bool_or(ways)

    # CROSSINGS: a net with terminals on both sides of a column boundary crosses it on a
    # track, in poly or under a Via1 landing, because Metal2 runs only vertically. Implied
    # by connectivity, and stated so that a crowded boundary is seen at once.
    def crossings(self, x1, boxes1):
        f, m = self.f, self.model
        grid = set(self.nodes1)
        reach = {}
        for gx, k in self.nodes2:
            metal1 = self.via_shape(IN_CELL_VIA, "Metal1", gx, f.tracks[k])
            columns = [c for c, _ in touching_places(metal1, self.nodes1, boxes1)]
            if columns:
                reach[gx, k] = (min(columns), max(columns))
        terminals = {}
        for site in f.sites.values():
            if site.contacted and site.net in self.nets:
                terminals.setdefault(site.net, set()).add(site.column)
        for gate in f.gates.values():
            if gate.net in self.nets:
                terminals.setdefault(gate.net, set()).add(gate.column)
        for net, columns in terminals.items():
            for c in range(min(columns), max(columns)):
                ways = [self.both([x1[net, (c, k)], x1[net, (c + 1, k)]]) for k in range(self.ntracks)
                        if (c, k) in grid and (c + 1, k) in grid]
                ways += [literal for (d, _), (owner, literal) in self.bridge.items()
                         if owner == net and d in (c, c + 1)]
                ways += [self.vias[net, v] for v, (low, high) in reach.items() if low <= c < high]
                m.add_bool_or(ways)

    # WIDE METAL: a block two tracks high and longer than M1_e_cr keeps M1_e from other runs as long
    def wide_metal(self, nodes1, x1):
        t, rule, m, nets = self.f.t, self.f.rule, self.model, self.nets
        across = run_length(t["track_pitch"], t["node_hy"], rule["M1_e_w"])

        # columns grow apart at long gates, so a run's length is measured from where it starts
        def along_from(c):
            count = 1
            while self.x(c + count - 1) - self.x(c) + 2 * t["node_hx"] < rule["M1_e_cr"] + 1:
                count += 1
            return count

        if max(2 * t["node_hy"], 2 * t["node_hx"]) >= rule["M1_e_w"]:
            raise SolveError("a single Metal1 place is already wide metal; the model does not cover it")
        if t["track_pitch"] - 2 * t["node_hy"] >= rule["M1_e"]:
            return
        grid = set(nodes1)
        runs = {}
        for c in self.columns:
            window = [c + i for i in range(along_from(c))]
            for k in range(self.ntracks):
                row = [(cc, k) for cc in window]
                if not all(v in grid for v in row):
                    continue
                for n in nets:
                    run = m.new_bool_var("")
                    m.add_bool_or([x1[n, v].Not() for v in row] + [run])
                    runs[n, c, k] = run
        for c in self.columns:
            for k in range(self.ntracks - across + 1):
                block = [(c + i, k + j) for i in range(along_from(c)) for j in range(across)]
                if not all(v in grid for v in block):
                    continue
                for n in nets:
                    wide = m.new_bool_var("")
                    m.add_bool_or([x1[n, v].Not() for v in block] + [wide])
                    for side in (k - 1, k + across):
                        others = [runs[o, c, side] for o in nets if o != n and (o, c, side) in runs]
                        if others:
                            m.add(wide + sum(others) <= 1)

    # MINIMUM AREA: a Metal1 place joins a neighbour on the next track or a run long enough
    def minimum_area(self, nodes1, x1, nodes2, x2):
        t, rule, m, nets = self.f.t, self.f.rule, self.model, self.nets
        tall = 2 * t["node_hx"] * (t["track_pitch"] + 2 * t["node_hy"])
        if tall < rule["M1_d"] * 1000:
            raise SolveError("two Metal1 places on neighbouring tracks are under M1_d")
        # columns stand closer at a tight pair, so a run's area is measured from where it starts
        def along_from(start):
            count = 1
            while ((self.x(start + count - 1) - self.x(start) + 2 * t["node_hx"]) * 2 * t["node_hy"]
                   < rule["M1_d"] * 1000):
                count += 1
            return count

        longest = max(along_from(c) for c in self.columns)
        grid1 = set(nodes1)
        for n in nets:
            for c, k in nodes1:
                ways = [x1[n, u] for u in ((c, k - 1), (c, k + 1)) if u in grid1]
                for start in range(c - longest + 1, c + 1):
                    along = along_from(start)
                    if start + along - 1 < c:
                        continue
                    row = [(start + i, k) for i in range(along)]
                    if along > 1 and all(u in grid1 for u in row):
                        ways.append(self.both([x1[n, u] for u in row if u != (c, k)]))
                m.add_bool_or(ways).only_enforce_if(x1[n, (c, k)])

        # Metal2 runs vertically, so its pieces grow by tracks
        height = 1
        while 2 * t["m2_hx"] * ((height - 1) * t["track_pitch"] + 2 * t["m2_hy"]) < rule["Mn_d"] * 1000:
            height += 1
        grid2 = set(nodes2)
        for n in nets:
            for gx, k in nodes2:
                if height == 1:
                    continue
                ways = []
                for start in range(k - height + 1, k + 1):
                    column = [(gx, start + j) for j in range(height)]
                    if all(u in grid2 for u in column):
                        ways.append(self.both([x2[n, u] for u in column if u != (gx, k)]))
                if ways:
                    m.add_bool_or(ways).only_enforce_if(x2[n, (gx, k)])
                else:
                    m.add(x2[n, (gx, k)] == 0)

    def landing(self, literal, net, metal1, nodes1, boxes1, x1):
        """Constraints of a Via1's Metal1 landing, present when literal holds.

        The landing must touch the net's Metal1, no other net may touch it, and
        supply metal keeps M1_b from it. A place of the same net that comes
        closer than M1_b without touching the landing must join a place that
        does, or it leaves a notch. Other nets' clearance is keep_clear's.
        """
        m, rule, nets = self.model, self.f.rule, self.nets
        touching, near, notches = self.around(metal1, nodes1, boxes1)
        if not touching:
            m.add(literal == 0)
            return
        m.add_bool_or([x1[net, v] for v in touching]).only_enforce_if(literal)
        for box, strap in self.supply:
            if box.overlaps(metal1) or box.distance(metal1) < rule["M1_b"]:
                if strap is None:
                    m.add(literal == 0)
                    return
                m.add_implication(literal, strap.Not())
        touched = set(touching)
        for v in touching:
            for o in nets:
                if o != net:
                    m.add_implication(literal, x1[o, v].Not())
        for v in near:
            c, k = v
            joins = [x1[net, u] for u in ((c - 1, k), (c + 1, k), (c, k - 1), (c, k + 1)) if u in touched]
            m.add_bool_or(joins + [literal.Not(), x1[net, v].Not()])

        # the wire drawn between two tracks of one column must not leave a notch either, as the
        # landing stands taller than a track's wire
        for c, k in notches:
            m.add_bool_or([literal.Not(), x1[net, (c, k)].Not(), x1[net, (c, k + 1)].Not()])

    def keep_clear(self, literal, net, metal1, nodes1, boxes1, x1):
        """Other nets keep M1_b from a Via1 landing, which is taller than a track's wire and
        so reaches towards both neighbouring tracks."""
        _, near, _ = self.around(metal1, nodes1, boxes1)
        for v in near:
            for o in self.nets:
                if o != net:
                    self.model.add_implication(literal, x1[o, v].Not())

    def around(self, metal1, nodes1, boxes1):
        """Places that touch a landing, places that come within M1_b of it without touching, and
        the columns and tracks whose join between two tracks does so; the same for every net."""
        key = (metal1, len(nodes1))
        if key not in self.nearby:
            rule, hx = self.f.rule, self.f.t["node_hx"]
            touching = [v for v in nodes1 if boxes1[v].distance(metal1) == 0]
            near = [v for v in nodes1 if 0 < boxes1[v].distance(metal1) < rule["M1_b"]]
            grid = set(nodes1)
            notches = []
            for c, k in nodes1:
                if (c, k + 1) not in grid:
                    continue
                join = Box(self.x(c) - hx, self.f.tracks[k], self.x(c) + hx, self.f.tracks[k + 1])
                if 0 < join.distance(metal1) < rule["M1_b"]:
                    notches.append((c, k))
            self.nearby[key] = (touching, near, notches)
        return self.nearby[key]

    # VIA1 between Metal1 and the in-cell Metal2
    def in_cell_vias(self, nodes1, boxes1, x1, nodes2, x2):
        f, rule, m, nets = self.f, self.f.rule, self.model, self.nets
        self.vias = {}
        for gx, k in nodes2:
            y = f.tracks[k]
            metal1 = self.via_shape(IN_CELL_VIA, "Metal1", gx, y)
            for n in nets:
                literal = m.new_bool_var(f"via_{n}_{gx}_{k}")
                self.vias[n, (gx, k)] = literal
                m.add_implication(literal, x2[n, (gx, k)])
                self.landing(literal, n, metal1, nodes1, boxes1, x1)
                self.keep_clear(literal, n, metal1, nodes1, boxes1, x1)
        cut = {v: self.via_shape(IN_CELL_VIA, "Via1", v[0], f.tracks[v[1]]) for v in nodes2}
        for i, u in enumerate(nodes2):
            for v in nodes2[i + 1:]:
                if cut[u].distance(cut[v]) < rule["V1_b"]:
                    m.add(sum(self.vias[n, u] for n in nets) + sum(self.vias[n, v] for n in nets) <= 1)
        self.cuts = cut

    # CONNECTIVITY: each net's graph of places, vias, contacts and poly; a net that falls
    # apart in a solution is cut away and the stage solved again
    def connectivity(self, nodes1, boxes1, x1, nodes2, x2):
        f = self.f
        grid1, grid2 = set(nodes1), set(nodes2)
        self.graphs = {}
        for n in self.nets:
            used = {("1", v): x1[n, v] for v in nodes1}
            used.update({("2", v): x2[n, v] for v in nodes2})
            used.update({("via", v): self.vias[n, v] for v in nodes2})
            edges = []
            for c, k in nodes1:
                for u in ((c + 1, k), (c, k + 1)):
                    if u in grid1:
                        edges.append((("1", (c, k)), ("1", u), ()))
            for gx, k in nodes2:
                if (gx, k + 1) in grid2:
                    edges.append((("2", (gx, k)), ("2", (gx, k + 1)), ()))
                edges.append((("via", (gx, k)), ("2", (gx, k)), ()))
                metal1 = self.via_shape(IN_CELL_VIA, "Metal1", gx, f.tracks[k])
                for u in touching_places(metal1, nodes1, boxes1):
                    edges.append((("via", (gx, k)), ("1", u), ()))
            fixed = []
            for key, (site, literals) in sorted(self.site_contacts.items()):
                if site.net != n:
                    continue
                used["site", key] = True
                fixed.append(("site", key))
                for k, literal in literals.items():
                    edges.append((("site", key), ("1", (site.column, k)), (literal,)))
            for c, gate in sorted(f.gates.items()):
                if gate.net != n:
                    continue
                used["gate", c] = True
                fixed.append(("gate", c))
                for (cc, k), (_, literal) in self.contact.items():
                    if cc == c:
                        edges.append((("gate", c), ("1", (c, k)), (literal,)))
            for (d, k), (owner, bridge) in self.bridge.items():
                if owner != n:
                    continue
                used["bridge", (d, k)] = bridge
                for side in (d - 1, d + 1):
                    if side in f.gates and f.gates[side].net == n:
                        edges.append((("bridge", (d, k)), ("gate", side), ()))
                if (d, k) in self.contact:
                    edges.append((("bridge", (d, k)), ("1", (d, k)), (self.contact[d, k][1],)))
            self.graphs[n] = (used, edges, fixed)

    # PIN ACCESS on the block router's grid
    def pin_access(self, nodes1, boxes1, x1, nodes2, boxes2, x2):
        f, t, rule, m, nets = self.f, self.f.t, self.f.rule, self.model, self.nets
        x_offset, x_pitch, _, _ = f.track_grid["Metal2"]
        _, _, y_offset, y_pitch = f.track_grid["Metal1"]
        grid_x = [x_offset + j * x_pitch for j in range(self.width // x_pitch + 1)]
        low, high = f.tracks[0] - t["node_hy"], f.tracks[-1] + t["node_hy"]
        grid_y = [y for y in (y_offset + j * y_pitch for j in range(f.height // y_pitch + 1)) if low <= y <= high]
        grid1 = set(nodes1)
        links = {}
        for c, k in nodes1:
            if (c, k + 1) in grid1:
                links[(c, k), (c, k + 1)] = Box(self.x(c) - t["node_hx"], f.tracks[k],
                                                self.x(c) + t["node_hx"], f.tracks[k + 1])
        self.access = {}
        self.access_ways = {}
        counts = {}
        for port in f.ports:
            if port not in nets:
                continue
            points = []
            self.access_ways[port] = {}
            for gx in grid_x:
                for gy in grid_y:
                    centre = Box(gx, gy, gx, gy)
                    anchors = [[x1[port, v]] for v in nodes1 if boxes1[v].contains(centre)]
                    anchors += [[x1[port, a], x1[port, b]] for (a, b), box in links.items()
                                if box.contains(centre)]
                    if not anchors:
                        continue
                    ways = {}
                    for name in ACCESS_VIAS:
                        metal1 = self.via_shape(name, "Metal1", gx, gy)
                        if metal1.x1 < t["edge_m1"] or metal1.x2 > self.width - t["edge_m1"]:
                            continue
                        literal = m.new_bool_var("")
                        m.add_bool_or([self.both(group) for group in anchors]).only_enforce_if(literal)
                        self.landing(literal, port, metal1, nodes1, boxes1, x1)
                        self.keep_clear(literal, port, metal1, nodes1, boxes1, x1)
                        metal2 = self.via_shape(name, "Metal2", gx, gy)
                        cut = self.via_shape(name, "Via1", gx, gy)
                        for v in nodes2:
                            if boxes2[v].distance(metal2) < rule["Mn_b"]:
                                for o in nets:
                                    if o != port:
                                        m.add_implication(literal, x2[o, v].Not())
                            if self.cuts[v].distance(cut) < rule["V1_b"]:
                                for o in nets:
                                    m.add_implication(literal, self.vias[o, v].Not())
                        ways[name] = literal
                    if not ways:
                        continue
                    point = m.new_bool_var(f"ap_{port}_{gx}_{gy}")
                    m.add_bool_or(list(ways.values())).only_enforce_if(point)
                    points.append(((gx, gy), point))
                    self.access_ways[port][gx, gy] = ways
            self.access[port] = points
            if not points:
                m.add_bool_or([])
                continue
            count = sum(p for _, p in points)
            least = self.min_access.get(port, 2) if isinstance(self.min_access, dict) else self.min_access
            m.add(count >= least)
            capped = m.new_int_var(0, self.cap, f"acc_{port}")
            m.add(capped <= count)
            counts[port] = capped
        self.access_total = sum(counts.values()) if counts else 0

    def stage(self, cell, stage, limit, rounds, log, objective=None, sense="min"):
        """Solve one stage to a proof, adding connectivity cuts until every net is whole.

        The cuts only remove solutions in which a net falls apart, so an optimum
        or an infeasibility of the cut model holds for the whole model. The
        deterministic limit covers every round of the stage together.
        """
        m = self.model
        set_objective(m, objective, sense)
        spent = 0.0
        for count in range(1, rounds + 1):
            solver, status, spent, added = solve_round(m, self.graphs, self.decision, limit, spent, no_probing)
            name = solver.status_name(status)
            value = solver.objective_value if (objective is not None and status == cp_model.OPTIMAL) else 0.0
            if added:
                continue
            record = StageRecord(cell, self.part, stage, name, value, spent, float(limit), count)
            log.add(record)
            progress(record)
            if status == cp_model.INFEASIBLE and stage == "legal":
                return None
            if status != cp_model.OPTIMAL:
                raise SolveError(f"{cell}: {self.part}: stage {stage} ended {name} "
                                 f"(deterministic time {spent:.3f} of {limit}, round {count})")
            return solver
        record = StageRecord(cell, self.part, stage, "ROUNDS", 0.0, spent, float(limit), rounds)
        log.add(record)
        progress(record)
        raise SolveError(f"{cell}: {self.part}: stage {stage} still had a net in pieces after {rounds} rounds "
                         f"of connectivity cuts")

    def feasible(self, cell, limit, rounds, log):
        """Stage one; returns False only when infeasibility is proven."""
        return self.stage(cell, "legal", limit, rounds, log) is not None

    def optimise(self, cell, limit, rounds, log):
        m = self.model
        stages = [("metal2", self.metal2_total, "min"), ("access", self.access_total, "max"),
                  ("contacts", self.contact_total, "max"), ("metal1", self.metal1_total, "min")]
        solver = None
        for stage, objective, sense in stages:
            if isinstance(objective, int):
                continue
            solver = self.stage(cell, stage, limit, rounds, log, objective, sense)
            m.add(objective == int(round(solver.objective_value)))
        if solver is None:
            solver = self.stage(cell, "final", limit, rounds, log)
        return self.result(solver)

    def result(self, solver):
        value = solver.value
        metal1 = {n: {v for v in self.nodes1 if value(self.x1[n, v])} for n in self.nets}
        metal2 = {n: {v for v in self.nodes2 if value(self.x2[n, v])} for n in self.nets}
        vias = {n: {v for v in self.nodes2 if value(self.vias[n, v])} for n in self.nets}
        variant = {key: next(name for name, lit in lits.items() if value(lit))
                   for key, lits in self.variant.items()}
        contacts = {key: sorted(k for k, lit in lits.items() if value(lit))
                    for key, (_, lits) in self.site_contacts.items()}
        bridges = {c: net for c, (net, lit) in self.bridge.items() if value(lit)}
        gate_contacts = {c: net for c, (net, lit) in self.contact.items() if value(lit)}
        access = {port: [point for point, lit in points if value(lit)]
                  for port, points in self.access.items()}
        access_vias = {port: {point: [name for name, lit in self.access_ways[port][point].items() if value(lit)]
                              for point in points}
                       for port, points in access.items()}
        return Routing(self.width, self.origin, self.columns, variant, contacts, metal1, metal2, vias,
                       bridges, gate_contacts, access, access_vias=access_vias)


def no_probing(parameters):
    # probing costs more wall time each round than it saves over many short rounds
    parameters.cp_model_probing_level = 0


def solve_round(model, graphs, decision, limit, spent, tune, rehint=True):
    """One solve of a stage within what is left of its limit, and connectivity cuts on a solution
    with a net in pieces; returns the solver, its status, the time spent so far and the cuts added.
    With rehint, or after cuts, the next solve starts from this solution less its floating pieces."""
    solver = single_solver(max(float(limit) - spent, 1e-6))
    tune(solver.parameters)
    status = solver.solve(model)
    spent += solver.response_proto.deterministic_time
    added = 0
    if status == cp_model.OPTIMAL:
        dropped = set()
        added = cut_pieces(model, graphs, solver, dropped)
        if rehint or added:
            model.clear_hints()
            for variable in decision:
                model.add_hint(variable, 0 if variable.index in dropped else solver.value(variable))
    return solver, status, spent, added


def boundary(region, edges, used, value):
    """One literal for each edge that leaves region, which any path out must set."""
    clause = []
    for a, b, literals in edges:
        if (a in region) == (b in region):
            continue
        inside, outside = (a, b) if a in region else (b, a)
        candidates = [lit for lit in (used[outside], *literals, used[inside]) if lit is not True]
        if not candidates:
            return None
        false = [lit for lit in candidates if not value(lit)]
        clause.append(false[0] if false else candidates[0])
    return clause


def cut_pieces(model, graphs, solver, dropped):
    """Add a cut for every piece of a net in the solution; returns how many.

    graphs holds each net's (used, edges, fixed): the literal of each node, the edges with the
    literals that must hold for them, and the terminals that every piece must reach.

    The variables of pieces that reach no terminal go into dropped.
    """
    added = 0
    for n, (used, edges, fixed) in graphs.items():
        def value(literal):
            return literal is True or bool(solver.boolean_value(literal))

        present = {node for node, literal in used.items() if value(literal)}
        neighbours = {node: [] for node in present}
        for a, b, literals in edges:
            if a in present and b in present and all(value(lit) for lit in literals):
                neighbours[a].append(b)
                neighbours[b].append(a)
        pieces, seen = [], set()
        for node in sorted(present, key=repr):
            if node in seen:
                continue
            piece, stack = set(), [node]
            seen.add(node)
            while stack:
                item = stack.pop()
                piece.add(item)
                for other in neighbours[item]:
                    if other not in seen:
                        seen.add(other)
                        stack.append(other)
            pieces.append(piece)
        if len(pieces) < 2:
            continue
        reach = {}
        for a, b, literals in edges:
            reach.setdefault(a, []).append((b, literals))
            reach.setdefault(b, []).append((a, literals))
        for piece in pieces:
            anchored = any(node in piece for node in fixed)
            if anchored and all(node in piece for node in fixed):
                continue
            if not anchored:
                dropped.update(used[node].index for node in piece if used[node] is not True)
                clause = boundary(piece, edges, used, value)
                if clause is None:
                    raise SolveError(f"net {n}: a piece cannot be cut away")
                clause += [used[node].Not() for node in piece if used[node] is not True]
                model.add_bool_or(clause)
                added += 1
                continue
            # A path from this piece to a terminal outside it leaves every ring of places
            # around the piece, so one cut a ring asks for several steps at once.
            region = set(piece)
            for _ in range(LAYERS):
                clause = boundary(region, edges, used, value)
                if clause is None:
                    if region == piece:
                        raise SolveError(f"net {n}: a piece cannot be cut away")
                    break
                model.add_bool_or(clause)
                added += 1
                grown = set(region)
                for node in region:
                    grown.update(other for other, _ in reach.get(node, ()))
                if all(node in grown for node in fixed) or grown == region:
                    break
                region = grown
    return added


def route(frame, cell, limit, log, access_cap, extra_sites, rounds=ROUNDS, metal2_tracks=None, min_access=2,
          label=""):
    """Route at the narrowest width and leftmost origin that a proof does not rule out.

    Returns None when every width and origin is proven unroutable.
    """
    t = frame.t
    device_span = frame.offset(frame.device_columns)
    first = t["first_column"]
    minimum = first + device_span + t["act_half"] + t["edge_act"]
    width = -(-minimum // frame.site_width) * frame.site_width
    for extra in range(extra_sites + 1):
        origin = first
        while origin + device_span + t["act_half"] + t["edge_act"] <= width + extra * frame.site_width:
            # the span only narrows the search, so a width it rules out is proven without it
            for span in (True, False):
                router = Router(frame, width + extra * frame.site_width, origin, access_cap, span,
                                metal2_tracks, min_access, label)
                router.build()
                if router.feasible(cell, limit, rounds, log):
                    return router.optimise(cell, limit, rounds, log)
            origin += frame.pitch
    return None
