"""OpenSTA's paths and arcs for the calculator's reference cases, written as CASE.LIBRARY.json beside this file.

    build/venv/bin/python tests/cases/calc/opensta/make_expected.py [--case NAME]... [--library NAME]... [--out FOLDER]

Every time is written in seconds and every capacitance in farads, scaled by the units that OpenSTA's
report_units prints. A warning or error of OpenSTA, a line the parser does not know, or a missing
section, endpoint or arc stops the script with no file written.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parents[3]
sys.path.insert(0, str(ROOT))

from sourceslew.liberty import units  # noqa: E402
from sourceslew.liberty.function import Function, vectors  # noqa: E402
from sourceslew.liberty.reader import read_library  # noqa: E402
from sourceslew.liberty.rescale import rescale  # noqa: E402

TCL = FOLDER / "report.tcl"
COMMAND = "sta -no_init -no_splash -exit tests/cases/calc/opensta/report.tcl"


@dataclass(frozen=True)
class Case:
    netlist: str
    top: str
    sdc: str
    libraries: tuple = ("tt_025C_1v80", "ss_n40C_1v20", "tt_025C_1v80_ps_ff")


CASES = {
    "chain": Case("chain.v", "chain", "chain"),
    "two_input": Case("two_input.v", "two_input", "two_input"),
    "two_input_swapped": Case("two_input.v", "two_input", "two_input_swapped"),
    "load": Case("load.v", "load", "load"),
    "ebufn": Case("ebufn.v", "ebufn", "ebufn"),
    "mux": Case("mux.v", "mux", "mux"),
    "required": Case("required.v", "required", "required"),
    "states": Case("states.v", "states", "states", ("states_tt_025C_1v80",)),
    "states_a1": Case("states.v", "states", "states_a1", ("states_tt_025C_1v80",)),
}


@dataclass(frozen=True)
class Library:
    source: str
    time_unit: str = "1ns"
    capacitive_load_unit: tuple = (1, "pf")

    @property
    def rescaled(self):
        return (self.time_unit, self.capacitive_load_unit) != ("1ns", (1, "pf"))

    @property
    def sdc_suffix(self):
        return ".ps_ff.sdc" if self.rescaled else ".sdc"

    def describe(self):
        if not self.rescaled:
            return self.source
        multiple, unit = self.capacitive_load_unit
        return (f"{self.source} rewritten in time_unit {self.time_unit} and capacitive_load_unit "
                f"({multiple}, {unit}) by sourceslew.liberty.rescale")


LIBRARIES = {
    "tt_025C_1v80": Library("lib/sourceslew_hd_tt_025C_1v80.lib"),
    "ss_n40C_1v20": Library("lib/sourceslew_hd_ss_n40C_1v20.lib"),
    "tt_025C_1v80_ps_ff": Library("lib/sourceslew_hd_tt_025C_1v80.lib", "1ps", (1, "ff")),
    "states_tt_025C_1v80": Library("tests/cases/calc/states/states.lib"),
}


def pairs(cases=None, libraries=None):
    """[(case, library)] of every case on each of its libraries, narrowed to those named."""
    return [(case, library) for case in cases or CASES for library in CASES[case].libraries
            if libraries is None or library in libraries]

# ns to ps and pF to fF are both a factor of a thousand
SCALED_SDC = Decimal(1000)

# half of the last of six printed decimals, and OpenSTA's single-precision arithmetic
PRINTED = Decimal("0.0000005")
SINGLE = Decimal("1e-6")

EDGES = {"^": "rise", "v": "fall"}
# OpenSTA's three-state transitions: to Z from 0 is timed as a rise, from 1 as a fall
TRANSITIONS = {"^": "rise", "v": "fall", "Z1": "rise", "Z0": "fall", "0Z": "rise", "1Z": "fall"}
TIMING_TYPES = {"combinational": "combinational", "tristate enable": "three_state_enable",
                "tristate disable": "three_state_disable"}
UNIT_NAMES = ("time", "capacitance", "resistance", "voltage", "current", "power", "distance")


class ParseError(ValueError):
    pass


def case_path(case, library):
    return f"{case}.{library}.json"


def sdc_path(case, library):
    return FOLDER / f"{CASES[case].sdc}{LIBRARIES[library].sdc_suffix}"


# case netlists


def case_netlist(path):
    """(outputs, {instance: (cell, {pin: net or 0 or 1})}) of a case netlist, one statement a line."""
    outputs, instances = [], {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text or re.fullmatch(r"module \w+ \([\w, ]*\);|input \w+;|wire [\w, ]+;|endmodule", text):
            continue
        found = re.fullmatch(r"output (\w+);", text)
        if found:
            outputs.append(found.group(1))
            continue
        found = re.fullmatch(r"(\w+) (\w+) \((.*)\);", text)
        if found:
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", found.group(3)):
                pins[pin] = {"1'b0": 0, "1'b1": 1}.get(net, net)
            instances[found.group(2)] = (found.group(1), pins)
            continue
        raise ParseError(f"{path}:{number}: not a line of a case netlist, found {text!r}")
    return outputs, instances


def expected_arcs(instances, library):
    """{(instance, from pin, to pin): [TimingGroup]} of every timing group's pin pair, in order."""
    cells = {cell.name: cell for cell in library.cells}
    arcs = {}
    for instance, (cell, _) in instances.items():
        if cell not in cells:
            raise ParseError(f"instance {instance} is a {cell}, which the library does not hold")
        for pin in cells[cell].pins:
            for timing in pin.timing:
                arcs.setdefault((instance, timing.related_pin, pin.name), []).append(timing)
    return arcs


