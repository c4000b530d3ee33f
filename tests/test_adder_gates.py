"""The adder's gates as characterised: the sum is ready no later than the carry from the carry in."""
import json
from pathlib import Path

import pytest

from conftest import fresh, listed_miss

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "build" / "char"
TYPICAL = "typ_1p20V_25C"
# the kit's grid point: 0.0966 ns input transition, 0.0234 pF load
POINT = (1, 1)


def record(cell):
    path = CHAR / f"{cell}.{TYPICAL}.json"
    fresh(path, [ROOT / "build" / "extracted" / f"{cell}.spice"], "characterise")
    return json.loads(path.read_text())


def slowest(data, pin):
    """The slowest delay from pin to the output at the grid point, over every side state and edge."""
    arcs = [arc for arc in data["arcs"] if arc["related"] == pin]
    if not arcs:
        pytest.fail(f"{data['cell']} has no arc from {pin}")
    assert data["transitions"][POINT[0]] == pytest.approx(0.0966) and data["loads"][POINT[1]] == pytest.approx(0.0234)
    return max(arc[table][POINT[0]][POINT[1]] for arc in arcs for table in ("cell_rise", "cell_fall") if arc.get(table))


def test_slowest_picks_the_largest_in_either_order():
    table = [[0.0] * 7 for _ in range(7)]
    low, high = [row[:] for row in table], [row[:] for row in table]
    low[1][1], high[1][1] = 0.1, 0.2
    base = {"cell": "case", "transitions": [0.0186, 0.0966], "loads": [0.001, 0.0234]}
    for first, second in ((low, high), (high, low)):
        data = dict(base, arcs=[{"related": "A", "cell_rise": first, "cell_fall": second},
                                {"related": "B", "cell_rise": [[0.0] * 7, [0.0, 0.9]], "cell_fall": None}])
        assert slowest(data, "A") == 0.2


def test_sum_is_ready_no_later_than_the_carry():
    """The carry in is A on both gates (cells/ep_maj3_1 and cells/ep_xor3_1), so bit i's sum waits for
    its carry in no longer than its carry out does."""
    carry = slowest(record("ep_maj3_1"), "A")
    total = slowest(record("ep_xor3_1"), "A")
    message = f"sum {total * 1000:.1f} ps after the carry in, carry {carry * 1000:.1f} ps"
    if total > carry and listed_miss("sum_before_carry"):
        pytest.xfail(f"listed in signoff/pending: {message}")
    assert total <= carry, message
