# ---------------------------------------------------------------------------
# test_grid.py  axes, interpolation and refinement rule
# ---------------------------------------------------------------------------
import math

import pytest

from snag import grid
from snag.config import SnagError

# Uneven axes and a table whose four corners all differ
SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.002, 0.01, 0.1]


def plane(x, y):
    return 0.1 + 2.0 * x + 30.0 * y + 50.0 * x * y


PLANE = [[plane(x, y) for y in LOADS] for x in SLEWS]


# ---------------------------------------------------------------------------
# Axes
# ---------------------------------------------------------------------------

def test_geometric_axis():
    axis = grid.geometric(0.01, 1.5, 8)
    assert len(axis) == 8
    assert axis[0] == 0.01 and axis[-1] == 1.5
    ratios = [b / a for a, b in zip(axis, axis[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-5)
    assert ratios[0] == pytest.approx(150 ** (1 / 7), rel=1e-5)


@pytest.mark.parametrize("low, high, count", [(0.0, 1.0, 8), (1.0, 0.5, 8), (0.1, 1.0, 1)])
def test_bad_axis_fails(low, high, count):
    with pytest.raises(SnagError):
        grid.geometric(low, high, count)


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

def test_interpolation_on_grid_points():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert grid.interpolate(SLEWS, LOADS, PLANE, x, y) == pytest.approx(PLANE[i][j])


def test_interpolation_off_grid_in_both_axes():
    # a bilinear surface is reproduced exactly
    assert grid.interpolate(SLEWS, LOADS, PLANE, 0.1, 0.005) == pytest.approx(plane(0.1, 0.005))


def test_interpolation_hand_value():
    # cell (0.05..0.2, 0.002..0.01) at a quarter and a half: corners 0.26, 0.56, 0.405, 1.0
    table = [[0.0] * 4 for _ in SLEWS]
    table[1][1], table[1][2], table[2][1], table[2][2] = 0.26, 0.56, 0.405, 1.0
    x, y = 0.0875, 0.006
    low = 0.26 + (0.56 - 0.26) * 0.5
    high = 0.405 + (1.0 - 0.405) * 0.5
    assert grid.interpolate(SLEWS, LOADS, table, x, y) == pytest.approx(low + (high - low) * 0.25)


def test_interpolation_in_last_interval():
    x, y = 1.2, 0.08
    assert grid.interpolate(SLEWS, LOADS, PLANE, x, y) == pytest.approx(plane(x, y))
    assert grid.interpolate(SLEWS, LOADS, PLANE, 1.5, 0.1) == pytest.approx(plane(1.5, 0.1))


@pytest.mark.parametrize("x, y", [(0.009, 0.001), (1.51, 0.001), (0.1, 0.0004), (0.1, 0.11), (1.51, 0.11)])
def test_interpolation_off_the_table_fails(x, y):
    with pytest.raises(SnagError, match="outside"):
        grid.interpolate(SLEWS, LOADS, PLANE, x, y)


# A table that is not bilinear over its whole range, so a wrong interval or a
# swapped axis gives another value. The four corners differ in every cell.

UNEVEN_SLEWS = [0.1, 0.3, 1.0]
UNEVEN_LOADS = [0.01, 0.05, 0.2]
UNEVEN = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [6.0, 10.0, 17.0]]


@pytest.mark.parametrize("x, y, value", [
    (0.2,  0.01,  2.0),     # slew only, first interval, (1 + 3) / 2
    (0.65, 0.2,   13.0),    # slew only, last interval, (9 + 17) / 2
    (0.1,  0.02,  1.25),    # load only, first interval, 1 + 0.25 * (2 - 1)
    (1.0,  0.125, 13.5),    # load only, last interval, (10 + 17) / 2
    (0.2,  0.03,  2.75),    # middle of the first cell, (1 + 2 + 3 + 5) / 4
    (0.65, 0.125, 10.25),   # middle of the last cell, (5 + 9 + 10 + 17) / 4
    (0.15, 0.03,  2.125),   # first cell, a quarter in slew and half in load: 1.5 + 0.25 * (4 - 1.5)
    (0.44, 0.125, 8.3),     # last cell, a fifth in slew and half in load: 7 + 0.2 * (13.5 - 7)
    (0.2,  0.125, 5.0),     # cell (0, 1), (2 + 4 + 5 + 9) / 4
    (0.65, 0.03,  6.0),     # cell (1, 0), (3 + 5 + 6 + 10) / 4
])
def test_interpolation_hand_values_off_the_grid(x, y, value):
    assert grid.interpolate(UNEVEN_SLEWS, UNEVEN_LOADS, UNEVEN, x, y) == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("x, y", [(1.35, 0.2), (0.1, 0.0), (0.05, 0.3)])
def test_uneven_table_refuses_points_off_it(x, y):
    with pytest.raises(SnagError, match="outside"):
        grid.interpolate(UNEVEN_SLEWS, UNEVEN_LOADS, UNEVEN, x, y)


def test_crossing():
    loads = [0.001, 0.01, 0.1, 0.3]
    assert grid.crossing(loads, [0.1, 0.5, 1.0, 2.0], 1.5) == pytest.approx(0.2)
    assert grid.crossing(loads, [0.1, 0.5, 1.0, 1.4], 1.5) is None
    assert grid.crossing(loads, [1.6, 2.0, 3.0, 4.0], 1.5) == 0.001
    # the last interval, and the first crossing wins over a later one
    assert grid.crossing(loads, [0.1, 0.5, 1.0, 1.5], 1.5) == pytest.approx(0.3)
    assert grid.crossing(loads, [0.1, 1.5, 1.0, 2.0], 1.5) == pytest.approx(0.01)


# ---------------------------------------------------------------------------
# Tolerance
# ---------------------------------------------------------------------------

def test_relative_limit():
    # 2.5% of 100 ps is 2.5 ps
    assert grid.excess(0.100, 0.100 - 0.00249) < 1
    assert grid.excess(0.100, 0.100 - 0.00251) > 1
    assert grid.excess(0.100, 0.100 + 0.00251) > 1


def test_absolute_floor():
    # at 20 ps the 1 ps floor is larger than 2.5%
    assert grid.excess(0.020, 0.020 + 0.00099) < 1
    assert grid.excess(0.020, 0.020 + 0.00101) > 1


def test_zero_crossing():
    # a delay that crosses zero is held to 1 ps, not to 2.5% of almost nothing
    assert grid.excess(0.0003, -0.0006) < 1
    assert grid.excess(-0.0002, 0.0007) < 1
    assert grid.excess(0.0003, -0.00071) > 1


# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------

AXIS = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0]