def same_condition(first, second):
    one, other = Function(first), Function(second)
    names = sorted(set(one.inputs) | set(other.inputs))
    return all(one.evaluate(state) == other.evaluate(state) for state in vectors(names))


def library_when(where, groups, sense, condition):
    """The when of the library group that OpenSTA lists with this sense and cond (A1*!A2 for A1&!A2)."""
    found = {group.when for group in groups if group.timing_sense in (None, sense)
             and (group.when is None) == (not condition)
             and (group.when is None or same_condition(group.when, condition))}
    if len(found) != 1:
        raise ParseError(f"{where}: {len(found)} groups of the library match the {sense} group with cond "
                         f"{condition!r}, not one")
    return found.pop()


# report parsing


def _number(text, scale):
    return units.to_si(text, scale)


def _capacitance_scale(text):
    found = re.fullmatch(r"(\d+)([fp])F", text)
    if found is None:
        raise ParseError(f"report_units: capacitance unit {text!r} is neither fF nor pF")
    return units.capacitance_scale(found.group(1), found.group(2) + "f")


def parse_units(lines):
    """{time, capacitance, time_scale, capacitance_scale} from report_units."""
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r" (\w+) (\S+)", line)
        if match is None or match.group(1) not in UNIT_NAMES or match.group(1) in found:
            raise ParseError(f"report_units: unparsed line {line!r}")
        found[match.group(1)] = match.group(2)
    for name in ("time", "capacitance"):
        if name not in found:
            raise ParseError(f"report_units printed no {name} unit")
    try:
        time_scale = units.time_scale(found["time"])
    except ValueError as error:
        raise ParseError(f"report_units: {error}") from None
    return {"time": found["time"], "capacitance": found["capacitance"],
            "time_scale": time_scale, "capacitance_scale": _capacitance_scale(found["capacitance"])}


NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"\s*((?:{NUMBER}\s+)*)(?:([\^v]) )?([^\s\d-].*?)\s*")
# the rows of a report that carry no pin before the data arrival time, and the clock rows after it
ARRIVAL_ROWS = ("clock network delay (ideal)", "input external delay")
CLOCK_ROWS = ("clock network delay (ideal)", "clock reconvergence pessimism")


def _row(line):
    """(numbers, edge mark or None, description) of a row of a path report, or None."""
    match = ROW.fullmatch(line)
    if match is None:
        return None
    return match.group(1).split(), match.group(2), match.group(3)


