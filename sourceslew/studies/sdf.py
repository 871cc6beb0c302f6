"""SDF read-back study: the SDF of the calculator's run on every case, read back by OpenSTA with the
library, the netlist and the SDC, on each written library and on its copy in ps and fF.

A case passes when read_sdf and everything after it print no warning or error, report_annotated_delay
counts every cell arc annotated but those from a pin tied in the netlist, every endpoint's arrival in
report_checks equals the start of its path plus the written IOPATH values along it within half of the
last written digit a stage, and equals the calculator's arrival within a written digit a stage, and
every written value equals the calculator's delay for its instance, pin pair, input edge, transition
and pass within half of the last written digit. The SDF and OpenSTA's output are read strictly: an
unparsed line, a missing or repeated section, an instance without its CELL and a CELL of no instance
stop the study.
"""

import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from sourceslew.characterise import library as characterised
from sourceslew.liberty import units
from sourceslew.liberty.reader import read_header
from sourceslew.liberty.rescale import rescale
from sourceslew.studies import dcalc, finish, mapping
from sourceslew.timing import sdf
from sourceslew.timing.design import EDGES

TCL = Path(__file__).resolve().parent.parent / "tcl" / "sdf.tcl"
COMMAND = "sta -no_init -no_splash -exit sourceslew/tcl/sdf.tcl"
VARIANTS = dcalc.VARIANTS
PASSES = ("min", "max")
MARKS = {"^": "rise", "v": "fall"}
# report_checks prints this many digits past the SDF's, so that its own rounding stays a thousandth of
# a written digit
EXTRA_DIGITS = 3
NUMBER = r"-?\d+\.\d+"
HEADER = ("SDFVERSION", "DESIGN", "PROGRAM", "VERSION", "DIVIDER", "TIMESCALE")


class SdfError(ValueError):
    pass


# the SDF


TOKEN = re.compile(r"""\s+|(?P<open>\()|(?P<close>\))|(?P<string>"[^"\n]*")|(?P<atom>(?:\\.|[^\s()"\\])+)""")


@dataclass
class Atom:
    text: str
    line: int


@dataclass
class Group:
    items: list
    line: int

    @property
    def keyword(self):
        return self.items[0].text if self.items and isinstance(self.items[0], Atom) else None


def tokens(text, where):
    position, line = 0, 1
    while position < len(text):
        found = TOKEN.match(text, position)
        if found is None:
            raise SdfError(f"{where}:{line}: unparsed text {text[position:position + 20]!r}")
        if found.lastgroup is not None:
            yield found.lastgroup, found.group(), line
        line += found.group().count("\n")
        position = found.end()


def groups(text, where):
    """The nested groups of an SDF text; one top group, or SdfError."""
    stack = [Group([], 0)]
    for kind, value, line in tokens(text, where):
        if kind == "open":
            stack.append(Group([], line))
        elif kind == "close":
            if len(stack) == 1:
                raise SdfError(f"{where}:{line}: a closing parenthesis without its opening one")
            done = stack.pop()
            stack[-1].items.append(done)
        else:
            stack[-1].items.append(Atom(value, line))
    if len(stack) > 1:
        raise SdfError(f"{where}:{stack[-1].line}: a group that is never closed")
    top = stack[0].items
    if len(top) != 1 or not isinstance(top[0], Group) or top[0].keyword != "DELAYFILE":
        raise SdfError(f"{where}: not one DELAYFILE group")
    return top[0]


def unescaped(text):
    return re.sub(r"\\(.)", r"\1", text)


@dataclass
class Iopath:
    from_pin: str
    to_pin: str
    edge: str | None         # rise or fall for posedge or negedge, None for both
    values: dict             # slot -> {"min": Decimal, "max": Decimal}
    line: int


@dataclass
class SdfCell:
    cell: str
    instance: str
    iopaths: list
    line: int


@dataclass
class SdfFile:
    header: dict
    cells: dict              # instance -> SdfCell
    places: int              # decimals of the written values


def _atoms(group, count, where):
    if len(group.items) != count + 1 or not all(isinstance(item, Atom) for item in group.items[1:]):
        raise SdfError(f"{where}:{group.line}: unparsed {group.keyword} group")
    return [item.text for item in group.items[1:]]


def _string(text, where, line):
    if not (len(text) >= 2 and text[0] == text[-1] == '"'):
        raise SdfError(f"{where}:{line}: {text} is not a quoted string")
    return text[1:-1]


