"""The calculator's text report, laid out like OpenSTA's report_checks, and its JSON."""

import math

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


def units(calculation):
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


def _describe(calculation, vertex, kinds):
    if vertex.kind == "pin":
        return f"{vertex.name} ({calculation.graph.cells[vertex.instance][1].name})"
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
                                 _describe(calculation, vertex, kinds), mark, grid))
    lines.append(columns.row(time=path.arrival, description="data arrival time"))
    return lines


def _endpoint_lines(calculation, endpoint):
    lines = []
    for path in (endpoint.late, endpoint.early):
        start = path.start
        lines += [f"Startpoint: {start.vertex.name} (input port, {start.edge})",
                  f"Endpoint: {endpoint.port} (output port, {endpoint.edge})",
                  f"Path type: {PASS_OF[path.mode]} ({path.mode})"]
        if path.disable:
            lines.append("Passes a three_state_disable arc")
        lines += ["", *path_lines(calculation, path), "", ""]
    return lines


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
    """The text report: inputs and units, each endpoint's late and early path, every out-of-grid
    lookup and their summary."""
    netlist, constraints = calculation.netlist, calculation.constraints
    named = units(calculation)
    lines = ["Libraries read, in order (the first that holds a cell gives it):"]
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
    lines.append("Out-of-grid lookups (instance, arc, table, variable, value, index end, distance, intervals):")
    for record in calculation.records:
        scale = float(constraints.time_unit) if record.variable == "input_net_transition" \
            else float(constraints.capacitance_unit)
        lines.append(f"  {record.instance} {record.arc} {record.table} {record.variable} {record.value / scale:.6g} "
                     f"{record.end / scale:.6g} {record.distance / scale:.6g} {record.intervals:.3f}")
    if not calculation.records:
        lines.append("  (none)")
    lines += ["", *_summary_lines(calculation)]
    return "\n".join(lines) + "\n"


# json


def record_json(record):
    return {"instance": record.instance, "arc": record.arc, "table": record.table, "variable": record.variable,
            "value": record.value, "end": record.end, "distance": record.distance, "intervals": record.intervals}


def stage_json(point):
    """A stage of a path. output_slew is the slew kept at the output pin, which the next stage reads
    and OpenSTA reports; arc_slew is this arc's own, which differs where another arc set the pin's."""
    stage, arc = point.stage, point.stage.arc
    return {"instance": arc.instance.name, "cell": arc.cell.name, "from_pin": arc.source.pin, "to_pin": arc.sink.pin,
            "from_edge": stage.from_edge, "to_edge": stage.to_edge, "timing_type": arc.group.timing_type,
            "timing_sense": arc.sense, "input_slew": stage.input_slew, "load": stage.load, "delay": stage.delay,
            "output_slew": point.slew, "arc_slew": stage.slew, "arrival": point.time,
            "out_of_grid": [record_json(record) for record in stage.records]}


def path_json(path):
    stages = [stage_json(point) for point in path.points if point.stage is not None]
    return {"arrival": path.arrival, "slew": path.slew, "startpoint": path.start.vertex.name,
            "start_edge": path.start.edge, "disable": path.disable, "stages": stages}


def to_json(calculation):
    out = {"units": units(calculation),
           "libraries": [library.path for library in calculation.libraries],
           "netlist": calculation.netlist.file,
           "sdc": calculation.constraints.file,
           "endpoints": [{"pin": endpoint.port, "edge": endpoint.edge, "late": path_json(endpoint.late),
                          "early": path_json(endpoint.early)} for endpoint in calculation.endpoints],
           "out_of_grid": [record_json(record) for record in calculation.records],
           "summary": summary(calculation.records)}
    if calculation.paths is not None:
        out["every_path"] = {"limit": calculation.limit,
                             "paths": [{"endpoint": path.end.vertex.name, "end_edge": path.end.edge, **path_json(path)}
                                       for path in calculation.paths]}
    return out
