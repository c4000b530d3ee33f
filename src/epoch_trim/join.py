from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .geometry import Box
from .route import ROUNDS, solve_round
from .solve import SolveError, StageRecord, progress, set_objective, single_solver

PREFERRED_VIAS = ("Via1_XY", "Via1_YY")     # an XY landing keeps M1_b from one 0.42 um above it
# The join draws the kit's via of the same Metal1 landing with a flat Metal2 pad (0.29 by 0.20 um),
# which keeps Mn_b from wires on the lines 0.42 um above and below, where a tall pad would not.
JOIN_VIAS = {"Via1_XY": "Via1_XX", "Via1_YY": "Via1_YX"}
JOIN_PAD = "Via1_XX"
SPAN_MARGIN = 1                             # sites a net's join may run past its outermost slices


def whole_relaxation(parameters):
    # the flows' linear relaxation guides the search only when it is kept whole
    parameters.linearization_level = 2


class JoinError(SolveError):
    """A join that cannot succeed; slices names the slices whose Metal2 stands in the way, and
    pins the pins whose two free points it could not keep."""

    def __init__(self, message, slices=(), pins=()):
        super().__init__(message)
        self.slices = tuple(slices)
        self.pins = tuple(pins)


@dataclass
class Piece:
    """One routed slice, set in the cell at offset (a whole number of sites)."""
    name: str
    offset: int
    width: int
    nets: set                   # nets that leave the slice
    metal2: list                # (net, Box) in cell coordinates, wires and via pads
    cuts: list                  # Box of each in-slice Via1 cut
    points: dict                # net -> {(x, y): [via names whose landing the slice holds clear]}
    rows: tuple                 # y ranges of the rows it stands in
    pins: frozenset = frozenset()   # cell pins drawn in it, whose points count as the pin's


@dataclass
class Join:
    width: int
    wires: dict                 # net -> [Box] of Metal2
    vias: dict                  # net -> [((x, y), via name)]
    free: dict                  # pin -> [(x, y)] access points left free for the block router
    nodes: int = 0
    edges: int = 0
    bounded: bool = True
    stages: list = field(default_factory=list)


def clear_of_rails(box, rails, t, rule):
    """Whether a Metal2 box keeps Mn_b from the via stack's pad on every rail centred at rails (y)."""
    keep = t["rail_half"] + rule["Mn_b"]
    return all(box.y2 <= y - keep or box.y1 >= y + keep for y in rails)


def grid_lines(width, height, t, rule, track_grid, rails=None):
    """x of the vertical and y of the horizontal join lines inside the cell, whose rails lie at
    rails (y; the bottom and top edge by default)."""
    x_offset, x_pitch, _, _ = track_grid["Metal2"]
    _, _, y_offset, y_pitch = track_grid["Metal2"]
    half = rule["Mn_a"] // 2
    xs, x = [], x_offset
    while x + half <= width - t["edge_m2"]:
        if x - half >= t["edge_m2"]:
            xs.append(x)
        x += x_pitch
    reach = max(half, t["m2_hy"])
    rails = (0, height) if rails is None else rails
    ys, y = [], y_offset
    while y <= height:
        if clear_of_rails(Box(0, y - reach, 0, y + reach), rails, t, rule):
            ys.append(y)
        y += y_pitch
    return xs, ys


def passing(pieces, nets):
    """{(slice name, row): [nets that must run past it in that row]}: a net passes every slice of a
    row that lies strictly between its outermost slices there and does not hold it."""
    result = {}
    for row in sorted({row for p in pieces for row in p.rows}):
        line = sorted((p for p in pieces if row in p.rows), key=lambda p: p.offset)
        for p in line:
            result[p.name, row] = []
        for net in nets:
            holders = [i for i, p in enumerate(line) if net in p.nets]
            for i in range(min(holders, default=0) + 1, max(holders, default=0)):
                if net not in line[i].nets:
                    result[line[i].name, row].append(net)
    return result


