"""Table lookup: linear and bilinear interpolation, extended linearly from the outermost interval
outside the index range, as OpenSTA does. The characteriser's refinement and the delay calculator
share it."""

import bisect
from dataclasses import dataclass

TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"


def interval(axis, value):
    """Index i of the interval [axis[i], axis[i+1]] used for value; the outermost one outside."""
    position = bisect.bisect_right(axis, value) - 1
    return min(max(position, 0), len(axis) - 2)


def linear(x0, x1, y0, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation in a table values[i][j] over index_1[i], index_2[j]."""
    i = interval(index_1, x)
    j = interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    low = linear(y0, y1, values[i][j], values[i][j + 1], y)
    high = linear(y0, y1, values[i + 1][j], values[i + 1][j + 1], y)
    return linear(x0, x1, low, high, x)


@dataclass(frozen=True)
class OutOfGrid:
    """A lookup past one end of an index: the axis's variable, the value looked up, the index's end
    value, the distance past it and that distance over the last interval at that end."""
    variable: str
    value: float
    end: float
    distance: float
    intervals: float


def outside(variable, axis, value):
    """The OutOfGrid record of a value past either end of an axis, or None inside it."""
    if value < axis[0]:
        end, width = axis[0], axis[1] - axis[0]
    elif value > axis[-1]:
        end, width = axis[-1], axis[-1] - axis[-2]
    else:
        return None
    distance = abs(value - end)
    return OutOfGrid(variable, value, end, distance, distance / width)


def table_value(table, transition, load):
    """(value, [OutOfGrid]) of a model Table at an input transition and a total load.

    A two-dimensional table runs over index_1 (transition) and index_2 (load), a one-dimensional one
    over index_1 alone, and a scalar table (no index) gives its value everywhere. An axis of one
    entry gives that entry's row.
    """
    index_1 = list(table.index_1)
    if not index_1:
        return float(getattr(table, "value")), []
    records = []
    if table.index_2 is None:
        values = [float(value) for value in table.values]
        if len(index_1) == 1:
            return values[0], []
        record = outside(TRANSITION, index_1, transition)
        if record is not None:
            records.append(record)
        i = interval(index_1, transition)
        return linear(index_1[i], index_1[i + 1], values[i], values[i + 1], transition), records
    index_2 = list(table.index_2)
    values = table.values.tolist()
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError(f"a table of {len(index_1)} by {len(index_2)} entries has no interval to interpolate in")
    for variable, axis, value in ((TRANSITION, index_1, transition), (LOAD, index_2, load)):
        record = outside(variable, axis, value)
        if record is not None:
            records.append(record)
    return bilinear(index_1, index_2, values, transition, load), records