def _closing(closing, numbers, mark, description, arrival):
    """Reads a row after the data arrival time into closing; False for a row it does not know."""
    clock = re.fullmatch(r"clock (\S+) \((rise|fall) edge\)", description)
    if mark is not None:
        return False
    if clock and len(numbers) == 3 and "capture" not in closing:
        closing["clock"], closing["clock_edge"], closing["capture"] = clock.group(1), clock.group(2), numbers[2]
    elif description in CLOCK_ROWS and len(numbers) == 2 and Decimal(numbers[0]) == 0:
        pass
    elif description == "output external delay" and len(numbers) == 2 and "output_delay" not in closing:
        closing["output_delay"], closing["after_delay"] = numbers
    elif description == "data required time" and len(numbers) == 1 \
            and closing.get("required", numbers[0]) == numbers[0]:
        closing["required"] = numbers[0]
    elif description == "data arrival time" and len(numbers) == 1 and Decimal(numbers[0]) == -Decimal(arrival) \
            and "required" in closing and "arrival_again" not in closing:
        closing["arrival_again"] = True
    elif re.fullmatch(r"slack \((MET|VIOLATED)\)", description) and len(numbers) == 1 and "slack" not in closing:
        closing["slack"], closing["state"] = numbers[0], description[7:-1]
    elif description == "(Path is unconstrained)" and not numbers and not closing:
        closing["unconstrained"] = True
    else:
        return False
    return True


def _points(lines, where):
    """The header fields, the pin rows up to the data arrival time, that time, and the rows after it,
    of report_checks."""
    heads, points = {}, []
    arrival = None
    closing = {}
    rows = False
    for line in lines:
        text = line.strip()
        if not text:
            continue
        if text == "No paths found.":
            raise ParseError(f"{where}: OpenSTA found no path")
        head = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (\S+)(?: \((.*)\))?", text)
        if head and not rows:
            if head.group(1) in heads:
                raise ParseError(f"{where}: {head.group(1)} twice")
            heads[head.group(1)] = (head.group(2), head.group(3) or "")
            continue
        if re.fullmatch(r"Cap\s+Slew\s+Delay\s+Time\s+Description", text) and not rows:
            rows = True
            continue
        if rows and re.fullmatch(r"-+", text):
            continue
        row = _row(line) if rows else None
        if row is None:
            raise ParseError(f"{where}: unparsed line {line!r}")
        numbers, mark, description = row
        if arrival is not None:
            if not _closing(closing, numbers, mark, description, arrival):
                raise ParseError(f"{where}: unparsed line {line!r}")
            continue
        if re.fullmatch(r"clock \S+ \((rise|fall) edge\)", description):
            continue
        if description == "data arrival time" and len(numbers) == 1 and mark is None:
            arrival = numbers[0]
            continue
        if description in ARRIVAL_ROWS and 1 <= len(numbers) <= 2:
            continue
        pin = re.fullmatch(r"(\S+) \((\w+)\)", description)
        if pin is None or mark is None or len(numbers) not in (3, 4):
            raise ParseError(f"{where}: unparsed line {line!r}")
        slew, delay, at = numbers[-3:]
        points.append({"pin": pin.group(1), "cell": pin.group(2), "edge": EDGES[mark],
                       "load": numbers[0] if len(numbers) == 4 else None, "slew": slew, "delay": delay,
                       "arrival": at, "line": line})
    return heads, points, arrival, closing


def parse_check(heads, closing, where, time):
    """The path group, capture clock edge, output delay, required time and slack of a path, in
    seconds; None for each of an unconstrained path."""
    group = heads.get("Path Group", (None, ""))[0]
    end_kind = heads["Endpoint"][1]
    if group == "unconstrained":
        if closing != {"unconstrained": True} or end_kind != "output port":
            raise ParseError(f"{where}: an unconstrained path with a required time or a clocked endpoint")
        return {"path_group": group, "clock": None, "clock_edge": None, "capture": None, "output_delay": None,
                "required": None, "slack": None}
    missing = [name for name in ("capture", "output_delay", "required", "arrival_again", "slack")
               if name not in closing]
    if missing:
        raise ParseError(f"{where}: no {missing[0].replace('_', ' ')} after the data arrival time")
    if group is None or closing["clock"] != group or end_kind != f"output port clocked by {group}":
        raise ParseError(f"{where}: path group {group}, endpoint {end_kind!r} and capture clock {closing['clock']} "
                         f"do not agree")
    capture, output_delay = Decimal(closing["capture"]), Decimal(0) - Decimal(closing["output_delay"])
    required, slack = Decimal(closing["required"]), Decimal(closing["slack"])
    # OpenSTA adds in single precision: 10000 ps less 3000 ps prints as 6999.999512
    if Decimal(closing["after_delay"]) != required or \
            abs(capture - output_delay - required) > PRINTED + SINGLE * abs(required):
        raise ParseError(f"{where}: the data required time {required} is not {capture} less {output_delay}")
    if (closing["state"] == "MET") != (slack >= 0):
        raise ParseError(f"{where}: slack {slack} marked {closing['state']}")
    return {"path_group": group, "clock": closing["clock"], "clock_edge": closing["clock_edge"],
            "capture": _number(closing["capture"], time), "output_delay": _number(str(output_delay), time),
            "required": _number(closing["required"], time), "slack": _number(closing["slack"], time)}


