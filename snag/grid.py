# ---------------------------------------------------------------------------
# grid.py  table axes, interpolation and grid refinement
# ---------------------------------------------------------------------------
import bisect
from dataclasses import dataclass, field

from .config import MAX_TRANSITION_NS, SnagError

# Tables are in ns and pF. Axis 0 is index_1 (input slew), axis 1 is index_2 (load).
SLEW_LOW_NS   = 0.010
SLEW_HIGH_NS  = MAX_TRANSITION_NS
LOAD_LOW_PF   = 0.0005
POINTS        = 8
ADD_LIMIT     = 4
ADD_CEILING   = 8
ROUND_LIMIT   = 2
RELATIVE      = 0.025
FLOOR_NS      = 0.001
BOUND_RELATIVE = 0.05
BOUND_FLOOR_NS = 0.002


# ---------------------------------------------------------------------------
# Axes and interpolation
# ---------------------------------------------------------------------------

def geometric(low, high, count):
    if not (0 < low < high) or count < 2:
        raise SnagError(f"no geometric axis from {low} to {high} with {count} points")
    ratio = (high / low) ** (1.0 / (count - 1))
    axis = [low * ratio ** k for k in range(count)]
    axis[-1] = high
    return [float(f"{value:.6g}") for value in axis]


def midpoint(low, high):
    return float(f"{(low + high) / 2:.6g}")


def interval(axis, value):
    """Index i with axis[i] <= value <= axis[i + 1]; values off the axis fail."""
    if len(axis) < 2:
        raise SnagError(f"axis {axis} has fewer than two points")
    if not axis[0] <= value <= axis[-1]:
        raise SnagError(f"{value} lies outside the axis {axis[0]} to {axis[-1]}")
    return min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)