def _number(text, where, line, places):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise SdfError(f"{where}:{line}: {text!r} is not a number") from None
    if not re.fullmatch(rf"-?\d+\.\d{{{places}}}", text):
        raise SdfError(f"{where}:{line}: {text} is not written with {places} decimals")
    return value


def _triple(group, where, places):
    """{"min", "max"} of a (min::max) triple, or None for ()."""
    if not group.items:
        return None
    if len(group.items) != 1 or not isinstance(group.items[0], Atom):
        raise SdfError(f"{where}:{group.line}: unparsed delay triple")
    parts = group.items[0].text.split(":")
    if len(parts) != 3 or parts[1] != "":
        raise SdfError(f"{where}:{group.line}: {group.items[0].text} is not a (min::max) triple")
    return {"min": _number(parts[0], where, group.line, places), "max": _number(parts[2], where, group.line, places)}


def _iopath(group, where, places):
    items = group.items[1:]
    if len(items) < 3 or not isinstance(items[1], Atom):
        raise SdfError(f"{where}:{group.line}: unparsed IOPATH")
    source, edge = items[0], None
    if isinstance(source, Group):
        qualifiers = {value: key for key, value in sdf.QUALIFIERS.items()}
        if len(source.items) != 2 or source.keyword not in qualifiers or not isinstance(source.items[1], Atom):
            raise SdfError(f"{where}:{group.line}: unparsed IOPATH input")
        edge, source = qualifiers[source.keyword], source.items[1]
    triples = items[2:]
    if len(triples) not in (2, 6) or not all(isinstance(item, Group) for item in triples):
        raise SdfError(f"{where}:{group.line}: an IOPATH with {len(triples)} delays, not 2 or 6")
    values = {}
    for slot, item in zip(sdf.SLOTS, triples):
        value = _triple(item, where, places)
        if value is not None:
            values[slot] = value
    if not values:
        raise SdfError(f"{where}:{group.line}: an IOPATH with no value")
    return Iopath(unescaped(source.text), unescaped(items[1].text), edge, values, group.line)


def _cell(group, where, places):
    items = group.items[1:]
    if len(items) not in (2, 3) or not all(isinstance(item, Group) for item in items) \
            or [item.keyword for item in items[:2]] != ["CELLTYPE", "INSTANCE"]:
        raise SdfError(f"{where}:{group.line}: a CELL is not CELLTYPE, INSTANCE and one DELAY")
    [cell] = _atoms(items[0], 1, where)
    [instance] = _atoms(items[1], 1, where)
    iopaths = []
    if len(items) == 3:
        delay = items[2]
        if delay.keyword != "DELAY" or len(delay.items) != 2 or not isinstance(delay.items[1], Group) \
                or delay.items[1].keyword != "ABSOLUTE":
            raise SdfError(f"{where}:{delay.line}: a DELAY is not one ABSOLUTE group")
        for entry in delay.items[1].items[1:]:
            if not isinstance(entry, Group) or entry.keyword != "IOPATH":
                raise SdfError(f"{where}:{getattr(entry, 'line', delay.line)}: unparsed entry in ABSOLUTE")
            iopaths.append(_iopath(entry, where, places))
    return SdfCell(_string(cell, where, items[0].line), unescaped(instance), iopaths, group.line)


def read_sdf(text, where, design, unit):
    """The SdfFile of an SDF text, which must name design and give TIMESCALE in unit ("1ns")."""
    top = groups(text, where)
    header, cells = {}, {}
    items = top.items[1:]
    for number, name in enumerate(HEADER):
        if number >= len(items) or not isinstance(items[number], Group) or items[number].keyword != name:
            raise SdfError(f"{where}: no {name} in its place in the header")
        [header[name]] = _atoms(items[number], 1, where)
    for name in ("SDFVERSION", "DESIGN", "PROGRAM", "VERSION"):
        header[name] = _string(header[name], where, items[HEADER.index(name)].line)
    if header["SDFVERSION"] != "3.0":
        raise SdfError(f"{where}: SDFVERSION {header['SDFVERSION']!r}, not 3.0")
    if header["DESIGN"] != design:
        raise SdfError(f"{where}: the SDF is of design {header['DESIGN']}, not {design}")
    if header["DIVIDER"] != "/":
        raise SdfError(f"{where}: DIVIDER {header['DIVIDER']}, not /")
    if header["TIMESCALE"] != unit:
        raise SdfError(f"{where}: TIMESCALE {header['TIMESCALE']} disagrees with the library's time_unit {unit}")
    places = sdf.decimals(units.time_scale(unit))
    for item in items[len(HEADER):]:
        if not isinstance(item, Group) or item.keyword != "CELL":
            raise SdfError(f"{where}:{getattr(item, 'line', top.line)}: unparsed entry after the header")
        cell = _cell(item, where, places)
        if cell.instance in cells:
            raise SdfError(f"{where}:{item.line}: a second CELL of instance {cell.instance}")
        cells[cell.instance] = cell
    return SdfFile(header, cells, places)


