"""Planning: the circuits, points, measures and scripts of a cell at one corner. Nothing here runs
ngspice."""

import hashlib
import math
from dataclasses import dataclass, replace

from sourceslew.characterise import prerun, runner
from sourceslew.characterise.arcs import COMBINATIONAL, DISABLE, EDGES, groups as cell_groups, other_switches
from sourceslew.characterise.deck import (DECKS, Measures, Point, driver, exact, fill, node, point_unit, probe,
                                          quantise, script_head, script_text, spice_number, template_path)
from sourceslew.liberty.function import sensitising_states, vectors


@dataclass
class TimingScript:
    """One session's script of timing points, with the quarter-step pair that checks its step."""
    cell: str
    slot: int
    units: list              # the table points' units, the repeated one first
    points: list             # (series, transition, index_2, Point) of each unit
    fine: object             # unit of the repeat at a quarter of the step

    def text(self, options, repeat_head):
        """(text, {id: names}, id of each table point, id of the repeat). The repeat runs last, after
        repeat_head (its own options and a reset)."""
        text, expected, starts = script_text(self.units, options, tail=[(repeat_head, self.fine)])
        return text, expected, starts[:-1], starts[-1]


# share of the held current about which a three-state output counts as released (R33)
RELEASE_LEVEL = 0.5


def split(items, count):
    """Contiguous chunks of near-equal count."""
    count = max(1, min(count, len(items)))
    size, extra = divmod(len(items), count)
    chunks, start = [], 0
    for index in range(count):
        end = start + size + (1 if index < extra else 0)
        chunks.append(items[start:end])
        start = end
    return [chunk for chunk in chunks if chunk]


def repeated(ratios):
    """Index of the point to repeat at a quarter of its step, from each point's ratio of input ramp to
    expected output edge: the largest, where a step held to the edge must resolve the longest ramp.
    The first wins a tie."""
    if not ratios:
        raise ValueError("no point to repeat")
    return max(range(len(ratios)), key=lambda index: ratios[index])


