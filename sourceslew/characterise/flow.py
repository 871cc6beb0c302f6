"""Running: the characterisation of a set of cells at one corner, from the DC check to the tables."""

import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from sourceslew.characterise import measure, prerun, runner
from sourceslew.characterise.arcs import DISABLE, EDGES
from sourceslew.characterise.deck import node, quantise, spice_number
from sourceslew.characterise.grid import NO_LOAD, Plan, centre_errors, geometric, refine, steps
from sourceslew.characterise.measure import PointResult
from sourceslew.characterise.plan import RELEASE_LEVEL, Planner, split
from sourceslew.characterise.store import Store, point_key
from sourceslew.liberty.function import when_text

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class CharacteriseError(RuntimeError):
    pass


class FunctionMismatch(CharacteriseError):
    pass


class ConvergenceError(CharacteriseError):
    pass


class Interrupted(CharacteriseError):
    pass


@dataclass
class Sample:
    delay: float
    transition: float
    glitch: bool = False


@dataclass
class PinCapacitance:
    rise: float
    fall: float
    rise_state: str
    fall_state: str

    @property
    def capacitance(self):
        return max(self.rise, self.fall)


@dataclass(eq=False)
class GroupResult:
    group: object
    plan: Plan
    tables: dict = field(default_factory=dict)     # cell_rise ... fall_transition -> {(x, y): value}
    states: dict = field(default_factory=dict)     # cell_rise ... fall_transition -> {(x, y): series key}
    passes: int = 0
    misses: list = field(default_factory=list)     # grid.Miss of the last pass, when refinement ran out
    failures: list = field(default_factory=list)   # failed points
    capped: str = ""                               # which refinement cap stopped it
    simulated: set = field(default_factory=set)    # (transition, load) points simulated for the group
    worst_centre: object = None                    # grid.Miss with the largest share of its bound
    spread: dict = field(default_factory=dict)     # rise, fall -> Spread of the side states
    steps: list = field(default_factory=list)      # grid.Step of a one-dimensional table
    conditional: dict = field(default_factory=dict)    # side state -> its own four tables, as in tables
    others: dict = field(default_factory=dict)         # table -> Spread between the ends of the other outputs' range
    other_ends: list = field(default_factory=list)     # the (output, capacitor) pairs of each run, where most
    state_centres: dict = field(default_factory=dict)  # side state -> grid.Miss with the largest share

    @property
    def ok(self):
        return not self.misses and not self.failures


@dataclass
class CornerResult:
    corner: object
    shipped: str
    thresholds: dict
    derate: float
    max_transition: float
    limits: dict             # cell -> prerun.CellLimits
    capacitance: dict        # cell -> {pin: PinCapacitance}
    groups: dict             # cell -> [GroupResult]
    points: int
    stats: dict


@dataclass
class Spread:
    """The grid point where the fastest side state lies furthest below the slowest, as a share."""
    share: float
    point: tuple
    fastest: float
    slowest: float


def state_spread(delays):
    """Spread of {point: [delay of each state]}; points whose slowest delay is not positive are skipped."""
    found = None
    for point, values in delays.items():
        slowest, fastest = max(values), min(values)
        if slowest <= 0:
            continue
        share = 1.0 - fastest / slowest
        if found is None or share > found.share:
            found = Spread(share, point, fastest, slowest)
    return found


def checked_tables(tables, conditional):
    """The default's tables and every side state's, as refinement checks them. A state's table is
    named by its table and its when (cell_rise when A1&!A2)."""
    out = dict(tables)
    for state, own in conditional.items():
        for name, table in own.items():
            out[f"{name} when {when_text(state)}"] = table
    return out


def table_state(name):
    """The when of a table named by checked_tables, or None for the default's."""
    _, _, when = name.partition(" when ")
    return when or None


def converged(coarse, fine, error_pct, error_fs):
    """Quarter-step repeat: the two values agree within error_pct of the finer one or error_fs."""
    return abs(coarse - fine) <= max(error_pct / 100.0 * abs(fine), error_fs * 1e-15)


def worst_state(candidates, figure="delay"):
    """(series key, Sample) with the largest delay, or the largest `figure` of the Sample; the first
    one wins a tie."""
    best = None
    for key, sample in candidates:
        if best is None or getattr(sample, figure) > getattr(best[1], figure):
            best = (key, sample)
    if best is None:
        raise CharacteriseError("no state to pick from")
    return best