def parse_path(lines, port, edge, delay, scales):
    """A path of report_checks, in seconds and farads."""
    where = f"path to {port} {edge} ({delay})"
    time, capacitance = scales["time_scale"], scales["capacitance_scale"]
    heads, points, arrival, closing = _points(lines, where)
    for name in ("Startpoint", "Endpoint", "Path Type"):
        if name not in heads:
            raise ParseError(f"{where}: no {name}")
    start, start_kind = heads["Startpoint"]
    end, end_kind = heads["Endpoint"]
    if end != port or not end_kind.startswith("output port"):
        raise ParseError(f"{where}: the report ends at {end} ({end_kind})")
    if not start_kind.startswith("input port"):
        raise ParseError(f"{where}: the path starts at {start} ({start_kind}), not at an input port")
    if heads["Path Type"][0] != delay:
        raise ParseError(f"{where}: the report is of path type {heads['Path Type'][0]}")
    if arrival is None:
        raise ParseError(f"{where}: no data arrival time")
    if len(points) < 2 or len(points) % 2:
        raise ParseError(f"{where}: {len(points)} pin rows, not a start, stages and an end")

    first, last = points[0], points[-1]
    if (first["pin"], first["cell"]) != (start, "in") or first["load"] is None:
        raise ParseError(f"{where}: the first row is not the startpoint's: {first['line']!r}")
    if (last["pin"], last["cell"]) != (port, "out") or last["load"] is not None or last["edge"] != edge:
        raise ParseError(f"{where}: the last row is not {port} {edge}: {last['line']!r}")
    if last["arrival"] != arrival:
        raise ParseError(f"{where}: data arrival time {arrival} is not the endpoint's {last['arrival']}")
    stages = []
    for head, tail in zip(points[1:-1:2], points[2:-1:2]):
        instance, _, from_pin = head["pin"].rpartition("/")
        tail_instance, _, to_pin = tail["pin"].rpartition("/")
        if (not instance or instance != tail_instance or head["cell"] != tail["cell"] or head["load"] is not None
                or tail["load"] is None):
            raise ParseError(f"{where}: rows {head['line']!r} and {tail['line']!r} are not a stage")
        # lumped loads have no wire, so a delay into an input pin would be lost from the stages
        if Decimal(head["delay"]) != 0:
            raise ParseError(f"{where}: a wire delay into {head['pin']}: {head['line']!r}")
        stages.append({
            "instance": instance, "cell": head["cell"], "from_pin": from_pin, "to_pin": to_pin,
            "from_edge": head["edge"], "to_edge": tail["edge"],
            "input_slew": _number(head["slew"], time), "load": _number(tail["load"], capacitance),
            "delay": _number(tail["delay"], time), "output_slew": _number(tail["slew"], time),
            "arrival": _number(tail["arrival"], time),
        })
    return {"arrival": _number(arrival, time), "slew": _number(last["slew"], time), "startpoint": start,
            "start_edge": first["edge"], "start_arrival": _number(first["arrival"], time),
            "start_slew": _number(first["slew"], time), "start_load": _number(first["load"], capacitance),
            **parse_check(heads, closing, where, time), "stages": stages}


def _table_axes(lines):
    """{variable: value} of the axes a report_dcalc table block names."""
    axes = {}
    for line in lines:
        found = re.fullmatch(r"(?:-------|\||) *(input_net_transition|total_output_net_capacitance) = (\S+)",
                             line.strip())
        if found:
            axes[found.group(1)] = found.group(2)
    return axes


