"""The timing graph: cells bound to libraries, constants, timing arcs and levelised pins."""

from collections import deque
from dataclasses import dataclass, field
from functools import cache, cached_property

from sourceslew.liberty.function import Function, FunctionError, sensitising_states, vectors
from sourceslew.liberty.lookup import table_lists
from sourceslew.timing.design import EDGES

TIMED_TYPES = ("combinational", "three_state_enable", "three_state_disable")
THREE_STATE = ("three_state_enable", "three_state_disable")

# a function with more free inputs than this is not enumerated under constants: such a cell with a tied
# input is refused rather than timed as if nothing were tied
FREE_INPUTS = 12


class CalcError(ValueError):
    pass


# a vertex is made once per pin or port, so identity serves as equality and hashes fast
@dataclass(frozen=True, eq=False)
class Vertex:
    name: str                # "u1/A" for an instance pin, the port's name for a port
    kind: str                # pin, input (a port as a start) or output (a port as an endpoint)
    instance: str | None = None
    pin: str | None = None


@dataclass(eq=False)
class Arc:
    """One timing group of one instance, from its related pin to its output pin."""

    instance: object         # design.Instance
    cell: object             # model.Cell
    library: str
    group: object            # model.TimingGroup
    sense: str
    source: Vertex
    sink: Vertex
    tables: dict = field(default_factory=dict, repr=False)   # table name -> table_lists, None where absent
    live: list = field(default_factory=list)   # transitions that carry arrivals under the constants

    @property
    def name(self):
        return f"{self.group.related_pin}->{self.sink.pin}"

    @property
    def disable(self):
        return self.group.timing_type == "three_state_disable"

    @cached_property
    def transitions(self):
        """(input edge, output edge) pairs of the group that have a delay table."""
        if self.group.timing_type in THREE_STATE:
            # OpenSTA's three-state arcs: the sense picks the input edge, each output edge has its own table
            inputs = {"positive_unate": ("rise",), "negative_unate": ("fall",)}.get(self.sense, EDGES)
            pairs = [(source, sink) for source in inputs for sink in EDGES]
        else:
            pairs = {"positive_unate": [("rise", "rise"), ("fall", "fall")],
                     "negative_unate": [("rise", "fall"), ("fall", "rise")]}.get(
                self.sense, [(source, sink) for source in EDGES for sink in EDGES])
        return [(source, sink) for source, sink in pairs if getattr(self.group, f"cell_{sink}") is not None]


@dataclass
class Graph:
    netlist: object
    cells: dict              # instance name -> (library path, model.Cell)
    vertices: list           # [Vertex] in netlist order
    nets: dict               # Vertex -> net
    pins: dict               # net -> [(instance, model.Pin)], every instance pin on the net
    ports: dict              # net -> [port name]
    constants: dict          # net -> 0 or 1, tied, set by set_case_analysis or driven by constant logic
    values: dict = field(default_factory=dict)   # Vertex -> 0 or 1 of every constant pin and port
    fanin: dict = field(default_factory=dict)    # Vertex -> [(Vertex, Arc or None for a net)]
    fanout: dict = field(default_factory=dict)
    order: list = field(default_factory=list)    # vertices, each after all of its fanin
    starts: list = field(default_factory=list)   # input port vertices
    endpoints: list = field(default_factory=list)  # output port vertices

    def arcs(self):
        return [arc for vertex in self.order for _, arc in self.fanin[vertex] if arc is not None]


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _group_lists(group):
    """Each delay and transition table of a timing group as table_lists, None where it has none."""
    return {name: None if getattr(group, name) is None else table_lists(getattr(group, name)) for name in TABLES}


@cache
def parsed(text):
    """The Function of a Liberty function string, parsed once per text."""
    return Function(text)


# binding


def bind(libraries, netlist):
    """{instance name: (library path, Cell)}, each cell from the first library that holds it."""
    found = {}
    for path, library in libraries:
        for cell in library.cells:
            found.setdefault(cell.name, (str(path), cell))
    bound = {}
    for instance in netlist.instances:
        if instance.cell not in found:
            read = ", ".join(str(path) for path, _ in libraries) or "none"
            raise CalcError(f"{netlist.file}:{instance.line}: instance {instance.name}: cell {instance.cell} is in "
                            f"none of the libraries read ({read})")
        path, cell = found[instance.cell]
        names = {pin.name for pin in cell.pins} | {pg.name for pg in cell.pg_pins}
        for name in instance.pins:
            if name not in names:
                raise CalcError(f"{netlist.file}:{instance.line}: instance {instance.name}: cell {cell.name} of "
                                f"{path} has no pin {name}")
        bound[instance.name] = (path, cell)
    return bound