def open_lines(piece, ys, rule, row=None):
    """Join lines of a row that a Metal2 wire can follow across the whole slice."""
    half = rule["Mn_a"] // 2
    low, high = row or piece.rows[0]
    lines = []
    for y in ys:
        if not low <= y <= high:
            continue
        wire = Box(piece.offset, y - half, piece.offset + piece.width, y + half)
        if all(box.distance(wire) >= rule["Mn_b"] for _, box in piece.metal2):
            lines.append(y)
    return lines


def check_counts(pieces, nets, pins, ys, rule):
    """Stop in seconds where a join cannot succeed: too many nets past a slice for the lines it
    leaves open, or a pin with fewer than two access points to keep free."""
    for (name, row), through in passing(pieces, nets).items():
        piece = next(p for p in pieces if p.name == name)
        lines = open_lines(piece, ys, rule, row)
        if len(through) > len(lines):
            raise JoinError(f"slice {name}: {len(through)} nets must pass it ({', '.join(sorted(through))}) and "
                            f"its Metal2 leaves {len(lines)} join lines open", slices=[name])
    for pin in pins:
        points = sum(len(p.points.get(pin, {})) for p in pieces if pin in p.pins)
        if points < 2:
            raise JoinError(f"pin {pin}: {points} access points in its slices, and the join must leave two free")


