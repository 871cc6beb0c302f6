"""The report of our tables' error against the kit's, read from a signoff run."""

import csv
import json
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the timing types that the writer gives a group
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
NUMBER = re.compile(r"-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
INDEX = re.compile(r"\d+( \d+)*")
ITEM_NAME = re.compile(r"([^/\s]+)/([^/\s]+)")
ITEM_TEXT = re.compile(r"(\d+(?:\.\d+)?) % \(at most (\d+(?:\.\d+)?)\), the median of (\d+) entries(?:; .*)?")
NOT_COMPARED = re.compile(r"corner (\S+) was not compared: (.+)")


class ReportError(ValueError):
    pass


@dataclass
class Compared:
    corner: str
    kind: str
    status: str
    median_pct: float
    bound: str | None
    entries: str | None
    text: str


@dataclass
class Run:
    path: Path
    version: str
    verdict: str
    compared: list
    skipped: list


@dataclass
class Entry:
    line: int
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float

    @property
    def error_pct(self):
        return 100.0 * abs(self.own_ps - self.kit_ps) / abs(self.kit_ps)


@dataclass
class Group:
    cell: str
    timing_type: str
    table: str
    entries: int
    median_pct: float
    worst: Entry


def _text(path):
    data = path.read_bytes()
    try:
        return data.decode()
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise ReportError(f"{path}:{line}: not UTF-8 text") from None


def _field(path, data, key, kind, where):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, kind) or isinstance(value, bool):
        raise ReportError(f"{path}: {where}{key} is missing or not a {kind.__name__}")
    return value


def read_run(folder):
    """The reference check of a signoff run: corners compared, with signoff's medians, and corners left out."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ReportError(f"{path}: missing, so there is no signoff run to report")
    try:
        data = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}:1: not a JSON object")
    version = _field(path, data, "version", str, "")
    verdict = _field(path, data, "verdict", str, "")
    figures = _field(path, data, "figures", dict, "")
    checks = _field(path, data, "checks", dict, "")
    check = _field(path, checks, "reference", dict, "checks.")
    items = _field(path, check, "items", list, "checks.reference.")
    notes = _field(path, check, "notes", list, "checks.reference.")

    compared = []
    for number, item in enumerate(items):
        where = f"checks.reference.items[{number}]."
        name = _field(path, item, "name", str, where)
        match = ITEM_NAME.fullmatch(name)
        if not match:
            raise ReportError(f"{path}: {where}name {name!r} is not CORNER/KIND")
        corner, kind = match.groups()
        figure = f"kit_median_error_{corner}_{kind}_pct"
        median = figures.get(figure)
        if not isinstance(median, (int, float)) or isinstance(median, bool) or not math.isfinite(median):
            raise ReportError(f"{path}: figures.{figure} of item {name} is missing or not a number")
        text = _field(path, item, "text", str, where)
        parsed = ITEM_TEXT.fullmatch(text)
        bound, entries = parsed.group(2, 3) if parsed else (None, None)
        compared.append(Compared(corner, kind, _field(path, item, "status", str, where), float(median),
                                 bound, entries, text))
    if not compared:
        raise ReportError(f"{path}: checks.reference has no items, so no corner was compared")

    skipped = []
    for note in notes:
        match = NOT_COMPARED.fullmatch(note) if isinstance(note, str) else None
        if match:
            skipped.append(match.groups())
    return Run(path, version, verdict, compared, skipped)


def _number(path, line, row, column):
    text = row[HEADER.index(column)]
    if not NUMBER.fullmatch(text):
        raise ReportError(f"{path}:{line}: {column} {text!r} is not a number")
    return float(text)


def read_table(path):
    """The entries of a models/reference.CORNER.csv; any row that is not a clean entry fails."""
    path = Path(path)
    entries = []
    seen = {}
    lines = _text(path).split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines:
        raise ReportError(f"{path}:1: empty, with no header")

    # each line is parsed alone, so that a quote left open fails on its own line and not at the end of the file
    for line, text in enumerate(lines, 1):
        try:
            row = next(csv.reader([text.removesuffix("\r")], strict=True), [])
        except csv.Error as error:
            raise ReportError(f"{path}:{line}: not CSV ({error})") from None
        if line == 1:
            if row != HEADER:
                raise ReportError(f"{path}:1: header {','.join(row)!r} is not {','.join(HEADER)!r}")
            continue
        if len(row) != len(HEADER):
            raise ReportError(f"{path}:{line}: {len(row)} fields, not {len(HEADER)}")
        for column, field in zip(HEADER[:5], row):
            if not field or field != field.strip():
                raise ReportError(f"{path}:{line}: {column} {field!r} is empty or padded")
        cell, arc, timing_type, table, index = row[:5]
        if timing_type not in TIMING_TYPES:
            raise ReportError(f"{path}:{line}: timing_type {timing_type!r} is none of {', '.join(TIMING_TYPES)}")
        if table not in TABLES:
            raise ReportError(f"{path}:{line}: table {table!r} is none of {', '.join(TABLES)}")
        if not INDEX.fullmatch(index):
            raise ReportError(f"{path}:{line}: index {index!r} is not whole numbers separated by spaces")
        own = _number(path, line, row, "own_ps")
        kit = _number(path, line, row, "kit_ps")
        if kit == 0:
            raise ReportError(f"{path}:{line}: kit_ps is zero, so the error has no value")
        # the CSV names a pin pair's positive_unate and negative_unate groups alike (fa_2 A-SUM), so an
        # entry may come twice; the second is marked, and a third fails
        key = tuple(row[:5])
        before = seen.setdefault(key, [])
        if len(before) == 2:
            raise ReportError(f"{path}:{line}: repeats the entry of lines {before[0]} and {before[1]}; a pin pair "
                              f"has at most a group of each sense")
        if before:
            arc = f"{arc} (second group)"
        before.append(line)
        entries.append(Entry(line, cell, arc, timing_type, table, index, own, kit))
    if not entries:
        raise ReportError(f"{path}:2: no entries after the header")
    return entries


def groups(entries):
    """One group per cell, timing type and table kind, by cell name and then in the order of TIMING_TYPES
    and of TABLES. A three-state cell's enable tables are kept apart from its data arcs."""
    grouped = {}
    for entry in entries:
        grouped.setdefault((entry.cell, entry.timing_type, entry.table), []).append(entry)
    out = []
    order = sorted(grouped.items(), key=lambda item: (item[0][0], TIMING_TYPES.index(item[0][1]),
                                                      TABLES.index(item[0][2])))
    for (cell, timing_type, table), members in order:
        # the first of equal errors in file order is the worst
        worst = members[0]
        for entry in members[1:]:
            if entry.error_pct > worst.error_pct:
                worst = entry
        out.append(Group(cell, timing_type, table, len(members),
                         statistics.median(entry.error_pct for entry in members), worst))
    return out


