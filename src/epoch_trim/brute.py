import itertools

from .place import extra_length, shares, tight_boundary

LIMIT = 6


GAPS = (1, 2, 3)


def row_layouts(row, unequal=True):
    """Every order and orientation of one row, as slots, with one to three empty slots a break."""
    for order in itertools.permutations(row):
        for flips in itertools.product((False, True), repeat=len(order)):
            breaks = [index for index in range(1, len(order))
                      if not shares(order[index - 1], order[index], flips[index - 1], flips[index], unequal)]
            for gaps in itertools.product(GAPS, repeat=len(breaks)):
                width = dict(zip(breaks, gaps))
                slots = []
                for index, device in enumerate(order):
                    slots.extend([None] * width.get(index, 0))
                    slots.append((device, flips[index]))
                yield len(breaks), slots


def enumerate_slice(devices, unequal=True, pitch=None):
    """Fewest breaks and, for those, the least extent, over both rows by exhaustion:
    (breaks, slots, extent in nm, or slots where no pitch is given).

    Rows may be offset against each other; a slot holding an n and a p
    device needs one gate net and length, as in the solver's model.
    """
    if len(devices) > LIMIT:
        raise ValueError(f"brute force takes at most {LIMIT} devices, not {len(devices)}")
    rows = [[d for d in devices if d.kind == kind] for kind in ("n", "p")]
    layouts = [list(row_layouts(row, unequal)) if row else [(0, [])] for row in rows]
    best = None
    for (breaks_n, slots_n), (breaks_p, slots_p) in itertools.product(*layouts):
        breaks = breaks_n + breaks_p
        if best is not None and breaks > best[0]:
            continue
        for offset in range(-len(slots_p), len(slots_n) + 1):
            clash = False
            for index, held in enumerate(slots_p):
                k = index + offset
                if held is None or not 0 <= k < len(slots_n):
                    continue
                other = slots_n[k]
                if other is not None and (other[0].gate != held[0].gate
                                          or abs(other[0].length - held[0].length) > 1e-9):
                    clash = True
                    break
            if clash:
                continue
            low = min(0, offset) if slots_p else 0
            high = max(len(slots_n), offset + len(slots_p))
            extent = high - low
            if pitch is not None:
                n_at = {k - low: held for k, held in enumerate(slots_n) if held is not None}
                p_at = {k + offset - low: held for k, held in enumerate(slots_p) if held is not None}
                tight = sum(1 for k in range(high - low - 1)
                            if all(key in row for row in (n_at, p_at) for key in (k, k + 1))
                            and tight_boundary(n_at[k], n_at[k + 1], p_at[k], p_at[k + 1], pitch))
                grown = sum(max(extra_length(held[0], pitch) for held in (n_at.get(k), p_at.get(k)) if held)
                            for k in range(high - low) if k in n_at or k in p_at)
                extent = pitch.contacted * (high - low) - (pitch.contacted - pitch.tight) * tight + grown
            candidate = (breaks, extent, high - low)
            if best is None or candidate < best:
                best = candidate
    return best[0], best[2], best[1]