def parse_dcalc(lines, instance, from_pin, to_pin, delay, scales, listed=None, groups=None):
    """The arcs report_dcalc prints for one pin pair and pass. listed holds the (sense, cond) of each
    group in the order printed, and groups the library's groups of the pair, which give each arc its
    when."""
    where = f"report_dcalc {instance} {from_pin} -> {to_pin} ({delay})"
    time, capacitance = scales["time_scale"], scales["capacitance_scale"]
    cell = None
    sense = kind = None
    number = -1
    arcs = []
    arc = None
    block = []

    def finish_block():
        if arc is not None:
            for variable, value in _table_axes(block).items():
                arc["axes"].setdefault(variable, value)
        block.clear()

    for line in lines:
        text = line.strip()
        if not text:
            finish_block()
            continue
        found = re.fullmatch(r"(Library|Cell|Arc sense|Arc type): (.+)", text)
        if found:
            finish_block()
            name, value = found.groups()
            if name == "Library":
                number += 1
            if name == "Cell":
                if cell not in (None, value):
                    raise ParseError(f"{where}: cells {cell} and {value}")
                cell = value
            elif name == "Arc sense":
                sense = value
            elif name == "Arc type":
                if value not in TIMING_TYPES:
                    raise ParseError(f"{where}: arc type {value!r} is not known")
                kind = TIMING_TYPES[value]
            continue
        found = re.fullmatch(r"(\S+) ([\^v]) -> (\S+) (\S+)", text)
        if found:
            finish_block()
            start, mark, end, transition = found.groups()
            if (start, end) != (from_pin, to_pin) or transition not in TRANSITIONS:
                raise ParseError(f"{where}: unparsed line {line!r}")
            if sense is None or kind is None:
                raise ParseError(f"{where}: an arc before its sense and type: {line!r}")
            when = None
            if listed is not None:
                if number >= len(listed) or listed[number][0] != sense:
                    raise ParseError(f"{where}: the groups printed are not those listed for the pair")
                when = library_when(where, groups, sense, listed[number][1])
            arc = {"timing_type": kind, "timing_sense": sense, "when": when, "from_edge": EDGES[mark],
                   "to_edge": TRANSITIONS[transition], "transition": f"{mark} -> {transition}", "axes": {},
                   "values": {}}
            arcs.append(arc)
            continue
        if arc is None:
            raise ParseError(f"{where}: unparsed line {line!r}")
        found = re.fullmatch(r"(Delay|Slew|Driver waveform slew|Table value|Table value constant|PVT scale factor)"
                             rf" = ({NUMBER})", text)
        if found:
            if found.group(1) in ("Delay", "Slew"):
                if found.group(1) in arc["values"]:
                    raise ParseError(f"{where}: {found.group(1)} twice in an arc: {line!r}")
                arc["values"][found.group(1)] = found.group(2)
            continue
        if (re.fullmatch(rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}", text)
                or re.fullmatch(r"\.+|v?\s*-+|Table is indexed by", text)
                or re.fullmatch(rf"(-------|\|)? *(input_net_transition|total_output_net_capacitance) = {NUMBER}", text)
                or re.fullmatch(rf"\|?\s*{NUMBER}(\s+{NUMBER})*", text)
                or re.fullmatch(rf"({NUMBER} )?\|(\s+{NUMBER})+", text)):
            block.append(line)
            continue
        raise ParseError(f"{where}: unparsed line {line!r}")
    finish_block()
    if not arcs:
        raise ParseError(f"{where}: no arc reported")
    out = []
    for arc in arcs:
        for name in ("Delay", "Slew"):
            if name not in arc["values"]:
                raise ParseError(f"{where}: no {name} for {arc['transition']}")
        axes = arc.pop("axes")
        values = arc.pop("values")
        transition = axes.get("input_net_transition")
        load = axes.get("total_output_net_capacitance")
        arc.update({
            "input_slew": None if transition is None else _number(transition, time),
            "load": None if load is None else _number(load, capacitance),
            "delay": _number(values["Delay"], time), "slew": _number(values["Slew"], time),
        })
        out.append(arc)
    return cell, out