def timing_sample(values, vdd, output_edge, derate, rail_pct):
    """Delay and transition of one point, or CharacteriseError when the output did not make its edge."""
    for name in ("delay", "first", "last", "slew", "start", "end"):
        if name not in values or not math.isfinite(values[name]):
            raise CharacteriseError(f"measure {name} is missing or not finite")
    start, end = (0.0, vdd) if output_edge == "rise" else (vdd, 0.0)
    tolerance = rail_pct / 100.0 * vdd
    if abs(values["start"] - start) > tolerance:
        raise CharacteriseError(f"output starts at {values['start']:.4g} V, not at the {start:g} V rail")
    if abs(values["end"] - end) > tolerance:
        raise CharacteriseError(f"output ends at {values['end']:.4g} V, not at the {end:g} V rail")
    transition = values["slew"] / derate
    if transition <= 0:
        raise CharacteriseError(f"transition {transition:.4g} s is not positive")
    return Sample(values["delay"], transition, values["first"] != values["last"])


def disable_sample(values, start_level):
    """Disable delay of one point: from the input's threshold to the time at which the held output
    counts as released (Planner.disable_measures). The driver must have held the output at its start
    level, so the current flows into the cell for a low output (start level 0) and out of it for a
    high one, and the current must have fallen below half of that by the end of the window, so that
    a longer window would add nothing."""
    for name in ("current", "trig", "released", "residual"):
        if name not in values or not math.isfinite(values[name]):
            raise CharacteriseError(f"measure {name} is missing or not finite")
    current = values["current"]
    if current == 0 or (current > 0) != (start_level == 0):
        side = "into" if start_level == 0 else "out of"
        raise CharacteriseError(f"current {current:.4g} A before the edge; a driver holding the output "
                                f"{'low' if start_level == 0 else 'high'} draws it {side} the cell")
    level = RELEASE_LEVEL * abs(current)
    if abs(values["residual"]) >= level:
        raise CharacteriseError(f"current {values['residual']:.4g} A at the end of the window, not below "
                                f"{level:.4g} A, half of {abs(current):.4g} A before the edge")
    return Sample(values["released"] - values["trig"], 0.0)


def series_sample(series, values, vdd, derate, rail_pct):
    if series.timing_type == DISABLE:
        return disable_sample(values, series.start_level)
    return timing_sample(values, vdd, series.output_edge, derate, rail_pct)


def release_problems(cell, output, condition, function, results, share=0.01):
    """DC check of a three-state output held at half the swing: where it is driven, the current flows
    into the cell for a low level and out of it for a high one; where it is released, the current
    stays within `share` of the least driven current. results: [(vector, current)]."""
    problems, driven, released = [], [], []
    for vector, current in results:
        label = " ".join(f"{pin}={level}" for pin, level in vector.items())
        if condition.evaluate(vector):
            released.append((label, current))
            continue
        level = function.evaluate(vector)
        if current == 0 or (current < 0) != bool(level):
            problems.append(f"{cell} {label}: {output} held at half the swing draws {current:.4g} A, where "
                            f"{output} = {function.text} drives it {'high' if level else 'low'}")
        driven.append(abs(current))
    if not driven or not released:
        problems.append(f"{cell}: {output} is never {'driven' if not driven else 'released'} over the input vectors")
        return problems
    bound = share * min(driven)
    for label, current in released:
        if abs(current) > bound:
            problems.append(f"{cell} {label}: {output} is released by {condition.text} but draws {current:.4g} A, "
                            f"more than {bound:.4g} A")
    return problems


def convergence_problems(coarse, fine, error_pct, error_fs):
    """What the quarter-step repeat moved past its bound: delay, transition or both."""
    problems = []
    for name in ("delay", "transition"):
        first, second = getattr(coarse, name), getattr(fine, name)
        if not converged(first, second, error_pct, error_fs):
            problems.append(f"{name} {first * 1e12:.6g} ps, and {second * 1e12:.6g} ps at a quarter of the step")
    return problems


def script_transient_seconds(results):
    """ngspice's transient time of a script from the readings of its points, in point order: the
    rusage counter runs on over the analyses and starts again at a reset, so a reading below the one
    before opens a new count. A point with no reading is passed over."""
    total = last = 0.0
    for point in sorted(results):
        seconds = results[point].transient_seconds
        if not seconds:
            continue
        if seconds < last:
            total += last
        last = seconds
    return total + last


def centre(values):
    """The value that lies the same share of itself from the least and the largest value: 2ab/(a+b)
    where both are positive, so that a table holding it errs by the same share against either, and
    against every value between; the mean where either is not positive, where the absolute floor of
    a bound decides."""
    if not values:
        raise CharacteriseError("no value to take the centre of")
    low, high = min(values), max(values)
    if low > 0:
        return 2.0 * low * high / (low + high)
    return (low + high) / 2.0


def centre_sample(samples):
    """One Sample of a point run at each load of the other outputs: the centre of the least and the
    largest delay and of the least and the largest transition; a glitch in any run marks it."""
    return Sample(centre([sample.delay for sample in samples]), centre([sample.transition for sample in samples]),
                  any(sample.glitch for sample in samples))