def _columns(rows, right):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [text.rjust(width) if column in right else text.ljust(width)
                 for column, (text, width) in enumerate(zip(row, widths))]
        lines.append(("  " + "  ".join(cells)).rstrip())
    return lines


def report(folder, command):
    """The report text of the signoff run in folder."""
    folder = Path(folder)
    run = read_run(folder)
    corners = list(dict.fromkeys(item.corner for item in run.compared))
    tables = {}
    for corner in corners:
        path = folder / "models" / f"reference.{corner}.csv"
        if not path.is_file():
            raise ReportError(f"{path}: missing, though {run.path} lists corner {corner} as compared")
        tables[corner] = (path, groups(read_table(path)))

    lines = [f"Error against the kit's tables, generated by `{command}` from {run.path} "
             f"(signoff {run.version}, verdict {run.verdict}).",
             "",
             "The error of a table entry is |own - kit| / |kit| in percent. own is the entry of our table at index",
             "(index_1 and index_2 positions, from 0) and kit the kit's table at the same transition and load, as",
             "signoff gives both in ps. Each row of a corner takes the entries of one cell, timing type and table.",
             "",
             "Median error per corner, as signoff reported it"]
    rows = [["corner", "kind", "median %", "bound %", "entries", "status"]]
    for item in run.compared:
        rows.append([item.corner, item.kind, f"{item.median_pct:.4f}", item.bound or "-", item.entries or "-",
                     item.status])
    lines += _columns(rows, {2, 3, 4})
    for item in run.compared:
        if item.bound is None:
            lines.append(f"  {item.corner}/{item.kind}, as signoff gave it: {item.text}")
    for corner, reason in run.skipped:
        lines.append(f"  {corner} was not compared: {reason}")

    for corner in corners:
        path, summary = tables[corner]
        lines += ["", f"corner {corner} ({path})"]
        rows = [["cell", "timing_type", "table", "entries", "median %", "worst %", "arc", "index", "own ps",
                 "kit ps"]]
        for group in summary:
            worst = group.worst
            rows.append([group.cell, group.timing_type, group.table, str(group.entries), f"{group.median_pct:.2f}",
                         f"{worst.error_pct:.2f}", worst.arc, worst.index, f"{worst.own_ps:.6g}",
                         f"{worst.kit_ps:.6g}"])
        lines += _columns(rows, {3, 4, 5, 8, 9})
    return "\n".join(lines) + "\n"
