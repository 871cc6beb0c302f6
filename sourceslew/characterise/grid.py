"""Index grids, bilinear interpolation and refinement of grid cells."""

import math
from dataclasses import dataclass

from sourceslew.characterise.deck import quantise
from sourceslew.liberty.lookup import bilinear, linear

# the one index_2 value of a table that does not depend on the load (three_state_disable)
NO_LOAD = 0.0


def geometric(low, high, count, digits=5):
    if count < 2 or not (math.isfinite(high) and 0 < low < high):
        raise ValueError(f"geometric axis needs 0 < low < high and two points or more: {low}, {high}, {count}")
    ratio = (high / low) ** (1.0 / (count - 1))
    return [quantise(low * ratio ** step, digits) for step in range(count)]


def midpoint(low, high, digits=5):
    return quantise(0.5 * (low + high), digits)


@dataclass(frozen=True)
class Plan:
    """The points a group needs for one pass: grid, cell centres and interval midpoints."""
    index_1: tuple
    index_2: tuple
    digits: int = 5

    def grid(self):
        return [(x, y) for x in self.index_1 for y in self.index_2]

    def mid_1(self):
        return [midpoint(a, b, self.digits) for a, b in zip(self.index_1, self.index_1[1:])]

    def mid_2(self):
        return [midpoint(a, b, self.digits) for a, b in zip(self.index_2, self.index_2[1:])]

    @property
    def one_dimensional(self):
        return len(self.index_2) == 1

    def centres(self):
        """Cell centres; on a one-dimensional plan, the midpoints of its intervals."""
        if self.one_dimensional:
            return [(x, self.index_2[0]) for x in self.mid_1()]
        return [(x, y) for x in self.mid_1() for y in self.mid_2()]

    def midpoints_1(self):
        return [(x, y) for x in self.mid_1() for y in self.index_2]

    def midpoints_2(self):
        return [(x, y) for x in self.index_1 for y in self.mid_2()]

    def splittable(self, cell):
        """Whether a grid cell of a one-dimensional plan has an index value between its ends at the
        plan's significant digits."""
        i = cell[0]
        return self.mid_1()[i] not in (self.index_1[i], self.index_1[i + 1])

    def checked(self):
        """Grid points and cell centres: what a refinement pass simulates first."""
        return list(dict.fromkeys(self.grid() + self.centres()))

    def cell_midpoints(self, cell):
        """The four midpoints on the edges of grid cell (i, j)."""
        i, j = cell
        if self.one_dimensional:
            return [(self.mid_1()[i], self.index_2[0])]
        xm, ym = self.mid_1()[i], self.mid_2()[j]
        return [(xm, self.index_2[j]), (xm, self.index_2[j + 1]), (self.index_1[i], ym), (self.index_1[i + 1], ym)]


@dataclass
class Miss:
    table: str
    cell: tuple              # (i, j) of the grid cell
    point: tuple             # the centre simulated
    simulated: float
    interpolated: float
    allowed: float

    @property
    def error(self):
        return abs(self.interpolated - self.simulated)

    @property
    def ratio(self):
        return self.error / self.allowed

    @property
    def error_pct(self):
        return 100.0 * self.error / abs(self.simulated) if self.simulated else math.inf

    @property
    def missed(self):
        return self.error > self.allowed


def allowed_error(simulated, error_pct, error_abs):
    return max(error_pct / 100.0 * abs(simulated), error_abs)


def centre_misses(plan, tables, error_pct, error_abs):
    """Grid cells whose centre the bilinear interpolation of the four corners misses."""
    return [item for item in centre_errors(plan, tables, error_pct, error_abs) if item.missed]


def centre_errors(plan, tables, error_pct, error_abs):
    """The interpolation error at every cell centre of every table, as Miss records.

    tables maps a table name to {(x, y): simulated value} holding at least every point of the plan.
    """
    misses = []
    mid_1, mid_2 = plan.mid_1(), plan.mid_2()
    if plan.one_dimensional:
        y = plan.index_2[0]
        for name, table in tables.items():
            for i, x in enumerate(mid_1):
                simulated = table[(x, y)]
                interpolated = linear(plan.index_1[i], plan.index_1[i + 1], table[(plan.index_1[i], y)],
                                      table[(plan.index_1[i + 1], y)], x)
                allowed = allowed_error(simulated, error_pct, error_abs)
                misses.append(Miss(name, (i, 0), (x, y), simulated, interpolated, allowed))
        return misses
    for name, table in tables.items():
        grid = [[table[(x, y)] for y in plan.index_2] for x in plan.index_1]
        for i, x in enumerate(mid_1):
            for j, y in enumerate(mid_2):
                simulated = table[(x, y)]
                interpolated = bilinear(plan.index_1, plan.index_2, grid, x, y)
                allowed = allowed_error(simulated, error_pct, error_abs)
                misses.append(Miss(name, (i, j), (x, y), simulated, interpolated, allowed))
    return misses