class Joiner:
    """CP-SAT model that joins routed slices on Metal2, on the block router's grid."""

    def __init__(self, cell, pieces, nets, pins, width, height, t, rule, vias, track_grid, cap, bounded=True,
                 least=None, hints=None, rails=None):
        self.cell = cell
        self.given = least or {}        # net -> least Metal2 of that net joined on its own
        self.hints = hints or {}        # ("node" | "edge" | "via", net, place) -> value from that join
        self.pieces = pieces
        self.nets = sorted(nets)
        self.pins = sorted(pins)
        self.width, self.height = width, height
        self.t, self.rule, self.via = t, rule, vias
        self.cap = cap
        self.bounded = bounded
        self.rails = rails
        self.xs, self.ys = grid_lines(width, height, t, rule, track_grid, rails)
        self.site = track_grid["Metal2"][1]
        self.line_pitch = track_grid["Metal2"][3]

    @property
    def part(self):
        return "join" if self.bounded else "join unbounded"

    def via_shape(self, name, layer, x, y):
        b = self.via[name][layer]
        return Box(x + b.x1, y + b.y1, x + b.x2, y + b.y2)

    def build(self):
        m = cp_model.CpModel()
        self.model = m
        rule, half = self.rule, self.rule["Mn_a"] // 2
        nodes = [(x, y) for x in self.xs for y in self.ys]
        grid = set(nodes)
        edges = []
        for x, y in nodes:
            for other in ((x + self.site, y), (x, y + self.line_pitch)):
                if other in grid:
                    edges.append(((x, y), other))
        self.edges_all = edges

        # span of each net: its slices and a margin
        span = {}
        for n in self.nets:
            held = [p for p in self.pieces if n in p.nets]
            low = min(p.offset for p in held) - SPAN_MARGIN * self.site
            high = max(p.offset + p.width for p in held) + SPAN_MARGIN * self.site
            span[n] = (low, high) if self.bounded else (-1, self.width + 1)

        self.node = {(n, v): m.new_bool_var(f"n_{n}_{v[0]}_{v[1]}") for n in self.nets for v in nodes
                     if span[n][0] <= v[0] <= span[n][1]}
        self.edge = {(n, e): m.new_bool_var(f"e_{n}_{e[0][0]}_{e[0][1]}_{e[1][0]}_{e[1][1]}")
                     for n in self.nets for e in edges if (n, e[0]) in self.node and (n, e[1]) in self.node}

        # join vias at the slices' access points, with the landing the slice holds clear
        self.points = {}            # (net, point) -> (piece, via name)
        for piece in self.pieces:
            for n, points in piece.points.items():
                if n not in self.nets:
                    continue
                for point, names in points.items():
                    if (n, point) not in self.node:
                        continue
                    name = next((v for v in PREFERRED_VIAS if v in names), None)
                    if name is not None:
                        self.points[n, point] = (piece, name)
        self.vias = {key: m.new_bool_var(f"v_{key[0]}_{key[1][0]}_{key[1][1]}") for key in self.points}

        # shapes: node stubs, wires and via pads, each with a literal per net
        stub = {v: Box.around(v[0], v[1], half, half) for v in nodes}
        wire = {e: Box(e[0][0] - half, e[0][1] - half, e[1][0] + half, e[1][1] + half) for e in edges}
        pad = {v: self.via_shape(JOIN_PAD, "Metal2", v[0], v[1]) for v in nodes}
        shapes = {}                 # shape key -> (Box, {net: literal})
        for (n, v), literal in self.node.items():
            shapes.setdefault(("node", v), (stub[v], {}))[1][n] = literal
        for (n, e), literal in self.edge.items():
            shapes.setdefault(("edge", e), (wire[e], {}))[1][n] = literal
        for (n, v), literal in self.vias.items():
            shapes.setdefault(("pad", v), (pad[v], {}))[1][n] = literal
        self.shapes = shapes

        # STRUCTURE: a wire holds its ends, a via its node, and a node has a wire or a via
        incident = {}
        for e in edges:
            for v in e:
                incident.setdefault(v, []).append(e)
        for (n, e), literal in self.edge.items():
            m.add_implication(literal, self.node[n, e[0]])
            m.add_implication(literal, self.node[n, e[1]])
        for (n, v), literal in self.vias.items():
            m.add_implication(literal, self.node[n, v])
        for (n, v), literal in self.node.items():
            ways = [self.edge[n, e] for e in incident.get(v, []) if (n, e) in self.edge]
            if (n, v) in self.vias:
                ways.append(self.vias[n, v])
            m.add_bool_or(ways).only_enforce_if(literal)
        for v in nodes:
            m.add_at_most_one(self.node[n, v] for n in self.nets if (n, v) in self.node)

        # SPACING between join shapes: other nets keep Mn_b, and the same net either touches or
        # is bridged by a wire that touches both, so that no notch is left
        def ends(key):
            return key[1] if key[0] == "edge" else (key[1],)

        keys = sorted(shapes)
        buckets = {}
        reach = rule["Mn_b"] + 2 * max(half, self.t["m2_hy"]) + max(self.site, 1)
        for key in keys:
            box = shapes[key][0]
            buckets.setdefault((box.x1 // reach, box.y1 // reach), []).append(key)
        for key in keys:
            box, literals = shapes[key]
            bx, by = box.x1 // reach, box.y1 // reach
            near = [other for dx in (-1, 0, 1) for dy in (-1, 0, 1)
                    for other in buckets.get((bx + dx, by + dy), []) if other > key]
            for other in near:
                obox, oliterals = shapes[other]
                gap = box.distance(obox)
                if gap >= rule["Mn_b"]:
                    continue
                for n, literal in literals.items():
                    others = [lit for o, lit in oliterals.items() if o != n]
                    if others:
                        m.add(literal + sum(others) <= 1)
                    if gap > 0 and n in oliterals:
                        candidates = {e for v in ends(key) + ends(other) for e in incident.get(v, [])}
                        bridges = [self.edge[n, e] for e in sorted(candidates) if (n, e) in self.edge
                                   and wire[e].distance(box) == 0 and wire[e].distance(obox) == 0
                                   and ("edge", e) not in (key, other)]
                        m.add_bool_or(bridges + [literal.Not(), oliterals[n].Not()])

        # FIXED SHAPES of the slices, each slice's behind an assumption so that a join proven
        # infeasible can name the slices whose Metal2 it needed
        self.keep = {}
        for piece in self.pieces:
            if not piece.metal2 and not piece.cuts:
                continue
            keep = m.new_bool_var(f"keep_{piece.name}")
            self.keep[keep.index] = (keep, ("slice", piece.name))
            for key, (box, literals) in shapes.items():
                for net, fixed in piece.metal2:
                    gap = box.distance(fixed)
                    if gap >= rule["Mn_b"]:
                        continue
                    for n, literal in literals.items():
                        if n != net or gap > 0:
                            m.add_implication(keep, literal.Not())
            for (n, v), literal in self.vias.items():
                cut = self.via_shape("Via1_XY", "Via1", v[0], v[1])
                if any(cut.distance(fixed) < rule["V1_b"] for fixed in piece.cuts):
                    m.add_implication(keep, literal.Not())

        # JOIN VIAS among themselves: cuts keep V1_b and landings M1_b
        keys = sorted(self.vias)
        for i, a in enumerate(keys):
            for b in keys[i + 1:]:
                if a[1] == b[1]:
                    m.add(self.vias[a] + self.vias[b] <= 1)
                    continue
                la = self.via_shape(self.points[a][1], "Metal1", *a[1])
                lb = self.via_shape(self.points[b][1], "Metal1", *b[1])
                ca = self.via_shape("Via1_XY", "Via1", *a[1])
                cb = self.via_shape("Via1_XY", "Via1", *b[1])
                if la.distance(lb) < rule["M1_b"] or ca.distance(cb) < rule["V1_b"]:
                    m.add(self.vias[a] + self.vias[b] <= 1)

        # MINIMUM AREA: two pads on one 0.42 um wire fall short of Mn_d, so a net takes a
        # horizontal wire or two wires at least
        for n in self.nets:
            wires = [(e, lit) for (o, e), lit in self.edge.items() if o == n]
            horizontal = [lit for e, lit in wires if e[0][1] == e[1][1]]
            m.add(sum(lit for _, lit in wires) + sum(horizontal) >= 2)
        self.check_area()

        self.connectivity(nodes, edges)
        self.free_points()
        m.add_assumptions([keep for keep, _ in self.keep.values()])

        self.metal2_total = sum(self.edge.values()) + sum(self.vias.values())
        # the sum of every net's own bound, stated once so that the search starts from it
        m.add(self.metal2_total >= self.least)
        self.decision = (list(self.node.values()) + list(self.edge.values()) + list(self.vias.values())
                         + [flow for flow, _ in self.flows.values()])
        values = {}
        for kind, literals in (("node", self.node), ("edge", self.edge), ("via", self.vias)):
            for (n, place), variable in literals.items():
                values[variable.index] = self.hints.get((kind, n, place), 0)
        values.update(self.tree_flows(lambda literal: values[literal.index]))
        for variable in self.decision:
            m.add_hint(variable, values.get(variable.index, 0))

    def check_area(self):
        """The smallest pieces the model allows must meet Mn_d: one horizontal wire with its two
        pads, or two vertical wires."""
        half, rule = self.rule["Mn_a"] // 2, self.rule
        pad = self.via[JOIN_PAD]["Metal2"]
        pad_w, pad_h = pad.x2 - pad.x1, pad.y2 - pad.y1
        horizontal = (self.site + max(pad_w, 2 * half)) * 2 * half + 2 * max(pad_h - 2 * half, 0) * pad_w
        vertical = (2 * self.line_pitch + max(pad_h, 2 * half)) * 2 * half + 2 * max(pad_w - 2 * half, 0) * pad_h
        if min(horizontal, vertical) < rule["Mn_d"] * 1000:
            raise SolveError(f"{self.cell}: the smallest join piece is under Mn_d")

    # CONNECTIVITY: each net's graph of grid nodes, wires and vias into its slices, whose own
    # Metal1 joins their points; a solution with a net in pieces is cut away and solved again
    def connectivity(self, nodes, edges):
        m = self.model
        self.graphs = {}
        self.flows = {}
        self.least = 0
        for n in self.nets:
            held = [p.name for p in self.pieces if n in p.nets]
            used = {("node", v): lit for (o, v), lit in self.node.items() if o == n}
            used.update({("slice", name): True for name in held})
            links = [(("node", e[0]), ("node", e[1]), (lit,)) for (o, e), lit in self.edge.items() if o == n]
            vias = [(v, lit) for (o, v), lit in self.vias.items() if o == n]
            links += [(("slice", self.points[n, v][0].name), ("node", v), (lit,)) for v, lit in vias]
            self.graphs[n] = (used, links, [("slice", name) for name in held])

            # every slice of the net takes a via, and the wires reach at least the nearest pair of
            # points in two of its slices
            by_slice = {}
            for v, lit in vias:
                by_slice.setdefault(self.points[n, v][0].name, []).append((v, lit))
            for name in held:
                m.add_bool_or([lit for _, lit in by_slice.get(name, [])])
            steps = []
            for i, a in enumerate(held):
                for b in held[i + 1:]:
                    steps.append(min((abs(u[0] - w[0]) // self.site + abs(u[1] - w[1]) // self.line_pitch
                                      for u, _ in by_slice.get(a, []) for w, _ in by_slice.get(b, [])), default=0))
            if steps:
                m.add(sum(lit for (o, _), lit in self.edge.items() if o == n) >= min(steps))
            self.least += max(len(held) + max(min(steps, default=0), 1), self.given.get(n, 0))

            # a unit of flow from the first slice to each other slice of the net, whose relaxation
            # bounds the wires far better than one flow with a large capacity; pieces that reach
            # no slice are left to the cuts
            root, others = held[0], held[1:]
            for target in others:
                balance = {("slice", name): [] for name in held}
                balance.update({node: [] for node in used if node[0] == "node"})
                for a, b, (literal,) in links:
                    for tail, head in ((a, b), (b, a)):
                        flow = m.new_bool_var("")
                        m.add_implication(flow, literal)
                        balance[tail].append(-flow)
                        balance[head].append(flow)
                        self.flows[n, target, tail, head] = (flow, literal)
                for node, terms in balance.items():
                    supply = 1 if node == ("slice", target) else -1 if node == ("slice", root) else 0
                    m.add(sum(terms) == supply)

    def tree_flows(self, value):
        """Flows that carry a solution's connectivity, along a tree from each net's first slice;
        {flow variable index: 0 or 1}. A slice that the tree does not reach gets no flow."""
        amounts = {}
        for n, (used, links, fixed) in self.graphs.items():
            present = {node for node, literal in used.items() if literal is True or value(literal)}
            arcs = {}
            for a, b, (literal,) in links:
                if a in present and b in present and value(literal):
                    arcs.setdefault(a, []).append(b)
                    arcs.setdefault(b, []).append(a)
            root = fixed[0]
            parent, stack = {root: None}, [root]
            while stack:
                node = stack.pop()
                for head in arcs.get(node, []):
                    if head not in parent:
                        parent[head] = node
                        stack.append(head)
            for target in fixed[1:]:
                node = target
                while node in parent and parent[node] is not None:
                    tail = parent[node]
                    amounts[self.flows[n, target[1], tail, node][0].index] = 1
                    node = tail
        return amounts

    # FREE POINTS: an access point of a cell pin that the block router can still use
    def free_points(self):
        m, rule = self.model, self.rule
        self.free = {}
        counts = []
        for pin in self.pins:
            points = []
            for piece in self.pieces:
                if pin not in piece.pins:
                    continue
                for point, names in sorted(piece.points.get(pin, {}).items()):
                    name = next((v for v in PREFERRED_VIAS if v in names), None)
                    if name is None:
                        continue
                    pad = self.via_shape("Via1_XY", "Metal2", *point)
                    cut = self.via_shape("Via1_XY", "Via1", *point)
                    landing = self.via_shape(name, "Metal1", *point)
                    blockers = []
                    for box, literals in self.shapes.values():
                        if box.distance(pad) < rule["Mn_b"]:
                            blockers.extend(literals.values())
                    for key, literal in self.vias.items():
                        other_cut = self.via_shape("Via1_XY", "Via1", *key[1])
                        other_landing = self.via_shape(self.points[key][1], "Metal1", *key[1])
                        if other_cut.distance(cut) < rule["V1_b"] or other_landing.distance(landing) < rule["M1_b"]:
                            blockers.append(literal)
                    free = m.new_bool_var(f"free_{pin}_{point[0]}_{point[1]}")
                    for literal in blockers:
                        m.add_implication(free, literal.Not())
                    points.append((point, free))
            self.free[pin] = points
            count = sum(lit for _, lit in points)
            keep = m.new_bool_var(f"keep_{pin}")
            self.keep[keep.index] = (keep, ("pin", pin))
            m.add(count >= 2).only_enforce_if(keep)
            capped = m.new_int_var(0, self.cap, f"free_{pin}")
            m.add(capped <= count)
            counts.append(capped)
        self.free_total = sum(counts) if counts else 0

    def stage(self, stage, limit, log, objective=None, sense="min"):
        """Solve one stage to a proof, cutting away every solution with a net in pieces; the
        deterministic limit covers all its solves."""
        m = self.model
        set_objective(m, objective, sense)
        spent = 0.0
        for count in range(1, ROUNDS + 1):
            # a legal join says nothing of the least Metal2, so the nets' own joins stay the hint
            solver, status, spent, added = solve_round(m, self.graphs, self.decision, limit, spent, whole_relaxation,
                                                       rehint=objective is not None)
            name = solver.status_name(status)
            if added:
                continue
            value = solver.objective_value if (objective is not None and status == cp_model.OPTIMAL) else 0.0
            record = StageRecord(self.cell, self.part, stage, name, value, spent, float(limit), count)
            log.add(record)
            progress(record)
            if status == cp_model.INFEASIBLE and stage == "legal":
                core = sorted(self.keep[i][1] for i in solver.sufficient_assumptions_for_infeasibility()
                              if i in self.keep)
                return None, core
            if status != cp_model.OPTIMAL:
                raise SolveError(f"{self.cell}: {self.part}: stage {stage} ended {name} "
                                 f"(deterministic time {spent:.3f} of {limit}, round {count})")
            return solver, []
        record = StageRecord(self.cell, self.part, stage, "ROUNDS", 0.0, spent, float(limit), ROUNDS)
        log.add(record)
        progress(record)
        raise SolveError(f"{self.cell}: {self.part}: stage {stage} still had a net in pieces after {ROUNDS} "
                         f"rounds of connectivity cuts")

    def solve(self, limit, log):
        """The legal join, then least Metal2, then most free points; None and the slices named
        by the proof when no legal join exists."""
        solver, core = self.stage("legal", limit, log)
        if solver is None:
            return None, core
        for stage, objective, sense in (("metal2", self.metal2_total, "min"), ("access", self.free_total, "max")):
            if isinstance(objective, int):
                continue
            if stage == "access" and self.cap <= 2:
                # every pin already keeps two free points, which is also the cap, so the least-Metal2
                # join is at the greatest count and a further solve would prove nothing new
                record = StageRecord(self.cell, self.part, stage, "OPTIMAL", float(2 * len(self.pins)), 0.0,
                                     float(limit), 0)
                log.add(record)
                progress(record)
                continue
            solver, _ = self.stage(stage, limit, log, objective, sense)
            self.model.add(objective == int(round(solver.objective_value)))
        return self.result(solver), []

    def result(self, solver):
        value = solver.value
        half = self.rule["Mn_a"] // 2
        wires, vias = {}, {}
        for (n, e), literal in self.edge.items():
            if value(literal):
                wires.setdefault(n, []).append(Box(e[0][0] - half, e[0][1] - half, e[1][0] + half, e[1][1] + half))
        for (n, v), literal in self.vias.items():
            if value(literal):
                vias.setdefault(n, []).append((v, JOIN_VIAS[self.points[n, v][1]]))
        free = {pin: [point for point, lit in points if value(lit)] for pin, points in self.free.items()}
        return Join(self.width, wires, vias, free, len(self.xs) * len(self.ys), len(self.edges_all), self.bounded)


def alone(cell, pieces, nets, width, height, t, rule, vias, track_grid, cap, limit, bounded, log, rails=None):
    """Each net's least Metal2 when it is joined on its own among the slices' fixed shapes, a lower
    bound of its share in the whole join, and that join as a hint. These solves need not be proven,
    because the solver's best bound is a lower bound either way; a net with no join alone leaves the
    proof to the whole model, which names its cause."""
    least, hints, spent, statuses = {}, {}, 0.0, set()
    for n in nets:
        joiner = Joiner(cell, pieces, [n], [], width, height, t, rule, vias, track_grid, cap, bounded,
                        rails=rails)
        joiner.build()
        joiner.model.clear_assumptions()
        set_objective(joiner.model, joiner.metal2_total, "min")
        solver = single_solver(limit)
        whole_relaxation(solver.parameters)
        status = solver.solve(joiner.model)
        spent += solver.response_proto.deterministic_time
        statuses.add(solver.status_name(status))
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            # the best bound holds whether or not the net's own join was proven
            least[n] = int(-(-round(solver.best_objective_bound, 6) // 1))
            for kind, literals in (("node", joiner.node), ("edge", joiner.edge), ("via", joiner.vias)):
                for (o, place), variable in literals.items():
                    hints[kind, o, place] = solver.value(variable)
    status = ("INFEASIBLE" if "INFEASIBLE" in statuses else "OPTIMAL" if statuses <= {"OPTIMAL"}
              else "FEASIBLE" if statuses <= {"OPTIMAL", "FEASIBLE"} else "UNKNOWN")
    part = "join" if bounded else "join unbounded"
    record = StageRecord(cell, part, "alone", status, float(sum(least.values())), spent,
                         float(limit) * max(len(nets), 1), len(nets))
    log.add(record)
    progress(record)
    return least, hints


def join(cell, pieces, nets, pins, width, height, t, rule, vias, track_grid, cap, limit, log, rails=None):
    """Join the slices, first with each net kept near its slices and, where that has no legal
    join, again without the bound. Raises JoinError naming the slices when neither has one."""
    xs, ys = grid_lines(width, height, t, rule, track_grid, rails)
    if not ys:
        raise JoinError(f"{cell}: no join line fits between the rails")
    check_counts(pieces, nets, pins, ys, rule)
    core = []
    for bounded in (True, False):
        share = limit / 10 / max(len(nets), 1)
        least, hints = alone(cell, pieces, nets, width, height, t, rule, vias, track_grid, cap, share, bounded, log,
                             rails)
        joiner = Joiner(cell, pieces, nets, pins, width, height, t, rule, vias, track_grid, cap, bounded, least,
                        hints, rails)
        joiner.build()
        result, core = joiner.solve(limit, log)
        if result is not None:
            return result
    slices = [name for kind, name in core if kind == "slice"]
    held = [name for kind, name in core if kind == "pin"]
    causes = [f"the Metal2 of slice {name}" for name in slices] + [f"two free points of pin {name}" for name in held]
    cause = ", ".join(causes) if causes else "neither a slice's Metal2 nor a pin's free points"
    raise JoinError(f"{cell}: the join is proven infeasible with {cause}", slices=slices, pins=held)
