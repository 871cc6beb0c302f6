"""The design the calculator times: a flat netlist and its constraints, in seconds and farads."""

from dataclasses import dataclass, field

EDGES = ("rise", "fall")
PASSES = ("max", "min")


class InputError(ValueError):
    """A netlist or constraints file refused at a line, with the text found there."""

    def __init__(self, message, file, line, text):
        self.message = message
        self.file = file
        self.line = line
        self.text = text
        super().__init__(f"{file}:{line}: {message}, found '{text}'")


@dataclass
class Port:
    name: str                # one bit: "a" or "a[3]"
    direction: str           # input, output or inout
    line: int = 0


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict               # cell pin -> net name, or 0 or 1 for 1'b0 and 1'b1
    line: int = 0


@dataclass
class Netlist:
    module: str
    file: str
    ports: list              # [Port], one per bit, in declaration order
    instances: list          # [Instance]
    nets: set                # every net name, one per bit
    aliases: dict = field(default_factory=dict)   # net -> net or 0 or 1, from assign

    def net(self, name):
        """The canonical net of a name through its assign aliases, or 0 or 1 for a constant."""
        seen = []
        while isinstance(name, str) and name in self.aliases:
            if name in seen:
                raise ValueError(f"assign aliases loop through {', '.join(seen)}")
            seen.append(name)
            name = self.aliases[name]
        return name


@dataclass
class Clock:
    name: str
    period: float            # s
    ports: list              # port names the clock is defined on, empty for a virtual clock
    waveform: tuple          # (rise, fall) edge times in s


@dataclass
class Constraints:
    file: str
    time_unit: float         # seconds per SDC time unit
    capacitance_unit: float  # farads per SDC capacitance unit
    clocks: dict = field(default_factory=dict)             # name -> Clock
    # port -> {(edge, pass): value}, edge rise or fall, pass max or min
    input_delays: dict = field(default_factory=dict)       # s
    output_delays: dict = field(default_factory=dict)      # s
    input_transitions: dict = field(default_factory=dict)  # s
    port_loads: dict = field(default_factory=dict)         # F
    net_loads: dict = field(default_factory=dict)          # net -> {(edge, pass): F}
    # port -> (clock, clock edge) that its input or output delays refer to
    input_clocks: dict = field(default_factory=dict)
    output_clocks: dict = field(default_factory=dict)
    # (port or pin, name) -> 0 or 1, from set_case_analysis; a pin is named instance/pin
    cases: dict = field(default_factory=dict)
