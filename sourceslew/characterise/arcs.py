"""Timing groups and the series of simulations that fill them."""

from dataclasses import dataclass

from sourceslew.liberty.function import sensitising_states

EDGES = ("rise", "fall")


def flip(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Series:
    """One input edge under one side state: a sweep over the group's grid."""
    cell: str
    pin: str
    output: str
    sense: str
    state: tuple             # ((pin, level), ...) of the side inputs
    input_edge: str

    @property
    def output_edge(self):
        return self.input_edge if self.sense == "positive_unate" else flip(self.input_edge)

    @property
    def side(self):
        return "".join(f"{pin}{level}" for pin, level in self.state) or "none"

    @property
    def key(self):
        return f"{self.pin}-{self.output}-{self.input_edge}-{self.side}"

    def levels(self, vdd):
        """Start and end level of every input pin."""
        start = 0.0 if self.input_edge == "rise" else vdd
        levels = {self.pin: (start, vdd - start)}
        for pin, level in self.state:
            levels[pin] = (level * vdd, level * vdd)
        return levels


@dataclass
class Group:
    """One Liberty timing group: related pin, output pin and sense, with every state of that sense."""
    cell: str
    pin: str
    output: str
    sense: str
    states: list

    @property
    def key(self):
        return f"{self.pin}-{self.output}-{self.sense}"

    def series(self, output_edge=None):
        out = []
        for state in self.states:
            for edge in EDGES:
                item = Series(self.cell, self.pin, self.output, self.sense, state, edge)
                if output_edge is None or item.output_edge == output_edge:
                    out.append(item)
        return out


def groups(cell_config):
    """Timing groups of a cell from the Boolean difference of each output function."""
    out = []
    for output, function in cell_config.outputs.items():
        for pin in cell_config.inputs:
            by_sense = sensitising_states(function, pin, cell_config.inputs)
            for sense in ("positive_unate", "negative_unate"):
                if sense in by_sense:
                    states = [tuple(sorted(state.items())) for state in by_sense[sense]]
                    out.append(Group(cell_config.name, pin, output, sense, states))
    return out