def check_instances(sdf_file, netlist, where):
    """Every instance of the netlist has its CELL of its own cell, and every CELL an instance."""
    cells = {instance.name: instance.cell for instance in netlist.instances}
    for name, cell in sdf_file.cells.items():
        if name not in cells:
            raise SdfError(f"{where}:{cell.line}: CELL of instance {name}, which the netlist does not hold")
        if cell.cell != cells[name]:
            raise SdfError(f"{where}:{cell.line}: CELL of instance {name} is a {cell.cell}, the netlist's a "
                           f"{cells[name]}")
    missing = [name for name in cells if name not in sdf_file.cells]
    if missing:
        raise SdfError(f"{where}: instance {missing[0]} of the netlist has no CELL"
                       + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))


def written_values(sdf_file, slots):
    """({(instance, from pin, to pin, input edge, slot, pass): Decimal}, [problem]) of an SdfFile. An
    entry for both input edges stands for each edge that the pin pair has an arc of into its slot
    (slots: the calculator's (instance, from pin, to pin, input edge, output edge) -> slot)."""
    edges = {}
    for (instance, source, sink, edge, _), slot in slots.items():
        edges.setdefault((instance, source, sink, slot), set()).add(edge)
    found, problems = {}, []
    for instance, cell in sdf_file.cells.items():
        for entry in cell.iopaths:
            for slot, value in entry.values.items():
                reached = edges.get((instance, entry.from_pin, entry.to_pin, slot), set())
                wanted = reached if entry.edge is None else reached & {entry.edge}
                if not wanted:
                    problems.append(f"line {entry.line}: {instance} {entry.from_pin}->{entry.to_pin} {slot}"
                                    f"{' from ' + entry.edge if entry.edge else ''}: written for no arc of the "
                                    f"calculator")
                for edge in sorted(wanted):
                    for delay_pass in PASSES:
                        key = (instance, entry.from_pin, entry.to_pin, edge, slot, delay_pass)
                        if key in found:
                            problems.append(f"line {entry.line}: {key_text(key)}: written twice")
                        found[key] = value[delay_pass]
    return found, problems


def key_text(key):
    instance, source, sink, edge, slot, delay_pass = key
    return f"{instance} {source}->{sink} {edge}->{slot} {delay_pass}"


# the calculator


def arc_slots(calculation):
    """{(instance, from pin, to pin, input edge, output edge): slot} of every stage of the calculation."""
    found = {}
    for stage in calculation.stages["late"]:
        arc = stage.arc
        found[arc.instance.name, arc.source.pin, arc.sink.pin, stage.from_edge, stage.to_edge] = \
            sdf.SLOT_OF[arc.group.timing_type, stage.to_edge]
    return found


def calculator_values(calculation):
    """{(instance, from pin, to pin, input edge, slot, pass): seconds}: the late pass's largest delay
    over the live groups of the pin pair, the early pass's smallest, or over every group where the
    constants leave none live."""
    found = {}
    for mode, delay_pass in (("late", "max"), ("early", "min")):
        pick = max if mode == "late" else min
        live, every = {}, {}
        for stage in calculation.stages[mode]:
            arc = stage.arc
            key = (arc.instance.name, arc.source.pin, arc.sink.pin, stage.from_edge,
                   sdf.SLOT_OF[arc.group.timing_type, stage.to_edge], delay_pass)
            every.setdefault(key, []).append(stage.delay)
            if stage.live:
                live.setdefault(key, []).append(stage.delay)
        for key, delays in every.items():
            found[key] = pick(live.get(key) or delays)
    return found


def in_units(seconds, scale):
    return Decimal(repr(float(seconds))) / scale


# OpenSTA's output


