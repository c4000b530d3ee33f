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
    extent: int = 0     # nm, the slots at their pitches
    tight: int = 0      # slot boundaries at the tight pitch


@dataclass(frozen=True)
class Pitch:
    """Gate pitches in nm: contacted, and tight for two gates of one net whose shared diffusion
    is the inner node of a stack in both rows. Gates of other lengths stand only at the
    contacted pitch."""
    contacted: int
    tight: int
    length: float       # um, the gate length that the tight pitch is drawn for
    inner: frozenset = frozenset()


def inner_nets(devices, supplies, ports, length):
    """Nets that are only the shared node of two devices of one row, of equal width and of the
    given length: no gate, port or supply. A step in Activ between gates at the tight pitch
    would leave the wider device less than Act_c of diffusion past its gate."""
    ends, gates = {}, {device.gate for device in devices}
    for device in devices:
        for net in (device.source, device.drain):
            ends.setdefault(net, []).append(device)
    return frozenset(net for net, pair in ends.items()
                     if len(pair) == 2 and pair[0].kind == pair[1].kind
                     and abs(pair[0].width - pair[1].width) <= 1e-9
                     and all(abs(device.length - length) <= 1e-9 for device in pair)
                     and net not in gates and net not in supplies and net not in ports)


def extra_length(device, pitch):
    """nm that a gate longer than the tight pitch's length adds to the extent."""
    return int(round((device.length - pitch.length) * 1000)) if pitch is not None else 0


def tight_boundary(left_n, right_n, left_p, right_p, pitch):
    """Whether the gates of two neighbouring slots stand at the tight pitch: each given as
    (device, flip), both rows sharing an inner node, one gate net and the short length."""
    devices = [left_n[0], right_n[0], left_p[0], right_p[0]]
    if any(abs(device.length - pitch.length) > 1e-9 for device in devices):
        return False
    if len({left_n[0].gate, left_p[0].gate}) != 1 or len({right_n[0].gate, right_p[0].gate, left_n[0].gate}) != 1:
        return False
    for (left, flip_left), (right, flip_right) in ((left_n, right_n), (left_p, right_p)):
        touching_left, touching_right = touching(left, right, flip_left, flip_right)
        if touching_left != touching_right or touching_left not in pitch.inner:
            return False
    return True


def touching(left, right, flip_left, flip_right):
    """The nets of the two terminals that meet between two devices side by side."""
    return (left.source if flip_left else left.drain), (right.drain if flip_right else right.source)


def shares(left, right, flip_left, flip_right, unequal=True):
    """Whether two devices side by side may share their touching diffusion: the touching
    terminals on one net, at any widths where unequal is set (the frame steps the Activ)."""
    if left.kind != right.kind or (not unequal and abs(left.width - right.width) > 1e-9):
        return False
    touching_left, touching_right = touching(left, right, flip_left, flip_right)
    return touching_left == touching_right


def row_breaks(row, unequal=True):
    """Breaks of one row given as [(device, flip)] in order, under the column rules."""
    breaks = 0
    for (left, flip_left), (right, flip_right) in zip(row, row[1:]):
        if not shares(left, right, flip_left, flip_right, unequal):
            breaks += 1
    return breaks


def trail_bound(row, unequal=True):
    """Least islands of one row: Euler's bound, over groups of one width unless unequal.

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
        width = None if unequal else device.width
        ends = [(width, device.source), (width, device.drain)]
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


def place_slice(cell, name, devices, supplies, limit, log, excluded=(), unequal=True, pitch=None):
    """Place one slice in two rows, proving fewest breaks, then extent, channel density and span.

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
                           if shares(left, right, a, b, unequal)]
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

    # ONE GATE NET AND LENGTH A COLUMN
    for n_device in rows["n"]:
        for p_device in rows["p"]:
            if n_device.gate != p_device.gate or abs(n_device.length - p_device.length) > 1e-9:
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
    model.add(sum(starts) >= sum(trail_bound(row, unequal) for row in rows.values() if row))

    # COLUMNS
    width = model.new_int_var(1, slots, "slots_used")
    for kind in rows:
        for k in range(slots):
            model.add(width >= k + 1).only_enforce_if(occupied[kind, k])

    # TIGHT BOUNDARIES, reified so that the frame draws exactly the ones counted here
    tight = []
    if pitch is not None and pitch.inner and rows["n"] and rows["p"]:
        right_inner, gate_at = {}, {}
        for kind, row in rows.items():
            for k in range(slots):
                terms = []
                for device in row:
                    if abs(device.length - pitch.length) > 1e-9:
                        continue
                    for f in (False, True):
                        if (device.source if f else device.drain) not in pitch.inner:
                            continue
                        turned = flip[device.name] if f else flip[device.name].Not()
                        both = model.new_bool_var("")
                        model.add_bool_and([at[device.name, k], turned]).only_enforce_if(both)
                        model.add_bool_or([at[device.name, k].Not(), turned.Not(), both])
                        terms.append(both)
                right_inner[kind, k] = model.new_bool_var("")
                if terms:
                    model.add_max_equality(right_inner[kind, k], terms)
                else:
                    model.add(right_inner[kind, k] == 0)
        short_at = {}
        for kind, row in rows.items():
            for k in range(slots):
                short_at[kind, k] = model.new_bool_var("")
                model.add_max_equality(short_at[kind, k], [at[d.name, k] for d in row
                                                           if abs(d.length - pitch.length) <= 1e-9] or [0])
        for k in range(slots):
            for net in sorted({device.gate for device in rows["n"]}):
                gate_at[k, net] = model.new_bool_var("")
                model.add_max_equality(gate_at[k, net], [at[d.name, k] for d in rows["n"] if d.gate == net])
        for k in range(slots - 1):
            pairs = []
            for net in sorted({device.gate for device in rows["n"]}):
                pair = model.new_bool_var("")
                model.add_min_equality(pair, [gate_at[k, net], gate_at[k + 1, net]])
                pairs.append(pair)
            same_gate = model.new_bool_var("")
            model.add_max_equality(same_gate, pairs)
            boundary = model.new_bool_var(f"tight_{k}")
            model.add_min_equality(boundary, [right_inner["n", k], short_at["n", k + 1], right_inner["p", k],
                                              short_at["p", k + 1], same_gate])
            tight.append(boundary)
    contacted = pitch.contacted if pitch is not None else 1
    saving = contacted - pitch.tight if tight else 0

    # a long gate widens its slot by its extra length, as the frame draws it
    longest = max([extra_length(device, pitch) for device in devices] + [0])
    grown = []
    if longest:
        for k in range(slots):
            slot = model.new_int_var(0, longest, f"grown_{k}")
            for device in devices:
                if extra_length(device, pitch):
                    model.add(slot >= extra_length(device, pitch)).only_enforce_if(at[device.name, k])
            grown.append(slot)
    extent = model.new_int_var(0, slots * (contacted + longest), "extent")
    model.add(extent == contacted * width - saving * sum(tight) + sum(grown))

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
    solver = solve_stage(model, cell, name, "columns", limit, log, extent)
    best_extent = solver.objective_value
    fix_and_hint(model, solver, variables, extent, best_extent)
    best_width = solver.value(width)
    model.add(width == best_width)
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
    return SlicePlacement(name, placed, int(round(best_width)), int(round(best_breaks)), best_span,
                          int(round(best_extent)), sum(int(solver.value(boundary)) for boundary in tight))