# Bend of q(x) = 0.02 + 0.3 x + 0.8 x^2 on uneven lines, by hand:
#   k = 0, mid 0.03:   q = 0.02972,  (0.02308 + 0.037) / 2 = 0.03004,  miss -0.00032
#   k = 2, mid 0.4:    q = 0.268,    (0.112 + 0.488) / 2   = 0.3,      miss -0.032
#   k = 3, mid 1.05:   q = 1.217,    (0.488 + 2.27) / 2    = 1.379,    miss -0.162
# Lines outside the three that the fit must use hold 5.0, so a wrong clamp shows.
BEND_AXIS = [0.01, 0.05, 0.2, 0.6, 1.5]


@pytest.mark.parametrize("k, values, miss", [
    (0, [0.02308, 0.037, 0.112, 5.0, 5.0], -0.00032),
    (2, [5.0, 0.037, 0.112, 0.488, 5.0], -0.032),
    (3, [5.0, 5.0, 0.112, 0.488, 2.27], -0.162),
])
def test_bend_of_a_quadratic(k, values, miss):
    assert grid.bend(BEND_AXIS, values, k) == pytest.approx(miss, rel=1e-9)


# Surfaces with their own curvature along each axis, a cross term and, for the
# averaging cases, a curvature that changes from one bounding line to the next.
# The bend of c x^2 over an interval of width h is c h^2 / 4.
#   first cell (0, 0):  slew h = 0.2,  0.01 a      load h = 0.01,  0.000025 b
#   last cell (2, 2):   slew h = 0.8,  0.16 a      load h = 0.05,  0.000625 b
BENT_SLEWS = [0.1, 0.3, 0.7, 1.5]
BENT_LOADS = [0.01, 0.02, 0.05, 0.1]


def bent(a, b, e=0.0, g=0.0):
    def f(x, y):
        return 0.05 + 0.2 * x + 3.0 * y + 4.0 * x * y + a * x * x + b * y * y + e * x * x * y + g * x * y * y

    table = [[f(x, y) for y in BENT_LOADS] for x in BENT_SLEWS]
    for i in range(len(BENT_SLEWS) - 1):
        for j in range(len(BENT_LOADS) - 1):
            assert len({table[i][j], table[i][j + 1], table[i + 1][j], table[i + 1][j + 1]}) == 4
    return table