def sections(text):
    """(units lines, {case: {marker: lines}}) of a run of sdf.tcl; a Warning or Error line before the
    first case, an unparsed line or a missing end marker stops the study."""
    lines = text.splitlines()
    if "@end" not in lines:
        raise SdfError("OpenSTA stopped before the end marker")
    if lines.count("@end") > 1 or any(line.strip() for line in lines[lines.index("@end") + 1:]):
        raise SdfError("unparsed line after the end marker")
    head, cases = None, {}
    current = None
    for line in lines[:lines.index("@end")]:
        if line.startswith("@"):
            words = line[1:].split()
            if words == ["units"] and head is None and not cases:
                head = current = []
            elif len(words) == 2 and words[0] == "case":
                if words[1] in cases:
                    raise SdfError(f"case {words[1]} twice in OpenSTA's output")
                cases[words[1]] = {}
                current = cases[words[1]].setdefault("link", [])
            elif cases and (words in (["read_sdf"], ["annotated"]) or (len(words) == 4 and words[0] == "arrival")):
                marker = " ".join(words)
                case = cases[next(reversed(cases))]
                if marker in case:
                    raise SdfError(f"@{marker} twice in case {next(reversed(cases))}")
                current = case[marker] = []
            else:
                raise SdfError(f"unknown marker {line}")
        elif current is None:
            if re.search(r"\b(Warning|Error)\b", line):
                raise SdfError(f"OpenSTA: {line.strip()}")
            if line.strip():
                raise SdfError(f"unparsed line {line!r} before the first marker")
        else:
            current.append(line)
    if head is None:
        raise SdfError("no report_units section first")
    return head, cases


def warnings(case):
    """Warning and Error lines of a case, with the section they came in."""
    return [f"{marker}: {line.strip()}" for marker, lines in case.items() for line in lines
            if re.search(r"\b(Warning|Error)\b", line)]


ANNOTATION_HEAD = ["                                                          Not   ",
                   "Delay type                        Total    Annotated   Annotated",
                   "----------------------------------------------------------------"]


def parse_annotation(lines, where):
    """(total, annotated, [(from pin, to pin)] listed unannotated) of report_annotated_delay -cell."""
    lines = [line for line in lines if line.strip()]
    if lines[:3] != ANNOTATION_HEAD or len(lines) < 7:
        raise SdfError(f"{where}: report_annotated_delay does not open with its table")
    row = re.fullmatch(r"cell arcs\s+(\d+)\s+(\d+)\s+(\d+)", lines[3])
    total = re.fullmatch(r"\s+(\d+)\s+(\d+)\s+(\d+)", lines[5])
    if row is None or lines[4] != ANNOTATION_HEAD[2] or total is None or row.groups() != total.groups() \
            or lines[6] != "Unannotated Arcs":
        raise SdfError(f"{where}: unparsed report_annotated_delay table")
    count, annotated, rest = (int(value) for value in row.groups())
    if count != annotated + rest:
        raise SdfError(f"{where}: report_annotated_delay counts {count} arcs, not {annotated} and {rest}")
    listed = []
    for line in lines[7:]:
        found = re.fullmatch(r" delay +(\S+) -> (\S+)( .*)?", line)
        if found is None:
            raise SdfError(f"{where}: unparsed line {line!r}")
        listed.append((found.group(1), found.group(2)))
    return count, annotated, listed


@dataclass
class Point:
    pin: str                 # instance/pin or port
    edge: str
    delay: Decimal
    time: Decimal
    port: bool


@dataclass
class Traced:
    start: Decimal           # the arrival at the start point, the input external delay included
    arrival: Decimal
    points: list = field(default_factory=list)

    def steps(self):
        """(instance, from pin, to pin, input edge, output edge) of each cell arc along the path."""
        found = []
        for before, after in zip(self.points, self.points[1:]):
            if before.port or after.port:
                continue
            source, sink = before.pin.rsplit("/", 1), after.pin.rsplit("/", 1)
            if source[0] == sink[0]:
                found.append((source[0], source[1], sink[1], before.edge, after.edge))
        return found


ROW = re.compile(rf" *({NUMBER}) +({NUMBER}) ([\^v ]) (.+)")
REQUIRED = re.compile(rf" *(?:{NUMBER} +)?{NUMBER} +(?:[\^v] )?(clock \S+ \((rise|fall) edge\)|clock network delay "
                      rf"\(ideal\)|clock reconvergence pessimism|output external delay|data required time|data "
                      rf"arrival time|slack \((MET|VIOLATED)\))")