def _group_text(pin, group):
    when = f", when {group.when!r}" if group.when else ""
    return f"timing group {group.related_pin}->{pin.name} ({group.timing_type}{when})"


def check_cells(bound):
    """Refuse the timing groups of used cells that the calculator does not time yet."""
    seen = set()
    for path, cell in bound.values():
        if (path, cell.name) in seen:
            continue
        seen.add((path, cell.name))
        names = {pin.name for pin in cell.pins}
        for pin in cell.pins:
            for group in pin.timing:
                where = f"{path}: cell {cell.name}, {_group_text(pin, group)}"
                if group.when is not None:
                    at = f"{path}:{group.line}" if group.line is not None else path
                    named = f"{at}: cell {cell.name}, {_group_text(pin, group)}"
                    try:
                        missing = sorted(set(parsed(group.when).inputs) - names)
                    except FunctionError as error:
                        raise CalcError(f"{named}: the when does not parse ({error})") from None
                    if missing:
                        raise CalcError(f"{named}: the when names {', '.join(missing)}, which the cell lacks")
                if group.timing_type not in TIMED_TYPES:
                    raise CalcError(f"{where}: only {', '.join(TIMED_TYPES)} groups are timed yet")
                if group.related_pin not in names:
                    raise CalcError(f"{where}: the cell has no pin {group.related_pin}")


def sense_of(pin, group):
    """The group's timing_sense, or the sense its function gives where the library leaves it out."""
    if group.timing_sense:
        return group.timing_sense
    text = pin.three_state if group.timing_type in THREE_STATE else pin.function
    if not text:
        return "non_unate"
    function = parsed(text)
    senses = sensitising_states(function, group.related_pin, function.inputs)
    return next(iter(senses)) if len(senses) == 1 else "non_unate"


# constants


def _fixed(function, values):
    """The value of a function that the known values alone decide, or None."""
    free = [name for name in function.inputs if name not in values]
    if len(free) > FREE_INPUTS:
        if any(name in values for name in function.inputs):
            raise CalcError(f"function {function.text!r} has {len(free)} free inputs beside its tied ones, more "
                            f"than the {FREE_INPUTS} that are enumerated")
        return None
    results = {function.evaluate({**values, **state}) for state in vectors(free)}
    return results.pop() if len(results) == 1 else None


@cache
def _fixed_text(text, state):
    """_fixed of a function string under known values given as sorted (name, value) pairs."""
    return _fixed(parsed(text), dict(state))


def _instance_values(instance, cell, resolve, constants, cases=None):
    """{pin: 0 or 1} of the instance's input pins that are tied, set by set_case_analysis or on a
    constant net."""
    values = {}
    for pin in cell.pins:
        if pin.direction == "output":
            continue
        net = resolve(instance.pins.get(pin.name))
        if cases and (instance.name, pin.name) in cases:
            values[pin.name] = cases[instance.name, pin.name]
        elif isinstance(net, int):
            values[pin.name] = net
        elif net in constants:
            values[pin.name] = constants[net]
    return values


def _output_value(pin, values):
    if not pin.function:
        return None
    state = tuple(sorted(values.items()))
    try:
        value = _fixed_text(pin.function, state)
        if value is not None and pin.three_state:
            # a three-state output is constant only while it is always enabled
            if _fixed_text(pin.three_state, state) != 0:
                value = None
    except FunctionError:
        value = None
    return value


