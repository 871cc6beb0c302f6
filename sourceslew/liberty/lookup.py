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


@dataclass(frozen=True, slots=True)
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


def table_lists(table):
    """(index_1, index_2, values) of a model Table as lists, for lookups by lists_value.

    index_2 is None for a one-dimensional table, and a scalar table has an empty index_1 and its
    value in place of the values.
    """
    index_1 = list(table.index_1)
    if not index_1:
        return index_1, None, float(getattr(table, "value"))
    if table.index_2 is None:
        return index_1, None, [float(value) for value in table.values]
    return index_1, list(table.index_2), table.values.tolist()


def lists_value(lists, transition, load):
    """(value, [OutOfGrid]) of a table made into lists by table_lists, as table_value gives it."""
    index_1, index_2, values = lists
    if not index_1:
        return values, []
    records = []
    if index_2 is None:
        if len(index_1) == 1:
            return values[0], []
        record = outside(TRANSITION, index_1, transition)
        if record is not None:
            records.append(record)
        i = interval(index_1, transition)
        return linear(index_1[i], index_1[i + 1], values[i], values[i + 1], transition), records
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    if last_1 < 0 or last_2 < 0:
        raise ValueError(f"a table of {len(index_1)} by {len(index_2)} entries has no interval to interpolate in")
    if transition < index_1[0] or transition > index_1[-1]:
        records.append(outside(TRANSITION, index_1, transition))
    if load < index_2[0] or load > index_2[-1]:
        records.append(outside(LOAD, index_2, load))

    # bilinear() written out, with the same operations in the same order, because the calculator
    # makes two lookups a stage
    i = bisect.bisect_right(index_1, transition) - 1
    i = 0 if i < 0 else last_1 if i > last_1 else i
    j = bisect.bisect_right(index_2, load) - 1
    j = 0 if j < 0 else last_2 if j > last_2 else j
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    row, next_row = values[i], values[i + 1]
    low = row[j] + (row[j + 1] - row[j]) * (load - y0) / (y1 - y0)
    high = next_row[j] + (next_row[j + 1] - next_row[j]) * (load - y0) / (y1 - y0)
    return low + (high - low) * (transition - x0) / (x1 - x0), records


def table_value(table, transition, load):
    """(value, [OutOfGrid]) of a model Table at an input transition and a total load.

    A two-dimensional table runs over index_1 (transition) and index_2 (load), a one-dimensional one
    over index_1 alone, and a scalar table (no index) gives its value everywhere. An axis of one
    entry gives that entry's row.
    """
    return lists_value(table_lists(table), transition, load)
