"""The calculator's text report, laid out like OpenSTA's report_checks, and its JSON."""

import math

from sourceslew.timing.design import EDGES, PASSES
from sourceslew.timing.search import PASS_OF

EDGE_MARKS = {"rise": "^", "fall": "v"}
TIME_NAMES = (("ns", 1e-9), ("ps", 1e-12))
CAPACITANCE_NAMES = (("pf", 1e-12), ("ff", 1e-15))

# how far out a lookup went, in last intervals of its index
BINS = ((1, "within_1"), (2, "within_2"), (5, "within_5"), (math.inf, "further"))
DIGITS = 4


def unit_text(value, names):
    """"1ns", "100ps", "1pf" or "1ff" for seconds or farads per unit."""
    for name, scale in names:
        count = float(value) / scale
        if count >= 1 and abs(count - round(count)) <= 1e-9 * count:
            return f"{round(count)}{name}"
    return f"{float(value):g}"


def sdc_unit_names(calculation):
    constraints = calculation.constraints
    return {"time": unit_text(constraints.time_unit, TIME_NAMES),
            "capacitance": unit_text(constraints.capacitance_unit, CAPACITANCE_NAMES)}


def bin_of(intervals):
    return next(name for limit, name in BINS if intervals <= limit)


def summary(records):
    counts = {}
    for record in records:
        row = counts.setdefault(record.variable, {name: 0 for _, name in BINS})
        row[bin_of(record.intervals)] += 1
    return {"lookups": len(records), "by_variable": counts}


def record_text(record):
    side = "above" if record.value > record.end else "below"
    return f"{record.table} {record.variable} {record.intervals:.2f} intervals {side}"


# text


class _Columns:
    def __init__(self, calculation):
        self.time = float(calculation.constraints.time_unit)
        self.capacitance = float(calculation.constraints.capacitance_unit)

    def number(self, value, scale):
        return "" if value is None else f"{value / scale:.{DIGITS}f}"

    def row(self, cap=None, slew=None, delay=None, time=None, edge="", description="", mark="", grid=""):
        cells = [self.number(cap, self.capacitance), self.number(slew, self.time), self.number(delay, self.time),
                 self.number(time, self.time)]
        text = "".join(f"{cell:>10}" for cell in cells) + f" {EDGE_MARKS.get(edge, ' ')} {description}"
        if mark or grid:
            text = f"{text:<72} {mark:<8} {grid}"
        return text.rstrip()


def _kinds(calculation):
    return {port.name: {"input": "in", "output": "out"}.get(port.direction, port.direction)
            for port in calculation.netlist.ports}


def _describe(calculation, vertex, kinds, stage=None):
    if vertex.kind == "pin":
        when = f" when {stage.arc.group.when}" if stage is not None and stage.arc.group.when else ""
        return f"{vertex.name} ({calculation.graph.cells[vertex.instance][1].name}){when}"
    return f"{vertex.name} ({kinds[vertex.name]})"


def path_lines(calculation, path):
    columns = _Columns(calculation)
    kinds = _kinds(calculation)
    delay_pass = PASS_OF[path.mode]
    start = path.start
    input_delay = start.time
    header = "     Cap      Slew     Delay      Time   Description"
    lines = [f"{header:<72} {'Mark':<8} Out of grid", "-" * 100,
             columns.row(delay=input_delay, time=input_delay, description="input external delay")]
    for point in path.points:
        vertex = point.vertex
        stage = point.stage
        cap = None
        if vertex.kind == "input" or stage is not None:
            cap = calculation.loads[calculation.graph.nets[vertex], point.edge, delay_pass]
        mark = "disable" if stage is not None and stage.arc.disable else ""
        grid = "; ".join(record_text(record) for record in stage.records) if stage is not None else ""
        lines.append(columns.row(cap, point.slew, stage.delay if stage is not None else 0.0, point.time, point.edge,
                                 _describe(calculation, vertex, kinds, stage), mark, grid))
    lines.append(columns.row(time=path.arrival, description="data arrival time"))
    return lines


def required_lines(calculation, check):
    """The capture edge, output delay, required time and slack under a path, as report_checks closes it."""
    if check.required is None:
        return [f"Path is unconstrained ({check.reason})" if check.unconstrained
                else f"No required time: {check.reason}"]
    columns = _Columns(calculation)
    state = "MET" if check.slack >= 0 else "VIOLATED"
    return [columns.row(delay=check.capture, time=check.capture,
                        description=f"clock {check.clock} ({check.clock_edge} edge)"),
            # 0.0 - delay rather than -delay, so that a zero delay prints without a minus sign
            columns.row(delay=0.0 - check.output_delay, time=check.required, description="output external delay"),
            columns.row(time=check.required, description="data required time"),
            columns.row(time=check.slack, description=f"slack ({state})")]


