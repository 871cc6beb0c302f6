"""Index axes, bilinear interpolation, the centre check and the refinement of missed cells."""

import math

import pytest

from sourceslew.characterise.grid import (NO_LOAD, Miss, Plan, bilinear, centre_errors, centre_misses, geometric,
                                          refine, steps)

PCT, ABS = 2.0, 0.8e-12


@pytest.mark.parametrize("low, high, count", [
    (5e-12, 1.2345e-9, 6),
    (5e-16, 8.7654e-14, 6),
    (1e-15, 1e-12, 14),
    (1.0, 3.0, 2),
])
def test_geometric_axis(low, high, count):
    axis = geometric(low, high, count)
    assert len(axis) == count
    assert axis[0] == low and axis[-1] == high
    ratio = (high / low) ** (1.0 / (count - 1))
    for step, value in enumerate(axis):
        assert value == float(f"{value:.4e}")
        assert value == pytest.approx(low * ratio ** step, rel=5e-5)
    assert all(a < b for a, b in zip(axis, axis[1:]))


@pytest.mark.parametrize("low, high, count", [
    (5e-12, 1e-9, 1),
    (5e-12, 1e-9, 0),
    (0.0, 1e-9, 6),
    (-5e-12, 1e-9, 6),
    (1e-9, 1e-9, 6),
    (1e-9, 5e-12, 6),
    (math.nan, 1e-9, 6),
    (5e-12, math.nan, 6),
    (5e-12, math.inf, 6),
])
def test_geometric_refuses_bad_arguments(low, high, count):
    with pytest.raises(ValueError):
        geometric(low, high, count)


# 3 x 4 table, no two entries equal, not a plane
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0, 80.0]
VALUES = [[1.0, 2.5, 4.0, 9.0],
          [3.0, 5.5, 7.5, 12.0],
          [6.5, 8.0, 13.0, 21.0]]


def by_hand(i, j, x, y):
    """The bilinear form on cell (i, j), which also extends it outside the cell."""
    x0, x1 = INDEX_1[i], INDEX_1[i + 1]
    y0, y1 = INDEX_2[j], INDEX_2[j + 1]
    q00, q01 = VALUES[i][j], VALUES[i][j + 1]
    q10, q11 = VALUES[i + 1][j], VALUES[i + 1][j + 1]
    return (q00 * (x1 - x) * (y1 - y) + q10 * (x - x0) * (y1 - y)
            + q01 * (x1 - x) * (y - y0) + q11 * (x - x0) * (y - y0)) / ((x1 - x0) * (y1 - y0))


def test_table_is_not_trivial():
    flat = [value for row in VALUES for value in row]
    assert len(set(flat)) == len(flat)
    assert VALUES[0][0] + VALUES[1][1] != VALUES[0][1] + VALUES[1][0]


@pytest.mark.parametrize("x, y, cell", [
    (1.3, 13.0, (0, 0)),       # inside, first intervals
    (1.7, 31.0, (0, 1)),
    (3.0, 27.0, (1, 1)),       # last interval of index_1
    (1.6, 55.0, (0, 2)),       # last interval of index_2
    (3.5, 70.0, (1, 2)),       # last interval of both
    (0.5, 15.0, (0, 0)),       # below index_1
    (5.5, 30.0, (1, 1)),       # above index_1
    (1.5, 4.0, (0, 0)),        # below index_2
    (3.0, 100.0, (1, 2)),      # above index_2
    (0.4, 6.0, (0, 0)),        # below both
    (6.0, 120.0, (1, 2)),      # above both
])
def test_bilinear_off_the_grid(x, y, cell):
    expected = by_hand(*cell, x, y)
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


def test_bilinear_on_the_grid():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j], rel=1e-12)


# centre check
PLAN = Plan((5e-12, 2e-11, 8e-11), (5e-16, 4e-15, 3.2e-14))


# a delay near 100 ps, where the 2% bound decides, and one of a few ps, where the 0.8 ps bound decides
LARGE, SMALL = (1e-10, 1.0), (1e-12, 0.05)


