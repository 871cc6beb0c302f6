"""Late and early propagation of arrivals and slews over the levelised graph, and the paths behind them."""

import operator
from dataclasses import dataclass

from sourceslew.timing import dcalc
from sourceslew.timing.design import EDGES
from sourceslew.timing.graph import CalcError

MODES = ("late", "early")
PASS_OF = {"late": "max", "early": "min"}


@dataclass(slots=True)
class Arrival:
    time: float
    slew: float
    source: tuple | None     # (Vertex, edge) the kept arrival came from, None at a start
    stage: object | None     # dcalc.Stage of that arc, None across a net or at a start
    launches: frozenset      # (clock, clock edge) of each start edge reaching here, None without an input delay


@dataclass(slots=True)
class Point:
    vertex: object
    edge: str
    time: float
    slew: float
    stage: object | None


@dataclass
class Path:
    mode: str
    points: list             # [Point] from the start port to the endpoint

    @property
    def arrival(self):
        return self.points[-1].time

    @property
    def slew(self):
        return self.points[-1].slew

    @property
    def start(self):
        return self.points[0]

    @property
    def end(self):
        return self.points[-1]

    @property
    def stages(self):
        return [point.stage for point in self.points if point.stage is not None]

    @property
    def disable(self):
        """The path passed through a three_state_disable arc."""
        return any(stage.arc.disable for stage in self.stages)


def start_values(constraints, vertex, edge, delay_pass):
    time = constraints.input_delays.get(vertex.name, {}).get((edge, delay_pass), 0.0)
    slew = constraints.input_transitions.get(vertex.name, {}).get((edge, delay_pass), 0.0)
    return time, slew


def launch(constraints, vertex, edge, delay_pass):
    """The (clock, clock edge) a start edge is launched by, or None where it has no input delay."""
    if (edge, delay_pass) not in constraints.input_delays.get(vertex.name, {}):
        return None
    return constraints.input_clocks[vertex.name]


def propagate(graph, constraints, loads, mode):
    """({(Vertex, edge): Arrival}, [Stage]) of one pass.

    Slews are carried as OpenSTA carries them, over every arc and net whatever the constants: each
    pin and edge keeps the largest slew late and the smallest early over every arc into it, a dropped
    group or a constant pin included, and a pin that nothing reaches has a slew of zero. Arrivals
    follow only the live transitions of arcs into pins that are not constant, and the late pass keeps
    the largest, the early pass the smallest."""
    delay_pass = PASS_OF[mode]
    starts = set(graph.starts)
    arrivals, slews = {}, {}
    stages = []
    better = operator.gt if mode == "late" else operator.lt
    # arrivals share equal launch sets, which are never changed in place, so most merges keep theirs
    shared = {}

    def merge(key, time, source, stage, launches):
        kept = arrivals.get(key)
        if kept is None:
            arrivals[key] = Arrival(time, 0.0, source, stage, launches)
            return
        if better(time, kept.time):
            kept.time, kept.source, kept.stage = time, source, stage
        if launches is not kept.launches and not launches <= kept.launches:
            union = kept.launches | launches
            kept.launches = shared.setdefault(union, union)

    for vertex in graph.order:
        found = {}

        def slew_in(edge, value):
            if edge not in found or better(value, found[edge]):
                found[edge] = value

        timed = vertex not in graph.values
        if vertex.kind == "input":
            for edge in EDGES:
                time, slew = start_values(constraints, vertex, edge, delay_pass)
                slew_in(edge, slew)
                if vertex in starts:
                    launches = frozenset({launch(constraints, vertex, edge, delay_pass)})
                    arrivals[vertex, edge] = Arrival(time, slew, None, None, shared.setdefault(launches, launches))
        net = graph.nets[vertex]
        for source, arc in graph.fanin[vertex]:
            if arc is None:
                for edge in EDGES:
                    slew_in(edge, slews[source, edge])
                    came = arrivals.get((source, edge))
                    if came is not None and timed:
                        merge((vertex, edge), came.time, (source, edge), None, came.launches)
                continue
            live = arc.live
            for from_edge, to_edge in arc.transitions:
                one = dcalc.stage(arc, from_edge, to_edge, delay_pass, slews[source, from_edge],
                                  loads[net, to_edge, delay_pass], (from_edge, to_edge) in live)
                stages.append(one)
                slew_in(to_edge, one.slew)
                came = arrivals.get((source, from_edge))
                if came is not None and one.live:
                    merge((vertex, to_edge), came.time + one.delay, (source, from_edge), one, came.launches)
        for edge in EDGES:
            slews[vertex, edge] = found.get(edge, 0.0)
            if (vertex, edge) in arrivals:
                arrivals[vertex, edge].slew = slews[vertex, edge]
    return arrivals, stages


def path(arrivals, vertex, edge, mode):
    """The path behind the kept arrival of a pin and edge."""
    points = []
    key = (vertex, edge)
    while key is not None:
        kept = arrivals[key]
        points.append(Point(key[0], key[1], kept.time, kept.slew, kept.stage))
        key = kept.source
    return Path(mode, points[::-1])


def _steps(graph, stages, vertex, edge):
    """(sink, sink edge, Stage or None) one step on from a pin and edge in the late pass."""
    for sink, arc in graph.fanout[vertex]:
        if arc is None:
            if sink not in graph.values:
                yield sink, edge, None
            continue
        for from_edge, to_edge in arc.transitions:
            if from_edge == edge and (arc, from_edge, to_edge) in stages:
                yield sink, to_edge, stages[arc, from_edge, to_edge]


def count_paths(graph, stages, arrivals):
    """The number of start-to-end paths, counted pin by pin in level order."""
    starts = set(graph.starts)
    counts = {}
    for vertex in graph.order:
        for edge in EDGES:
            if (vertex, edge) in arrivals and vertex in starts:
                counts[vertex, edge] = counts.get((vertex, edge), 0) + 1
            reached = counts.get((vertex, edge), 0)
            if not reached:
                continue
            for sink, sink_edge, _ in _steps(graph, stages, vertex, edge):
                counts[sink, sink_edge] = counts.get((sink, sink_edge), 0) + reached
    return sum(counts.get((vertex, edge), 0) for vertex in graph.endpoints for edge in EDGES)


def every_path(graph, constraints, arrivals, stages, limit):
    """Every path from an input port to an output port over every arc and edge, with the late
    pass's delays and slews; more than limit paths is refused."""
    late = {(stage.arc, stage.from_edge, stage.to_edge): stage for stage in stages if stage.live}
    total = count_paths(graph, late, arrivals)
    if total > limit:
        raise CalcError(f"the design has {total} start-to-end paths, more than the limit of {limit}")
    endpoints = set(graph.endpoints)
    paths = []
    for start in graph.starts:
        for edge in EDGES:
            if (start, edge) not in arrivals:
                continue
            time, _ = start_values(constraints, start, edge, "max")
            pending = [[Point(start, edge, time, arrivals[start, edge].slew, None)]]
            while pending:
                points = pending.pop()
                last = points[-1]
                if last.vertex in endpoints:
                    paths.append(Path("late", points))
                steps = list(_steps(graph, late, last.vertex, last.edge))
                for sink, sink_edge, stage in reversed(steps):
                    delay = stage.delay if stage is not None else 0.0
                    pending.append(points + [Point(sink, sink_edge, last.time + delay,
                                                   arrivals[sink, sink_edge].slew, stage)])
    return paths
