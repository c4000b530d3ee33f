from dataclasses import dataclass

from ortools.sat.python import cp_model

from .solve import SolveError, fix_and_hint, solve_stage


class PlacementsExhausted(SolveError):
    pass


@dataclass(frozen=True)
class Placed:
    device: object
    slot: int
    flip: bool      # False: source on the left

    @property
    def left(self):
        return self.device.drain if self.flip else self.device.source

    @property
    def right(self):
        return self.device.source if self.flip else self.device.drain


@dataclass
class SlicePlacement:
    name: str
    placed: list
    slots: int
    breaks: int
    span: int


def shares(left, right, flip_left, flip_right):
    """Whether two devices side by side may share their touching diffusion."""
    if left.kind != right.kind or abs(left.width - right.width) > 1e-9:
        return False
    touching_left = left.source if flip_left else left.drain
    touching_right = right.drain if flip_right else right.source
    return touching_left == touching_right


def row_breaks(row):
    """Breaks of one row given as [(device, flip)] in order, under the column rules."""
    breaks = 0
    for (left, flip_left), (right, flip_right) in zip(row, row[1:]):
        if not shares(left, right, flip_left, flip_right):
            breaks += 1
    return breaks


def trail_bound(row):
    """Least islands of one row: Euler's bound over equal-width groups.

    Devices are edges between their source and drain nets, an island is a
    trail, and a connected group with k odd nets needs max(1, k / 2) trails.
    """
    parent = {}

    def find(item):
        while parent.setdefault(item, item) != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    degree = {}
    for device in row:
        ends = [(device.width, device.source), (device.width, device.drain)]
        for end in ends:
            degree[end] = degree.get(end, 0) + 1
        parent[find(ends[0])] = find(ends[1])
    groups = {}
    for end, count in degree.items():
        groups.setdefault(find(end), 0)
        groups[find(end)] += count % 2
    return sum(max(1, odd // 2) for odd in groups.values())


def pattern(placement, mirror=False):
    """What each slot of a placement holds, as nets and width, optionally mirrored."""
    slots = {}
    for p in placement.placed:
        left, right = p.left, p.right
        k = p.slot
        if mirror:
            left, right = right, left
            k = placement.slots - 1 - p.slot
        slots[p.device.kind, k] = (left, p.device.gate, right, p.device.width)
    return placement.slots, slots


def place_slice(cell, name, devices, supplies, limit, log, excluded=()):
    """Place one slice in two rows, proving fewest breaks, then slots, channel density and span.

    Placements in excluded are cut away by what their slots hold, so the next
    call gives the next placement in that order. A mirror image is not cut,
    because the router's origins and the access grid are not symmetric.
    When no placement is left, PlacementsExhausted is raised.
    """
    rows = {kind: [d for d in devices if d.kind == kind] for kind in ("n", "p")}
    slots = sum(max(0, 2 * len(row) - 1) for row in rows.values())
    slots = max(slots, 1)
    model = cp_model.CpModel()

    at = {}
    flip = {}
    for device in devices:
        flip[device.name] = model.new_bool_var(f"flip_{device.name}")
        for k in range(slots):
            at[device.name, k] = model.new_bool_var(f"at_{device.name}_{k}")
        model.add_exactly_one(at[device.name, k] for k in range(slots))

    # SLOTS AND SHARING
    occupied = {}
    for kind, row in rows.items():
        for k in range(slots):
            occupied[kind, k] = model.new_bool_var(f"occ_{kind}_{k}")
            model.add(sum(at[d.name, k] for d in row) == occupied[kind, k])
        for left in row:
            for right in row:
                if left is right:
                    continue
                allowed = [(a, b) for a in (False, True) for b in (False, True)
                           if shares(left, right, a, b)]
                for k in range(slots - 1):
                    pair = [at[left.name, k].Not(), at[right.name, k + 1].Not()]
                    for a in (False, True):
                        for b in (False, True):
                            if (a, b) in allowed:
                                continue
                            model.add_bool_or(pair + [
                                flip[left.name] if not a else flip[left.name].Not(),
                                flip[right.name] if not b else flip[right.name].Not()])

    # NO EMPTY FIRST SLOT, so that a shifted copy is no new placement
    model.add_bool_or([occupied[kind, 0] for kind, row in rows.items() if row])

    # ONE GATE NET A COLUMN
    for n_device in rows["n"]:
        for p_device in rows["p"]:
            if n_device.gate != p_device.gate:
                for k in range(slots):
                    model.add_bool_or([at[n_device.name, k].Not(), at[p_device.name, k].Not()])

    # BREAKS
    starts = []
    for kind, row in rows.items():
        if not row:
            continue
        for k in range(slots):
            start = model.new_bool_var(f"start_{kind}_{k}")
            if k == 0:
                model.add(start == occupied[kind, 0])
            else:
                model.add_bool_and([occupied[kind, k], occupied[kind, k - 1].Not()]).only_enforce_if(start)
                model.add_bool_or([occupied[kind, k].Not(), occupied[kind, k - 1], start])
            starts.append(start)
    islands = sum(1 for row in rows.values() if row)
    breaks = sum(starts) - islands
    model.add(sum(starts) >= sum(trail_bound(row) for row in rows.values() if row))

    # COLUMNS
    width = model.new_int_var(1, slots, "slots_used")
    for kind in rows:
        for k in range(slots):
            model.add(width >= k + 1).only_enforce_if(occupied[kind, k])

    # METAL1 SPAN over signal nets, in half-slot columns
    slot_of = {}
    for device in devices:
        slot_of[device.name] = model.new_int_var(0, slots - 1, f"slot_{device.name}")
        model.add(slot_of[device.name] == sum(k * at[device.name, k] for k in range(slots)))
    terminals = {}
    for device in devices:
        base = 2 * slot_of[device.name]
        f = flip[device.name]
        terminals.setdefault(device.source, []).append(base + 2 * f)
        terminals.setdefault(device.drain, []).append(base + 2 - 2 * f)
        terminals.setdefault(device.gate, []).append(base + 1)
    spans = []
    bounds = []
    for net, columns in terminals.items():
        if net in supplies or len(columns) < 2:
            continue
        low = model.new_int_var(0, 2 * slots, f"lo_{net}")
        high = model.new_int_var(0, 2 * slots, f"hi_{net}")
        for column in columns:
            model.add(low <= column)
            model.add(high >= column)
        spans.append(high - low)
        bounds.append((low, high))
    span = sum(spans) if spans else 0

    # CHANNEL DENSITY, the most signal nets that span one column boundary
    density = model.new_int_var(0, len(bounds), "density")
    for j in range(2 * slots):
        crossing = []
        for low, high in bounds:
            starts, ends = model.new_bool_var(""), model.new_bool_var("")
            model.add(low <= j).only_enforce_if(starts)
            model.add(low > j).only_enforce_if(starts.Not())
            model.add(high >= j + 1).only_enforce_if(ends)
            model.add(high < j + 1).only_enforce_if(ends.Not())
            covered = model.new_bool_var("")
            model.add_bool_or([starts.Not(), ends.Not(), covered])
            crossing.append(covered)
        model.add(density >= sum(crossing))

    # PLACEMENTS ALREADY TRIED
    for old in excluded:
        for mirror in (False,):
            used, held = pattern(old, mirror)
            differs = []
            for kind, row in rows.items():
                for k in range(slots):
                    want = held.get((kind, k)) if k < used else None
                    if want is None:
                        differs.append(occupied[kind, k])
                        continue
                    same = model.new_bool_var("")
                    ways = []
                    for device in row:
                        for f in (False, True):
                            left = device.drain if f else device.source
                            right = device.source if f else device.drain
                            if (left, device.gate, right, device.width) != want:
                                continue
                            turned = flip[device.name] if f else flip[device.name].Not()
                            both = model.new_bool_var("")
                            model.add_bool_and([at[device.name, k], turned]).only_enforce_if(both)
                            model.add_bool_or([at[device.name, k].Not(), turned.Not(), both])
                            model.add_implication(both, same)
                            ways.append(both)
                    model.add_bool_or(ways + [same.Not()])
                    differs.append(same.Not())
            model.add_bool_or(differs)

    variables = list(at.values()) + list(flip.values())
    try:
        solver = solve_stage(model, cell, name, "breaks", limit, log, breaks)
    except SolveError as error:
        if excluded and log.records[-1].status == "INFEASIBLE":
            raise PlacementsExhausted(f"{cell}: {name}: no placement is left after {len(excluded)}") from error
        raise
    best_breaks = solver.objective_value
    fix_and_hint(model, solver, variables, breaks, best_breaks)
    solver = solve_stage(model, cell, name, "columns", limit, log, width)
    best_width = solver.objective_value
    fix_and_hint(model, solver, variables, width, best_width)
    if spans:
        solver = solve_stage(model, cell, name, "density", limit, log, density)
        fix_and_hint(model, solver, variables, density, solver.objective_value)
        solver = solve_stage(model, cell, name, "span", limit, log, span)
        best_span = int(round(solver.objective_value))
    else:
        best_span = 0

    placed = []
    for device in devices:
        slot = next(k for k in range(slots) if solver.value(at[device.name, k]))
        placed.append(Placed(device, slot, bool(solver.value(flip[device.name]))))
    placed.sort(key=lambda p: (p.device.kind, p.slot))
    return SlicePlacement(name, placed, int(round(best_width)), int(round(best_breaks)), best_span)