def smooth(x, y, size=LARGE):
    """A bilinear surface, which the interpolation reproduces at every point."""
    base, scale = size
    return base + scale * (0.5 * x + 1e3 * y + 1e13 * x * y)


def filled(plan, size=LARGE, changes=None):
    points = plan.checked() + plan.midpoints_1() + plan.midpoints_2()
    table = {point: smooth(*point, size) for point in points}
    for point, value in (changes or {}).items():
        table[point] = value
    return table


def centre_value(plan, cell, bound_share, sign, relative):
    """Simulated centre of a cell whose interpolated centre is off by bound_share of the bound."""
    point = plan.centres()[cell[0] * len(plan.mid_2()) + cell[1]]
    interpolated = smooth(*point, LARGE if relative else SMALL)
    if relative:
        return point, interpolated / (1 + sign * bound_share * PCT / 100.0)
    return point, interpolated - sign * bound_share * ABS


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("relative", [True, False])
@pytest.mark.parametrize("share, missed", [(1.01, True), (0.99, False)])
def test_centre_miss_bounds(share, missed, relative, sign):
    size = LARGE if relative else SMALL
    point, simulated = centre_value(PLAN, (1, 0), share, sign, relative)
    tables = {"cell_rise": filled(PLAN, size, {point: simulated}), "cell_fall": filled(PLAN, size)}
    if relative:
        assert PCT / 100.0 * abs(simulated) > ABS
    else:
        assert PCT / 100.0 * abs(simulated) < ABS / 4
    misses = centre_misses(PLAN, tables, PCT, ABS)
    if not missed:
        assert misses == []
        return
    [miss] = misses
    assert (miss.table, miss.cell, miss.point) == ("cell_rise", (1, 0), point)
    assert miss.simulated == simulated
    assert miss.allowed == pytest.approx(PCT / 100.0 * abs(simulated) if relative else ABS)
    assert miss.ratio == pytest.approx(share, rel=1e-6)


def test_centre_check_of_a_smooth_table_passes():
    assert centre_misses(PLAN, {"cell_rise": filled(PLAN)}, PCT, ABS) == []


def test_centre_check_with_a_point_missing_raises():
    table = filled(PLAN)
    del table[PLAN.centres()[3]]
    with pytest.raises(KeyError):
        centre_misses(PLAN, {"cell_rise": table}, PCT, ABS)


# refinement
def bound(value):
    return max(PCT / 100.0 * abs(value), ABS)


def off(point, share):
    value = smooth(*point)
    return value + share * bound(value)


def axis_table(plan, cell, share_1, share_2):
    """Midpoints of cell missed by share_1 of the bound on axis 1 and share_2 on axis 2."""
    i, j = cell
    xm, ym = plan.mid_1()[i], plan.mid_2()[j]
    changes = {(xm, plan.index_2[j]): None, (plan.index_1[i], ym): None}
    changes = {point: off(point, share_1 if point[0] == xm else share_2) for point in changes}
    return filled(plan, LARGE, changes)


def miss(cell, ratio):
    return Miss("cell_rise", cell, (0.0, 0.0), 0.0, ratio, 1.0)


def everything(plan):
    return True


@pytest.mark.parametrize("share_1, share_2, axes", [
    (0.9, 0.6, {1}),           # neither midpoint misses: the worse axis
    (0.6, 0.9, {2}),
    (3.0, 0.5, {1}),           # one misses: that axis alone
    (0.5, 3.0, {2}),
    (1.01, 0.99, {1}),         # just past the bound on one axis, just inside on the other
    (0.99, 1.01, {2}),
    (3.0, 1.5, {1, 2}),        # both miss: both axes
    (1.5, 3.0, {1, 2}),
])
def test_refine_splits_the_axes_that_miss(share_1, share_2, axes):
    cell = (1, 0)
    tables = {"cell_rise": axis_table(PLAN, cell, share_1, share_2)}
    new, capped = refine(PLAN, tables, [miss(cell, 2.0)], PCT, ABS, 14, everything)
    assert capped is None
    if 1 in axes:
        assert new.index_1 == (5e-12, 2e-11, PLAN.mid_1()[1], 8e-11)
    else:
        assert new.index_1 == PLAN.index_1
    if 2 in axes:
        assert new.index_2 == (5e-16, PLAN.mid_2()[0], 4e-15, 3.2e-14)
    else:
        assert new.index_2 == PLAN.index_2


