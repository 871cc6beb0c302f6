"""Net loads and the delay and slew of one timing arc at an input slew and a load."""

from dataclasses import dataclass

from sourceslew.liberty.lookup import lists_value
from sourceslew.timing.design import EDGES, PASSES
from sourceslew.timing.graph import CalcError

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


@dataclass(frozen=True, slots=True)
class Record:
    """A lookup past one end of a table's index."""

    instance: str
    arc: str                 # "A->Y"
    timing_type: str
    table: str               # cell_rise, cell_fall, rise_transition or fall_transition
    variable: str
    value: float
    end: float
    distance: float
    intervals: float         # the distance over the last interval at that end


@dataclass(slots=True)
class Stage:
    """One arc from one input edge to one output edge in one pass."""

    arc: object              # graph.Arc
    from_edge: str
    to_edge: str
    delay_pass: str          # max or min
    input_slew: float
    load: float
    delay: float
    slew: float
    records: list
    live: bool = True        # the arc carries arrivals under the constants, and not only its slew


def pin_capacitance(pin, edge):
    # a pin that states no capacitance adds none, as OpenSTA takes it where the library sets no
    # default_input_pin_cap or default_output_pin_cap (output pins but Z of ebufn_2 state none here)
    value = getattr(pin, f"{edge}_capacitance")
    if value is None:
        value = pin.capacitance
    return value or 0.0


def net_loads(graph, constraints):
    """{(net, edge, pass): F}: every pin on the net, the driver's own included, plus set_load on the
    net and on each of its ports."""
    wire = {}
    for name, values in constraints.net_loads.items():
        net = graph.netlist.net(name)
        for key, value in values.items():
            wire[(net, *key)] = wire.get((net, *key), 0.0) + value
    loads = {}
    for net in set(graph.pins) | set(graph.ports):
        for edge in EDGES:
            pins = sum(pin_capacitance(pin, edge) for _, pin in graph.pins.get(net, []))
            for delay_pass in PASSES:
                ports = sum(constraints.port_loads.get(port, {}).get((edge, delay_pass), 0.0)
                            for port in graph.ports.get(net, []))
                loads[net, edge, delay_pass] = pins + wire.get((net, edge, delay_pass), 0.0) + ports
    return loads


def _lookup(arc, name, slew, load, records):
    try:
        value, found = lists_value(arc.tables[name], slew, load)
    except ValueError as error:
        raise CalcError(f"instance {arc.instance.name} ({arc.cell.name} of {arc.library}), arc {arc.name} "
                        f"({arc.group.timing_type}), {name}: {error}") from None
    for item in found:
        records.append(Record(arc.instance.name, arc.name, arc.group.timing_type, name, item.variable, item.value,
                              item.end, item.distance, item.intervals))
    return value


def stage(arc, from_edge, to_edge, delay_pass, slew, load, live=True):
    delay_table, slew_table = TABLES[to_edge]
    records = []
    delay = _lookup(arc, delay_table, slew, load, records)
    # three_state_disable groups carry scalar zero transitions, which the reader leaves out
    output_slew = 0.0
    if arc.tables[slew_table] is not None:
        output_slew = _lookup(arc, slew_table, slew, load, records)
    return Stage(arc, from_edge, to_edge, delay_pass, slew, load, delay, output_slew, records, live)
