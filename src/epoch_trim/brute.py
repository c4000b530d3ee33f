import itertools

from .place import shares

LIMIT = 6


GAPS = (1, 2, 3)


def row_layouts(row):
    """Every order and orientation of one row, as slots, with one to three empty slots a break."""
    for order in itertools.permutations(row):
        for flips in itertools.product((False, True), repeat=len(order)):
            breaks = [index for index in range(1, len(order))
                      if not shares(order[index - 1], order[index], flips[index - 1], flips[index])]
            for gaps in itertools.product(GAPS, repeat=len(breaks)):
                width = dict(zip(breaks, gaps))
                slots = []
                for index, device in enumerate(order):
                    slots.extend([None] * width.get(index, 0))
                    slots.append(device)
                yield len(breaks), slots


def enumerate_slice(devices):
    """Fewest breaks and, for those, fewest slots, over both rows by exhaustion.

    Rows may be offset against each other; a slot holding an n and a p
    device needs one gate net, as in the solver's model.
    """
    if len(devices) > LIMIT:
        raise ValueError(f"brute force takes at most {LIMIT} devices, not {len(devices)}")
    rows = [[d for d in devices if d.kind == kind] for kind in ("n", "p")]
    layouts = [list(row_layouts(row)) if row else [(0, [])] for row in rows]
    best = None
    for (breaks_n, slots_n), (breaks_p, slots_p) in itertools.product(*layouts):
        breaks = breaks_n + breaks_p
        if best is not None and breaks > best[0]:
            continue
        for offset in range(-len(slots_p), len(slots_n) + 1):
            clash = False
            for index, device in enumerate(slots_p):
                k = index + offset
                if device is None or not 0 <= k < len(slots_n):
                    continue
                other = slots_n[k]
                if other is not None and other.gate != device.gate:
                    clash = True
                    break
            if clash:
                continue
            low = min(0, offset) if slots_p else 0
            high = max(len(slots_n), offset + len(slots_p))
            candidate = (breaks, high - low)
            if best is None or candidate < best:
                best = candidate
    return best