def _endpoint_lines(calculation, endpoint):
    lines = []
    for path, check in ((endpoint.late, endpoint.late_check), (endpoint.early, endpoint.early_check)):
        start = path.start
        clock = "" if check.clock is None else f" clocked by {check.clock}"
        lines += [f"Startpoint: {start.vertex.name} (input port, {start.edge})",
                  f"Endpoint: {endpoint.port} (output port{clock}, {endpoint.edge})",
                  f"Path type: {PASS_OF[path.mode]} ({path.mode})"]
        if path.disable:
            lines.append("Passes a three_state_disable arc")
        lines += ["", *path_lines(calculation, path), "", *required_lines(calculation, check), "", ""]
    return lines


def _named(keys):
    """Ports with the edges and passes in keys: "a" for all four, "a (fall)" or "a (min)" for one edge
    or pass, "a (rise max, fall min)" otherwise."""
    found = {}
    for port, edge, delay_pass in keys:
        found.setdefault(port, []).append((edge, delay_pass))
    names = []
    for port, pairs in found.items():
        edges = {edge for edge, _ in pairs}
        passes = {delay_pass for _, delay_pass in pairs}
        if len(pairs) == 4:
            names.append(port)
        elif len(pairs) == 2 and len(edges) == 1:
            names.append(f"{port} ({edges.pop()})")
        elif len(pairs) == 2 and len(passes) == 1:
            names.append(f"{port} ({passes.pop()})")
        else:
            names.append(f"{port} ({', '.join(' '.join(pair) for pair in pairs)})")
    return ", ".join(names) or "none"


def unconstrained(calculation):
    """{"inputs_at_zero_slew", "inputs_at_zero_arrival", "unconstrained_endpoints", "no_required_time"}:
    [(port, edge, pass)] each, and the last with the reason."""
    endpoints, withheld = [], []
    for endpoint in calculation.endpoints:
        for mode, check in (("late", endpoint.late_check), ("early", endpoint.early_check)):
            key = (endpoint.port, endpoint.edge, PASS_OF[mode])
            if check.unconstrained:
                endpoints.append(key)
            elif check.required is None:
                withheld.append((*key, check.reason))
    return {"inputs_at_zero_slew": calculation.zero_slew, "inputs_at_zero_arrival": calculation.zero_arrival,
            "unconstrained_endpoints": endpoints, "no_required_time": withheld}


def _unconstrained_lines(calculation):
    found = unconstrained(calculation)
    reasons = {}
    for port, edge, delay_pass, reason in found["no_required_time"]:
        reasons.setdefault(reason, []).append((port, edge, delay_pass))
    lines = [f"Inputs at a slew of zero (no set_input_transition): {_named(found['inputs_at_zero_slew'])}",
             f"Inputs at an arrival of zero (no set_input_delay): {_named(found['inputs_at_zero_arrival'])}",
             f"Unconstrained endpoints (no set_output_delay): {_named(found['unconstrained_endpoints'])}",
             "Endpoints without a required time:" + ("" if reasons else " none")]
    lines += [f"  {_named(keys)}: {reason}" for reason, keys in reasons.items()]
    return lines + [""]


def _summary_lines(calculation):
    counted = summary(calculation.records)
    lines = [f"Out-of-grid lookups: {counted['lookups']}, every distinct lookup of both passes", ""]
    header = f"{'variable':<32}" + "".join(f"{name.replace('_', ' '):>10}" for _, name in BINS)
    lines += [header, "-" * len(header)]
    for variable, row in sorted(counted["by_variable"].items()):
        lines.append(f"{variable:<32}" + "".join(f"{row[name]:>10}" for _, name in BINS))
    if not counted["by_variable"]:
        lines.append("(none)")
    lines.append("Distances are counted in last intervals of the index, at the end that was passed.")
    return lines


def _every_path_lines(calculation):
    columns = _Columns(calculation)
    lines = [f"Every path, late values: {len(calculation.paths)} paths, limit {calculation.limit}", ""]
    for path in calculation.paths:
        pins = " ".join(f"{point.vertex.name} {EDGE_MARKS[point.edge]}" for point in path.points)
        mark = "  (disable)" if path.disable else ""
        lines.append(f"{columns.number(path.arrival, columns.time):>10}  {pins}{mark}")
    return lines