def sections(text):
    """[(marker words, lines)] of the report, in order; any line before the first marker is refused."""
    bad = [line.strip() for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if bad:
        raise ParseError(f"OpenSTA: {bad[0]}" + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    found = []
    for line in text.splitlines():
        if line.startswith("@"):
            found.append((line[1:].split(), []))
        elif found:
            found[-1][1].append(line)
        elif line.strip():
            raise ParseError(f"unparsed line {line!r} before OpenSTA's reports")
    if not found or found[-1][0] != ["end"]:
        raise ParseError("OpenSTA stopped before the end of its reports")
    if found[-1][1] and any(line.strip() for line in found[-1][1]):
        raise ParseError(f"unparsed line {next(line for line in found[-1][1] if line.strip())!r} after the end")
    return found[:-1]


def parse(text, outputs, arcs, instances):
    """The units, every endpoint's late and early path by edge and every arc of report_dcalc."""
    parts = sections(text)
    if not parts or parts[0][0] != ["units"]:
        raise ParseError("no report_units section first")
    scales = parse_units(parts[0][1])
    paths = {}
    dcalc = {}
    listed = {}
    for words, lines in parts[1:]:
        if len(words) == 4 and words[0] == "path" and words[2] in ("rise", "fall") and words[3] in ("max", "min"):
            key = tuple(words[1:])
            if key in paths:
                raise ParseError(f"path to {' '.join(key)} twice")
            paths[key] = parse_path(lines, *key, scales)
        elif len(words) >= 5 and words[0] == "group":
            if any(line.strip() for line in lines):
                raise ParseError(f"@{' '.join(words)}: unparsed line {next(line for line in lines if line.strip())!r}")
            listed.setdefault(tuple(words[1:4]), []).append((words[4], " ".join(words[5:])))
        elif len(words) == 5 and words[0] == "dcalc" and words[4] in ("max", "min"):
            key = tuple(words[1:])
            if key in dcalc:
                raise ParseError(f"report_dcalc {' '.join(key)} twice")
            if key[:3] not in listed or key[:3] not in arcs:
                raise ParseError(f"report_dcalc {' '.join(key)} before its groups, or of no pair of the library")
            dcalc[key] = parse_dcalc(lines, *key, scales, listed[key[:3]], arcs[key[:3]])
        else:
            raise ParseError(f"unknown section @{' '.join(words)}")

    endpoints = []
    for port in outputs:
        for edge in ("rise", "fall"):
            for delay in ("max", "min"):
                if (port, edge, delay) not in paths:
                    raise ParseError(f"no path to {port} {edge} ({delay})")
            endpoints.append({"pin": port, "edge": edge, "late": paths.pop((port, edge, "max")),
                              "early": paths.pop((port, edge, "min"))})
    if paths:
        raise ParseError(f"a path to {' '.join(next(iter(paths)))}, which is not an output of the case")

    out = []
    for instance, from_pin, to_pin in arcs:
        for delay in ("max", "min"):
            key = (instance, from_pin, to_pin, delay)
            if key not in dcalc:
                raise ParseError(f"no report_dcalc of {instance} {from_pin} -> {to_pin} ({delay})")
            cell, reported = dcalc.pop(key)
            tied = instances[instance][1].get(from_pin)
            out.append({"instance": instance, "cell": cell, "from_pin": from_pin, "to_pin": to_pin, "pass": delay,
                        "tied": tied if tied in (0, 1) else None, "arcs": reported})
    if dcalc:
        raise ParseError(f"report_dcalc of {' '.join(next(iter(dcalc)))}, which is no arc of the library")

    for endpoint in endpoints:
        for side, delay in (("late", "max"), ("early", "min")):
            path = endpoint[side]
            path["disable"] = False
            for stage in path["stages"]:
                kind, sense, when = _stage_arc(stage, out, delay)
                stage["timing_type"], stage["timing_sense"], stage["when"] = kind, sense, when
                path["disable"] |= kind == "three_state_disable"
    units_out = {"time": scales["time"], "capacitance": scales["capacitance"],
                 "time_scale": float(scales["time_scale"]), "capacitance_scale": float(scales["capacitance_scale"])}
    return {"units": units_out, "endpoints": endpoints, "dcalc": out}


def _stage_arc(stage, dcalc, delay):
    """(timing_type, timing_sense, when) of the one arc of report_dcalc that joins a stage's pins and
    edges; of the conditional groups of a pin pair, the one whose delay is the stage's."""
    found = [(arc["timing_type"], arc["timing_sense"], arc["when"], arc["delay"]) for entry in dcalc
             if (entry["instance"], entry["from_pin"], entry["to_pin"], entry["pass"])
             == (stage["instance"], stage["from_pin"], stage["to_pin"], delay)
             for arc in entry["arcs"] if (arc["from_edge"], arc["to_edge"]) == (stage["from_edge"], stage["to_edge"])]
    if len(found) > 1:
        found = [item for item in found if item[3] == stage["delay"]]
    found = [item[:3] for item in found]
    if len(found) != 1:
        raise ParseError(f"stage {stage['instance']} {stage['from_pin']} {stage['from_edge']} -> {stage['to_pin']} "
                         f"{stage['to_edge']}: {len(found)} arcs of report_dcalc join those edges, not one")
    return found[0]


# runs


def opensta_version():
    if shutil.which("sta") is None:
        raise ParseError("sta is not on PATH")
    result = subprocess.run(["sta", "-version"], capture_output=True, text=True, timeout=60)
    version = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"\S+", version):
        raise ParseError(f"sta -version printed {result.stdout + result.stderr!r}")
    return version


def run_opensta(liberty, netlist, top, sdc):
    if shutil.which("sta") is None:
        raise ParseError("sta is not on PATH")
    environment = {**os.environ, "SOURCESLEW_LIBERTY": str(liberty), "SOURCESLEW_NETLIST": str(netlist),
                   "SOURCESLEW_TOP": top, "SOURCESLEW_SDC": str(sdc)}
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], capture_output=True, text=True,
                            timeout=300, env=environment)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        bad = [line.strip() for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
        raise ParseError(f"OpenSTA failed with status {result.returncode}: {bad[0] if bad else text[-300:]}")
    return text


def check_scaled_sdc(plain, scaled):
    """The ps and fF constraints must be the ns and pF ones with every number a thousand times."""
    numbers = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?![\w.])")
    lines = [line for line in Path(plain).read_text().splitlines() if not line.startswith("#")]
    others = [line for line in Path(scaled).read_text().splitlines() if not line.startswith("#")]
    if len(lines) != len(others):
        raise ParseError(f"{Path(scaled).name} holds {len(others)} commands, {Path(plain).name} {len(lines)}")
    for line, other in zip(lines, others):
        if numbers.sub("#", line) != numbers.sub("#", other) or [
                Decimal(value) * SCALED_SDC for value in numbers.findall(line)] != [
                Decimal(value) for value in numbers.findall(other)]:
            raise ParseError(f"{Path(scaled).name}: {other!r} is not {line!r} in ps and fF")


