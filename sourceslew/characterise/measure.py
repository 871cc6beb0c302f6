"""Strict parser of ngspice logs written by the filled decks.

A point counts only if its block holds each expected measure exactly once with a finite value.
A failed measure, a missing or repeated value, a measure of another point or any line that is
not recognised fails the point.
"""

import math
import re
from dataclasses import dataclass, field

_BEGIN = re.compile(r"^@point (\d+) begin$")
_END = re.compile(r"^@point (\d+) end$")
_VALUE = re.compile(r"^([a-z][a-z0-9]*)_(\d+)\s*=\s*(\S+)((?:\s+(?:targ|trig|from|to|at)=\s*\S+)*)\s*$")
_FAILED = re.compile(r"^meas\s+\S+\s+([a-z][a-z0-9]*)_(\d+)\s.*failed!$")
_ERROR = re.compile(r"^Error: measure\s+([a-z][a-z0-9]*)_(\d+)\s")
_TRANTIME = re.compile(r"^Transient analysis time = (\S+)$")

_NOISE = (
    re.compile(r"^$"),
    re.compile(r"^Reset re-loads circuit .*$"),
    re.compile(r"^option SCALE: Scale is set to 1e-06 for instance and model parameters$"),
    re.compile(r"^Circuit: .*$"),
    re.compile(r"^Doing analysis at TEMP = -?[0-9.]+ and TNOM = -?[0-9.]+$"),
    re.compile(r"^Using SPARSE 1\.3 as Direct Linear Solver$"),
    re.compile(r"^(?:Reference value :\s+\S+\s*)+$"),
    re.compile(r"^No\. of Data Rows : \d+$"),
)


class LogError(RuntimeError):
    pass


@dataclass
class PointResult:
    id: int
    values: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    transient_seconds: float = 0.0   # ngspice's running total at the end of the point

    @property
    def ok(self):
        return not self.errors


def _noise(line):
    return any(pattern.match(line) for pattern in _NOISE)


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse(log, expected, complete=True):
    """Results of every expected point: {id: PointResult}.

    expected maps each point id to the names of its measures. Lines before '@deck begin' are
    ngspice's start-up output; an 'Error' among them, a missing '@deck begin' or '@deck end', an
    unrecognised line between the blocks or a non-zero exit status (a line '@exit N' that the
    runner appends) fails every point of the deck. complete=False reads the log of a run that was
    stopped on purpose: the missing '@deck end' and the exit status are then expected, and only the
    points whose blocks ended are kept.
    """
    lines = [line.strip() for line in log.splitlines()]
    results = {point: PointResult(point) for point in expected}
    deck_errors = []

    try:
        first = lines.index("@deck begin")
    except ValueError:
        first = None
        deck_errors.append("no '@deck begin' in the log")
    if complete and "@deck end" not in lines:
        deck_errors.append("no '@deck end' in the log")
    if complete:
        deck_errors.extend(f"ngspice exit status {line.split()[1]}" for line in lines if line.startswith("@exit "))
    if first is not None:
        for number, line in enumerate(lines[:first], 1):
            if line.startswith("Error") or line.startswith("ERROR"):
                deck_errors.append(f"line {number}: {line}")

    seen_blocks = set()
    current = None
    counts = {}
    start = (first + 1) if first is not None else len(lines)
    for number, line in enumerate(lines[start:], start + 1):
        if line == "@deck end":
            if current is not None:
                results[current].errors.append(f"line {number}: block not ended")
                current = None
            break
        begin = _BEGIN.match(line)
        if begin:
            point = int(begin.group(1))
            if current is not None:
                results[current].errors.append(f"line {number}: block not ended before point {point}")
            if point not in results:
                deck_errors.append(f"line {number}: block of unexpected point {point}")
                current = None
                continue
            if point in seen_blocks:
                results[point].errors.append(f"line {number}: second block")
            seen_blocks.add(point)
            current = point
            counts[point] = {}
            continue
        end = _END.match(line)
        if end:
            point = int(end.group(1))
            if point != current:
                deck_errors.append(f"line {number}: end of point {point} outside its block")
            current = None
            continue
        if current is None:
            if not complete and line.startswith("@exit "):
                continue
            if not _noise(line):
                deck_errors.append(f"line {number}: unrecognised line outside a point: {line}")
            continue

        result = results[current]
        if _noise(line):
            continue
        seconds = _TRANTIME.match(line)
        if seconds and _number(seconds.group(1)) is not None:
            result.transient_seconds = _number(seconds.group(1))
            continue
        value = _VALUE.match(line)
        failed = _FAILED.match(line) or _ERROR.match(line)
        if value:
            name, point, text = value.group(1), int(value.group(2)), value.group(3)
            if point != current or name not in expected[current]:
                result.errors.append(f"line {number}: measure {name}_{point} does not belong to point {current}")
                continue
            counts[current][name] = counts[current].get(name, 0) + 1
            number_value = _number(text)
            if number_value is None:
                result.errors.append(f"line {number}: {name} is not a finite number: {text}")
            else:
                result.values[name] = number_value
        elif failed:
            result.errors.append(f"line {number}: measure {failed.group(1)}_{failed.group(2)} failed")
        else:
            result.errors.append(f"line {number}: unrecognised line: {line}")

    if current is not None:
        results[current].errors.append("block not ended at the end of the log")
    for point, result in results.items():
        if point not in seen_blocks:
            result.errors.append("no block in the log")
            continue
        for name in expected[point]:
            count = counts.get(point, {}).get(name, 0)
            if count == 0:
                result.errors.append(f"measure {name} missing")
            elif count > 1:
                result.errors.append(f"measure {name} given {count} times")
    if deck_errors:
        for result in results.values():
            result.errors.extend(deck_errors)
    for result in results.values():
        if result.errors:
            result.values = {}
    return results
