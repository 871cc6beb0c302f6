"""Side-state study: every default timing group of a written library against its conditional groups.

The side states of a group come from the output's function in the file itself, as the characteriser
takes them from the configuration, so a library is judged on its own.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sourceslew.characterise.arcs import groups
from sourceslew.config import CellConfig
from sourceslew.liberty.function import Function, FunctionError, sdf_cond_state, when_state, when_text
from sourceslew.liberty.reader import read_library
from sourceslew.studies import finish

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Outcome:
    path: Path
    cells: int = 0
    defaults: int = 0        # default groups that have conditional groups
    conditional: int = 0     # conditional groups
    entries: int = 0         # default entries compared with their states
    problems: list = field(default_factory=list)


def cell_config(cell):
    """The cell's inputs, functions and release conditions as the file gives them."""
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs, three_state = {}, {}
    for pin in cell.pins:
        if pin.direction != "output" or pin.function is None:
            continue
        outputs[pin.name] = Function(pin.function)
        if pin.three_state is not None:
            three_state[pin.name] = Function(pin.three_state)
    return CellConfig(cell.name, inputs, outputs, three_state)


def _point(table, i, j):
    return f"{table.index_1[i] * 1e12:.5g} ps, {table.index_2[j] * 1e15:.5g} fF"


def compare_tables(default, states):
    """Problems of a default against its conditional groups [(state, timing)], table by table: each
    entry must equal the largest entry of the states at that point, as written. Returns (entries
    compared, problems)."""
    problems, entries = [], 0
    for name in TABLES:
        table = getattr(default, name)
        if table is None or table.index_2 is None:
            problems.append(f"{name} is missing or not a table of two dimensions")
            continue
        own = []
        for state, timing in states:
            other = getattr(timing, name)
            if other is None or list(other.index_1) != list(table.index_1) or other.index_2 is None \
                    or list(other.index_2) != list(table.index_2):
                problems.append(f"{name} when {when_text(state)} is missing or not on the default's index values")
                break
            own.append(np.asarray(other.values))
        else:
            stacked = np.stack(own)
            largest = stacked.max(axis=0)
            which = stacked.argmax(axis=0)
            values = np.asarray(table.values)
            entries += values.size
            wrong = np.argwhere(values != largest)
            if len(wrong):
                i, j = max(wrong.tolist(), key=lambda item: abs(values[tuple(item)] - largest[tuple(item)]))
                state = states[which[i, j]][0]
                problems.append(f"{name} at {_point(table, i, j)} is {values[i, j] * 1e12:.7g} ps where its largest "
                                f"state, when {when_text(state)}, gives {largest[i, j] * 1e12:.7g} ps "
                                f"({len(wrong)} of {values.size} entries differ)")
    return entries, problems


def check_cell(path, cell, outcome):
    def problem(timing, key, text):
        where = f"{path}:{timing.line}" if timing is not None and timing.line is not None else str(path)
        when = f" when {timing.when}" if timing is not None and timing.when is not None else ""
        outcome.problems.append(f"{where}: {cell.name} {key}{when}: {text}")

    try:
        config = cell_config(cell)
    except FunctionError as error:
        problem(None, "function", str(error))
        return
    expected = {group.key: group for group in groups(config)}
    pins = {pin.name for pin in cell.pins} | {pg.name for pg in cell.pg_pins}
    defaults, conditional = {}, {}
    for pin in cell.pins:
        for timing in pin.timing:
            group = next((item for item in expected.values() if (item.pin, item.output, item.timing_type) ==
                          (timing.related_pin, pin.name, timing.timing_type or "combinational")
                          and (item.timing_type != "combinational" or item.sense == timing.timing_sense)), None)
            key = group.key if group is not None else f"{timing.related_pin}-{pin.name}-{timing.timing_sense}"
            if group is None:
                problem(timing, key, "the output's function gives no such group")
                continue
            (defaults if timing.when is None else conditional).setdefault(key, []).append(timing)

    for key, group in expected.items():
        found = defaults.get(key, [])
        twins = conditional.get(key, [])
        outcome.conditional += len(twins)
        if len(found) != 1:
            problem(found[1] if found else (twins[0] if twins else None), key,
                    f"{len(found)} default groups, where one must be")
            continue
        [default] = found
        if not group.conditional:
            for timing in twins:
                problem(timing, key, f"a conditional group of a group with {len(group.states)} side state"
                        f"{'s' if len(group.states) > 1 else ''} and timing_type {group.timing_type}, which "
                        "has none")
            continue
        outcome.defaults += 1
        side = [name for name in config.inputs if name != group.pin]
        states = {}
        for timing in twins:
            try:
                state = when_state(timing.when, pins, side)
            except FunctionError as error:
                problem(timing, key, str(error))
                continue
            if state not in group.states:
                problem(timing, key, "holds in a state in which the related pin does not switch the output")
                continue
            if state in states:
                problem(timing, key, f"the side state of the group at line {states[state].line} again")
                continue
            try:
                if timing.sdf_cond is None:
                    raise FunctionError("no sdf_cond")
                if sdf_cond_state(timing.sdf_cond) != state:
                    raise FunctionError(f"sdf_cond {timing.sdf_cond!r} is not the state of its when")
            except FunctionError as error:
                problem(timing, key, str(error))
            states[state] = timing
        lacking = [when_text(state) for state in group.states if state not in states]
        if lacking:
            problem(default, key, f"no conditional group when {', '.join(lacking)}, where the function gives "
                    f"{len(group.states)} side states")
            continue
        entries, problems = compare_tables(default, [(state, states[state]) for state in group.states])
        outcome.entries += entries
        for text in problems:
            problem(default, key, text)


def check_library(path):
    outcome = Outcome(Path(path))
    library = read_library(path)
    outcome.cells = len(library.cells)
    for cell in library.cells:
        check_cell(path, cell, outcome)
    return outcome


def run(libraries, report, title):
    """Every library in turn; the outcomes with a problem."""
    lines = [title]
    missed = []
    for path in libraries:
        outcome = check_library(path)
        lines.append(f"{path}: {outcome.cells} cells, {outcome.defaults} default groups with {outcome.conditional} "
                     f"conditional groups, {outcome.entries} default entries equal to their largest state"
                     if not outcome.problems else
                     f"{path}: {outcome.cells} cells, {outcome.defaults} default groups with {outcome.conditional} "
                     f"conditional groups, {len(outcome.problems)} problems")
        lines += [f"  MISS {text}" for text in outcome.problems]
        if outcome.problems:
            missed.append(outcome)
    lines.append(f"{len(libraries)} libraries, {len(missed)} missed")
    finish(lines, report)
    return missed