def liberty_file(library, folder):
    """The library file OpenSTA and the calculator read: a committed one, or its copy in other units in folder."""
    entry = LIBRARIES[library]
    source = ROOT / entry.source
    if not entry.rescaled:
        return source
    return rescale(source, Path(folder) / f"{Path(entry.source).stem}_{library}.lib", entry.time_unit,
                   entry.capacitive_load_unit)


def expected(case, library, folder, version):
    """The JSON content of one case and library; folder holds any rescaled library."""
    entry = CASES[case]
    netlist, sdc = FOLDER / entry.netlist, sdc_path(case, library)
    if LIBRARIES[library].rescaled:
        check_scaled_sdc(FOLDER / f"{entry.sdc}.sdc", sdc)
    liberty = liberty_file(library, folder)
    outputs, instances = case_netlist(netlist)
    arcs = expected_arcs(instances, read_library(liberty, cells={cell for cell, _ in instances.values()}))
    text = run_opensta(liberty, netlist, entry.top, sdc)
    try:
        parsed = parse(text, outputs, arcs, instances)
    except ParseError as error:
        raise ParseError(f"{case} on {library}: {error}") from None
    relative = "tests/cases/calc/opensta/"
    return {"made_by": f"tests/cases/calc/opensta/make_expected.py with OpenSTA {version} ({COMMAND})",
            "case": case, "library": LIBRARIES[library].describe(), "netlist": relative + entry.netlist,
            "top": entry.top, "sdc": relative + sdc.name, **parsed}


def dump(content):
    return json.dumps(content, indent=1) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenSTA's reference paths and arcs for the calculator's cases")
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="a case (default: every case)")
    parser.add_argument("--library", action="append", choices=sorted(LIBRARIES),
                        help="a library (default: every library)")
    parser.add_argument("--out", default=str(FOLDER), help="folder for the JSON files (default: beside this script)")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        version = opensta_version()
        with tempfile.TemporaryDirectory(prefix="sourceslew-opensta-") as folder:
            contents = {}
            for case, library in pairs(arguments.case, arguments.library):
                contents[case_path(case, library)] = expected(case, library, folder, version)
    except (ParseError, OSError, ValueError) as error:
        print(f"make_expected: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for name, content in contents.items():
        (out / name).write_text(dump(content))
        print(f"wrote {out / name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