def linear(x0, x1, y0, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def interpolate(index_1, index_2, table, x, y):
    """Bilinear interpolation of a table of rows over index_1 and columns over index_2."""
    i, j = interval(index_1, x), interval(index_2, y)
    low = linear(index_2[j], index_2[j + 1], table[i][j], table[i][j + 1], y)
    high = linear(index_2[j], index_2[j + 1], table[i + 1][j], table[i + 1][j + 1], y)
    return linear(index_1[i], index_1[i + 1], low, high, x)


def crossing(axis, values, level):
    """First axis value at which values reach level, by linear interpolation; None if never."""
    if values[0] >= level:
        return axis[0]
    for k in range(len(axis) - 1):
        if values[k] < level <= values[k + 1]:
            return linear(values[k], values[k + 1], axis[k], axis[k + 1], level)
    return None


# ---------------------------------------------------------------------------
# Refinement rule
# ---------------------------------------------------------------------------
# A cell of the grid is flagged when the direct run at its centre differs
# from bilinear interpolation by more than max(2.5%, 1 ps). The flag goes to
# the axis with the larger bend. The bend of an axis is what linear
# interpolation misses at the middle of the interval, estimated by the
# quadratic through three neighbouring grid lines and averaged over the two
# lines that bound the cell. Ties go to the slew axis. Each flagged interval
# of an axis gets its midpoint, worst excess first, until the axis holds four
# added points. Past four, only an interval whose flag misses the
# specification's bound, max(5%, 2 ps), gets its midpoint, until the axis
# holds eight. Only two points go to an axis in one round, because a split
# slew interval often moves the remaining error onto the load axis. On a 32
# by 32 reference run of inv_1 at tt and tt_10y, two a round left at most 0.9
# of the 5% bound between grid lines, and four at once left 1.8. A flag that
# still misses the bound when the refinement stops is a miss of its corner.

def tolerance(direct, relative=RELATIVE, floor=FLOOR_NS):
    return max(relative * abs(direct), floor)


def excess(direct, estimate):
    """Error over tolerance; above 1 the point is flagged."""
    return abs(direct - estimate) / tolerance(direct)


def beyond_bound(flag):
    """Whether a flag misses the specification's bound, max(5%, 2 ps)."""
    return abs(flag.direct - flag.estimate) > tolerance(flag.direct, BOUND_RELATIVE, BOUND_FLOOR_NS)


def bend(axis, values, k):
    """What linear interpolation misses at the middle of interval k, from a quadratic fit."""
    if len(axis) < 3:
        return 0.0
    first = min(max(k - 1, 0), len(axis) - 3)
    xs, ys = axis[first:first + 3], values[first:first + 3]
    middle = (axis[k] + axis[k + 1]) / 2
    quadratic = 0.0
    for a in range(3):
        weight = 1.0
        for b in range(3):
            if b != a:
                weight *= (middle - xs[b]) / (xs[a] - xs[b])
        quadratic += weight * ys[a]
    return quadratic - (values[k] + values[k + 1]) / 2


def axis_of(index_1, index_2, table, i, j):
    """0 (input slew) or 1 (load): the axis to which a flagged cell (i, j) gives its point."""
    columns = [[row[c] for row in table] for c in range(len(index_2))]
    along_slew = (abs(bend(index_1, columns[j], i)) + abs(bend(index_1, columns[j + 1], i))) / 2
    along_load = (abs(bend(index_2, table[i], j)) + abs(bend(index_2, table[i + 1], j))) / 2
    return 1 if along_load > along_slew else 0


@dataclass
class Flag:
    label: str
    i: int
    j: int
    direct: float
    estimate: float
    excess: float
    axis: int
    slew: float
    load: float


@dataclass
class Refinement:
    index_1: list
    index_2: list
    added: list
    flags: list = field(default_factory=list)
    unresolved: list = field(default_factory=list)

    @property
    def misses(self):
        """Unresolved flags beyond the specification's bound."""
        return [flag for flag in self.unresolved if beyond_bound(flag)]


def flags(index_1, index_2, checks):
    """checks: (label, table, {(i, j): direct value at the centre of cell (i, j)})."""
    found = []
    for label, table, centres in checks:
        for (i, j), direct in sorted(centres.items()):
            x = (index_1[i] + index_1[i + 1]) / 2
            y = (index_2[j] + index_2[j + 1]) / 2
            estimate = interpolate(index_1, index_2, table, x, y)
            ratio = excess(direct, estimate)
            if ratio > 1.0:
                found.append(Flag(label, i, j, direct, estimate, ratio,
                                  axis_of(index_1, index_2, table, i, j), x, y))
    return found


def refine(index_1, index_2, checks, added=(0, 0), limit=ADD_LIMIT, ceiling=ADD_CEILING,
           per_round=ROUND_LIMIT):
    """New axes with midpoints where the flags ask; flags left over stay unresolved."""
    found = flags(index_1, index_2, checks)
    axes = [list(index_1), list(index_2)]
    counts = list(added)
    unresolved = []
    for axis in (0, 1):
        worst, beyond = {}, set()
        for flag in found:
            if flag.axis == axis:
                k = flag.i if axis == 0 else flag.j
                worst[k] = max(worst.get(k, 0.0), flag.excess)
                if beyond_bound(flag):
                    beyond.add(k)
        ranked = sorted(worst, key=lambda k: (-worst[k], k))
        room = max(min(limit - counts[axis], per_round), 0)
        chosen = ranked[:room]
        room_bound = max(min(ceiling - counts[axis], per_round), 0)
        chosen += [k for k in ranked if k in beyond and k not in chosen][:max(room_bound - len(chosen), 0)]
        refused = set(ranked) - set(chosen)
        axis_values = axes[axis]
        axes[axis] = sorted(axis_values + [midpoint(axis_values[k], axis_values[k + 1]) for k in chosen])
        counts[axis] += len(chosen)
        unresolved += [f for f in found if f.axis == axis and (f.i if axis == 0 else f.j) in refused]
    return Refinement(axes[0], axes[1], counts, found, unresolved)
