import os
import sys
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .geometry import Box
from .solve import SolveError, fix_and_hint, solve_stage



@dataclass
class Routing:
    width: int
    origin: int                 # x of device column 0, nm
    columns: list
    variant: dict               # (column, row) -> "short" or "full"
    metal1: dict                # net -> set of (column, track)
    metal2: dict
    vias: dict                  # net -> set of (column, track)
    bridges: dict               # (column, track) -> net, poly between the rows at a diffusion column
    contacts: dict              # (column, track) -> net, gate contacts
    access: dict                # port -> [(x, y)]
    stages: list = field(default_factory=list)

    def x(self, column, pitch):
        return self.origin + column * pitch


class Router:
    """CP-SAT track router for one placed cell at one width and origin."""

    def __init__(self, frame, width, origin, access_cap, metal2=False):
        self.f = frame
        self.use_metal2 = metal2
        self.width = width
        self.origin = origin
        self.cap = access_cap
        t = frame.t
        self.pitch = frame.pitch
        low = t["edge_node"]
        first = -((origin - low) // self.pitch)
        last = (width - low - origin) // self.pitch
        self.columns = list(range(first, last + 1))
        self.ntracks = len(frame.tracks)
        self.nets = list(frame.routed)

    def x(self, column):
        return self.origin + column * self.pitch

    @property
    def part(self):
        layers = "Metal1 and Metal2" if self.use_metal2 else "Metal1"
        return f"route {layers}, w={self.width / 1000:.2f} x0={self.origin / 1000:.3f}"

    def box1(self, node):
        c, k = node
        return Box.around(self.x(c), self.f.tracks[k], self.f.t["node_hx"], self.f.t["node_hy"])

    def box2(self, node):
        c, k = node
        return Box.around(self.x(c), self.f.tracks[k], self.f.t["m2_hx"], self.f.t["m2_hy"])

    def build(self):
        f, t, rule = self.f, self.f.t, self.f.rule
        m = cp_model.CpModel()
        self.model = m
        nodes1 = [(c, k) for c in self.columns for k in range(self.ntracks)]
        m2_low, m2_high = t["edge_m2"] + t["m2_hx"], self.width - t["edge_m2"] - t["m2_hx"]
        nodes2 = [(c, k) for (c, k) in nodes1 if m2_low <= self.x(c) <= m2_high] if self.use_metal2 else []
        self.nodes1, self.nodes2 = nodes1, nodes2
        boxes1 = {v: self.box1(v) for v in nodes1}
        boxes2 = {v: self.box2(v) for v in nodes2}

        x1 = {(n, v): m.new_bool_var(f"m1_{n}_{v[0]}_{v[1]}") for n in self.nets for v in nodes1}
        x2 = {(n, v): m.new_bool_var(f"m2_{n}_{v[0]}_{v[1]}") for n in self.nets for v in nodes2}
        self.x1, self.x2 = x1, x2
        for v in nodes1:
            m.add_at_most_one(x1[n, v] for n in self.nets)
        for v in nodes2:
            m.add_at_most_one(x2[n, v] for n in self.nets)

        # RAIL KEEP-OUT, which rules out the outer two tracks
        railside = set()
        for box in f.rails(self.width).values():
            for v in nodes1:
                if box.distance(boxes1[v]) < rule["M1_e"]:
                    railside.add(v)
                    for n in self.nets:
                        m.add(x1[n, v] == 0)

        # STRAPS, each variant a choice
        self.variant = {}
        forced = {}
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
                box = f.strap(site, self.x(site.column), name)
                landed = {v for v in nodes1 if v[0] == site.column and box.overlaps(boxes1[v])
                          and v not in railside}
                for v in nodes1:
                    node = boxes1[v]
                    near = box.overlaps(node) or box.distance(node) < rule["M1_b"]
                    if not near:
                        continue
                    own = site.net in self.nets
                    if v[0] == site.column and not box.overlaps(node):
                        # keep-out beyond the strap's end, in its own column; the strap's
                        # own net may use it, since the link to the next place fills the gap
                        beside = (v[0], v[1] - 1) in landed or (v[0], v[1] + 1) in landed
                        others = [n for n in self.nets if n != site.net or not beside]
                        for n in others:
                            m.add(x1[n, v] == 0).only_enforce_if(literal)
                        continue
                    if own and v in landed:
                        m.add(x1[site.net, v] == 1).only_enforce_if(literal)
                        forced.setdefault(site.net, set()).add(v)
                        blocked = [n for n in self.nets if n != site.net]
                    elif own and v[0] != site.column and (site.column, v[1]) in landed:
                        # a neighbour column merges cleanly with a place the strap lands on
                        blocked = [n for n in self.nets if n != site.net]
                    else:
                        blocked = self.nets
                    for n in blocked:
                        m.add(x1[n, v] == 0).only_enforce_if(literal)
        self.forced = forced

        # SPACING between grid places of different nets
        for i, u in enumerate(nodes1):
            for v in nodes1[i + 1:]:
                if abs(u[0] - v[0]) > 2 or boxes1[u].distance(boxes1[v]) >= rule["M1_b"]:
                    continue
                for n in self.nets:
                    others = [x1[o, v] for o in self.nets if o != n]
                    if others:
                        m.add(x1[n, u] + sum(others) <= 1)
        for i, u in enumerate(nodes2):
            for v in nodes2[i + 1:]:
                if abs(u[0] - v[0]) > 2 or boxes2[u].distance(boxes2[v]) >= rule["Mn_b"]:
                    continue
                for n in self.nets:
                    others = [x2[o, v] for o in self.nets if o != n]
                    if others:
                        m.add(x2[n, u] + sum(others) <= 1)

        # GATE CONTACTS on any track where the pad clears the diffusion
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

        tracks = range(1, self.ntracks - 1)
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
                reach = Box(reach.x1 - (t["gate_half"] if c - 1 in gates else 0), reach.y1,
                            reach.x2 + (t["gate_half"] if c + 1 in gates else 0), reach.y2)
                if not clear(reach):
                    continue
                bridge = m.new_bool_var(f"bridge_{c}_{k}")
                self.bridge[c, k] = (net, bridge)
                if clear(Box.around(self.x(c), y, pad, pad), y, self.x(c)):
                    literal = m.new_bool_var(f"cont_{c}_{k}")
                    m.add_implication(literal, bridge)
                    self.contact[c, k] = (net, literal)
        for c, gate in gates.items():
            for k in tracks:
                y = f.tracks[k]
                if clear(Box.around(self.x(c), y, pad, pad), y, self.x(c)):
                    self.contact[c, k] = (gate.net, m.new_bool_var(f"cont_{c}_{k}"))
        for (c, k), (net, literal) in self.contact.items():
            m.add_implication(literal, x1[net, (c, k)])
            if (c + 1, k) in self.contact:
                m.add_bool_or([literal.Not(), self.contact[c + 1, k][1].Not()])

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
                        both = m.new_bool_var("")
                        m.add_implication(both, bridge)
                        m.add_implication(both, self.contact[far, k][1])
                        ways.append(both)
            if not ways:
                raise SolveError(f"gate at column {c} has no place for a contact")
            m.add_bool_or(ways)

        # VIA1 between the layers, enclosed by Metal1 on two opposite sides
        vias = {}
        for n in self.nets:
            for v in nodes2:
                c, k = v
                literal = m.new_bool_var(f"via_{n}_{c}_{k}")
                vias[n, v] = literal
                m.add_implication(literal, x1[n, v])
                m.add_implication(literal, x2[n, v])
                sides = []
                if (c - 1, k) in boxes1 and (c + 1, k) in boxes1:
                    sides.append([x1[n, (c - 1, k)], x1[n, (c + 1, k)]])
                if k - 1 >= 0 and k + 1 < self.ntracks:
                    sides.append([x1[n, (c, k - 1)], x1[n, (c, k + 1)]])
                options = []
                for pair in sides:
                    both = m.new_bool_var("")
                    for item in pair:
                        m.add_implication(both, item)
                    options.append(both)
                if options:
                    m.add_bool_or(options).only_enforce_if(literal)
                else:
                    m.add(literal == 0)
        for v in nodes2:
            c, k = v
            if (c + 1, k) in boxes2:
                m.add(sum(vias[n, v] for n in self.nets) +
                      sum(vias[n, (c + 1, k)] for n in self.nets) <= 1)
        self.vias = vias

        # MINIMUM AREA
        for n in self.nets:
            for v in nodes1:
                if v in forced.get(n, ()):
                    continue
                c, k = v
                near = [x1[n, u] for u in ((c - 1, k), (c + 1, k), (c, k - 1), (c, k + 1)) if u in boxes1]
                m.add_bool_or(near).only_enforce_if(x1[n, v])
            for v in nodes2:
                c, k = v
                options = []
                for pair in (((c, k - 1),), ((c, k + 1),), ((c - 1, k), (c + 1, k)),
                             ((c + 1, k), (c + 2, k)), ((c - 1, k), (c - 2, k))):
                    if all(u in boxes2 for u in pair):
                        both = m.new_bool_var("")
                        for u in pair:
                            m.add_implication(both, x2[n, u])
                        options.append(both)
                if options:
                    m.add_bool_or(options).only_enforce_if(x2[n, v])
                else:
                    m.add(x2[n, v] == 0)

        # CONNECTIVITY, one flow a net from a chosen root
        edges = []
        for (c, k) in nodes1:
            for u in ((c + 1, k), (c, k + 1)):
                if u in boxes1:
                    edges.append((("1", (c, k)), ("1", u)))
        for (c, k) in nodes2:
            for u in ((c + 1, k), (c, k + 1)):
                if u in boxes2:
                    edges.append((("2", (c, k)), ("2", u)))
            edges.append((("1", (c, k)), ("2", (c, k))))
        big = len(nodes1) + len(nodes2)
        for n in self.nets:
            used = {("1", v): x1[n, v] for v in nodes1}
            used.update({("2", v): x2[n, v] for v in nodes2})
            inflow = {key: [] for key in used}
            outflow = {key: [] for key in used}
            for a, b in edges:
                if a[0] != b[0]:
                    gate_literal = vias[n, a[1]]
                    first, second = gate_literal, gate_literal
                else:
                    first, second = used[a], used[b]
                for head, tail in ((a, b), (b, a)):
                    flow = m.new_int_var(0, big, "")
                    m.add(flow <= big * first)
                    m.add(flow <= big * second)
                    outflow[head].append(flow)
                    inflow[tail].append(flow)
            total = sum(used.values())
            if forced.get(n):
                # a strap's place is always there, so it roots the net without a choice
                root = min(forced[n])
                for key, literal in used.items():
                    supply = total if key == ("1", root) else 0
                    m.add(supply + sum(inflow[key]) - sum(outflow[key]) == literal)
                continue
            roots = {v: m.new_bool_var("") for v in nodes1}
            m.add_exactly_one(roots.values())
            for v, root in roots.items():
                m.add_implication(root, x1[n, v])
            for key, literal in used.items():
                supply = 0
                if key[0] == "1":
                    supply = m.new_int_var(0, big, "")
                    m.add(supply <= big * roots[key[1]])
                    m.add(supply == total).only_enforce_if(roots[key[1]])
                m.add(supply + sum(inflow[key]) - sum(outflow[key]) == literal)

        # PIN ACCESS on the block router's grid
        x_offset, x_pitch, _, y_pitch = f.track_grid["Metal2"]
        _, _, y_offset1, y_pitch1 = f.track_grid["Metal1"]
        via_half, hx = t["via_half"], t["node_hx"]
        end = rule["V1_c1"]
        side = rule["V1_c"]
        grid_x = []
        k = 0
        while x_offset + k * x_pitch <= self.width:
            grid_x.append(x_offset + k * x_pitch)
            k += 1
        self.access = {}
        counts = {}
        for port in f.ports:
            if port not in self.nets:
                continue
            points = []
            for k, y in enumerate(f.tracks):
                if (y - y_offset1) % y_pitch1:
                    continue
                for gx in grid_x:
                    need = Box(gx - via_half - end, y - via_half - side, gx + via_half + end, y + via_half + side)
                    cover = [v for v in nodes1 if v[1] == k and boxes1[v].overlaps(need)]
                    ways = []
                    if cover:
                        span = Box(min(boxes1[v].x1 for v in cover), boxes1[cover[0]].y1,
                                   max(boxes1[v].x2 for v in cover), boxes1[cover[0]].y2)
                        if span.contains(need):
                            ways.append([x1[port, v] for v in cover])
                    for c in self.columns:
                        if abs(self.x(c) - gx) <= hx - via_half - side and 0 < k < self.ntracks - 1:
                            ways.append([x1[port, (c, k - 1)], x1[port, (c, k)], x1[port, (c, k + 1)]])
                    if not ways:
                        continue
                    landing = Box.around(gx, y, t["m2_hx"], t["m2_hy"])
                    point = m.new_bool_var(f"ap_{port}_{gx}_{y}")
                    options = []
                    for group in ways:
                        both = m.new_bool_var("")
                        for item in group:
                            m.add_implication(both, item)
                        options.append(both)
                    m.add_bool_or(options).only_enforce_if(point)
                    for v in nodes2:
                        if boxes2[v].distance(landing) < rule["Mn_b"]:
                            for o in self.nets:
                                if o != port:
                                    m.add_implication(point, x2[o, v].Not())
                    points.append(((gx, y), point))
            self.access[port] = points
            if not points:
                m.add_bool_or([])
                continue
            count = sum(p for _, p in points)
            m.add(count >= 2)
            capped = m.new_int_var(0, self.cap, f"acc_{port}")
            m.add(capped <= count)
            counts[port] = capped
        self.access_total = sum(counts.values()) if counts else 0
        self.metal2_total = sum(x2.values()) + sum(vias.values())
        self.full_total = sum(lits["full"] for lits in self.variant.values() if "full" in lits
                              and len(lits) > 1) if self.variant else 0
        self.metal1_total = (sum(x1.values()) + sum(b for _, b in self.bridge.values())
                             + sum(c for _, c in self.contact.values()))
        self.decision = (list(x1.values()) + list(x2.values()) + list(vias.values())
                         + [b for _, b in self.bridge.values()] + [c for _, c in self.contact.values()]
                         + [lit for lits in self.variant.values() for lit in lits.values()])

    def feasible(self, cell, limit, log):
        """Stage one; returns False only when infeasibility is proven."""
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        from .solve import SEED, StageRecord
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = float(limit)
        self.model.clear_objective()
        status = solver.solve(self.model)
        name = solver.status_name(status)
        used = solver.response_proto.deterministic_time
        log.add(StageRecord(cell, self.part, "legal", name, 0.0, used, float(limit)))
        if os.environ.get("EPOCH_TRIM_VERBOSE"):
            print(f"{cell}: {self.part}: legal {name} ({used:.3f})", file=sys.stderr)
        if status == cp_model.INFEASIBLE:
            return False
        if status != cp_model.OPTIMAL:
            raise SolveError(f"{cell}: route at width {self.width / 1000:.2f}: stage legal ended {name} "
                             f"(deterministic time {used:.3f} of {limit})")
        self.model.clear_hints()
        for variable in self.decision:
            self.model.add_hint(variable, solver.value(variable))
        return True

    def optimise(self, cell, limit, log):
        m = self.model
        part = self.part
        stages = [("access", self.access_total, "max")]
        if self.use_metal2:
            stages.append(("metal2", self.metal2_total, "min"))
        stages += [("contacts", self.full_total, "max"), ("metal1", self.metal1_total, "min")]
        solver = None
        for stage, objective, sense in stages:
            if isinstance(objective, int):
                continue
            solver = solve_stage(m, cell, part, stage, limit, log, objective, sense)
            fix_and_hint(m, solver, self.decision, objective, solver.objective_value)
        if solver is None:
            solver = solve_stage(m, cell, part, "final", limit, log)
        return self.result(solver)

    def result(self, solver):
        value = solver.value
        metal1 = {n: {v for v in self.nodes1 if value(self.x1[n, v])} for n in self.nets}
        metal2 = {n: {v for v in self.nodes2 if value(self.x2[n, v])} for n in self.nets}
        vias = {n: {v for v in self.nodes2 if value(self.vias[n, v])} for n in self.nets}
        variant = {key: next(name for name, lit in lits.items() if value(lit))
                   for key, lits in self.variant.items()}
        bridges = {c: net for c, (net, lit) in self.bridge.items() if value(lit)}
        contacts = {c: net for c, (net, lit) in self.contact.items() if value(lit)}
        access = {port: [point for point, lit in points if value(lit)]
                  for port, points in self.access.items()}
        return Routing(self.width, self.origin, self.columns, variant, metal1, metal2, vias,
                       bridges, contacts, access)


def route(frame, cell, limit, log, access_cap, extra_sites, metal2=False):
    """Route at the narrowest width and leftmost origin that a proof does not rule out.

    Returns None when every width and origin is proven unroutable.
    """
    t = frame.t
    device_span = frame.device_columns * frame.pitch
    first = t["first_column"]
    minimum = first + device_span + t["act_half"] + t["edge_act"]
    width = -(-minimum // frame.site_width) * frame.site_width
    for extra in range(extra_sites + 1):
        origin = first
        while origin + device_span + t["act_half"] + t["edge_act"] <= width + extra * frame.site_width:
            router = Router(frame, width + extra * frame.site_width, origin, access_cap, metal2)
            router.build()
            if router.feasible(cell, limit, log):
                return router.optimise(cell, limit, log)
            origin += frame.pitch
    return None
