"""Library model from a corner's results, and the index values of a committed library for replay."""

from dataclasses import dataclass

from sourceslew.characterise.arcs import group_key, groups
from sourceslew.characterise.deck import quantise
from sourceslew.liberty.function import sdf_cond_text, when_text
from sourceslew.liberty.model import Cell, Header, Library, Pin, Table, TimingGroup
from sourceslew.liberty.reader import read_library

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Omission:
    """An arc left out of one corner's library, or a whole cell when none of its arcs is left."""
    key: str
    cell: str
    corner: str
    reason: str


def library_name(corner, sample=False):
    return f"sourceslew_hd_{'sample_' if sample else ''}{corner}"


def arc_reason(result):
    """Why a group cannot be written: its failed points, or its worst centre error after refinement."""
    if result.failures:
        more = f" and {len(result.failures) - 1} more" if len(result.failures) > 1 else ""
        return f"failed point {result.failures[0]}{more}"
    if result.misses:
        worst = max(result.misses, key=lambda miss: miss.ratio)
        x, y = worst.point
        return (f"{worst.table} misses its cell centre at {x * 1e12:.5g} ps, {y * 1e15:.5g} fF by "
                f"{worst.error * 1e12:.3g} ps ({worst.error_pct:.2f}%) after refinement stopped at {result.capped} "
                f"({len(result.plan.index_1)} by {len(result.plan.index_2)} grid, {len(result.misses)} centres missed)")
    return None


def arc_key(cell, group, corner):
    return f"arc:{cell}/{group_key(group.pin, group.output, group.sense, group.timing_type, '/')}/{corner}"


def build(corner_result, kit, config, cells, comments, name, steps=None):
    """The Library of the given cells, and the omissions.

    A cell with an arc that missed or failed is left out whole, because OpenSTA finds no path through
    an input that has no arc and says nothing. Each such arc and the cell are returned as omissions.
    steps ({cell: step}) writes a cell on a sub-grid of its tables, as the CI sample does.
    """
    corner = corner_result.corner
    header = Header(name=name, corner=corner.name, process=1.0, voltage=corner.vdd, temperature=corner.temp,
                    thresholds=dict(corner_result.thresholds),
                    slew_derate_from_library=corner_result.derate,
                    default_max_transition=corner_result.max_transition, comments=list(comments))
    written, omitted = [], []
    for cell in cells:
        full = kit.cell_name(cell)
        results = corner_result.groups.get(cell, [])
        missed = []
        for result in results:
            reason = arc_reason(result)
            if reason is not None:
                arc = f"{result.group.pin} to {result.group.output} {result.group.sense}"
                omitted.append(Omission(arc_key(full, result.group, corner.name), full, corner.name,
                                        f"{arc}: {reason}"))
                missed.append(f"{arc} ({reason})")
        if not results:
            missed.append("no arc was characterised")
        if missed:
            omitted.append(Omission(f"sourceslew:liberty:{full}/{corner.name}/present", full, corner.name,
                                    "left out whole: " + "; ".join(missed)))
            continue
        written.append(_cell(corner_result, kit, config.cell(cell), results, (steps or {}).get(cell, 1)))
    return Library(header, written), omitted


def sub_grid(values, step):
    """Every step-th index value from the first, and the last."""
    kept = list(values[::step])
    if kept[-1] != values[-1]:
        kept.append(values[-1])
    return kept


def _cell(corner_result, kit, cell_config, results, step=1):
    capacitance = corner_result.capacitance[cell_config.name]
    pins = []
    for pin in cell_config.inputs:
        value = capacitance[pin]
        pins.append(Pin(pin, "input", capacitance=value.capacitance, rise_capacitance=value.rise,
                        fall_capacitance=value.fall))
    for output, function in cell_config.outputs.items():
        timing = [timing for result in results if result.group.output == output
                  for timing in _timings(result, step)]
        largest = corner_result.limits[cell_config.name][output].max_load
        condition = cell_config.three_state.get(output)
        if condition is None:
            pins.append(Pin(output, "output", function=function.text, max_capacitance=largest, timing=timing))
            continue
        # a three-state output carries its capacitance with the driver off, and its tables count it
        value = capacitance[output]
        pins.append(Pin(output, "output", capacitance=value.capacitance, rise_capacitance=value.rise,
                        fall_capacitance=value.fall, function=function.text, three_state=condition.text,
                        max_capacitance=quantise(largest + value.capacitance, 5), timing=timing))
    return Cell(kit.cell_name(cell_config.name), kit.area(cell_config.name), pins)


def _timings(result, step=1):
    """The default group and, where the group has conditional groups, one for each side state in the
    order of its states, all on the same index values."""
    group = result.group
    index_1 = sub_grid(result.plan.index_1, step)
    if group.one_dimensional:
        # a disable delay does not depend on the load, and its transitions are written as scalar zero
        [y] = result.plan.index_2
        tables = {name: Table(index_1, None, [result.tables[name][(x, y)] for x in index_1])
                  for name in ("cell_rise", "cell_fall")}
        return [TimingGroup(group.pin, group.sense, group.timing_type, scalar_transition=True, **tables)]
    index_2 = sub_grid(result.plan.index_2, step)

    def tables(source):
        return {name: Table(index_1, index_2, [[source[name][(x, y)] for y in index_2] for x in index_1])
                for name in TABLES}

    out = [TimingGroup(group.pin, group.sense, group.timing_type, **tables(result.tables))]
    if group.conditional:
        missing = [when_text(state) for state in group.states if state not in result.conditional]
        if missing:
            raise ValueError(f"{group.cell} {group.key}: no tables of the side state {', '.join(missing)}")
        for state in group.states:
            out.append(TimingGroup(group.pin, group.sense, group.timing_type, when=when_text(state),
                                   sdf_cond=sdf_cond_text(state), **tables(result.conditional[state])))
    return out


def missing_groups(indices, config, cells):
    """Groups of the cells' functions that replay indices lack, as 'cell group' strings."""
    return [f"{cell} {group.key}" for cell in cells for group in groups(config.cell(cell))
            if group.key not in indices.get(cell, {})]


def replay_indices(path, cells, digits):
    """{cell: {group key: (index_1, index_2)}} from a written library, for a characterisation without refinement.

    A conditional group is replayed from the series of its default, so its tables must share the
    default's index values.
    """
    library = read_library(path)
    out = {}
    for cell in library.cells:
        short = cell.name.split("__")[-1]
        if short not in cells:
            continue
        groups = out.setdefault(short, {})
        found = {}
        for pin in cell.pins:
            for timing in pin.timing:
                key = group_key(timing.related_pin, pin.name, timing.timing_sense, timing.timing_type)
                indices = found.setdefault(key, set())
                # the scalar transitions of a disable group carry no index
                names = ("cell_rise", "cell_fall") if timing.scalar_transition else TABLES
                for name in names:
                    table = getattr(timing, name)
                    if table is None:
                        raise ValueError(f"{path}: {cell.name} {key} has no {name}")
                    index_2 = None if table.index_2 is None else tuple(quantise(y, digits) for y in table.index_2)
                    indices.add((tuple(quantise(x, digits) for x in table.index_1), index_2))
        for key, indices in found.items():
            if len(indices) != 1:
                raise ValueError(f"{path}: the tables of {cell.name} {key} do not share their index values")
            groups[key] = indices.pop()
    return out