@dataclass
class Step:
    """Two index values of a one-dimensional table adjacent at the significant digits, between which
    the table's value moves by more than the bound: a step of the measure, which refinement narrows
    to the digits of the index and no further."""
    table: str
    low: float
    high: float
    below: float
    above: float

    @property
    def size(self):
        return self.above - self.below


def steps(plan, tables, error_pct, error_abs):
    """The steps of a one-dimensional plan's tables; none for a plan of two dimensions."""
    if not plan.one_dimensional:
        return []
    y = plan.index_2[0]
    out = []
    for name, table in tables.items():
        for i, (low, high) in enumerate(zip(plan.index_1, plan.index_1[1:])):
            if plan.splittable((i, 0)):
                continue
            below, above = table[(low, y)], table[(high, y)]
            if abs(above - below) > allowed_error(max(abs(below), abs(above)), error_pct, error_abs):
                out.append(Step(name, low, high, below, above))
    return out


def axis_errors(plan, tables, cell, error_pct, error_abs):
    """Largest midpoint error, as a share of its bound, on each axis of a grid cell."""
    i, j = cell
    if plan.one_dimensional:
        return max(item.ratio for item in centre_errors(plan, tables, error_pct, error_abs) if item.cell == cell), 0.0
    x0, x1 = plan.index_1[i], plan.index_1[i + 1]
    y0, y1 = plan.index_2[j], plan.index_2[j + 1]
    xm, ym = plan.mid_1()[i], plan.mid_2()[j]
    worst_1 = worst_2 = 0.0
    for table in tables.values():
        for y in (y0, y1):
            simulated = table[(xm, y)]
            interpolated = linear(x0, x1, table[(x0, y)], table[(x1, y)], xm)
            worst_1 = max(worst_1, abs(interpolated - simulated) / allowed_error(simulated, error_pct, error_abs))
        for x in (x0, x1):
            simulated = table[(x, ym)]
            interpolated = linear(y0, y1, table[(x, y0)], table[(x, y1)], ym)
            worst_2 = max(worst_2, abs(interpolated - simulated) / allowed_error(simulated, error_pct, error_abs))
    return worst_1, worst_2


def splits(plan, tables, cell, error_pct, error_abs):
    """The intervals a missed grid cell splits: [(axis, interval)].

    Each axis whose midpoints miss their bound is split, because a split of the other axis leaves
    that error in every new cell. Where neither does, the axis whose midpoints miss more is split.
    """
    error_1, error_2 = axis_errors(plan, tables, cell, error_pct, error_abs)
    both = [(axis, cell[axis - 1]) for axis, error in ((1, error_1), (2, error_2)) if error > 1.0]
    return both or [(1, cell[0]) if error_1 >= error_2 else (2, cell[1])]


def refine(plan, tables, misses, error_pct, error_abs, max_points_axis, fits):
    """The next plan: each missed cell splits the intervals that splits() gives, at their midpoints.

    The midpoints of every missed cell must be in tables. Splits are taken worst miss first, and a
    split that would take its axis past max_points_axis, or for which fits(plan) is false, is left
    out. Returns (plan, None), or (None, the cap that stopped it) when no interval can be split.
    """
    wanted = {}
    for miss in sorted(misses, key=lambda item: -item.ratio):
        for split in splits(plan, tables, miss.cell, error_pct, error_abs):
            wanted.setdefault(split, miss.ratio)
    mids = {1: plan.mid_1(), 2: plan.mid_2()}
    axes = {1: list(plan.index_1), 2: list(plan.index_2)}
    stopped = None
    for axis, interval in wanted:
        if mids[axis][interval] in axes[axis]:
            stopped = stopped or "the significant digits of the index"
            continue
        if len(axes[axis]) + 1 > max_points_axis:
            stopped = stopped or f"{max_points_axis} points an axis"
            continue
        trial = dict(axes)
        trial[axis] = sorted(axes[axis] + [mids[axis][interval]])
        if not fits(Plan(tuple(trial[1]), tuple(trial[2]), plan.digits)):
            stopped = stopped or "the points of a series"
            continue
        axes = trial
    if axes[1] == list(plan.index_1) and axes[2] == list(plan.index_2):
        return None, stopped
    return Plan(tuple(axes[1]), tuple(axes[2]), plan.digits), None