def propagate_constants(netlist, bound, resolve, cases=None):
    """({net: 0 or 1}, {(instance, pin): 0 or 1}).

    A net is constant where it is tied, where set_case_analysis sets its input port or its driver
    pin, or where its driver's inputs fix the driver's function. An instance pin is constant where
    set_case_analysis sets it, where it is tied or where its net is constant. A case on an input pin
    leaves the other pins of its net alone, as in OpenSTA."""
    cases = cases or {}
    pins = {(name[0], name[1]): value for (kind, *name), value in cases.items() if kind == "pin"}
    constants = {}
    directions = {port.name: port.direction for port in netlist.ports}
    for (kind, *name), value in cases.items():
        if kind == "port" and directions[name[0]] in ("input", "inout"):
            net = resolve(name[0])
            if isinstance(net, str):
                constants[net] = value
    changed = True
    while changed:
        changed = False
        for instance in netlist.instances:
            _, cell = bound[instance.name]
            values = _instance_values(instance, cell, resolve, constants, pins)
            for pin in cell.pins:
                net = resolve(instance.pins.get(pin.name))
                if pin.direction != "output" or not isinstance(net, str) or net in constants:
                    continue
                value = pins.get((instance.name, pin.name))
                if value is None:
                    value = _output_value(pin, values)
                if value is not None:
                    constants[net] = value
                    changed = True
    values = {}
    for instance in netlist.instances:
        _, cell = bound[instance.name]
        found = _instance_values(instance, cell, resolve, constants, pins)
        for pin in cell.pins:
            net = resolve(instance.pins.get(pin.name))
            if pin.direction == "output":
                value = pins.get((instance.name, pin.name), constants.get(net) if isinstance(net, str) else None)
                if value is None:
                    value = _output_value(pin, found)
                if value is not None:
                    found[pin.name] = value
        for name, value in found.items():
            values[instance.name, name] = value
    return constants, values


def _constants_text(values):
    return ", ".join(f"{name}={value}" for name, value in sorted(values.items()))


@cache
def _sense(text, pin, state):
    """The sense of a function string in pin under the constants state, sorted (name, value) pairs:
    positive_unate, negative_unate, non_unate, or None where pin cannot switch the output. A function
    with more inputs than are enumerated and none tied gives non_unate, which keeps every arc."""
    function = parsed(text)
    values = {name: value for name, value in state if name in function.inputs}
    free = [name for name in function.inputs if name not in values and name != pin]
    if len(free) > FREE_INPUTS:
        if values:
            raise CalcError(f"function {text!r} has {len(free)} free inputs beside its tied ones, more than the "
                            f"{FREE_INPUTS} that are enumerated")
        return "non_unate"
    senses = set()
    for side in vectors(free):
        low = function.evaluate({**values, **side, pin: 0})
        high = function.evaluate({**values, **side, pin: 1})
        if low != high:
            senses.add("positive_unate" if high > low else "negative_unate")
    if len(senses) == 2:
        return "non_unate"
    return senses.pop() if senses else None


@cache
def _when(text, state):
    """The value of a when string that the constants state decide, or None."""
    return _fixed(parsed(text), dict(state))


SENSE_PAIRS = {"positive_unate": {("rise", "rise"), ("fall", "fall")},
               "negative_unate": {("rise", "fall"), ("fall", "rise")},
               "non_unate": {(source, sink) for source in EDGES for sink in EDGES},
               None: set()}


def live_transitions(arc, output, values, siblings):
    """The transitions of an arc that carry arrivals under the instance's constant pins (values), as
    OpenSTA 3.1.0 searches them; siblings are every group from the same pin to output.

    A group whose when is false is dropped, and a group without when wherever a sibling's when is
    true. A combinational arc keeps the transitions that the sense of the output's function in the
    related pin allows under the constants, which is also how a sense that the constants make
    impossible drops its group. Three-state arcs are not filtered by sense."""
    if arc.source.pin in values or arc.sink.pin in values:
        return []
    state = tuple(sorted(values.items()))
    group = arc.group
    if group.when is not None:
        if _when(group.when, state) == 0:
            return []
    elif any(other.when is not None and _when(other.when, state) == 1 for other in siblings):
        return []
    pairs = arc.transitions
    if group.timing_type not in THREE_STATE and output.function:
        try:
            # an output that its three_state holds disabled passes nothing
            if output.three_state and _when(output.three_state, state) == 1:
                return []
            allowed = SENSE_PAIRS[_sense(output.function, group.related_pin, state)]
        except FunctionError:
            return pairs
        pairs = [pair for pair in pairs if pair in allowed]
    return pairs


# graph