def parse_path(lines, where, port):
    """The Traced path of one report_checks -format full -fields {input_pin}, or None where it found none."""
    text = [line for line in lines if line.strip()]
    if [line.strip() for line in text] == ["No paths found."]:
        return None
    heads = {"Startpoint": None, "Endpoint": None, "Path Group": None, "Path Type": None}
    body = []
    for line in text:
        found = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (.+)", line)
        if found and found.group(1) in heads and heads[found.group(1)] is None and not body:
            heads[found.group(1)] = found.group(2)
        else:
            body.append(line)
    if None in heads.values() or not heads["Endpoint"].startswith(f"{port} (output port"):
        raise SdfError(f"{where}: no path to {port} with its start, end, group and type")
    if len(body) < 3 or not re.fullmatch(r" +Delay +Time +Description", body[0]) or not re.fullmatch(r"-+", body[1]):
        raise SdfError(f"{where}: no column heads")
    path, start = None, None
    number = 2
    for number, line in enumerate(body[2:], start=2):
        found = re.fullmatch(rf" +({NUMBER}) +data arrival time", line)
        if found:
            if start is None:
                raise SdfError(f"{where}: no input external delay before the arrival")
            path = Traced(start, Decimal(found.group(1)), points)
            break
        found = ROW.fullmatch(line)
        if found is None:
            raise SdfError(f"{where}: unparsed line {line!r}")
        delay, moment, mark, description = found.groups()
        if start is None:
            if description == "input external delay":
                start, points = Decimal(moment), []
            elif not re.fullmatch(r"clock \S+ \((rise|fall) edge\)|clock network delay \(ideal\)", description):
                raise SdfError(f"{where}: unparsed line {line!r}")
            continue
        pin = re.fullmatch(r"(\S+) \((in|out|inout|\S+)\)", description)
        if pin is None or mark not in MARKS:
            raise SdfError(f"{where}: unparsed line {line!r}")
        points.append(Point(pin.group(1), MARKS[mark], Decimal(delay), Decimal(moment),
                            pin.group(2) in ("in", "out", "inout")))
    if path is None:
        raise SdfError(f"{where}: no data arrival time")
    for line in body[number + 1:]:
        if not (REQUIRED.fullmatch(line) or re.fullmatch(r"-+", line)):
            raise SdfError(f"{where}: unparsed line {line!r}")
    if not path.points or not path.points[0].port or path.points[-1].pin != port:
        raise SdfError(f"{where}: the path does not run from a port to {port}")
    return path


# the study


@dataclass
class Case:
    name: str
    netlist: Path
    top: str
    sdc: dict                # variant -> SDC path


