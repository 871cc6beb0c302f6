"""Planning: the points, measures and decks of a cell at one corner. Nothing here runs ngspice."""

import hashlib
import json
import math
from dataclasses import dataclass

from sourceslew.characterise import prerun, runner
from sourceslew.characterise.arcs import EDGES, groups as cell_groups
from sourceslew.characterise.deck import (DECKS, Block, Deck, Measures, Point, build, driver, fill,
                                          node, probe, quantise, spice_number, template_path)
from sourceslew.liberty.function import sensitising_states, vectors

# bump when a measure statement changes, so that stored points are simulated again
MEASURE_VERSION = "4"
# how the outputs are loaded, part of what a stored point depends on
LOADS = "every output carries the point's load"


@dataclass
class TimingDeck:
    """One worker's deck of timing points, with the quarter-step pair that checks its step."""
    cell: str
    worker: int
    deck: Deck
    points: dict             # point id -> (series, transition, index_2, Point)
    coarse: int              # id of the point repeated at a quarter of its step
    fine: int                # id of the repeat


def split(items, workers):
    """Contiguous chunks of near-equal count."""
    workers = max(1, min(workers, len(items)))
    size, extra = divmod(len(items), workers)
    chunks, start = [], 0
    for worker in range(workers):
        end = start + size + (1 if worker < extra else 0)
        chunks.append(items[start:end])
        start = end
    return [chunk for chunk in chunks if chunk]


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
        self.templates = {cell: template_path(cell) for cell in self.cells + ["inv_1"]}
        self.groups = {cell: cell_groups(config.cell(cell)) for cell in self.cells}
        self.hold = quantise(config.transient["hold_ps"] * 1e-12, self.digits)
        self.max_transition = None
        self.limits = {}         # cell -> {output: prerun.CellLimits}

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

    def deck_hash(self, cell):
        """Everything that a stored point of the cell depends on."""
        parts = [self.templates[cell].read_text(), self.subckts[cell].text, self.corner.name, self.init,
                 json.dumps([self.thresholds, self.derate, self.config.transient, self.config.dc,
                             self.config.capacitance, self.hold, str(self.kit.models), MEASURE_VERSION, LOADS],
                            sort_keys=True)]
        return hashlib.sha256("\n".join(parts).encode()).hexdigest()[:16]

    def min_points_deck(self, cell):
        """Fewest points a deck of the cell holds: a model load's worth of ngspice time, with a point's
        cost taken as growing with the devices of the netlist."""
        build = self.config.build
        share = min(1.0, build["min_points_devices"] / self.devices[cell])
        return max(1, math.ceil(build["min_points_deck"] * share))

    def outputs(self, cell):
        return list(self.config.cell(cell).outputs)

    def deck(self, cell, blocks):
        return build(cell, self.corner, self.kit.models, "cell.spice", blocks, self.hold, self.outputs(cell))

    # DC function check

    def dc_deck(self, cell):
        """Every input vector at DC: (deck, [(point id, vector)])."""
        cell_config = self.config.cell(cell)
        blocks, points = [], []
        names = [f"out{node(pin)}" for pin in cell_config.outputs]
        lines = []
        for pin in cell_config.outputs:
            lines += [f"let out{node(pin)}_$&id = v({node(pin)})", f"print out{node(pin)}_$&id"]
        for point, vector in enumerate(vectors(cell_config.inputs)):
            levels = {pin: (level * self.corner.vdd, level * self.corner.vdd) for pin, level in vector.items()}
            label = " ".join(f"{pin}={level}" for pin, level in vector.items())
            blocks.append(Block(f"vector {label}", [Point(point, levels, None)], Measures(names, lines), "op"))
            points.append((point, vector))
        return self.deck(cell, blocks), points

    # pre-run

    def fanout_deck(self):
        """inv_1 driving its fanout, each output edge settled: (deck, {edge: [ids]})."""
        settings = self.config.prerun
        slow_ramp = self.ramp(settings["slow_input_ps"] * 1e-12, "rise")
        control, expected, ids = prerun.fanout_control(
            EDGES, slow_ramp, settings["settle_iterations"], self.slew_levels, 1.0 / self.slew_span("rise"),
            self.config.transient["step_divisor"], settings["window_ramps"], self.corner.vdd, self.hold)
        loads = "\n".join(f"XL{index} y vgnd vnb vpb vpwr l{index} sky130_fd_sc_hd__inv_1"
                          for index in range(settings["fanout"]))
        text = fill(DECKS / "fanout.sp", self.corner, self.kit.models, "cell.spice", control,
                    {"FANOUT": settings["fanout"], "LOADS": loads}, pins=["A"])
        return Deck("inv_1", self.corner.name, text, expected), ids

    def limits_decks(self, cell, workers):
        """Largest load, light-load transition and delay of every series of a cell, split among workers.

        Each series has a bisection of its own, so a cell of many series spreads over the workers.
        Returns [(deck, {series key: (output, bisection ids by step, light-point ids at the fastest
        and the slowest input, (fastest ramp, slowest ramp))})].
        """
        settings = self.config.prerun
        transient = self.config.transient
        light_load = self.config.grid["min_load_ff"] * 1e-15
        fast_transition = self.config.grid["min_transition_ps"] * 1e-12
        every = [series for group in self.groups[cell] for series in group.series()]
        per_series = settings["bisection_steps"] + 1
        count = min(workers, -(-len(every) * per_series // self.min_points_deck(cell)))
        out = []
        for chunk in split(every, count):
            control, expected, layout = [], {}, {}
            for series in chunk:
                levels = series.levels(self.corner.vdd)
                output_levels = self.slew_levels(series.output_edge)
                slow = self.ramp(self.max_transition, series.input_edge)
                quick = self.ramp(fast_transition, series.input_edge)
                stop = quantise(self.hold + quick + self.max_transition, self.digits)
                candidate = (levels, series.pin, slow, series.output, series.output_edge, output_levels)
                thresholds = (series.input_edge, self.input_level(series.input_edge),
                              self.output_level(series.output_edge))
                # the same step at both inputs: a cell of internal stages gives a sharp edge at a slow input
                light_step = quantise(quick / 4, self.digits)
                fast = (levels, series.pin, quick, series.output, series.output_edge, output_levels, light_load, stop,
                        light_step, thresholds)
                slow_stop = quantise(self.hold + slow + self.max_transition, self.digits)
                slow_light = (levels, series.pin, slow, series.output, series.output_edge, output_levels, light_load,
                              slow_stop, light_step, thresholds)
                lines, ids, step_ids, light_ids = prerun.limits_control(
                    [candidate], self.max_transition * self.derate, settings["bisection_min_load_ff"] * 1e-15,
                    settings["bisection_max_load_ff"] * 1e-15, settings["bisection_steps"], self.hold,
                    transient["settle_transitions"], transient["step_divisor"], 10e-15, [fast, slow_light],
                    max(expected, default=-1) + 1, outputs=self.outputs(cell))
                control += [f"* largest load of {series.key}"] + lines
                expected.update(ids)
                layout[series.key] = (series.output, [ids_of_step[0] for ids_of_step in step_ids], light_ids,
                                      (quick, slow))
            text = fill(self.templates[cell], self.corner, self.kit.models, "cell.spice", control,
                        pins=self.config.cell(cell).inputs)
            out.append((Deck(cell, self.corner.name, text, expected), layout))
        return out

    def capacitance_deck(self, cell):
        """Pin capacitance by the driving source's charge: (deck, capacitance points)."""
        blocks, points = self.capacitance_blocks(cell, self.config.capacitance["ramp_ps"] * 1e-12,
                                                 self.config.capacitance["load_ff"] * 1e-15, "source", 0)
        return self.deck(cell, blocks), points

    # pin capacitance

    def capacitance_blocks(self, cell, transition, load, route, first_id):
        """One point per input pin, sensitising side state and edge, integrating the input's current.

        route 'source' integrates the driving source's current, route 'probe' the current through
        the 0 V probe in series with the pin. Returns (blocks, [(id, pin, edge, side, route, levels)]).
        """
        cell_config = self.config.cell(cell)
        blocks, points = [], []
        point = first_id
        for pin in cell_config.inputs:
            states = []
            for function in cell_config.outputs.values():
                for group in sensitising_states(function, pin, cell_config.inputs).values():
                    for state in group:
                        if state not in states:
                            states.append(state)
            for state in states:
                for edge in EDGES:
                    start = 0.0 if edge == "rise" else self.corner.vdd
                    levels = {pin: (start, self.corner.vdd - start)}
                    levels.update({other: (level * self.corner.vdd, level * self.corner.vdd)
                                   for other, level in state.items()})
                    ramp = self.ramp(transition, edge)
                    stop = quantise(self.hold + ramp + self.max_transition, self.digits)
                    step = quantise(ramp / self.config.transient["step_divisor"], self.digits)
                    source = driver(pin) if route == "source" else probe(pin)
                    lines = [f"meas tran charge_$&id integ i({source}) from={spice_number(self.hold)} to=$&stop"]
                    names = ["charge"]
                    for output in cell_config.outputs:
                        lines += [f"meas tran start{node(output)}_$&id find v({node(output)}) at=0",
                                  f"meas tran end{node(output)}_$&id find v({node(output)}) at=$&endat"]
                        names += [f"start{node(output)}", f"end{node(output)}"]
                    lines.append("rusage trantime")
                    side = "".join(f"{other}{level}" for other, level in state.items()) or "none"
                    item = Point(point, levels, pin, ramp, load, step, stop)
                    blocks.append(Block(f"capacitance {pin} {edge} {side}", [item], Measures(names, lines)))
                    points.append((point, pin, edge, side, route, levels))
                    point += 1
        return blocks, points

    # timing points

    def estimate(self, cell, ramp, load, series):
        """Expected output transition of a point, from the pre-run; sets the step and the window.

        The series' own light-load transition and its transition at its own largest load are used
        where the pre-run measured them, the load term growing in proportion to the load, because a fast side state on the slowest state's estimate gets too coarse a step (a21oi_1
        B1 to Y rising with A1 and A2 low at ss_n40C_1v20: a 47 ps edge on a 9 ps step moved 0.8% at a
        quarter of it). A slow input on a light load gives an output edge far shorter than the ramp
        but longer than the light-load value, so a share of the ramp is added.
        """
        limits = self.limits[cell][series.output]
        light, heavy, at_load = limits.series.get(series.key, (limits.light_transition, self.max_transition,
                                                               limits.max_load))
        load_term = (heavy - light) * max(load, 0.0) / at_load
        return light + load_term + self.config.transient["ramp_share"] * ramp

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
        fast_ramp, fast, slow_ramp, slow = limits.edges[series.key]
        light, heavy, at_load = limits.series[series.key]
        share = min(max((ramp - fast_ramp) / (slow_ramp - fast_ramp), 0.0), 1.0)
        return fast + (slow - fast) * share + (heavy - light) * max(load, 0.0) / at_load

    def timing_point(self, cell, series, transition, load, point):
        ramp = self.ramp(transition, series.input_edge)
        expected = self.estimate(cell, ramp, load, series)
        settings = self.config.transient
        step = expected / settings["step_divisor"]
        edge = self.edge(cell, ramp, load, series)
        if edge is not None:
            step = min(step, edge / settings["edge_divisor"])
        step = quantise(step, self.digits)
        # an output that follows internal stages (fa_2 SUM) starts to move a delay after the input
        delay = max(self.limits[cell][series.output].delays.get(series.key, 0.0), 0.0)
        stop = quantise(self.hold + ramp + settings["settle_delays"] * delay + settings["settle_transitions"] * expected,
                        self.digits)
        return Point(point, series.levels(self.corner.vdd), series.pin, ramp, load, step, stop, series.output)

    def timing_measures(self, series):
        vin = spice_number(self.input_level(series.input_edge))
        edge = series.output_edge
        vout = spice_number(self.output_level(edge))
        low, high = self.slew_levels(edge)
        first, second = (low, high) if edge == "rise" else (high, low)
        pin, out = node(series.pin), node(series.output)
        lines = [
            f"meas tran delay_$&id trig v({pin}) val={vin} {series.input_edge}=1 targ v({out}) val={vout} {edge}=last",
            f"meas tran first_$&id when v({out})={vout} {edge}=1",
            f"meas tran last_$&id when v({out})={vout} {edge}=last",
            f"meas tran slew_$&id trig v({out}) val={spice_number(first)} {edge}=last "
            f"targ v({out}) val={spice_number(second)} {edge}=last",
            f"meas tran start_$&id find v({out}) at=0",
            f"meas tran end_$&id find v({out}) at=$&endat",
            "rusage trantime",
        ]
        return Measures(["delay", "first", "last", "slew", "start", "end"], lines)

    def timing_decks(self, cell, todo, workers):
        """Decks of the (series, transition, index_2) points of a cell, split among the workers by count.

        Each deck opens with its quarter-step pair: the point with the slowest input against its step
        (where delays cross zero) and its repeat at a quarter of the step. A deck stopped part way
        therefore holds no point whose step has not been checked.
        """
        out = []
        ratio = self.config.transient["convergence_step_ratio"]
        decks = min(workers, -(-len(todo) // self.min_points_deck(cell)))
        for worker, chunk in enumerate(split(todo, decks)):
            points = {}
            by_series = {}
            for number, (series, transition, load) in enumerate(chunk):
                item = self.timing_point(cell, series, transition, load, number)
                points[number] = (series, transition, load, item)
                by_series.setdefault(series, []).append(item)
            coarse = max(points, key=lambda number: points[number][3].ramp / points[number][3].step)
            series, _, _, original = points[coarse]
            fine = len(points)
            repeat = Point(fine, original.levels, original.pin, original.ramp, original.load,
                           quantise(original.step / ratio, self.digits), original.stop, original.output)
            blocks = [Block(f"{series.key} quarter step", [original, repeat], self.timing_measures(series))]
            for each, items in by_series.items():
                items = [item for item in items if item.id != coarse]
                if items:
                    blocks.append(Block(each.key, items, self.timing_measures(each)))
            out.append(TimingDeck(cell, worker, self.deck(cell, blocks), points, coarse, fine))
        return out