def _on_loops(fanin, left):
    """The vertices of `left` that lie on a loop: Tarjan's strongly connected components over fanin,
    kept where a component holds more than one vertex. No vertex feeds itself, because a net never
    joins a pin to itself."""
    order, low, stack, stacked, found = {}, {}, [], set(), set()

    def sources(vertex):
        return iter([source for source, _ in fanin[vertex] if source in left])

    for root in left:
        if root in order:
            continue
        order[root] = low[root] = len(order)
        stack.append(root)
        stacked.add(root)
        work = [(root, sources(root))]
        while work:
            vertex, pending = work[-1]
            source = next(pending, None)
            if source is not None:
                if source not in order:
                    order[source] = low[source] = len(order)
                    stack.append(source)
                    stacked.add(source)
                    work.append((source, sources(source)))
                elif source in stacked:
                    low[vertex] = min(low[vertex], order[source])
                continue
            work.pop()
            if work:
                parent = work[-1][0]
                low[parent] = min(low[parent], low[vertex])
            if low[vertex] != order[vertex]:
                continue
            component = []
            while not component or component[-1] != vertex:
                component.append(stack.pop())
                stacked.discard(component[-1])
            if len(component) > 1:
                found.update(component)
    return found


def _loop(fanin, left, position):
    """The vertices of the loop through the first vertex that lies on one, in order from it.

    Levelisation also leaves every vertex after a loop, so the first vertex left can lead back to a
    later loop; only vertices on a loop are candidates."""
    start = min(_on_loops(fanin, left), key=position.get)
    feeds, waiting = {}, deque([start])
    while start not in feeds:
        vertex = waiting.popleft()
        for source, _ in fanin[vertex]:
            if source in left and source not in feeds:
                feeds[source] = vertex
                waiting.append(source)
    loop, vertex = [start], feeds[start]
    while vertex != start:
        loop.append(vertex)
        vertex = feeds[vertex]
    return loop


def levelise(graph):
    """Order the vertices so that each follows its fanin; a combinational loop is refused."""
    waiting = {vertex: len(graph.fanin[vertex]) for vertex in graph.vertices}
    ready = deque(vertex for vertex in graph.vertices if not waiting[vertex])
    order = []
    while ready:
        vertex = ready.popleft()
        order.append(vertex)
        for sink, _ in graph.fanout[vertex]:
            waiting[sink] -= 1
            if not waiting[sink]:
                ready.append(sink)
    left = {vertex for vertex, count in waiting.items() if count}
    if left:
        position = {vertex: index for index, vertex in enumerate(graph.vertices)}
        loop = _loop(graph.fanin, left, position)
        names = ", ".join(vertex.name for vertex in loop + loop[:1])
        lines = {instance.name: instance.line for instance in graph.netlist.instances}
        instances = list(dict.fromkeys(vertex.instance for vertex in loop if vertex.instance is not None))
        where = ", ".join(f"{name} at line {lines[name]}" for name in instances)
        first = lines[instances[0]] if instances else 0
        raise CalcError(f"{graph.netlist.file}:{first}: combinational loop through {names} ({where})")
    graph.order = order


def _case_pins(constraints):
    """{(instance, pin): 0 or 1} and {port: 0 or 1} of set_case_analysis."""
    cases = getattr(constraints, "cases", None) or {}
    pins = {tuple(name.rsplit("/", 1)): value for (kind, name), value in cases.items() if kind == "pin"}
    ports = {name: value for (kind, name), value in cases.items() if kind == "port"}
    return pins, ports