class Planner:
    def __init__(self, config, kit, corner, cells):
        self.config = config
        self.kit = kit
        self.corner = corner
        self.cells = [config.cell(cell).name for cell in cells]
        self.digits = config.grid["significant_digits"]
        self.shipped, self.thresholds, self.derate = kit.thresholds(corner)
        self.init = runner.spiceinit(kit.ngspice_init())
        self.subckts = {cell: kit.subckt(cell) for cell in self.cells + ["inv_1"]}
        # devices of each netlist, the measure of a point's cost that orders the runs
        self.devices = {cell: sum(1 for line in subckt.text.splitlines() if line[:1].upper() in ("X", "M"))
                        for cell, subckt in self.subckts.items()}
        self.devices["fanout"] = self.devices["inv_1"] * (config.prerun["fanout"] + 1)
        self.templates = {cell: template_path(cell) for cell in self.cells + ["inv_1"]}
        # a cell with a three-state output has a second circuit in which a source holds that output
        self.held = {cell: template_path(cell, held=True) for cell in self.cells if config.cell(cell).three_state}
        self.devices.update({f"{cell}_held": self.devices[cell] for cell in self.held})
        self.groups = {cell: cell_groups(config.cell(cell)) for cell in self.cells}
        self.hold = quantise(config.transient["hold_ps"] * 1e-12, self.digits)
        self.max_transition = None
        self.limits = {}         # cell -> {output: prerun.CellLimits}
        self.pin_loads = {}      # cell -> {output: PinCapacitance} of the outputs that carry a capacitance
        self._circuits = {}

    # levels and ramps

    def level(self, percent):
        return percent / 100.0 * self.corner.vdd

    def input_level(self, edge):
        return self.level(self.thresholds[f"input_threshold_pct_{edge}"])

    def output_level(self, edge):
        return self.level(self.thresholds[f"output_threshold_pct_{edge}"])

    def slew_levels(self, edge):
        return (self.level(self.thresholds[f"slew_lower_threshold_pct_{edge}"]),
                self.level(self.thresholds[f"slew_upper_threshold_pct_{edge}"]))

    def slew_span(self, edge):
        return (self.thresholds[f"slew_upper_threshold_pct_{edge}"]
                - self.thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100.0

    def ramp(self, transition, edge):
        """0 to 100% duration of a linear ramp whose table transition is `transition`."""
        return quantise(transition * self.derate / self.slew_span(edge), self.digits)

    # circuits

    def circuit(self, cell):
        """The cell's deck template filled as the circuit that its sessions load."""
        if cell not in self._circuits:
            text = fill(self.templates[cell], self.corner, self.kit.models, "cell.spice")
            self._circuits[cell] = runner.Circuit(cell, self.templates[cell].name, text, self.subckts[cell].text)
        return self._circuits[cell]

    def held_circuit(self, cell):
        """The circuit of a cell with a three-state output, that output held by a source."""
        name = f"{cell}_held"
        if name not in self._circuits:
            template = self.held[cell]
            text = fill(template, self.corner, self.kit.models, "cell.spice")
            self._circuits[name] = runner.Circuit(name, template.name, text, self.subckts[cell].text)
        return self._circuits[name]

    def series_circuit(self, cell, series):
        return self.held_circuit(cell) if series.timing_type == DISABLE else self.circuit(cell)

    def three_state(self, cell):
        return self.config.cell(cell).three_state

    def head(self, cell, series):
        """Lines that precharge a three-state output to the series' start level and take it up: an
        initial condition is read only at a reset (R20)."""
        if series.output not in self.three_state(cell):
            return ()
        level = series.start_level * self.corner.vdd
        return (f"alterparam {node(series.output)}start={exact(level)}", "reset")

    def own_load(self, cell, output):
        """The output pin's own capacitance, which the total net capacitance of index_2 includes."""
        found = self.pin_loads.get(cell, {}).get(output)
        return 0.0 if found is None else found.capacitance

    def external_load(self, cell, series, index_2):
        """The deck's load capacitor at index_2: the total less the output's own capacitance for the
        series' output edge (R1)."""
        found = self.pin_loads.get(cell, {}).get(series.output)
        if found is None:
            return index_2
        return quantise(index_2 - getattr(found, series.output_edge), self.digits)

    def fanout_circuit(self):
        if "fanout" not in self._circuits:
            fanout = self.config.prerun["fanout"]
            loads = "\n".join(f"XL{index} y vgnd vnb vpb vpwr l{index} sky130_fd_sc_hd__inv_1"
                              for index in range(fanout))
            text = fill(DECKS / "fanout.sp", self.corner, self.kit.models, "cell.spice",
                        {"FANOUT": fanout, "LOADS": loads})
            self._circuits["fanout"] = runner.Circuit("fanout", "fanout.sp", text, self.subckts["inv_1"].text)
        return self._circuits["fanout"]

    def identity(self, circuit):
        """What a stored result depends on besides its own lines: circuit, subckt, ngspice settings and
        the options that open every script."""
        text = "\n".join([circuit.text, circuit.subckt, self.init, *script_head(self.options())])
        return hashlib.sha256(text.encode()).hexdigest()

    def options(self, reltol=None):
        """The ngspice options that every script sets: reltol, and chgtol and trtol, which decide
        whether the truncation error can shorten a step below the largest one."""
        settings = self.config.transient
        return (("reltol", settings["reltol"] if reltol is None else reltol),
                ("chgtol", settings["chgtol"]), ("trtol", settings["trtol"]))

    def script(self, units):
        """(text, {id: names}, first id of each unit) of a script of the units."""
        return script_text(units, self.options())

    def timing_text(self, timing):
        """A timing script's text; under ngspice's step control its repeat also runs at repeat_reltol."""
        settings = self.config.transient
        head = []
        if settings["largest_step_ratio"] != 1:
            head = script_head(self.options(settings["repeat_reltol"]))
        return timing.text(self.options(), head)

    def min_points_session(self, cell):
        """Fewest points for which a cell's pass opens another session: a model load's worth of ngspice
        time, with a point's cost taken as growing with the devices of the netlist."""
        build = self.config.build
        share = min(1.0, build["min_points_devices"] / self.devices[cell])
        return max(1, math.ceil(build["min_points_session"] * share))

    def slots(self, cell, points, workers, running):
        """Sessions that a stage of `points` points of the cell uses: those already running, and more
        where the points pay for another model load, up to the workers."""
        wanted = max(running, math.ceil(points / self.min_points_session(cell)))
        return max(1, min(workers, wanted, points))

    def outputs(self, cell):
        return list(self.config.cell(cell).outputs)

    def other_ends(self, cell, series):
        """The loads of the outputs that a timing point does not measure, one entry a transient (R27).

        [None], the point's own load on every output, for a cell of one output and a three-state
        point, as runs_per_point counts them.
        Where another output switches in the series' vectors, NLDM has no axis for its load and the
        measured output moves with it, not always one way (fa_2 SUM's transition peaks where COUT's
        edge overlaps its own), so the point runs with every other output at each of the loads that
        divide the range from the least load of the grid to that output's own largest external load
        into equal ratios (other_load_runs of them, ends included). Where no other output switches,
        one run with them at the least load.
        """
        config_cell = self.config.cell(cell)
        others = [output for output in config_cell.outputs if output != series.output]
        if not others or series.timing_type != COMBINATIONAL:
            return [None]
        light = quantise(self.config.grid["min_load_ff"] * 1e-15, self.digits)
        if not other_switches(config_cell, series):
            return [tuple((output, light) for output in others)]
        limits = self.limits.get(cell, {})
        lacking = [output for output in others if output not in limits]
        if lacking:
            raise ValueError(f"{cell}: no largest load of {', '.join(lacking)}, which {series.key} loads at the "
                             "end of its range")
        count = self.config.grid["other_load_runs"]
        return [tuple((output, self.range_load(light, limits[output].max_load, step, count)) for output in others)
                for step in range(count)]

    def range_load(self, light, heavy, step, count):
        """The step-th of `count` loads from light to heavy in equal ratios, ends included."""
        if step == 0 or heavy <= light:
            return light
        if step == count - 1:
            return heavy
        return quantise(light * (heavy / light) ** (step / (count - 1)), self.digits)

    # DC function check

    def dc_units(self, cell):
        """Every input vector at DC: [(unit, vector)]."""
        names, lines = [], []
        for pin in self.config.cell(cell).outputs:
            names.append(f"out{node(pin)}")
            lines += [f"let out{node(pin)}_@0@ = v({node(pin)})", f"print out{node(pin)}_@0@"]
        return self._vector_units(cell, "vector", Measures(names, lines), self.outputs(cell), {})

    def release_units(self, cell):
        """Every input vector at DC in the held circuit, each three-state output held at half the swing
        and the current through its probe printed: [(unit, vector)]."""
        held = self.config.cell(cell).three_state
        names, lines = [], []
        for pin in held:
            names.append(f"current{node(pin)}")
            lines += [f"let current{node(pin)}_@0@ = i({probe(pin)})", f"print current{node(pin)}_@0@"]
        half = 0.5 * self.corner.vdd
        return self._vector_units(cell, "held vector", Measures(names, lines), [], {pin: (half, half) for pin in held})

    def _vector_units(self, cell, label, measures, outputs, fixed):
        """One op point for every input vector of a cell, with the levels `fixed` beside the inputs."""
        out = []
        for vector in vectors(self.config.cell(cell).inputs):
            levels = {pin: (level * self.corner.vdd, level * self.corner.vdd) for pin, level in vector.items()}
            levels.update(fixed)
            text = " ".join(f"{pin}={level}" for pin, level in vector.items())
            unit = point_unit(f"{label} {text}", Point(0, levels, None), measures, outputs, self.hold, "op")
            out.append((unit, vector))
        return out

    # pre-run

    def fanout_units(self):
        """inv_1 driving its fanout, each output edge settled: {edge: unit}."""
        settings = self.config.prerun
        slow_ramp = self.ramp(settings["slow_input_ps"] * 1e-12, "rise")
        return {edge: prerun.fanout_unit(edge, slow_ramp, settings["settle_iterations"], self.slew_levels,
                                         1.0 / self.slew_span("rise"), self.config.transient["step_divisor"],
                                         settings["window_ramps"], self.corner.vdd, self.hold)
                for edge in EDGES}

    def limits_units(self, cell):
        """Largest load, light-load transition and delay of every series of a cell.

        Returns {series key: (output, bisection unit, [light unit at the fastest input, at the
        slowest], (fastest ramp, slowest ramp))}.
        """
        settings = self.config.prerun
        transient = self.config.transient
        light_load = self.config.grid["min_load_ff"] * 1e-15
        fast_transition = self.config.grid["min_transition_ps"] * 1e-12
        out = {}
        for group in self.groups[cell]:
            if group.one_dimensional:
                continue
            for series in group.series():
                head = self.head(cell, series)
                levels = series.levels(self.corner.vdd)
                output_levels = self.slew_levels(series.output_edge)
                slow = self.ramp(self.max_transition, series.input_edge)
                quick = self.ramp(fast_transition, series.input_edge)
                candidate = (levels, series.pin, slow, series.output, series.output_edge, output_levels)
                bisection = prerun.bisection_unit(
                    f"largest load of {series.key}", candidate, self.max_transition * self.derate,
                    settings["bisection_min_load_ff"] * 1e-15, settings["bisection_max_load_ff"] * 1e-15,
                    settings["bisection_steps"], self.hold, transient["settle_transitions"], transient["step_divisor"],
                    10e-15, outputs=self.outputs(cell), head=head)
                # the same step at both inputs: a cell of internal stages gives a sharp edge at a slow input
                light_step = quantise(quick / 4, self.digits)
                measures = self.light_measures(series)
                lights = []
                for ramp in (quick, slow):
                    stop = quantise(self.hold + ramp + self.max_transition, self.digits)
                    point = Point(0, levels, series.pin, ramp, light_load, light_step, stop, series.output)
                    lights.append(point_unit(f"light point of {series.key}", point, measures, self.outputs(cell),
                                             self.hold, head=head))
                out[series.key] = (series.output, bisection, lights, (quick, slow))
        return out

    def light_measures(self, series):
        low, high = self.slew_levels(series.output_edge)
        out = node(series.output)
        lines = [prerun.slew_measure("slew", out, series.output_edge, low, high, "@0@"),
                 f"meas tran delay_@0@ trig v({node(series.pin)}) val={spice_number(self.input_level(series.input_edge))} "
                 f"{series.input_edge}=1 targ v({out}) val={spice_number(self.output_level(series.output_edge))} "
                 f"{series.output_edge}=last",
                 "rusage trantime"]
        return Measures(["slew", "delay"], lines)

    # pin capacitance

    def capacitance_units(self, cell, transition, load, route):
        """One point per input pin, sensitising side state and edge, integrating the input's current.

        route 'source' integrates the driving source's current, route 'probe' the current through
        the 0 V probe in series with the pin. Returns [(unit, (pin, edge, side, route, levels))].
        """
        cell_config = self.config.cell(cell)
        out = []
        for pin in cell_config.inputs:
            for state in self.capacitance_states(cell, pin):
                for edge in EDGES:
                    head = self.capacitance_head(cell, pin, state, edge)
                    start = 0.0 if edge == "rise" else self.corner.vdd
                    levels = {pin: (start, self.corner.vdd - start)}
                    levels.update({other: (level * self.corner.vdd, level * self.corner.vdd)
                                   for other, level in state.items()})
                    ramp = self.ramp(transition, edge)
                    stop = quantise(self.hold + ramp + self.max_transition, self.digits)
                    step = quantise(ramp / self.config.transient["step_divisor"], self.digits)
                    source = driver(pin) if route == "source" else probe(pin)
                    lines = [f"meas tran charge_@0@ integ i({source}) from={spice_number(self.hold)} to=@stop@"]
                    names = ["charge"]
                    for output in cell_config.outputs:
                        lines += [f"meas tran start{node(output)}_@0@ find v({node(output)}) at=0",
                                  f"meas tran end{node(output)}_@0@ find v({node(output)}) at=@endat@"]
                        names += [f"start{node(output)}", f"end{node(output)}"]
                    lines.append("rusage trantime")
                    side = "".join(f"{other}{level}" for other, level in state.items()) or "none"
                    point = Point(0, levels, pin, ramp, load, step, stop)
                    unit = point_unit(f"capacitance {pin} {edge} {side}", point, Measures(names, lines),
                                      self.outputs(cell), self.hold, head=head)
                    out.append((unit, (pin, edge, side, route, levels)))
        return out

    def capacitance_states(self, cell, pin):
        """Side states in which a pin's capacitance is measured: those in which it moves a driven
        output, and for an input of a release condition those in which it enables or releases."""
        cell_config = self.config.cell(cell)
        states = []
        for output, function in cell_config.outputs.items():
            condition = cell_config.three_state.get(output)
            if condition is not None and pin in condition.inputs:
                found = [state for state in vectors([name for name in cell_config.inputs if name != pin])
                         if condition.evaluate({**state, pin: 0}) != condition.evaluate({**state, pin: 1})]
            else:
                found = [state for group in sensitising_states(function, pin, cell_config.inputs).values()
                         for state in group
                         if condition is None or not condition.evaluate({**state, pin: 0})]
            states += [state for state in found if state not in states]
        return states

    def capacitance_head(self, cell, pin, state, edge):
        """The precharge of each three-state output for a capacitance point: the level it is driven to
        at the start, or where it starts released, the rail opposite the level it is driven to at the
        end."""
        cell_config = self.config.cell(cell)
        lines = []
        start, end = (0, 1) if edge == "rise" else (1, 0)
        for output, condition in cell_config.three_state.items():
            function = cell_config.outputs[output]
            first, last = {**state, pin: start}, {**state, pin: end}
            if not condition.evaluate(first):
                level = function.evaluate(first)
            elif not condition.evaluate(last):
                level = 1 - function.evaluate(last)
            else:
                level = 0
            lines.append(f"alterparam {node(output)}start={exact(level * self.corner.vdd)}")
        return tuple(lines + ["reset"]) if lines else ()

    def output_capacitance_units(self, cell, transition, route):
        """One point per three-state output, released state and edge, in the held circuit: the source
        ramps the output and its current is integrated, as for an input.

        Returns [(unit, (pin, edge, side, route, levels))], as capacitance_units.
        """
        cell_config = self.config.cell(cell)
        out = []
        for pin, condition in cell_config.three_state.items():
            for state in vectors(cell_config.inputs):
                if not condition.evaluate(state):
                    continue
                for edge in EDGES:
                    start = 0.0 if edge == "rise" else self.corner.vdd
                    levels = {pin: (start, self.corner.vdd - start)}
                    levels.update({other: (level * self.corner.vdd, level * self.corner.vdd)
                                   for other, level in state.items()})
                    ramp = self.ramp(transition, edge)
                    stop = quantise(self.hold + ramp + self.max_transition, self.digits)
                    step = quantise(ramp / self.config.transient["step_divisor"], self.digits)
                    source = driver(pin) if route == "source" else probe(pin)
                    lines = [f"meas tran charge_@0@ integ i({source}) from={spice_number(self.hold)} to=@stop@",
                             "rusage trantime"]
                    side = "".join(f"{other}{level}" for other, level in state.items()) or "none"
                    point = Point(0, levels, pin, ramp, 0.0, step, stop)
                    unit = point_unit(f"capacitance {pin} {edge} {side}", point, Measures(["charge"], lines), [],
                                      self.hold)
                    out.append((unit, (pin, edge, side, route, levels)))
        return out

    # timing points

    def estimate(self, cell, ramp, load, series):
        """Expected output transition of a point, from the pre-run; sets the step and the window.

        The series' own light-load transition and its transition at its own largest load are used
        where the pre-run measured them, the load term growing in proportion to the load, because a
        fast side state on the slowest state's estimate gets too coarse a step (a21oi_1 B1 to Y
        rising with A1 and A2 low at ss_n40C_1v20: a 47 ps edge on a 9 ps step moved 0.8% at a
        quarter of it). A slow input on a light load gives an output edge far shorter than the ramp
        but longer than the light-load value, so a share of the ramp is added.
        """
        limits = self.limits[cell][series.output]
        light, heavy, at_load = limits.series.get(series.key, (limits.light_transition, self.max_transition,
                                                               limits.max_load))
        load_term = (heavy - light) * max(load, 0.0) / at_load
        return light + load_term + self.config.transient["ramp_share"] * ramp

    def _ramp_share(self, limits, series, ramp):
        fast_ramp, _, slow_ramp, _ = limits.edges[series.key]
        return min(max((ramp - fast_ramp) / (slow_ramp - fast_ramp), 0.0), 1.0)

    def _load_term(self, limits, series, load):
        light, heavy, at_load = limits.series[series.key]
        return (heavy - light) * max(load, 0.0) / at_load

    def edge(self, cell, ramp, load, series):
        """Output transition of a point from the series' light-load transitions at the fastest and
        the slowest input, linear in the ramp between them, and the load term; None where the
        pre-run did not measure the series.

        A cell of internal stages gives a sharp edge at a slow input (mux2i_1 S to Y falling with A0
        high at ss_n40C_1v28: 49.6 ps at a 3925 ps input), which the share of the ramp in the
        estimate does not see; its step is held to a share of this edge.
        """
        limits = self.limits[cell][series.output]
        if series.key not in limits.edges or series.key not in limits.series:
            return None
        _, fast, _, slow = limits.edges[series.key]
        return fast + (slow - fast) * self._ramp_share(limits, series, ramp) + self._load_term(limits, series, load)

    def delay(self, cell, ramp, load, series):
        """Expected delay of a point from the series' light-load delays at the fastest and the slowest
        input, linear in the ramp between them, and the load term of the edge; 0 where the pre-run
        did not measure the series, and never below 0.

        A window that held the slowest input's delay at every point made a fast a21oi_1 point at
        ss_n40C_1v20 run 4.15 ns at a 0.13 ps step, where 0.4 ns hold the same delay and slew.
        """
        limits = self.limits[cell][series.output]
        if series.key not in limits.delays or series.key not in limits.edges or series.key not in limits.series:
            return 0.0
        fast, slow = limits.delays[series.key]
        share = self._ramp_share(limits, series, ramp)
        return max(fast + (slow - fast) * share + self._load_term(limits, series, load), 0.0)

    def expected_edge(self, cell, point, series):
        """The output edge against which a point's step is judged: the edge, or the estimate."""
        edge = self.edge(cell, point.ramp, point.load, series)
        return edge if edge is not None else self.estimate(cell, point.ramp, point.load, series)

    def timing_point(self, cell, series, transition, index_2, held=0.5, others=None):
        """The point of a series at a table's transition and index_2. A disable point runs in the held
        circuit with the output at `held` of the swing and no load, on the step and window of a
        light-load point. others: (output, capacitor) pairs of the outputs not measured that carry a
        load of their own; the rest carry the point's load."""
        if series.timing_type == DISABLE:
            point = self._timing_point(cell, series, transition, 0.0)
            levels = dict(point.levels)
            levels[series.output] = (held * self.corner.vdd, held * self.corner.vdd)
            return replace(point, levels=levels, output=None)
        point = self._timing_point(cell, series, transition, self.external_load(cell, series, index_2))
        if others:
            if any(output == series.output for output, _ in others):
                raise ValueError(f"{series.key}: the measured output {series.output} is given a load of its own")
            point = replace(point, others=tuple(others))
        return point

    def _timing_point(self, cell, series, transition, load):
        ramp = self.ramp(transition, series.input_edge)
        expected = self.estimate(cell, ramp, load, series)
        settings = self.config.transient
        step = expected / settings["step_divisor"]
        edge = self.edge(cell, ramp, load, series)
        if edge is not None:
            step = min(step, edge / settings["edge_divisor"])
        step = quantise(step, self.digits)
        largest = None
        if settings["largest_step_ratio"] != 1:
            largest = quantise(step * settings["largest_step_ratio"], self.digits)
        # an output that follows internal stages (fa_2 SUM) starts to move a delay after the input
        delay = self.delay(cell, ramp, load, series)
        stop = quantise(self.hold + ramp + settings["settle_delays"] * delay + settings["settle_transitions"] * expected,
                        self.digits)
        return Point(0, series.levels(self.corner.vdd), series.pin, ramp, load, step, stop, series.output, largest)

    def timing_measures(self, series):
        vin = spice_number(self.input_level(series.input_edge))
        edge = series.output_edge
        vout = spice_number(self.output_level(edge))
        low, high = self.slew_levels(edge)
        first, second = (low, high) if edge == "rise" else (high, low)
        pin, out = node(series.pin), node(series.output)
        lines = [
            f"meas tran delay_@0@ trig v({pin}) val={vin} {series.input_edge}=1 targ v({out}) val={vout} {edge}=last",
            f"meas tran first_@0@ when v({out})={vout} {edge}=1",
            f"meas tran last_@0@ when v({out})={vout} {edge}=last",
            f"meas tran slew_@0@ trig v({out}) val={spice_number(first)} {edge}=last "
            f"targ v({out}) val={spice_number(second)} {edge}=last",
            f"meas tran start_@0@ find v({out}) at=0",
            f"meas tran end_@0@ find v({out}) at=@endat@",
            "rusage trantime",
        ]
        return Measures(["delay", "first", "last", "slew", "start", "end"], lines)

    def disable_measures(self, series):
        """The current through the output's probe before the input edge, the time at which the output
        counts as released, and the magnitude of the current at the end of the window (R33).

        The output counts as released at the hold plus the time that the magnitude of the current
        spends above half its value before the edge, from the hold to the end of the window. Where
        the magnitude falls through half once, that is the time of the fall. A bump on the tail that
        crosses the half level (the end of the input ramp makes one) adds only the time it spends
        above it, where the last crossing of the level jumped over it.
        """
        vin = spice_number(self.input_level(series.input_edge))
        pin, current = node(series.pin), f"i({probe(series.output)})"
        hold = spice_number(self.hold)
        lines = [
            f"meas tran current_@0@ find {current} at={hold}",
            f"let excess_@0@ = abs({current}) - {spice_number(RELEASE_LEVEL)} * abs(current_@0@)",
            "let last_@0@ = length(excess_@0@) - 1",
            "let before_@0@ = excess_@0@[0,last_@0@-1]",
            "let after_@0@ = excess_@0@[1,last_@0@]",
            "let span_@0@ = time[1,last_@0@] - time[0,last_@0@-1]",
            "let larger_@0@ = (before_@0@ + after_@0@ + abs(before_@0@ - after_@0@)) / 2",
            "let above_@0@ = span_@0@ * ((before_@0@ gt 0) * (after_@0@ gt 0) + ((before_@0@ * after_@0@) lt 0) "
            "* larger_@0@ / (abs(before_@0@) + abs(after_@0@)))",
            f"let counted_@0@ = above_@0@ * (time[0,last_@0@-1] ge {hold})",
            f"let released_@0@ = {hold} + mean(counted_@0@) * last_@0@",
            "print released_@0@",
            f"meas tran trig_@0@ when v({pin})={vin} {series.input_edge}=1",
            f"meas tran residual_@0@ find {current} at=@endat@",
            "rusage trantime",
        ]
        return Measures(["current", "trig", "released", "residual"], lines)

    def timing_unit(self, cell, series, point):
        if series.timing_type == DISABLE:
            return point_unit(series.key, point, self.disable_measures(series), [], self.hold)
        return point_unit(series.key, point, self.timing_measures(series), self.outputs(cell), self.hold,
                          head=self.head(cell, series))

    def repeat(self, point):
        """The point again at a quarter of its step."""
        ratio = self.config.transient["convergence_step_ratio"]
        largest = None if point.max_step is None else quantise(point.max_step / ratio, self.digits)
        return replace(point, step=quantise(point.step / ratio, self.digits), max_step=largest)

    def timing_scripts(self, cell, todo, workers, running=0):
        """Scripts of the (series, transition, index_2, Point, unit) points of a cell, split among its
        sessions by count. Each script opens with its quarter-step pair: the point with the largest
        ratio of input ramp to expected output edge and its repeat at a quarter of the step.
        """
        out = []
        for slot, chunk in enumerate(split(todo, self.slots(cell, len(todo), workers, running))):
            chosen = repeated([point.ramp / self.expected_edge(cell, point, series)
                               for series, _, _, point, _ in chunk])
            chunk = [chunk[chosen]] + chunk[:chosen] + chunk[chosen + 1:]
            series, _, _, point, _ = chunk[0]
            fine = self.timing_unit(cell, series, self.repeat(point))
            out.append(TimingScript(cell, slot, [item[4] for item in chunk], [item[:4] for item in chunk], fine))
        return out