def report(calculation):
    """The text report: what the SDC leaves unconstrained, inputs and units, each endpoint's late and
    early path with its required time, every out-of-grid lookup and their summary."""
    netlist, constraints = calculation.netlist, calculation.constraints
    named = sdc_unit_names(calculation)
    lines = [*_unconstrained_lines(calculation), "Libraries read, in order (the first that holds a cell gives it):"]
    for library in calculation.libraries:
        if library.time_unit is None:
            lines.append(f"  {library.path} ({library.name}): no file read, units not stated")
        else:
            lines.append(f"  {library.path} ({library.name}): time_unit {library.time_unit}, "
                         f"capacitive_load_unit ({library.capacitive_load_unit})")
    lines += [f"Netlist: {netlist.file}, module {netlist.module}",
              f"SDC: {constraints.file}",
              f"SDC numbers, and the times and capacitances below, are in {named['time']} and "
              f"{named['capacitance']}, the units of the first library.", ""]
    if not calculation.endpoints:
        lines += ["No arrival reaches an output port.", ""]
    for endpoint in calculation.endpoints:
        lines += _endpoint_lines(calculation, endpoint)
    if calculation.paths is not None:
        lines += _every_path_lines(calculation) + [""]
    lines.append("Out-of-grid lookups (instance, arc, timing type, table, variable, value, index end, distance, "
                 "intervals):")
    for record in calculation.records:
        scale = float(constraints.time_unit) if record.variable == "input_net_transition" \
            else float(constraints.capacitance_unit)
        lines.append(f"  {record.instance} {record.arc} {record.timing_type} {record.table} {record.variable} "
                     f"{record.value / scale:.6g} {record.end / scale:.6g} {record.distance / scale:.6g} "
                     f"{record.intervals:.3f}")
    if not calculation.records:
        lines.append("  (none)")
    lines += ["", *_summary_lines(calculation)]
    return "\n".join(lines) + "\n"


# json


def record_json(record):
    return {"instance": record.instance, "arc": record.arc, "timing_type": record.timing_type, "table": record.table,
            "variable": record.variable, "value": record.value, "end": record.end, "distance": record.distance,
            "intervals": record.intervals}


def stage_json(point):
    """A stage of a path. output_slew is the slew kept at the output pin, which the next stage reads
    and OpenSTA reports; arc_slew is this arc's own, which differs where another arc set the pin's."""
    stage, arc = point.stage, point.stage.arc
    return {"instance": arc.instance.name, "cell": arc.cell.name, "from_pin": arc.source.pin, "to_pin": arc.sink.pin,
            "from_edge": stage.from_edge, "to_edge": stage.to_edge, "timing_type": arc.group.timing_type,
            "timing_sense": arc.sense, "when": arc.group.when, "input_slew": stage.input_slew, "load": stage.load,
            "delay": stage.delay, "output_slew": point.slew, "arc_slew": stage.slew, "arrival": point.time,
            "out_of_grid": [record_json(record) for record in stage.records]}


def path_json(path):
    stages = [stage_json(point) for point in path.points if point.stage is not None]
    return {"arrival": path.arrival, "slew": path.slew, "startpoint": path.start.vertex.name,
            "start_edge": path.start.edge, "disable": path.disable, "stages": stages}


def check_json(check):
    return {"clock": check.clock, "clock_edge": check.clock_edge, "capture": check.capture,
            "output_delay": check.output_delay, "required": check.required, "slack": check.slack,
            "no_required_time": check.reason}


def _keys_json(keys):
    return [{"port": key[0], "edge": key[1], "pass": key[2], **({"reason": key[3]} if len(key) > 3 else {})}
            for key in keys]


def to_json(calculation):
    found = unconstrained(calculation)
    out = {"units": {"time": "s", "capacitance": "F"},
           "sdc_units": sdc_unit_names(calculation),
           **{name: _keys_json(keys) for name, keys in found.items()},
           "libraries": [library.path for library in calculation.libraries],
           "netlist": calculation.netlist.file,
           "sdc": calculation.constraints.file,
           "endpoints": [{"pin": endpoint.port, "edge": endpoint.edge,
                          "late": {**path_json(endpoint.late), **check_json(endpoint.late_check)},
                          "early": {**path_json(endpoint.early), **check_json(endpoint.early_check)}}
                         for endpoint in calculation.endpoints],
           "out_of_grid": [record_json(record) for record in calculation.records],
           "summary": summary(calculation.records)}
    if calculation.paths is not None:
        out["every_path"] = {"limit": calculation.limit,
                             "paths": [{"endpoint": path.end.vertex.name, "end_edge": path.end.edge, **path_json(path)}
                                       for path in calculation.paths]}
    return out