def case_list(folder, option):
    """Every CASE.v of a folder, sorted, each with its two SDC files; a missing one is refused."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SdfError(f"{option}: {folder} is missing")
    found = sorted(folder.glob("*.v"))
    if not found:
        raise SdfError(f"{option}: {folder} holds no CASE.v")
    cases = []
    for path in found:
        sdc = {variant: path.with_suffix(suffix) for variant, (suffix, _) in VARIANTS.items()}
        for name in sdc.values():
            if not name.is_file():
                raise SdfError(f"{option}: {name} is missing")
        cases.append(Case(path.stem, path, path.stem, sdc))
    return cases


@dataclass
class Tally:
    cases: int = 0
    instances: int = 0
    iopaths: int = 0
    values: int = 0
    arcs: int = 0
    annotated: int = 0
    tied: int = 0
    arrivals: int = 0
    missed: int = 0
    value_share: float = 0.0
    sum_share: float = 0.0
    calculator_share: float = 0.0
    value_where: str = ""
    sum_where: str = ""
    calculator_where: str = ""

    def add(self, other):
        for name in ("cases", "instances", "iopaths", "values", "arcs", "annotated", "tied", "arrivals", "missed"):
            setattr(self, name, getattr(self, name) + getattr(other, name))
        for name in ("value", "sum", "calculator"):
            if getattr(other, f"{name}_where"):
                self.keep(name, getattr(other, f"{name}_share"), getattr(other, f"{name}_where"))

    def keep(self, name, share, where):
        if share > getattr(self, f"{name}_share") or not getattr(self, f"{name}_where"):
            setattr(self, f"{name}_share", share)
            setattr(self, f"{name}_where", where)


@dataclass
class Written:
    """One case in one variant: the calculation and its SDF as written and as read."""

    case: Case
    calculation: object
    netlist: object
    pairs: dict
    text: str
    path: Path


def write_case(case, liberty, variant, folder):
    from sourceslew.cli import version

    calculation, netlist, libraries = dcalc.timed(liberty, case.netlist, case.top, case.sdc[variant])
    text = sdf.write(calculation, "sourceslew", version())
    path = folder / f"{case.name}.sdf"
    path.write_text(text)
    return Written(case, calculation, netlist, dcalc.timed_pairs(netlist, libraries), text, path)


def run_opensta(liberty, rows, folder, places):
    """OpenSTA's output of sdf.tcl on rows [(case, netlist, top, SDC, SDF)]."""
    listing = folder / "cases.txt"
    listing.write_text("".join(f"{{{name}}} {{{Path(netlist).resolve()}}} {{{top}}} {{{Path(sdc).resolve()}}} "
                               f"{{{Path(written).resolve()}}}\n" for name, netlist, top, sdc, written in rows))
    environment = {**os.environ, "SOURCESLEW_LIBERTY": str(Path(liberty).resolve()),
                   "SOURCESLEW_CASES": str(listing.resolve()), "SOURCESLEW_DIGITS": str(places + EXTRA_DIGITS)}
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], capture_output=True, text=True,
                                timeout=1200, env=environment)
    except subprocess.TimeoutExpired:
        raise SdfError("OpenSTA did not end within 1200 s") from None
    text = result.stdout + result.stderr
    (folder / "sta.log").write_text(text)
    if result.returncode != 0:
        bad = [line.strip() for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
        raise SdfError(f"OpenSTA failed with status {result.returncode}: {bad[0] if bad else 'see sta.log'}")
    return text


def written_sum(path, written, slots, delay_pass):
    """(the path's start plus the written value of each of its cell arcs, None) in the library's unit, or
    (None, the step without a written value)."""
    total = path.start
    for instance, source, sink, from_edge, to_edge in path.steps():
        slot = slots.get((instance, source, sink, from_edge, to_edge))
        key = (instance, source, sink, from_edge, slot, delay_pass)
        if key not in written:
            return None, f"{instance} {source}->{sink} {from_edge}->{to_edge}"
        total += written[key]
    return total, None


def digit(places):
    return Decimal(1).scaleb(-places)


def single_step(value, scale):
    """The step of single precision at a time in the library's unit, in that unit. OpenSTA keeps
    times in seconds as floats, whose step at 7.8 ns is 0.89 fs, more than half of a written digit."""
    seconds = abs(float(value * scale))
    if seconds == 0:
        return Decimal(0)
    _, exponent = math.frexp(seconds)
    return Decimal(math.ldexp(1.0, exponent - 24)) / scale


def arrival_bound(places, stages, arrival, scale):
    """Half a written digit a stage for the rounding of the written values, two single-precision steps
    of the arrival a stage and for the start, for OpenSTA's arithmetic, and the rounding of the two
    printed times."""
    return (digit(places) / 2 * stages + 2 * (stages + 2) * single_step(arrival, scale)
            + digit(places + EXTRA_DIGITS))


def judge_case(item, section, unit, scale, prefix, tally):
    """MISS lines of one case; SdfError where its SDF or OpenSTA's output cannot be read."""
    where = f"{prefix} {item.case.name}"
    sdf_file = read_sdf(item.text, str(item.path), item.case.top, unit)
    check_instances(sdf_file, item.netlist, str(item.path))
    half = digit(sdf_file.places) / 2
    said = warnings(section)
    misses = [f"MISS {where}: OpenSTA {text}" for text in said]
    for marker in ("read_sdf", "annotated"):
        if marker not in section:
            after = f", after {said[0]}" if said else ""
            raise SdfError(f"{where}: no @{marker} section in OpenSTA's output{after}")

    # written values against the calculator
    slots = arc_slots(item.calculation)
    ours = calculator_values(item.calculation)
    written, problems = written_values(sdf_file, slots)
    misses += [f"MISS {where}: {problem}" for problem in problems]
    for key in sorted(set(ours) | set(written)):
        if key not in written:
            misses.append(f"MISS {where} {key_text(key)}: not written, the calculator's "
                          f"{in_units(ours[key], scale):.{sdf_file.places + 3}f}")
            continue
        if key not in ours:
            continue
        difference = abs(written[key] - in_units(ours[key], scale))
        tally.keep("value", float(difference / half), f"{where} {key_text(key)}")
        if difference > half:
            misses.append(f"MISS {where} {key_text(key)}: written {written[key]} against the calculator's "
                          f"{in_units(ours[key], scale):.{sdf_file.places + 3}f}")
    tally.values += len(set(ours) & set(written))
    tally.instances += len(sdf_file.cells)
    tally.iopaths += sum(len(cell.iopaths) for cell in sdf_file.cells.values())

    # annotation: every cell arc but those from a tied pin
    count, annotated, listed = parse_annotation(section["annotated"], f"{where} report_annotated_delay")
    expected = sum(len(groups_) for groups_, _ in item.pairs.values())
    tied = sorted(f"{instance}/{source} {instance}/{sink}" for (instance, source, sink), (groups_, held)
                  in item.pairs.items() if held for _ in groups_)
    tally.arcs += count
    tally.annotated += annotated
    tally.tied += len(tied)
    if count != expected:
        misses.append(f"MISS {where}: report_annotated_delay counts {count} cell arcs, the netlist joins {expected}")
    if annotated != count - len(tied) or sorted(f"{source} {sink}" for source, sink in listed) != tied:
        misses.append(f"MISS {where}: {annotated} of {count} cell arcs annotated, {len(tied)} from tied pins; "
                      f"unannotated {', '.join(f'{source}->{sink}' for source, sink in listed) or 'none'}")

    # arrivals against the written sum and the calculator
    ports = [port.name for port in item.netlist.ports if port.direction in ("output", "inout")]
    arrivals = {}
    for endpoint in item.calculation.endpoints:
        for delay_pass, traced in (("max", endpoint.late), ("min", endpoint.early)):
            arrivals[endpoint.port, endpoint.edge, delay_pass] = traced
    for port in ports:
        for delay_pass in ("max", "min"):
            for edge in EDGES:
                marker = f"arrival {port} {edge} {delay_pass}"
                if marker not in section:
                    raise SdfError(f"{where}: no @{marker} section in OpenSTA's output")
                path = parse_path(section[marker], f"{where} @{marker}", port)
                mine = arrivals.get((port, edge, delay_pass))
                name = f"{where} arrival {port} {edge} {delay_pass}"
                if path is None:
                    if mine is not None:
                        misses.append(f"MISS {name}: OpenSTA found no path, the calculator "
                                      f"{in_units(mine.arrival, scale):.{sdf_file.places}f}")
                    continue
                tally.arrivals += 1
                if path.points[-1].edge != edge:
                    raise SdfError(f"{name}: the path ends on a {path.points[-1].edge} edge")
                steps = path.steps()
                total, missing = written_sum(path, written, slots, delay_pass)
                if missing is not None:
                    misses.append(f"MISS {name}: OpenSTA's step {missing} has no written value")
                    continue
                bound = arrival_bound(sdf_file.places, len(steps), path.arrival, scale)
                difference = abs(path.arrival - total)
                tally.keep("sum", float(difference / bound), name)
                if difference > bound:
                    misses.append(f"MISS {name}: OpenSTA's {path.arrival} against {total}, the start and the "
                                  f"{len(steps)} written values along its path")
                if mine is None:
                    misses.append(f"MISS {name}: OpenSTA {path.arrival}, the calculator found no path")
                    continue
                bound = arrival_bound(sdf_file.places, max(len(steps), len(mine.stages)), path.arrival, scale)
                difference = abs(path.arrival - in_units(mine.arrival, scale))
                tally.keep("calculator", float(difference / bound), name)
                if difference > bound:
                    misses.append(f"MISS {name}: OpenSTA's {path.arrival} against the calculator's "
                                  f"{in_units(mine.arrival, scale):.{sdf_file.places + EXTRA_DIGITS}f}")
    return misses


def study_variant(corner, variant, liberty, cases, folder):
    """(report lines, Tally) of every case on one library."""
    folder.mkdir(parents=True, exist_ok=True)
    header = read_header(liberty)
    unit = re.sub(r"\s+", "", header.value("time_unit")).lower()
    scale = units.time_scale(unit)
    places = sdf.decimals(scale)
    prefix = f"{variant} {corner}"
    written = []
    for case in cases:
        try:
            written.append((variant, write_case(case, liberty, variant, folder)))
        except (ValueError, OSError) as error:
            raise SdfError(f"{prefix} {case.name}: {error}") from None
    rows = [(item.case.name, item.case.netlist, item.case.top, item.case.sdc[variant], item.path) for _, item in written]
    text = run_opensta(liberty, rows, folder, places)
    head, found = sections(text)
    reported = dcalc.time_scale(head)
    if reported != scale:
        raise SdfError(f"{prefix}: OpenSTA reports times in {reported} s, the library's unit is {unit}")
    names = [item.case.name for _, item in written]
    if list(found) != names:
        extra = [name for name in found if name not in names] + [name for name in names if name not in found]
        raise SdfError(f"{prefix}: OpenSTA's cases are not those listed ({', '.join(extra) or 'another order'})")
    tally = Tally(cases=len(written))
    misses = []
    for _, item in written:
        misses += judge_case(item, found[item.case.name], unit, scale, prefix, tally)
    tally.missed = len(misses)
    line = (f"{corner} {variant} {liberty}: {tally.cases} cases, {tally.instances} instances, {tally.iopaths} IOPATH "
            f"entries, {tally.values} values against the calculator, {tally.annotated} of {tally.arcs} cell arcs "
            f"annotated ({tally.tied} from tied pins), {tally.arrivals} endpoint arrivals, {len(misses)} missed")
    return [line] + misses, tally


def shares_text(tally):
    return (f"worst written value {tally.value_share:.3f} of half a digit ({tally.value_where}); worst arrival "
            f"against the written sum {tally.sum_share:.3f} of its bound ({tally.sum_where}); worst arrival against "
            f"the calculator {tally.calculator_share:.3f} of its bound ({tally.calculator_where})")


def run(corners, lib_dir, cases_dir, own_dir, design, top, sdc, build_dir, report, title):
    """The study on every corner in turn; True when it missed or stopped."""
    started = time.monotonic()
    lines = [title]
    total = Tally()
    try:
        lines.append(f"OpenSTA {dcalc.opensta_version()} ({COMMAND}) reads the SDF of the calculator's run on each "
                     f"case; values within half of the last written digit, arrivals within half a digit a stage "
                     f"and OpenSTA's single precision of the written sum and of the calculator")
        own = case_list(own_dir, "--sdf-cases")
        mapped_sdc = {"ns_pf": Path(sdc), "ps_ff": Path(own_dir) / f"{Path(design).stem}.ps_ff.sdc"}
        for path in mapped_sdc.values():
            if not path.is_file():
                raise SdfError(f"the mapping design's SDC {path} is missing")
        for corner in corners:
            source = Path(lib_dir) / f"{characterised.library_name(corner)}.lib"
            if not source.is_file():
                raise SdfError(f"library {source} is missing")
            folder = Path(build_dir) / "sdf" / corner
            folder.mkdir(parents=True, exist_ok=True)
            try:
                verilog, _ = mapping.map_design(source, design, top, folder / "mapping")
            except mapping.MappingError as error:
                raise SdfError(f"{corner}: the mapping design: {error}") from None
            cases = case_list(Path(cases_dir) / corner, "--cases") + own + [Case(Path(design).stem, verilog, top, mapped_sdc)]
            names = [case.name for case in cases]
            twice = sorted({name for name in names if names.count(name) > 1})
            if twice:
                raise SdfError(f"{corner}: case {twice[0]} twice")
            for variant, (_, rescaled) in VARIANTS.items():
                liberty = source
                if rescaled is not None:
                    liberty = rescale(source, folder / f"{source.stem}.{variant}.lib", *rescaled)
                found, tally = study_variant(corner, variant, liberty, cases, folder / variant)
                lines += found
                total.add(tally)
    except (SdfError, dcalc.DcalcError) as error:
        lines.append(f"stopped: {error}")
        finish(lines, report)
        return True
    if not total.values:
        lines.append("nothing was compared")
        finish(lines, report)
        return True
    lines.append(f"{total.cases} case runs, {total.values} values, {total.annotated} of {total.arcs} cell arcs annotated "
                 f"({total.tied} from tied pins), {total.arrivals} endpoint arrivals, {total.missed} missed; "
                 f"{shares_text(total)}; wall time {time.monotonic() - started:.1f} s")
    finish(lines, report)
    return total.missed > 0