@pytest.mark.parametrize("limit, split", [(3, False), (4, True)])
def test_refine_respects_points_an_axis(limit, split):
    cell = (0, 1)
    tables = {"cell_rise": axis_table(PLAN, cell, 3.0, 1.5)}
    new, capped = refine(PLAN, tables, [miss(cell, 2.0)], PCT, ABS, limit, everything)
    if split:
        assert capped is None and len(new.index_1) == 4
    else:
        assert new is None and capped == "3 points an axis"


def test_refine_respects_fits():
    cell = (0, 1)
    tables = {"cell_rise": axis_table(PLAN, cell, 3.0, 0.5)}
    seen = []

    def refuse(plan):
        seen.append(plan)
        return False

    new, capped = refine(PLAN, tables, [miss(cell, 2.0)], PCT, ABS, 14, refuse)
    assert new is None and capped == "the points of a series"
    assert len(seen) == 1 and len(seen[0].index_1) == 4


@pytest.mark.parametrize("ratios, axis", [((1.5, 3.0), 2), ((3.0, 1.5), 1)])
@pytest.mark.parametrize("reverse", [False, True])
def test_refine_takes_the_worst_miss_first(ratios, axis, reverse):
    # cell (0, 0) wants axis 1 and cell (1, 1) axis 2, and the series has room for one more point
    table = axis_table(PLAN, (0, 0), 3.0, 0.5)
    table.update({point: value for point, value in axis_table(PLAN, (1, 1), 0.5, 3.0).items()
                  if value != smooth(*point)})
    misses = [miss((0, 0), ratios[0]), miss((1, 1), ratios[1])]
    if reverse:
        misses.reverse()

    def one_more(plan):
        return len(plan.index_1) + len(plan.index_2) <= 7

    new, capped = refine(PLAN, {"cell_rise": table}, misses, PCT, ABS, 14, one_more)
    assert capped is None
    if axis == 1:
        assert (len(new.index_1), new.index_2) == (4, PLAN.index_2)
        assert PLAN.mid_1()[0] in new.index_1
    else:
        assert (new.index_1, len(new.index_2)) == (PLAN.index_1, 4)
        assert PLAN.mid_2()[1] in new.index_2


# one-dimensional plans (three_state_disable tables)
LINE = Plan((5e-12, 2e-11, 8e-11, 3.2e-10), (NO_LOAD,))
# grid values and centres all different and not on one line
LINE_GRID = (3.1e-11, 3.4e-11, 4.5e-11, 9.3e-11)
LINE_CENTRES = (3.3e-11, 3.8e-11, 6.0e-11)


def line_table(grid=LINE_GRID, centres=LINE_CENTRES, plan=LINE):
    table = {(x, NO_LOAD): value for x, value in zip(plan.index_1, grid)}
    # a centre that the digits round onto an index value is that grid point
    for point, value in zip(plan.centres(), centres):
        table.setdefault(point, value)
    return table


def test_a_one_dimensional_plan_checks_the_midpoints_of_its_intervals():
    assert LINE.one_dimensional and not PLAN.one_dimensional
    assert LINE.mid_1() == [1.25e-11, 5e-11, 2e-10]
    assert LINE.centres() == [(1.25e-11, NO_LOAD), (5e-11, NO_LOAD), (2e-10, NO_LOAD)]
    assert [LINE.cell_midpoints((i, 0)) for i in range(3)] == [[centre] for centre in LINE.centres()]
    assert LINE.checked() == LINE.grid() + LINE.centres()


