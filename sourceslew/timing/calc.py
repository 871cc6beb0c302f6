"""The delay calculator: a netlist bound to Liberty, timed late and early, with its paths and the
table lookups that left the grid."""

from dataclasses import dataclass
from pathlib import Path

from sourceslew.liberty import units
from sourceslew.liberty.reader import read_header, read_library
from sourceslew.timing import checks, search
from sourceslew.timing.dcalc import net_loads
from sourceslew.timing.design import EDGES
from sourceslew.timing.graph import CalcError, build
from sourceslew.timing.report import report, to_json

__all__ = ["CalcError", "Calculation", "calculate", "read_libraries", "report", "sdc_units", "to_json"]


@dataclass
class LibraryRead:
    path: str
    name: str
    time_unit: str | None            # as written in the file, None when no file was read
    capacitive_load_unit: str | None


@dataclass
class Endpoint:
    port: str
    edge: str
    late: search.Path
    early: search.Path
    late_check: checks.Check
    early_check: checks.Check


@dataclass
class Calculation:
    libraries: list          # [LibraryRead] in the order read
    netlist: object
    constraints: object
    graph: object
    loads: dict              # (net, edge, pass) -> F
    arrivals: dict           # mode -> {(Vertex, edge): Arrival}
    stages: dict             # mode -> [Stage]
    endpoints: list          # [Endpoint]
    records: list            # [Record], one a lookup, both passes
    zero_slew: list          # [(port, edge, pass)] of inputs without set_input_transition
    zero_arrival: list       # [(port, edge, pass)] of inputs without set_input_delay
    paths: list | None = None  # every start-to-end path with late values, when asked for
    limit: int | None = None


def _units(path):
    """(time_unit, capacitive_load_unit) as the file writes them, or (None, None) without a file."""
    if not Path(path).is_file():
        return None, None
    header = read_header(path)
    time = header.value("time_unit")
    load = header.attribute("capacitive_load_unit")
    return time, None if load is None else ", ".join(load.values)


def sdc_units(path):
    """(seconds, farads) per SDC time and capacitance unit: the units of the first library read."""
    header = read_header(path)
    load = header.attribute("capacitive_load_unit")
    if header.attribute("time_unit") is None or load is None or not load.complex or len(load.value) != 2:
        raise CalcError(f"{path}: the first library must give time_unit and capacitive_load_unit (multiple, ff|pf)")
    return float(units.time_scale(header.value("time_unit"))), float(units.capacitance_scale(*load.value))


def read_libraries(paths, cells):
    """[(path, Library)] in the order given, each holding those of the cells it has."""
    return [(str(path), read_library(path, cells=set(cells), held_only=True)) for path in paths]


def _records(stages):
    seen = set()
    out = []
    for mode in search.MODES:
        for stage in stages[mode]:
            for record in stage.records:
                key = (stage.arc, record.table, record.variable, record.value)
                if key not in seen:
                    seen.add(key)
                    out.append(record)
    return out


def calculate(libraries, netlist, constraints, every_path=None):
    """Time a netlist against libraries [(path, Library)], the first that holds a cell giving it.

    every_path, a count, also lists every start-to-end path with late values and refuses more
    paths than that."""
    graph = build(libraries, netlist, constraints)
    loads = net_loads(graph, constraints)
    arrivals, stages = {}, {}
    for mode in search.MODES:
        arrivals[mode], stages[mode] = search.propagate(graph, constraints, loads, mode)
    endpoints = []
    for vertex in graph.endpoints:
        for edge in EDGES:
            if (vertex, edge) not in arrivals["late"]:
                continue
            traced = {mode: search.path(arrivals[mode], vertex, edge, mode) for mode in search.MODES}
            checked = {mode: checks.check(constraints, vertex.name, edge, mode, traced[mode].arrival,
                                          arrivals[mode][vertex, edge].launches) for mode in search.MODES}
            endpoints.append(Endpoint(vertex.name, edge, traced["late"], traced["early"], checked["late"],
                                      checked["early"]))
    paths = None
    if every_path is not None:
        paths = search.every_path(graph, constraints, arrivals["late"], stages["late"], every_path)
    read = [LibraryRead(str(path), library.header.name, *_units(path)) for path, library in libraries]
    return Calculation(read, netlist, constraints, graph, loads, arrivals, stages, endpoints, _records(stages),
                       checks.zero_slew_inputs(graph, constraints), checks.zero_arrival_inputs(graph, constraints),
                       paths, every_path)