def run_key(series, transition, load, others):
    """Key of one transient: the point's key and the loads of the outputs that carry their own."""
    own = None if not others else tuple((output, spice_number(value)) for output, value in others)
    return (*point_key(series.key, "delay", transition, load), own)


def point_text(series, transition, load, point):
    """A point as failures name it, with the loads of the outputs that carry their own."""
    text = f"{series.key} at {transition * 1e12:.5g} ps, {load * 1e15:.5g} fF"
    if point.others:
        text += " with " + ", ".join(f"{output} at {value * 1e15:.5g} fF" for output, value in point.others)
    return text


def function_depends(function, pin, state):
    values = dict(state)
    return function.evaluate({**values, pin: 0}) != function.evaluate({**values, pin: 1})


class Characteriser:
    def __init__(self, config, kit, corner, cells, workers, build_dir, stream, replay=None, progress=None):
        self.config = config
        self.kit = kit
        self.corner = corner
        self.plan = Planner(config, kit, corner, cells)
        self.cells = self.plan.cells
        self.groups = self.plan.groups
        self.workers = workers
        self.build = Path(build_dir)
        self.stream = stream
        self.replay = replay
        self.digits = self.plan.digits
        self.store = Store(self.build / "char")
        self.runs = self.build / "run" / corner.name
        if progress is None:
            progress = runner.Progress(1)
            progress.next_corner(corner.name)
        self.progress = progress
        self.pool = runner.Pool(self.runs, self.plan.init, stream, progress)
        self.samples = {}        # point_key -> Sample of a table point
        self.run_samples = {}    # run_key -> Sample of one transient
        self.known = {}
        self.stats = {"transient_seconds": 0.0, "ngspice_seconds": 0.0, "points_run": 0, "points_reused": 0,
                      "prerun_points": 0, "dc_points": 0, "repeat_points": 0, "other_reused": 0,
                      "timing_seconds": 0.0, "convergence": []}
        self.points = 0
        self.capacitance = {}
        self._fanout = None

    @property
    def max_transition(self):
        return self.plan.max_transition

    @property
    def limits(self):
        return self.plan.limits

    # running

    def close(self):
        """End every ngspice session and take their figures into the stats."""
        self.pool.close()
        stats = self.pool.stats
        self.stats.update({"ngspice_seconds": stats.cpu_seconds, "model_loads": stats.loads,
                           "load_seconds": sum(stats.load_seconds) / len(stats.load_seconds) if stats.load_seconds else 0.0,
                           "peak_rss_mb": stats.peak_rss / 2 ** 20, "peak_circuit": stats.peak_circuit})

    def _reuse(self, points):
        self.points += points
        self.progress.reuse(points)

    def _run(self, stage, scripts, finished):
        points = sum(len(script.expected) for script in scripts)
        self.points += points
        self.progress.start_stage(points)
        try:
            self.pool.run(scripts, self.workers, stage, finished)
        except runner.Interrupted:
            raise Interrupted(f"interrupted at {self.corner.name} {stage}; the scripts that ended are stored in "
                              f"{self.store.folder}, and a rerun reuses them") from None
        except runner.RunError as error:
            raise CharacteriseError(str(error)) from None

    def _stored(self, circuit, units):
        """Results of the units stored by earlier runs, by unit, and the units left to simulate."""
        if circuit.name not in self.known:
            self.known[circuit.name] = self.store.load(self.corner.name, circuit.name)
        known = self.known[circuit.name]
        identity = self.plan.identity(circuit)
        found, todo = {}, []
        for unit in units:
            values = known.get(unit.key(identity))
            if values is not None and len(values) == len(unit.names):
                found[unit] = [PointResult(None, dict(item)) for item in values]
            else:
                todo.append(unit)
        return found, todo

    def _keep(self, circuit, slot, units, results):
        """Store the units whose points all ended with every measure."""
        identity = self.plan.identity(circuit)
        rows = []
        for unit in units:
            points = results[unit]
            if all(point.ok for point in points):
                key, values = unit.key(identity), [point.values for point in points]
                rows.append((key, unit.label, values))
                self.known.setdefault(circuit.name, {})[key] = values
        self.store.append(self.corner.name, circuit.name, slot, rows)

    def run_units(self, stage, batches):
        """Results of every unit of [(circuit, slot, [units])]: {unit: [PointResult]}, each taken from
        the store or simulated, one script per circuit and slot."""
        results = {}
        scripts, layouts = [], []
        for circuit, slot, units in batches:
            found, todo = self._stored(circuit, units)
            results.update(found)
            self._reuse(sum(len(unit.names) for unit in found))
            self.stats["other_reused"] += sum(len(unit.names) for unit in found)
            if not todo:
                continue
            text, expected, starts = self.plan.script(todo)
            scripts.append(runner.Script(circuit, slot, text, expected, len(expected) * self.plan.devices[circuit.name]))
            layouts.append((todo, starts))

        def finished(index, result):
            script = scripts[index]
            todo, starts = layouts[index]
            parsed = measure.parse(result.text, script.expected)
            self.stats["transient_seconds"] += script_transient_seconds(parsed)
            for unit, start in zip(todo, starts):
                results[unit] = [parsed[start + offset] for offset in range(len(unit.names))]
            self._keep(script.circuit, script.slot, todo, results)

        if scripts:
            self._run(stage, scripts, finished)
        return results

    # DC function check

    def dc_check(self, fanout=False):
        """Every input vector of every cell at DC. With `fanout`, the fanout pre-run runs beside it,
        which saves the run one stage of model loads; its result is used only once the check passed."""
        vectors = {cell: self.plan.dc_units(cell) for cell in self.cells}
        batches = [(self.plan.circuit(cell), 0, [unit for unit, _ in units]) for cell, units in vectors.items()]
        held = {cell: self.plan.release_units(cell) for cell in self.plan.held}
        batches += [(self.plan.held_circuit(cell), 0, [unit for unit, _ in units]) for cell, units in held.items()]
        stage = "DC check"
        if fanout:
            settle = self.plan.fanout_units()
            batches.append((self.plan.fanout_circuit(), 0, list(settle.values())))
            stage = "DC check and fanout"
        results = self.run_units(stage, batches)
        self.stats["dc_points"] += sum(len(unit.names) for units in (*vectors.values(), *held.values())
                                       for unit, _ in units)
        if fanout:
            self._fanout = {edge: results[unit] for edge, unit in settle.items()}

        problems = []
        tolerance = self.config.dc["rail_pct"] / 100.0 * self.corner.vdd
        for cell, units in vectors.items():
            cell_config = self.config.cell(cell)
            for unit, vector in units:
                [result] = results[unit]
                label = " ".join(f"{pin}={level}" for pin, level in vector.items())
                if not result.ok:
                    problems.append(f"{cell} {label}: {'; '.join(result.errors[:3])}")
                    continue
                for pin, function in cell_config.outputs.items():
                    # a released output floats here; the held circuit checks it below
                    if pin in cell_config.three_state and cell_config.three_state[pin].evaluate(vector):
                        continue
                    wanted = function.evaluate(vector) * self.corner.vdd
                    found = result.values[f"out{node(pin)}"]
                    if abs(found - wanted) > tolerance:
                        problems.append(f"{cell} {label}: {pin} is {found:.4g} V where "
                                        f"{pin} = {function.text} gives {wanted:.4g} V")
        for cell, units in held.items():
            cell_config = self.config.cell(cell)
            for pin, condition in cell_config.three_state.items():
                currents = []
                for unit, vector in units:
                    [result] = results[unit]
                    if not result.ok:
                        label = " ".join(f"{name}={level}" for name, level in vector.items())
                        problems.append(f"{cell} held {label}: {'; '.join(result.errors[:3])}")
                        continue
                    currents.append((vector, result.values[f"current{node(pin)}"]))
                if len(currents) == len(units):
                    problems += release_problems(cell, pin, condition, cell_config.outputs[pin], currents)
        if problems:
            raise FunctionMismatch(f"DC check at {self.corner.name} disagrees with the declared function:\n  "
                                   + "\n  ".join(problems))

    # pre-run

    def prerun(self):
        settings = self.config.prerun
        fanout = self._fanout
        if fanout is None:
            units = self.plan.fanout_units()
            results = self.run_units("fanout", [(self.plan.fanout_circuit(), 0, list(units.values()))])
            fanout = {edge: results[unit] for edge, unit in units.items()}
        settled = {}
        for edge, points in fanout.items():
            self.stats["prerun_points"] += len(points)
            for number, point in enumerate(points):
                if not point.ok:
                    raise CharacteriseError(f"fanout pre-run, output {edge}, iteration {number} failed: "
                                            f"{'; '.join(point.errors)}")
            settled[edge] = points[-1].values["slew"] / self.plan.derate
        self.stats.update({f"fanout_{edge}_ps": value * 1e12 for edge, value in settled.items()})
        self.plan.max_transition = quantise(settings["max_transition_factor"] * max(settled.values()), self.digits)

        batches, layouts = [], {}
        for cell in self.cells:
            layout = self.plan.limits_units(cell)
            capacitance = self.plan.capacitance_units(cell, self.config.capacitance["ramp_ps"] * 1e-12,
                                                      self.config.capacitance["load_ff"] * 1e-15, "source")
            layouts[cell] = (layout, capacitance)
            keys = list(layout)
            points = sum(len(unit.names) for _, bisection, lights, _ in layout.values() for unit in [bisection, *lights])
            points += len(capacitance)
            count = self.plan.slots(cell, points, self.workers, self.pool.open(cell))
            for slot, chunk in enumerate(split(keys, count)):
                units = [unit for key in chunk for unit in [layout[key][1], *layout[key][2]]]
                if slot == 0:
                    units += [unit for unit, _ in capacitance]
                batches.append((self.plan.circuit(cell), slot, units))
        outputs = {}
        for cell in self.plan.held:
            outputs[cell] = self.plan.output_capacitance_units(cell, self.config.capacitance["ramp_ps"] * 1e-12,
                                                               "source")
            batches.append((self.plan.held_circuit(cell), 0, [unit for unit, _ in outputs[cell]]))
        results = self.run_units("pre-run", batches)

        found = {cell: [] for cell in self.cells}
        target = self.max_transition * self.plan.derate
        for cell, (layout, capacitance) in layouts.items():
            self.stats["prerun_points"] += len(capacitance)
            self.capacitance[cell] = self.pin_capacitance(
                cell, [(results[unit][0], item) for unit, item in capacitance], "source")
            if cell in outputs:
                self.stats["prerun_points"] += len(outputs[cell])
                loads = self.pin_capacitance(cell, [(results[unit][0], item) for unit, item in outputs[cell]], "source",
                                             list(self.config.cell(cell).three_state))
                self.capacitance[cell].update(loads)
                self.plan.pin_loads[cell] = loads
            for key, (output, bisection, lights, ramps) in layout.items():
                steps = results[bisection]
                self.stats["prerun_points"] += len(steps) + len(lights)
                try:
                    low, _, loads, [heavy] = prerun.replay_bisection(
                        dict(enumerate(steps)), [[number] for number in range(len(steps))], target,
                        settings["bisection_min_load_ff"] * 1e-15, settings["bisection_max_load_ff"] * 1e-15)
                except prerun.PrerunError as error:
                    raise CharacteriseError(f"{cell} {key} largest load: {error}") from None
                for which, unit in zip(("fastest", "slowest"), lights):
                    [point] = results[unit]
                    if not point.ok:
                        raise CharacteriseError(f"{cell} {key} light point at the {which} input failed: "
                                                f"{'; '.join(point.errors)}")
                fast, slow = (results[unit][0].values for unit in lights)
                found[cell].append(prerun.SeriesLoad(
                    key, output, low, loads, heavy / self.plan.derate, fast["slew"] / self.plan.derate,
                    fast["delay"], ramps[0], ramps[1], slow["slew"] / self.plan.derate, slow["delay"]))
        for cell in self.cells:
            self.plan.limits[cell] = prerun.output_limits(found[cell], self.digits)
            missing = set(self.config.cell(cell).outputs) - set(self.plan.limits[cell])
            if missing:
                raise CharacteriseError(f"{cell}: no series switches {', '.join(sorted(missing))}")

    # pin capacitance

    def pin_capacitance(self, cell, points, route, pins=None):
        """Charge over swing per pin and edge, the largest over the sensitising states.

        points: [(PointResult, (pin, edge, side, route, levels))]; pins: the pins they measure, the
        cell's inputs where not given.
        """
        cell_config = self.config.cell(cell)
        found = {}
        for result, (pin, edge, side, _, levels) in points:
            if not result.ok:
                raise CharacteriseError(f"{cell} capacitance point {pin} {edge} {side} failed: "
                                        f"{'; '.join(result.errors)}")
            swing = levels[pin][1] - levels[pin][0]
            charge = result.values["charge"]
            delivered = -charge if route == "source" else charge
            value = delivered / swing
            if value <= 0:
                raise CharacteriseError(f"{cell} {pin} {edge} {side}: capacitance {value:.4g} F is not positive")
            state = {other: round(level[0] / self.corner.vdd) for other, level in levels.items() if other != pin}
            outputs_moved = all(
                abs(result.values[f"start{node(output)}"] - result.values[f"end{node(output)}"]) > 0.5 * self.corner.vdd
                for output in cell_config.outputs if function_depends(cell_config.outputs[output], pin, state))
            if not outputs_moved:
                raise CharacteriseError(f"{cell} {pin} {edge} {side}: an output that the state sensitises did not switch")
            key = (pin, edge)
            if key not in found or value > found[key][0]:
                found[key] = (value, side)
        out = {}
        for pin in (cell_config.inputs if pins is None else pins):
            if (pin, "rise") not in found or (pin, "fall") not in found:
                raise CharacteriseError(f"{cell} {pin}: capacitance not measured on both edges")
            rise, rise_state = found[(pin, "rise")]
            fall, fall_state = found[(pin, "fall")]
            out[pin] = PinCapacitance(quantise(rise, 7), quantise(fall, 7), rise_state, fall_state)
        return out

    # timing points

    def simulate(self, stage, requests):
        """Simulate every (series, transition, load) not known yet; returns failures by series key.

        A point of a cell with more than one output is run at each load of the outputs that it does
        not measure (Planner.other_ends) and takes the centre of its runs (centre_sample).
        A script's points are stored when its end has been read and its quarter-step pair agreed.
        """
        runs, ends = {}, {}
        for cell, wanted in requests.items():
            for series, transition, load in wanted:
                key = point_key(series.key, "delay", transition, load)
                if key in self.samples or key in ends:
                    continue
                ends[key] = [run_key(series, transition, load, others)
                             for others in self.plan.other_ends(cell, series)]
                runs.setdefault(cell, []).extend((series, transition, load, others)
                                                 for others in self.plan.other_ends(cell, series))
        failures = self.run_points(stage, runs)
        for key, keys in ends.items():
            found = [self.run_samples.get(item) for item in keys]
            if all(sample is not None for sample in found):
                self.samples[key] = centre_sample(found)
        return failures

    def forget(self):
        """Drop the samples of table points and of runs, which are keyed by index_2: a caller that
        changes how index_2 maps to a load capacitor (Planner.pin_loads) calls it first."""
        self.samples.clear()
        self.run_samples.clear()

    def run_points(self, stage, requests):
        """Simulate every (series, transition, load, others) of {cell: [...]} not run yet, into
        run_samples by run_key; others are the (output, capacitor) pairs of the outputs not measured
        that carry a load of their own, or None. Returns failures by series key."""
        scripts, layouts = [], []
        reused_failures = {}
        by_circuit = {}
        for cell, wanted in requests.items():
            for series, transition, load, others in wanted:
                circuit = self.plan.series_circuit(cell, series)
                by_circuit.setdefault((cell, circuit.name), (circuit, []))[1].append((series, transition, load, others))
        for (cell, _), (circuit, wanted) in by_circuit.items():
            candidates = {}
            for series, transition, load, others in wanted:
                key = run_key(series, transition, load, others)
                if key in self.run_samples or key in candidates:
                    continue
                point = self.plan.timing_point(cell, series, transition, load, others=others)
                candidates[key] = (series, transition, load, point, self.plan.timing_unit(cell, series, point))
            found, todo = self._stored(circuit, [item[4] for item in candidates.values()])
            for key, (series, transition, load, point, unit) in candidates.items():
                if unit not in found:
                    continue
                [result] = found[unit]
                self.stats["points_reused"] += 1
                self._reuse(1)
                try:
                    self.run_samples[key] = series_sample(series, result.values, self.corner.vdd, self.plan.derate,
                                                          self.config.dc["rail_pct"])
                except CharacteriseError as error:
                    reused_failures.setdefault(series.key, []).append(f"{point_text(series, transition, load, point)}: "
                                                                      f"{error}")
            todo = [item for item in candidates.values() if item[4] not in found]
            if not todo:
                continue
            for timing in self.plan.timing_scripts(cell, todo, self.workers, self.pool.open(circuit.name)):
                text, expected, ids, fine = self.plan.timing_text(timing)
                scripts.append(runner.Script(circuit, timing.slot, text, expected,
                                             len(expected) * self.plan.devices[circuit.name]))
                layouts.append((timing, ids, fine))

        failures = reused_failures

        def finished(index, result):
            script = scripts[index]
            timing, ids, fine = layouts[index]
            results = measure.parse(result.text, script.expected)
            seconds = script_transient_seconds(results)
            self.stats["transient_seconds"] += seconds
            self.stats["timing_seconds"] += seconds
            samples, errors = {}, {}
            entries = [(point, item[0]) for point, item in zip(ids, timing.points)]
            entries.append((fine, timing.points[0][0]))
            for point, series in entries:
                try:
                    if not results[point].ok:
                        raise CharacteriseError("; ".join(results[point].errors))
                    samples[point] = series_sample(series, results[point].values, self.corner.vdd, self.plan.derate,
                                                   self.config.dc["rail_pct"])
                except CharacteriseError as error:
                    errors[point] = str(error)
            self.stats["points_run"] += len(timing.points)
            self.stats["repeat_points"] += 1
            self._check_convergence(timing, ids[0], fine, samples, errors)

            kept = {}
            for point, (series, transition, load, planned), unit in zip(ids, timing.points, timing.units):
                kept[unit] = [results[point]]
                if point in errors:
                    failures.setdefault(series.key, []).append(
                        f"{point_text(series, transition, load, planned)}: {errors[point]}")
                    continue
                self.run_samples[run_key(series, transition, load, planned.others)] = samples[point]
            self._keep(script.circuit, script.slot, timing.units, kept)

        if scripts:
            self._run(stage, scripts, finished)
        return failures

    def _check_convergence(self, timing, coarse_id, fine_id, samples, errors):
        settings = self.config.transient
        label = f"{self.corner.name} {timing.cell} session {timing.slot}"
        for point in (coarse_id, fine_id):
            if point in errors:
                raise ConvergenceError(f"{label}: quarter-step check could not run, point {point} failed: "
                                       f"{errors[point]}")
        coarse, fine = samples[coarse_id], samples[fine_id]
        series, transition, load, _ = timing.points[0]
        self.stats["convergence"].append({
            "cell": timing.cell, "worker": timing.slot, "series": series.key, "transition": transition,
            "load": load, "delay": coarse.delay, "quarter_step_delay": fine.delay,
            "transition_out": coarse.transition, "quarter_step_transition": fine.transition})
        problems = convergence_problems(coarse, fine, settings["convergence_error_pct"], settings["convergence_error_fs"])
        if problems:
            raise ConvergenceError(f"{label}: {series.key} at {transition * 1e12:.5g} ps, {load * 1e15:.5g} fF gives "
                                   + "; ".join(problems))

    def _simulate_groups(self, stage, wanted):
        """Simulate the points each group wants on all of its series; returns the groups with no failure."""
        requests = {}
        for (cell, result), points in wanted.items():
            for series in result.group.series():
                requests.setdefault(cell, []).extend((series, x, y) for x, y in points)
        failures = self.simulate(stage, requests) if requests else {}
        kept = []
        for (cell, result), points in wanted.items():
            result.simulated |= set(points)
            lines = [line for series in result.group.series() for line in failures.get(series.key, [])]
            if lines:
                result.failures = lines
                continue
            kept.append((cell, result))
        return kept

    # tables

    def group_tables(self, group, points):
        """The four tables of a group and, for each entry, the series that gave it.

        Each table takes its own largest value over the group's states: the transition tables are not
        those of the slowest state, whose transition jumps where two states' delays cross (R26).
        """
        result_tables = {name: {} for name in TABLE_NAMES}
        states = {name: {} for name in TABLE_NAMES}
        for edge in EDGES:
            series_list = group.series(output_edge=edge)
            for x, y in points:
                candidates = [(series.key, self.samples[point_key(series.key, "delay", x, y)])
                              for series in series_list]
                for name, figure in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition")):
                    key, sample = worst_state(candidates, figure)
                    result_tables[name][(x, y)] = getattr(sample, figure)
                    states[name][(x, y)] = key
        return result_tables, states

    def state_tables(self, group, points):
        """{side state: its own four tables} of a group written with conditional groups, from the same
        samples as the default's; empty for any other group."""
        if not group.conditional:
            return {}
        out = {}
        for state in group.states:
            tables = {name: {} for name in TABLE_NAMES}
            for series in group.series():
                if series.state != state:
                    continue
                edge = series.output_edge
                for x, y in points:
                    sample = self.samples[point_key(series.key, "delay", x, y)]
                    tables[f"cell_{edge}"][(x, y)] = sample.delay
                    tables[f"{edge}_transition"][(x, y)] = sample.transition
            out[state] = tables
        return out

    def group_spread(self, group, points):
        """How far the fastest side state lies below the slowest, per output edge, over the points."""
        if len(group.states) < 2:
            return {}
        out = {}
        for edge in EDGES:
            series_list = group.series(output_edge=edge)
            if len(series_list) < 2:
                continue
            out[edge] = state_spread({(x, y): [self.samples[point_key(series.key, "delay", x, y)].delay
                                               for series in series_list] for x, y in points})
        return out

    def other_spread(self, cell, group, points):
        """{table: Spread} of a group of a cell with more than one output: where over the points and
        series the least of a point's runs, the other outputs at their loads, lies furthest below the
        largest; series that run once are passed over, and a group with none gives {}."""
        out = {}
        for series in group.series():
            ends = self.plan.other_ends(cell, series)
            if len(ends) < 2:
                continue
            edge = series.output_edge
            for name, figure in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition")):
                found = state_spread({(x, y): [getattr(self.run_samples[run_key(series, x, y, others)], figure)
                                               for others in ends] for x, y in points})
                if found is not None and (name not in out or found.share > out[name].share):
                    out[name] = found
        return {name: out[name] for name in TABLE_NAMES if name in out}

    def most_runs(self, cell, group):
        """The loads of the other outputs over the runs of the group's series that run most often."""
        return max((self.plan.other_ends(cell, series) for series in group.series()), key=len)

    def run(self):
        """The corner's result; every ngspice session is ended on the way out, whatever happened."""
        try:
            return self._characterise()
        except KeyboardInterrupt:
            raise Interrupted(f"interrupted at {self.corner.name} between stages; the scripts that ended are stored "
                              f"in {self.store.folder}, and a rerun reuses them") from None
        finally:
            self.close()

    def _characterise(self):
        started = time.monotonic()
        self.dc_check(fanout=True)
        self.prerun()
        grid = self.config.grid
        results = {}
        active = []
        for cell in self.cells:
            index_1 = geometric(grid["min_transition_ps"] * 1e-12, self.max_transition, grid["base_points"],
                                self.digits)
            results[cell] = []
            for group in self.groups[cell]:
                # index_2 is the total net capacitance, the output's own included (R1)
                own = self.plan.own_load(cell, group.output)
                index_2 = geometric(grid["min_load_ff"] * 1e-15 + own, self.limits[cell][group.output].max_load + own,
                                    grid["base_points"], self.digits)
                if group.one_dimensional:
                    index_2 = [NO_LOAD]
                if self.replay is not None:
                    # a group left out of the replay (the step trial's slowest group alone) is not run
                    replayed = self.replay.get(cell, {}).get(group.key)
                    if replayed is None:
                        continue
                    plan = Plan(tuple(replayed[0]), tuple(replayed[1] or (NO_LOAD,)), self.digits)
                else:
                    plan = Plan(tuple(index_1), tuple(index_2), self.digits)
                result = GroupResult(group, plan)
                results[cell].append(result)
                active.append((cell, result))

        limit = grid["max_points_series"]
        error_pct, error_abs = grid["centre_error_pct"], grid["centre_error_ps"] * 1e-12
        for number in range(grid["max_passes"] + 1):
            if not active:
                break
            stage = "replay" if self.replay is not None else f"pass{number}"

            # grid points and cell centres
            wanted = {}
            for cell, result in active:
                result.passes = number + 1
                wanted[(cell, result)] = result.plan.grid() if self.replay is not None else result.plan.checked()
            active = self._simulate_groups(stage, wanted)
            if self.replay is not None:
                for cell, result in active:
                    result.tables, result.states = self.group_tables(result.group, result.plan.grid())
                    result.conditional = self.state_tables(result.group, result.plan.grid())
                    result.spread = self.group_spread(result.group, result.plan.grid())
                    result.others = self.other_spread(cell, result.group, result.plan.grid())
                    result.other_ends = self.most_runs(cell, result.group)
                break

            missed = []
            for cell, result in active:
                result.tables, result.states = self.group_tables(result.group, result.plan.checked())
                result.conditional = self.state_tables(result.group, result.plan.checked())
                tables = checked_tables(result.tables, result.conditional)
                errors = centre_errors(result.plan, tables, error_pct, error_abs)
                result.steps = steps(result.plan, tables, error_pct, error_abs)
                result.worst_centre = max((item for item in errors if table_state(item.table) is None),
                                          key=lambda item: item.ratio)
                result.state_centres = {state: max((item for item in errors
                                                    if table_state(item.table) == when_text(state)),
                                                   key=lambda item: item.ratio)
                                        for state in result.conditional}
                result.misses = [item for item in errors if item.missed]
                result.spread = self.group_spread(result.group, result.plan.grid())
                result.others = self.other_spread(cell, result.group, result.plan.grid())
                result.other_ends = self.most_runs(cell, result.group)
                if not result.misses:
                    continue
                if number == grid["max_passes"]:
                    result.capped = f"{grid['max_passes']} refinement passes"
                    continue
                missed.append((cell, result))

            # midpoints of the missed cells, to choose the axes to split
            wanted = {}
            for cell, result in missed:
                points = [point for miss in result.misses for point in result.plan.cell_midpoints(miss.cell)]
                points = list(dict.fromkeys(points))
                if len(result.simulated | set(points)) > limit:
                    result.capped = f"{limit} points a series"
                    continue
                wanted[(cell, result)] = points
            missed = self._simulate_groups(f"{stage}mid", wanted)

            active = []
            for cell, result in missed:
                points = list(dict.fromkeys(result.plan.checked() + list(result.simulated)))
                tables, _ = self.group_tables(result.group, points)
                tables = checked_tables(tables, self.state_tables(result.group, points))

                def fits(plan, simulated=result.simulated):
                    return len(simulated | set(plan.checked())) <= limit

                new, capped = refine(result.plan, tables, result.misses, error_pct, error_abs,
                                     grid["max_points_axis"], fits)
                if new is None:
                    result.capped = capped
                    continue
                result.plan = new
                result.misses = []
                active.append((cell, result))

        # the states of the table entries; the cell centres were checked but are not written
        for group_results in results.values():
            for result in group_results:
                grid = result.plan.grid()
                result.states = {table: {point: chosen[point] for point in grid if point in chosen}
                                 for table, chosen in result.states.items()}
        self.stats["wall_seconds"] = time.monotonic() - started
        self._write_states(results)
        return CornerResult(self.corner, self.plan.shipped, self.plan.thresholds, self.plan.derate,
                            self.max_transition, self.limits, self.capacitance, results, self.points, self.stats)

    def _write_states(self, results):
        for cell, group_results in results.items():
            out = {}
            for result in group_results:
                if result.ok:
                    out[result.group.key] = {
                        table: [[spice_number(x), spice_number(y), key] for (x, y), key in states.items()]
                        for table, states in result.states.items()}
            path = self.build / "char" / self.corner.name / cell / "states.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(out, indent=1) + "\n")
