"""Other-output load study: the timing tables of a cell with more than one output against transistor
runs with the outputs that a table does not measure at either end of their range and between.

NLDM has no axis for the load on a cell's other output, yet fa_2's SUM moves with COUT's load where
COUT switches too (R27). signoff's arcs check loads every output with the point's load, so it sees
one load of the other output only. Here, at every written corner, each timing group of such a cell
is run at three points of its own grid: the second index value of each axis (a grid point), the
quarter point of the first cell and the three-quarter point of the last cell (points that no
characterisation point saw). Each state of the group runs with the measured output at the point's
load and every other output at the least load of the grid (min_load_ff), at its own written
max_capacitance and, where another output switches in the group's series, at each load midway in
ratio between two loads at which characterisation runs it ([grid] other_load_runs). A conditional
group is compared with its own state and the default group with the largest value over its states
at the same loads, each within the bound of [studies] otherload_error_pct and otherload_error_ps.
"""

import math
import sys
from dataclasses import dataclass

from sourceslew.characterise.arcs import COMBINATIONAL, DISABLE, EDGES, other_switches
from sourceslew.characterise.deck import quantise
from sourceslew.characterise.flow import Characteriser, CharacteriseError, run_key
from sourceslew.liberty.function import when_state, when_text
from sourceslew.liberty.lookup import bilinear
from sourceslew.studies import finish, written_library
from sourceslew.studies.limits import table_limits

TABLES = {"delay": "cell_{edge}", "transition": "{edge}_transition"}


class StudyError(CharacteriseError):
    pass


def within(value, reference, error_pct, error_ps):
    """value within error_pct of the reference or error_ps, whichever is larger."""
    return abs(value - reference) <= max(error_pct / 100.0 * abs(reference), error_ps * 1e-12)


def study_points(index_1, index_2):
    """The three points of a grid: [(name, transition, index_2)]. The grid needs two values an axis."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise StudyError(f"a grid of {len(index_1)} by {len(index_2)} values has no cell to study")

    def part(axis, first, share):
        return quantise(axis[first] + share * (axis[first + 1] - axis[first]))

    return [("grid", index_1[1], index_2[1]),
            ("quarter", part(index_1, 0, 0.25), part(index_2, 0, 0.25)),
            ("last", part(index_1, len(index_1) - 2, 0.75), part(index_2, len(index_2) - 2, 0.75))]


def other_loads(light, heavy, runs):
    """The loads of an output that a table does not measure: its least, its largest and, for runs
    above one, the loads midway in ratio between those at which a characterisation of `runs` runs
    loads it, which lie furthest from them."""
    if not 0 < light < heavy:
        raise StudyError(f"other output's range {light * 1e15:.5g} to {heavy * 1e15:.5g} fF is empty")
    between = [quantise(light * (heavy / light) ** ((step + 0.5) / (runs - 1))) for step in range(runs - 1)]
    return (light, *between, heavy) if runs > 1 else (light, heavy)


@dataclass
class Compared:
    """The worst entry of one table over the study's points and loads."""
    cell: str
    group: str               # group key
    when: str | None         # None for the default group
    table: str               # cell_rise ... fall_transition
    table_value: float       # s
    simulated: float         # s
    point: str               # where, in words
    entries: int             # comparisons made
    missed: int              # comparisons outside the bound
    bound_pct: float
    bound_ps: float

    @property
    def error_pct(self):
        return 100.0 * (self.table_value - self.simulated) / abs(self.simulated) if self.simulated else math.inf

    @property
    def ok(self):
        return self.missed == 0

    @property
    def name(self):
        when = "" if self.when is None else f" when {self.when}"
        return f"{self.cell} {self.group} {self.table}{when}"


def worst(comparisons, bound_pct, bound_ps):
    """The comparison (table value, simulated, where) with the largest share of its bound, and the
    count outside it; the first wins a tie."""
    if not comparisons:
        raise StudyError("no comparison to judge")
    best, share, missed = None, -1.0, 0
    for table_value, simulated, where in comparisons:
        allowed = max(bound_pct / 100.0 * abs(simulated), bound_ps * 1e-12)
        ratio = abs(table_value - simulated) / allowed
        if ratio > 1:
            missed += 1
        if ratio > share:
            best, share = (table_value, simulated, where), ratio
    return best, missed


def largest(samples, figure):
    """The largest delay or transition of the samples of a group's states at one point and load, which
    a default group holds."""
    if not samples:
        raise StudyError("no state to take the largest of")
    return max(getattr(sample, figure) for sample in samples)


def written_groups(cell, group):
    """The written default group of a characteriser's group and its conditional groups {state: timing}."""
    pins = {pin.name for pin in cell.pins} | {pg.name for pg in cell.pg_pins}
    side = [pin.name for pin in cell.pins if pin.direction == "input" and pin.name != group.pin]
    default, states = None, {}
    for pin in cell.pins:
        if pin.name != group.output:
            continue
        for timing in pin.timing:
            kind = timing.timing_type or COMBINATIONAL
            if timing.related_pin != group.pin or timing.timing_sense != group.sense or kind != group.timing_type:
                continue
            if timing.when is None:
                if default is not None:
                    raise StudyError(f"{cell.name} {group.key}: two default groups")
                default = timing
            else:
                states[when_state(timing.when, pins, side)] = timing
    if default is None:
        raise StudyError(f"{cell.name}: no written group {group.key}")
    if group.conditional and set(states) != set(group.states):
        lacking = [when_text(state) for state in group.states if state not in states]
        raise StudyError(f"{cell.name} {group.key}: no conditional group when {', '.join(lacking)}")
    return default, states


