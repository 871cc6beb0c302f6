"""The pending list (signoff/pending) and the guard that CI runs on it.

A row is a key, white space and a reason. Keys NAME:CHECK or NAME:CHECK:ITEM are signoff's,
release:PART a part not built yet, miss:TEST a test kept in as an expected failure.
"""

import re
from dataclasses import dataclass
from pathlib import Path

# signoff checks and project tests that judge accuracy: never pending, but for the one 'tool:' row
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_TESTS = re.compile(r"dcalc|path|sdf|readback|read_back|pincap|capacitance|disable|reference|median|otherload")
TOOL_ROW = re.compile(r"^sourceslew:arcs:sky130_fd_sc_hd__ebufn_2/")


class PendingError(ValueError):
    pass


@dataclass
class Row:
    line: int
    key: str
    reason: str


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list {path} is missing")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has no reason")
        key = parts[0]
        if not re.match(r"^(sourceslew:[a-z_]+(:\S+)?|release:\S+|miss:\S+|arc:\S+)$", key):
            raise PendingError(f"{path}:{number}: key {key!r} is none of sourceslew:CHECK[:ITEM], release:, miss:, arc:")
        rows.append(Row(number, key, parts[1].strip()))
    keys = [row.key for row in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"{path}: keys listed twice: {', '.join(repeated)}")
    return rows


def accuracy_rows(rows):
    """Rows that hold an accuracy check open, which CI must refuse."""
    bad = []
    for row in rows:
        parts = row.key.split(":")
        if parts[0] == "sourceslew" and len(parts) > 1 and parts[1] in ACCURACY_CHECKS:
            if TOOL_ROW.match(row.key) and row.reason.startswith("tool:"):
                continue
            bad.append(row)
        elif parts[0] == "miss" and ACCURACY_TESTS.search(row.key):
            bad.append(row)
    return bad


def omission_problems(rows, present, wanted, corners):
    """What the omission rows and the written libraries disagree on, as lines; none when they agree.

    present: {corner: {cell: set of arc names}} of every written library (a corner with no library
    is absent). wanted: {cell: arc names} from the configuration. An arc name is PIN/OUTPUT/SENSE,
    as in the keys arc:CELL/PIN/OUTPUT/SENSE/CORNER. A cell with an arc left out is left out whole,
    so a missing cell needs its row sourceslew:liberty:CELL/CORNER/present and at least one arc row
    naming the arc that missed, and a written cell must hold every arc.
    """
    keys = {row.key for row in rows}
    problems = []
    allowed = set()
    for corner in corners:
        if corner not in present:
            key = f"sourceslew:liberty:{corner}/present"
            allowed.add(key)
            if key not in keys:
                problems.append(f"{key} is left out of the libraries but has no row")
            continue
        for cell, arcs in wanted.items():
            arc_keys = [f"arc:{cell}/{arc}/{corner}" for arc in arcs]
            if cell in present[corner]:
                problems += [f"{cell} is written at {corner} without its {arc} arc; a cell with an arc left out "
                             f"must be left out whole" for arc in arcs if arc not in present[corner][cell]]
                continue
            key = f"sourceslew:liberty:{cell}/{corner}/present"
            allowed.add(key)
            allowed.update(arc_keys)
            if key not in keys:
                problems.append(f"{key} is left out of the libraries but has no row")
            if not keys & set(arc_keys):
                problems.append(f"{cell} is left out at {corner}, but no arc:{cell}/.../{corner} row names the arc "
                                f"that missed")
    for key in sorted(keys):
        listed = key.startswith("arc:") or (key.startswith("sourceslew:liberty:") and key.endswith("/present"))
        if listed and key not in allowed:
            problems.append(f"{key} has a row, but nothing it names is left out of the libraries")
    return problems
