"""Timing groups and the series of simulations that fill them."""

from dataclasses import dataclass

from sourceslew.liberty.function import sensitising_states, vectors

EDGES = ("rise", "fall")

COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"


def group_key(related_pin, output, sense, timing_type=COMBINATIONAL, separator="-"):
    """A timing group's key: its pins and sense, or for a three-state group its pins and timing type."""
    kind = sense if timing_type == COMBINATIONAL else timing_type
    return separator.join((related_pin, output, kind))


def flip(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Series:
    """One input edge under one side state: a sweep over the group's grid.

    A three-state series names its output edge: for an enable series the edge that the side state
    drives, for a disable series the edge as OpenSTA maps it (0 to Z as a rise, 1 to Z as a fall).
    """
    cell: str
    pin: str
    output: str
    sense: str
    state: tuple             # ((pin, level), ...) of the side inputs
    input_edge: str
    timing_type: str = COMBINATIONAL
    final: str = None        # output edge of a three-state series

    @property
    def output_edge(self):
        if self.final is not None:
            return self.final
        return self.input_edge if self.sense == "positive_unate" else flip(self.input_edge)

    @property
    def side(self):
        return "".join(f"{pin}{level}" for pin, level in self.state) or "none"

    @property
    def key(self):
        key = f"{self.pin}-{self.output}-{self.input_edge}-{self.side}"
        if self.timing_type == ENABLE:
            return f"{key}-enable"
        if self.timing_type == DISABLE:
            return f"{key}-disable"
        return key

    @property
    def start_level(self):
        """The output's level before the input edge, as a share of the swing: an enable series starts
        at the rail opposite its edge, and a disable series at the level the driver held."""
        return 0 if self.output_edge == "rise" else 1

    def levels(self, vdd):
        """Start and end level of every input pin."""
        start = 0.0 if self.input_edge == "rise" else vdd
        levels = {self.pin: (start, vdd - start)}
        for pin, level in self.state:
            levels[pin] = (level * vdd, level * vdd)
        return levels


@dataclass
class Group:
    """One Liberty timing group: related pin, output pin, sense and timing type, with every state of
    that sense. A three-state group holds its series whole."""
    cell: str
    pin: str
    output: str
    sense: str
    states: list
    timing_type: str = COMBINATIONAL
    edges: tuple = ()        # three-state groups: (state, input edge, output edge) of each series

    @property
    def key(self):
        return group_key(self.pin, self.output, self.sense, self.timing_type)

    @property
    def conditional(self):
        """Whether each side state is written again as a conditional group beside the default. A
        three-state group gets none, because ebufn_2's take each output edge from one state."""
        return self.timing_type == COMBINATIONAL and len(self.states) > 1

    @property
    def one_dimensional(self):
        """A disable delay does not depend on the load: its tables run over input_net_transition alone."""
        return self.timing_type == DISABLE

    def series(self, output_edge=None):
        out = []
        if self.timing_type != COMBINATIONAL:
            for state, input_edge, final in self.edges:
                if output_edge is None or final == output_edge:
                    out.append(Series(self.cell, self.pin, self.output, self.sense, state, input_edge,
                                      self.timing_type, final))
            return out
        for state in self.states:
            for edge in EDGES:
                item = Series(self.cell, self.pin, self.output, self.sense, state, edge)
                if output_edge is None or item.output_edge == output_edge:
                    out.append(item)
        return out


def _three_state_groups(cell_config, output, function, condition, pin):
    """The enable and disable groups of an input of the release condition.

    For every state of the other inputs in which the pin moves the condition, the edge that takes the
    condition from true to false enables the output, which goes to the level the function gives, and
    the other edge releases it from that level.
    """
    others = [name for name in cell_config.inputs if name != pin]
    enable, disable = [], []
    for state in vectors(others):
        released = {level: condition.evaluate({**state, pin: level}) for level in (0, 1)}
        if released[0] == released[1]:
            continue
        driving = 0 if released[1] else 1
        level = function.evaluate({**state, pin: driving})
        key = tuple(sorted(state.items()))
        on = "fall" if driving == 0 else "rise"
        enable.append((key, on, "rise" if level else "fall"))
        disable.append((key, "rise" if on == "fall" else "fall", "fall" if level else "rise"))
    if not enable:
        return []
    on = enable[0][1]
    if any(edge != on for _, edge, _ in enable):
        raise ValueError(f"{cell_config.name} {pin}: enables {output} on both edges, which no timing_sense holds")
    enable_sense = "negative_unate" if on == "fall" else "positive_unate"
    disable_sense = "positive_unate" if on == "fall" else "negative_unate"
    states = [state for state, _, _ in enable]
    return [Group(cell_config.name, pin, output, enable_sense, states, ENABLE, tuple(enable)),
            Group(cell_config.name, pin, output, disable_sense, states, DISABLE, tuple(disable))]


def groups(cell_config):
    """Timing groups of a cell from the Boolean difference of each output function.

    A three-state output is timed from its data inputs only in states that drive it, and from the
    inputs of its release condition by enable and disable groups.
    """
    out = []
    for output, function in cell_config.outputs.items():
        condition = cell_config.three_state.get(output)
        for pin in cell_config.inputs:
            if condition is not None and pin in condition.inputs:
                out.extend(_three_state_groups(cell_config, output, function, condition, pin))
                continue
            by_sense = sensitising_states(function, pin, cell_config.inputs)
            for sense in ("positive_unate", "negative_unate"):
                states = by_sense.get(sense, [])
                if condition is not None:
                    states = [state for state in states if not condition.evaluate({**state, pin: 0})]
                if states:
                    out.append(Group(cell_config.name, pin, output, sense,
                                     [tuple(sorted(state.items())) for state in states]))
    return out


def other_switches(cell_config, series):
    """Whether an output other than the series' own changes between the start and end vectors of a
    combinational series."""
    start = {**dict(series.state), series.pin: 0 if series.input_edge == "rise" else 1}
    end = {**start, series.pin: 1 - start[series.pin]}
    return any(function.evaluate(start) != function.evaluate(end)
               for output, function in cell_config.outputs.items() if output != series.output)


def runs_per_point(cell_config, series, other_load_runs):
    """Transients of one timing point of a series: other_load_runs where another output switches in a
    combinational series, else one (Planner.other_ends)."""
    if series.timing_type != COMBINATIONAL or len(cell_config.outputs) < 2:
        return 1
    return other_load_runs if other_switches(cell_config, series) else 1