def build(libraries, netlist, constraints=None):
    """The levelised timing graph of a netlist bound to libraries [(path, Library)], with the constants
    of the netlist and of set_case_analysis in constraints."""
    bound = bind(libraries, netlist)
    check_cells(bound)

    def resolve(name):
        return None if name is None else netlist.net(name)

    case_pins, case_ports = _case_pins(constraints)
    connections = {instance.name: instance.pins for instance in netlist.instances}
    for instance, pin in case_pins:
        tied = resolve(connections[instance].get(pin))
        if isinstance(tied, int):
            raise CalcError(f"{constraints.file}: set_case_analysis on {instance}/{pin}, which the netlist ties to "
                            f"1'b{tied}")
    cases = {("pin", *key): value for key, value in case_pins.items()}
    cases.update({("port", name): value for name, value in case_ports.items()})
    constants, pin_values = propagate_constants(netlist, bound, resolve, cases)

    # vertices and nets
    vertices, nets, pins, ports = [], {}, {}, {}
    drivers, loads = {}, {}
    values = {}
    for port in netlist.ports:
        net = resolve(port.name)
        if isinstance(net, str):
            ports.setdefault(net, []).append(port.name)
        for kind, directions, table in (("input", ("input", "inout"), drivers),
                                        ("output", ("output", "inout"), loads)):
            if port.direction in directions:
                vertex = Vertex(port.name, kind)
                vertices.append(vertex)
                nets[vertex] = net
                table.setdefault(net, []).append(vertex)
                value = case_ports.get(port.name, constants.get(net) if isinstance(net, str) else net)
                if value is not None:
                    values[vertex] = value
    instance_vertices = {}
    for instance in netlist.instances:
        path, cell = bound[instance.name]
        for pin in cell.pins:
            net = resolve(instance.pins.get(pin.name))
            if not isinstance(net, str):
                continue
            pins.setdefault(net, []).append((instance, pin))
            vertex = Vertex(f"{instance.name}/{pin.name}", "pin", instance.name, pin.name)
            vertices.append(vertex)
            nets[vertex] = net
            instance_vertices[instance.name, pin.name] = vertex
            if (instance.name, pin.name) in pin_values:
                values[vertex] = pin_values[instance.name, pin.name]
            if pin.direction in ("output", "inout"):
                drivers.setdefault(net, []).append(vertex)
            if pin.direction in ("input", "inout"):
                loads.setdefault(net, []).append(vertex)

    for port in netlist.ports:
        net = resolve(port.name)
        if port.direction == "output" and isinstance(net, str) and net not in constants and not drivers.get(net):
            raise CalcError(f"{netlist.file}:{port.line}: output port {port.name} is driven by nothing")

    graph = Graph(netlist, bound, vertices, nets, pins, ports, constants, values)
    graph.fanin = {vertex: [] for vertex in vertices}
    graph.fanout = {vertex: [] for vertex in vertices}

    def join(source, sink, arc):
        graph.fanout[source].append((sink, arc))
        graph.fanin[sink].append((source, arc))

    # nets carry no delay: each driver reaches each load of its net, constant nets too, whose slews
    # OpenSTA still carries
    for net, sources in drivers.items():
        for source in sources:
            for sink in loads.get(net, []):
                if sink.name != source.name:
                    join(source, sink, None)

    # cell arcs: every group between connected pins gives its slew, and the transitions that the
    # constants leave live give arrivals; each group's tables are made into lists once for every
    # instance of its cell
    tables = {}
    for instance in netlist.instances:
        path, cell = bound[instance.name]
        constant = {pin.name: values[vertex] for pin in cell.pins
                    if (vertex := instance_vertices.get((instance.name, pin.name))) in values}
        constant.update({pin.name: net for pin in cell.pins
                         if isinstance(net := resolve(instance.pins.get(pin.name)), int)})
        for pin in cell.pins:
            sink = instance_vertices.get((instance.name, pin.name))
            if sink is None:
                continue
            joined, connected = [], False
            for group in pin.timing:
                connected |= resolve(instance.pins.get(group.related_pin)) is not None
                source = instance_vertices.get((instance.name, group.related_pin))
                if source is None:
                    continue
                if id(group) not in tables:
                    tables[id(group)] = _group_lists(group)
                arc = Arc(instance, cell, path, group, sense_of(pin, group), source, sink, tables[id(group)])
                siblings = [other for other in pin.timing if other.related_pin == group.related_pin]
                arc.live = live_transitions(arc, pin, constant, siblings)
                join(source, sink, arc)
                joined.append(arc)
            if connected and sink not in values and not any(arc.live for arc in joined):
                raise CalcError(f"instance {instance.name} ({cell.name}) with {_constants_text(constant)}: no timing "
                                f"group into {pin.name} is live under the constants, and OpenSTA would start an "
                                f"unclocked path there")

    graph.starts = [vertex for vertex in vertices if vertex.kind == "input" and vertex not in values
                    and isinstance(nets[vertex], str)]
    graph.endpoints = [vertex for vertex in vertices if vertex.kind == "output"]
    levelise(graph)
    return graph