@pytest.mark.parametrize("a, b, e, g, cell, axis", [
    (1.0, 100.0,  0.0,  0.0,    (0, 0), 0),   # 0.01 against 0.0025
    (1.0, 100.0,  0.0,  0.0,    (2, 2), 0),   # 0.16 against 0.0625
    (0.1, 1000.0, 0.0,  0.0,    (0, 0), 1),   # 0.001 against 0.025
    (0.1, 1000.0, 0.0,  0.0,    (2, 2), 1),   # 0.016 against 0.625
    (1.0, 300.0,  0.0,  0.0,    (0, 0), 0),   # 0.01 against 0.0075
    (1.0, 300.0,  0.0,  0.0,    (2, 2), 1),   # 0.16 against 0.1875
    (0.0, 160.0,  10.0, 0.0,    (2, 2), 0),   # slew lines 0.08 and 0.16, mean 0.12, against 0.1
    (0.0, 224.0,  10.0, 0.0,    (2, 2), 1),   # mean 0.12 against 0.14
    (0.8, 0.0,    0.0,  2000.0, (0, 0), 1),   # 0.008 against load lines 0.005 and 0.015, mean 0.01
    (1.2, 0.0,    0.0,  2000.0, (0, 0), 0),   # 0.012 against mean 0.01
])
def test_axis_of_the_larger_bend(a, b, e, g, cell, axis):
    assert grid.axis_of(BENT_SLEWS, BENT_LOADS, bent(a, b, e, g), *cell) == axis


# Equal bends, exactly: lines 2 apart in slew and 4 apart in load carry
# 4 x^2 and y^2, so both bends are 4, and on these whole numbers the
# quadratic fit is exact in floating point.
TIE_SLEWS = [1.0, 3.0, 5.0, 7.0]
TIE_LOADS = [1.0, 5.0, 9.0, 13.0]
NUDGE = 2.0 ** -20


@pytest.mark.parametrize("a, b, axis", [
    (4.0,         1.0,         0),
    (4.0,         1.0 + NUDGE, 1),
    (4.0 + NUDGE, 1.0,         0),
])
@pytest.mark.parametrize("cell", [0, 2])
def test_axis_of_at_a_tie(a, b, axis, cell):
    table = [[a * x * x + b * y * y + 3.0 * x * y + x + 2.0 * y + 1.0 for y in TIE_LOADS] for x in TIE_SLEWS]
    assert grid.axis_of(TIE_SLEWS, TIE_LOADS, table, cell, cell) == axis


def slew_bent(values):
    """A table that bends along index_1 only, so every flag goes to the slew axis."""
    return [[v] * len(AXIS) for v in values]


def centres_with_error(table, errors):
    """Cell centres whose direct values differ from bilinear interpolation by the given errors."""
    centres = {}
    for (i, j), error in errors.items():
        x = (AXIS[i] + AXIS[i + 1]) / 2
        y = (AXIS[j] + AXIS[j + 1]) / 2
        centres[(i, j)] = grid.interpolate(AXIS, AXIS, table, x, y) + error
    return centres


def test_axis_choice():
    curved = [0.1 * x * x for x in AXIS]
    along_slew = [[c] * len(AXIS) for c in curved]
    along_load = [list(curved) for _ in AXIS]
    assert grid.axis_of(AXIS, AXIS, along_slew, 3, 3) == 0
    assert grid.axis_of(AXIS, AXIS, along_load, 3, 3) == 1
    flat = [[1.0] * len(AXIS) for _ in AXIS]
    assert grid.axis_of(AXIS, AXIS, flat, 3, 3) == 0


def test_refine_adds_the_midpoint_just_past_the_limit():
    table = slew_bent([0.0005 * x * x for x in AXIS])
    below = grid.refine(AXIS, AXIS, [("t", table, centres_with_error(table, {(2, 2): 0.00099}))])
    assert below.index_1 == AXIS and below.flags == []
    above = grid.refine(AXIS, AXIS, [("t", table, centres_with_error(table, {(2, 2): 0.00101}))])
    assert above.index_1 == sorted(AXIS + [3.5])
    assert above.index_2 == AXIS
    assert above.added == [1, 0]


def test_refine_at_a_zero_crossing():
    # delays near zero at large slew and small load: 0.8 ps off is below the floor
    table = slew_bent([0.002 - 0.0005 * x for x in AXIS])
    centres = centres_with_error(table, {(3, 0): 0.0008, (4, 0): -0.0008})
    assert grid.refine(AXIS, AXIS, [("t", table, centres)]).flags == []
    centres = centres_with_error(table, {(3, 0): 0.0011})
    assert grid.refine(AXIS, AXIS, [("t", table, centres)]).index_1 == sorted(AXIS + [4.5])