def test_the_centre_error_of_a_one_dimensional_table_is_linear_in_its_interval():
    values = LINE_GRID + LINE_CENTRES
    assert len(set(values)) == len(values)
    errors = centre_errors(LINE, {"cell_fall": line_table()}, PCT, ABS)
    assert [(item.table, item.cell, item.point) for item in errors] == [
        ("cell_fall", (i, 0), centre) for i, centre in enumerate(LINE.centres())]
    # by hand: each centre between its own two index values, the last interval included
    by_hand = [3.1e-11 + (3.4e-11 - 3.1e-11) * (1.25e-11 - 5e-12) / (2e-11 - 5e-12),
               3.4e-11 + (4.5e-11 - 3.4e-11) * (5e-11 - 2e-11) / (8e-11 - 2e-11),
               4.5e-11 + (9.3e-11 - 4.5e-11) * (2e-10 - 8e-11) / (3.2e-10 - 8e-11)]
    assert [item.interpolated for item in errors] == pytest.approx(by_hand, rel=1e-12)
    assert [item.simulated for item in errors] == list(LINE_CENTRES)
    assert [item.missed for item in errors] == [False, True, True]
    assert centre_misses(LINE, {"cell_fall": line_table()}, PCT, ABS) == errors[1:]


# 3.265e-11 and 3.2651e-11 are adjacent at five significant digits: no index value fits between them
NARROW = Plan((5e-12, 3.265e-11, 3.2651e-11, 7.7e-10), (NO_LOAD,))


def narrow_table(below, above):
    """A step between the adjacent values, and a larger jump in the first interval, which can be split."""
    return line_table((3e-12, below, above, 2.9e-11), (1.5e-11, None, 2.9e-11), NARROW)


def test_steps_are_looked_for_where_the_digits_cannot_split_and_on_one_dimension_only():
    assert [NARROW.splittable((i, 0)) for i in range(3)] == [True, False, True]
    assert NARROW.mid_1()[1] in NARROW.index_1[1:3]
    assert steps(PLAN, {"cell_rise": filled(PLAN)}, PCT, ABS) == []


@pytest.mark.parametrize("up", [True, False])
@pytest.mark.parametrize("size", [LARGE, SMALL])
@pytest.mark.parametrize("share, stepped", [(1.01, True), (0.99, False)])
def test_a_step_just_past_the_bound_is_reported_in_both_directions(share, stepped, size, up):
    # near 100 ps the 2% bound decides, near 30 ps the 0.8 ps floor
    if size is LARGE:
        high = 1e-10
        low = high * (1 - share * PCT / 100.0)
    else:
        high = 3e-11
        low = high - share * ABS
        assert PCT / 100.0 * high < ABS
    below, above = (low, high) if up else (high, low)
    found = steps(NARROW, {"cell_fall": narrow_table(below, above)}, PCT, ABS)
    if not stepped:
        assert found == []
        return
    [step] = found
    assert (step.table, step.low, step.high, step.below, step.above) == ("cell_fall", 3.265e-11, 3.2651e-11, below,
                                                                          above)
    assert step.size == above - below and (step.size > 0) == up


def test_refine_adds_no_index_value_that_its_digits_cannot_hold():
    table = {"cell_fall": narrow_table(1e-10, 3e-11)}

    # the narrow interval alone: nothing to add
    new, capped = refine(NARROW, table, [miss((1, 0), 2.0)], PCT, ABS, 14, everything)
    assert new is None and capped == "the significant digits of the index"

    # with a cell that can be split, only that one is
    new, capped = refine(NARROW, table, [miss((1, 0), 2.0), miss((2, 0), 1.5)], PCT, ABS, 14, everything)
    assert capped is None
    assert new.index_1 == (5e-12, 3.265e-11, 3.2651e-11, NARROW.mid_1()[2], 7.7e-10) and new.index_2 == (NO_LOAD,)


def test_the_centre_of_an_interval_the_digits_cannot_split_is_an_index_value():
    """Its centre error is nil, so refinement stops there and steps() reports the jump."""
    errors = centre_errors(NARROW, {"cell_fall": narrow_table(1e-10, 3e-11)}, PCT, ABS)
    assert errors[1].point[0] in NARROW.index_1 and errors[1].error == 0.0
