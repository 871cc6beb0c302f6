"""Required times and slacks at output ports as report_checks gives them, and the start edges and
endpoints that the SDC leaves without a constraint."""

from dataclasses import dataclass

from sourceslew.timing.design import EDGES, PASSES
from sourceslew.timing.search import PASS_OF

UNCONSTRAINED = "no set_output_delay"


@dataclass
class Check:
    clock: str | None = None         # the clock of the output delay
    clock_edge: str | None = None
    capture: float | None = None     # s, the capture edge as report_checks prints it
    output_delay: float | None = None
    required: float | None = None
    slack: float | None = None
    reason: str | None = None        # why no required time is given

    @property
    def unconstrained(self):
        return self.reason == UNCONSTRAINED


def _capture(clock, capture_edge, launch_times, mode):
    """(capture edge time, None) for paths launched at launch_times, or (None, reason).

    On one clock OpenSTA captures a setup check at the first capture edge after the launch, and a
    hold check at the last one at or before it. Where the capture edge comes later in the period than
    the launch, report_checks moves the hold launch a period on and prints both shifted, so such a
    check is not given."""
    period = clock.period
    if period <= 0:
        return None, f"clock {clock.name} has a period of zero"
    if any(not 0 <= time < period for time in clock.waveform):
        return None, f"clock {clock.name} has a waveform edge outside its first period"
    time = clock.waveform[EDGES.index(capture_edge)]
    if mode == "late":
        captures = {time if time > launch else time + period for launch in launch_times}
        if len(captures) > 1:
            return None, f"paths launched on both edges of clock {clock.name} are captured a period apart"
        return captures.pop(), None
    if any(time > launch for launch in launch_times):
        return None, (f"the {capture_edge} edge of clock {clock.name} follows the launch edge, and report_checks "
                      f"times that hold check from the next period")
    return time, None


def check(constraints, port, edge, mode, arrival, launches):
    """The required time and slack of one endpoint edge and pass, from its path's arrival and the
    launches of every start edge that reaches it."""
    delay_pass = PASS_OF[mode]
    delays = constraints.output_delays.get(port, {})
    if (edge, delay_pass) not in delays:
        return Check(reason=UNCONSTRAINED)
    name, capture_edge = constraints.output_clocks[port]
    found = Check(name, capture_edge, output_delay=delays[edge, delay_pass])
    if None in launches:
        found.reason = "reached from an input edge without set_input_delay"
        return found
    others = sorted({clock for clock, _ in launches if clock != name})
    if others:
        found.reason = f"launched by clock {', '.join(others)}, not by {name}"
        return found
    clock = constraints.clocks[name]
    launch_times = {clock.waveform[EDGES.index(clock_edge)] for _, clock_edge in launches}
    found.capture, found.reason = _capture(clock, capture_edge, launch_times, mode)
    if found.capture is None:
        return found
    found.required = found.capture - found.output_delay
    found.slack = found.required - arrival if mode == "late" else arrival - found.required
    return found


def zero_slew_inputs(graph, constraints):
    """[(port, edge, pass)] of the start edges without set_input_transition."""
    return [(vertex.name, edge, delay_pass) for vertex in graph.starts for edge in EDGES for delay_pass in PASSES
            if (edge, delay_pass) not in constraints.input_transitions.get(vertex.name, {})]


def zero_arrival_inputs(graph, constraints):
    """[(port, edge, pass)] of the start edges without set_input_delay."""
    return [(vertex.name, edge, delay_pass) for vertex in graph.starts for edge in EDGES for delay_pass in PASSES
            if (edge, delay_pass) not in constraints.input_delays.get(vertex.name, {})]