@pytest.mark.parametrize("first, second", [(0.004, 0.003), (0.003, 0.004)])
def test_worst_interval_first_in_both_orders(first, second):
    table = slew_bent([0.0005 * x * x for x in AXIS])
    errors = {(1, 0): first, (5, 0): second}
    outcome = grid.refine(AXIS, AXIS, [("t", table, centres_with_error(table, errors))], per_round=1)
    expected = 2.5 if first > second else 6.5
    assert outcome.index_1 == sorted(AXIS + [expected])
    assert len(outcome.unresolved) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_tables_in_both_orders(order):
    table = slew_bent([0.0005 * x * x for x in AXIS])
    checks = [("a", table, centres_with_error(table, {(1, 0): 0.003})),
              ("b", table, centres_with_error(table, {(6, 0): 0.005}))]
    if order:
        checks.reverse()
    outcome = grid.refine(AXIS, AXIS, checks, per_round=1)
    assert outcome.index_1 == sorted(AXIS + [7.5])


def test_two_points_a_round_and_four_in_all():
    # errors of 1.1 to 1.8 ps: flagged, yet within the bound of 2 ps
    table = slew_bent([0.0002 * x * x for x in AXIS])
    errors = {(k, 0): 0.0011 + 0.0001 * k for k in range(8)}
    checks = [("t", table, centres_with_error(table, errors))]
    first = grid.refine(AXIS, AXIS, checks)
    assert first.added == [2, 0]
    assert first.index_1 == sorted(AXIS + [7.5, 8.5])
    third = grid.refine(AXIS, AXIS, checks, added=(3, 0))
    assert third.added == [4, 0]
    assert third.index_1 == sorted(AXIS + [8.5])
    full = grid.refine(AXIS, AXIS, checks, added=(4, 0))
    assert full.index_1 == AXIS
    assert full.added == [4, 0]
    assert len(full.unresolved) == 8
    assert full.misses == []


@pytest.mark.parametrize("error, split", [(0.00201, True), (0.00199, False)])
def test_past_four_only_just_past_the_bound(error, split):
    # small delays, so the bound is the floor of 2 ps
    table = slew_bent([0.0002 * x * x for x in AXIS])
    checks = [("t", table, centres_with_error(table, {(3, 0): error}))]
    outcome = grid.refine(AXIS, AXIS, checks, added=(4, 0))
    assert outcome.index_1 == (sorted(AXIS + [4.5]) if split else AXIS)
    assert outcome.added == [5 if split else 4, 0]
    assert len(outcome.unresolved) == (0 if split else 1)
    assert outcome.misses == []


@pytest.mark.parametrize("error, miss", [(0.00530, True), (0.00522, False)])
def test_bound_is_five_percent_of_a_large_delay(error, miss):
    # a table of 0.1 ns; the bound, 5% of the direct value 0.1 + e, is passed at e = 5.263 ps
    table = slew_bent([0.1] * len(AXIS))
    flag = grid.Flag("t", 3, 0, 0.1 + error, 0.1, 0.0, 0, 4.5, 1.5)
    assert grid.beyond_bound(flag) is miss
    checks = [("t", table, centres_with_error(table, {(3, 0): error}))]
    outcome = grid.refine(AXIS, AXIS, checks, added=(8, 0))
    assert outcome.index_1 == AXIS
    assert len(outcome.misses) == (1 if miss else 0)


@pytest.mark.parametrize("first, second", [(0.004, 0.003), (0.003, 0.004)])
def test_worst_miss_first_past_four_in_both_orders(first, second):
    table = slew_bent([0.0002 * x * x for x in AXIS])
    checks = [("t", table, centres_with_error(table, {(1, 0): first, (5, 0): second}))]
    outcome = grid.refine(AXIS, AXIS, checks, added=(7, 0))
    assert outcome.index_1 == sorted(AXIS + [2.5 if first > second else 6.5])
    assert outcome.added == [8, 0]
    assert [(f.i, f.j) for f in outcome.misses] == [(5, 0) if first > second else (1, 0)]


def test_eight_points_at_most_over_rounds():
    # a table that bends everywhere keeps missing the bound, yet each axis
    # stops at eight added points, and what still misses is listed
    def surface(x, y):
        return math.exp(1.6 * x) * 1e-3 + math.exp(1.4 * y) * 1e-3

    index_1, index_2, added = list(AXIS), list(AXIS), (0, 0)
    for _ in range(8):
        table = [[surface(x, y) for y in index_2] for x in index_1]
        centres = {(i, j): surface((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2)
                   for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)}
        outcome = grid.refine(index_1, index_2, [("t", table, centres)], added)
        index_1, index_2, added = outcome.index_1, outcome.index_2, outcome.added
    assert added == [8, 8]
    assert len(index_1) == len(AXIS) + 8 and len(index_2) == len(AXIS) + 8
    assert outcome.misses
    assert all(grid.beyond_bound(flag) for flag in outcome.misses)