def lookup(timing, name, transition, load, where):
    table = getattr(timing, name)
    if table is None or table.index_2 is None:
        raise StudyError(f"{where}: no two-dimensional {name}")
    return bilinear(list(table.index_1), list(table.index_2), table.values.tolist(), transition, load)


def cell_results(config, written_cell, characteriser, short):
    """Compared of every table of every group of one cell at one corner."""
    settings = config.studies
    bound_pct, bound_ps = settings["otherload_error_pct"], settings["otherload_error_ps"]
    light = config.grid["min_load_ff"] * 1e-15
    pins = {pin.name: pin for pin in written_cell.pins if pin.direction == "output"}
    for name, pin in pins.items():
        if not pin.max_capacitance:
            raise StudyError(f"{written_cell.name} {name} has no max_capacitance")
        if pin.three_state is not None:
            raise StudyError(f"{written_cell.name} {name} is three-state; the study takes outputs that are driven")
    for name, pin in pins.items():
        characteriser.limits.setdefault(short, {})[name] = table_limits(
            characteriser, short, written_cell, pin, pin.max_capacitance,
            settings["light_share"] * characteriser.plan.max_transition)
    studied, wanted = [], []
    for group in characteriser.groups[short]:
        if group.timing_type == DISABLE or group.one_dimensional:
            continue
        default, states = written_groups(written_cell, group)
        others = [name for name in pins if name != group.output]
        # where another output switches, the loads between those of characterisation; else the ends
        switching = any(other_switches(config.cell(short), series) for series in group.series())
        runs = config.grid["other_load_runs"] if switching else 1
        ranges = {name: other_loads(light, pins[name].max_capacitance, runs) for name in others}
        loads = [tuple((name, ranges[name][level]) for name in others) for level in range(len(ranges[others[0]]))]
        grid = default.cell_rise
        if grid is None:
            raise StudyError(f"{written_cell.name} {group.key}: no cell_rise")
        points = study_points(list(grid.index_1), list(grid.index_2))
        wanted += [(series, transition, load, own) for series in group.series() for _, transition, load in points
                   for own in loads]
        studied.append((group, default, states, points, loads))
    # every group's runs in one stage, so that the sessions share them
    failures = characteriser.run_points("otherload", {short: wanted})
    if failures:
        raise StudyError("; ".join(line for lines in failures.values() for line in lines))

    out = []
    for group, default, states, points, loads in studied:
        tables = [(None, default)] + [(state, states[state]) for state in group.states if state in states]
        for state, timing in tables:
            when = None if state is None else when_text(state)
            for edge in EDGES:
                chosen = [series for series in group.series(output_edge=edge) if state is None or series.state == state]
                for figure, pattern in TABLES.items():
                    name = pattern.format(edge=edge)
                    comparisons = []
                    for label, transition, load in points:
                        value = lookup(timing, name, transition, load, f"{written_cell.name} {group.key}")
                        for own in loads:
                            simulated = largest([characteriser.run_samples[run_key(series, transition, load, own)]
                                                 for series in chosen], figure)
                            with_others = ", ".join(f"{pin} at {capacitor * 1e15:.5g} fF" for pin, capacitor in own)
                            where = (f"{label} point {transition * 1e12:.5g} ps, {load * 1e15:.5g} fF with "
                                     f"{with_others}")
                            comparisons.append((value, simulated, where))
                    (table_value, simulated, where), missed = worst(comparisons, bound_pct, bound_ps)
                    out.append(Compared(written_cell.name, group.key, when, name, table_value, simulated, where,
                                        len(comparisons), missed, bound_pct, bound_ps))
    return out


def studied_cells(written):
    """The cells of a library with more than one output."""
    return [cell for cell in written.cells if sum(1 for pin in cell.pins if pin.direction == "output") > 1]


def corner_results(config, kit, corner, written, workers, build_dir):
    cells = studied_cells(written)
    if not cells:
        return [], []
    shorts = [cell.name.split("__")[-1] for cell in cells]
    characteriser = Characteriser(config, kit, corner, shorts, workers, build_dir, sys.stderr)
    top = written.header.default_max_transition
    if not top or top <= 0:
        raise StudyError(f"other-output load study: the library at {corner.name} has no default_max_transition")
    characteriser.plan.max_transition = top
    out = []
    try:
        for cell, short in zip(cells, shorts):
            out += cell_results(config, cell, characteriser, short)
    finally:
        characteriser.close()
    return shorts, out


def run(config, kit, corners, lib_dir, workers, build_dir, report, title):
    lines = [title]
    results = []
    studied = set()
    for name in corners:
        path, written = written_library(lib_dir, name, "other-output load study")
        shorts, found = corner_results(config, kit, config.corner(name), written, workers, build_dir)
        studied |= set(shorts)
        lines.append(f"{name}: {path}, {', '.join(shorts) or 'no cell with more than one output'}")
        for item in found:
            verdict = "ok" if item.ok else f"MISS ({item.missed} of {item.entries})"
            lines.append(f"  {item.name}: worst {item.error_pct:+.2f}% ({item.table_value * 1e12:.5g} ps against "
                         f"{item.simulated * 1e12:.5g} ps) at the {item.point}; {verdict}")
        results += found
    if not studied:
        raise StudyError("other-output load study: no written cell has more than one output")
    missed = [item for item in results if not item.ok]
    bound = f"{results[0].bound_pct}% or {results[0].bound_ps} ps"
    entries = sum(item.entries for item in results)
    lines.append(f"bound {bound}; {len(results)} tables, {entries} comparisons, {len(missed)} tables missed")
    finish(lines, report)
    return missed
