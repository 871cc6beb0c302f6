"""Running: the characterisation of a set of cells at one corner, from the DC check to the tables."""

import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from sourceslew.characterise import measure, prerun, runner
from sourceslew.characterise.arcs import EDGES
from sourceslew.characterise.deck import node, quantise, spice_number
from sourceslew.characterise.grid import Plan, centre_errors, geometric, refine
from sourceslew.characterise.plan import Planner
from sourceslew.characterise.store import Store, point_key
from sourceslew.liberty.function import vectors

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


def convergence_problems(coarse, fine, error_pct, error_fs):
    """What the quarter-step repeat moved past its bound: delay, transition or both."""
    problems = []
    for name in ("delay", "transition"):
        first, second = getattr(coarse, name), getattr(fine, name)
        if not converged(first, second, error_pct, error_fs):
            problems.append(f"{name} {first * 1e12:.6g} ps, and {second * 1e12:.6g} ps at a quarter of the step")
    return problems


def deck_transient_seconds(results):
    """ngspice's transient time of a deck: its rusage counter runs on over every analysis of the deck."""
    return max(result.transient_seconds for result in results.values())


def same_window(row, item):
    """A stored point is reused only where it was simulated with the step and stop planned now."""
    return (row["step"], row["stop"]) == (spice_number(item.step), spice_number(item.stop))


def function_depends(function, pin, state):
    values = dict(state)
    return function.evaluate({**values, pin: 0}) != function.evaluate({**values, pin: 1})


class Characteriser:
    def __init__(self, config, kit, corner, cells, workers, build_dir, stream, replay=None):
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
        self.samples = {}
        self.known = {cell: self.store.load(corner.name, cell, self.plan.deck_hash(cell)) for cell in self.cells}
        self.stats = {"transient_seconds": 0.0, "ngspice_seconds": 0.0, "points_run": 0, "points_reused": 0,
                      "prerun_points": 0, "convergence": []}
        self.capacitance = {}

    @property
    def max_transition(self):
        return self.plan.max_transition

    @property
    def limits(self):
        return self.plan.limits

    # running

    def _run(self, stage, decks, finished=None):
        """Run (cell, worker, Deck) triples; without `finished`, parse each log and return
        [(cell, worker, deck, {id: PointResult})]."""
        jobs = [runner.Job(deck, self.runs / stage / cell / f"w{worker}", self.plan.subckts[deck.cell].text,
                           len(deck.expected) * self.plan.devices[deck.cell])
                for cell, worker, deck in decks]
        out = {}

        def parsed(index, text, seconds, complete):
            self.stats["ngspice_seconds"] += seconds
            if finished is not None:
                finished(index, text, complete)
                return
            if complete:
                cell, worker, deck = decks[index]
                results = measure.parse(text, deck.expected)
                self.stats["transient_seconds"] += deck_transient_seconds(results)
                out[index] = (cell, worker, deck, results)

        try:
            runner.run(jobs, self.workers, self.plan.init, f"{self.corner.name} {stage}", self.stream, parsed)
        except runner.Interrupted:
            stored = self.stats["points_run"]
            raise Interrupted(f"interrupted at {self.corner.name} {stage}; {stored} points of this run are stored "
                              f"in {self.store.folder}, and a rerun reuses them") from None
        return [out[index] for index in sorted(out)]

    # DC function check

    def dc_check(self):
        decks, layouts = [], []
        for cell in self.cells:
            deck, points = self.plan.dc_deck(cell)
            decks.append((cell, 0, deck))
            layouts.append(points)

        problems = []
        tolerance = self.config.dc["rail_pct"] / 100.0 * self.corner.vdd
        for (cell, _, _, results), points in zip(self._run("dc", decks), layouts):
            cell_config = self.config.cell(cell)
            for point, vector in points:
                result = results[point]
                label = " ".join(f"{pin}={level}" for pin, level in vector.items())
                if not result.ok:
                    problems.append(f"{cell} {label}: {'; '.join(result.errors[:3])}")
                    continue
                for pin, function in cell_config.outputs.items():
                    wanted = function.evaluate(vector) * self.corner.vdd
                    found = result.values[f"out{node(pin)}"]
                    if abs(found - wanted) > tolerance:
                        problems.append(f"{cell} {label}: {pin} is {found:.4g} V where "
                                        f"{pin} = {function.text} gives {wanted:.4g} V")
        if problems:
            raise FunctionMismatch(f"DC check at {self.corner.name} disagrees with the declared function:\n  "
                                   + "\n  ".join(problems))

    # pre-run

    def prerun(self):
        settings = self.config.prerun
        deck, ids = self.plan.fanout_deck()
        [(_, _, _, results)] = self._run("fanout", [("inv_1", 0, deck)])
        self.stats["prerun_points"] += len(deck.expected)
        settled = {}
        for edge, edge_ids in ids.items():
            for item in edge_ids:
                if not results[item].ok:
                    raise CharacteriseError(f"fanout pre-run point {item} failed: {'; '.join(results[item].errors)}")
            settled[edge] = results[edge_ids[-1]].values["slew"] / self.plan.derate
        self.stats.update({f"fanout_{edge}_ps": value * 1e12 for edge, value in settled.items()})
        self.plan.max_transition = quantise(settings["max_transition_factor"] * max(settled.values()), self.digits)

        decks, layouts = [], []
        for cell in self.cells:
            cell_decks = self.plan.limits_decks(cell, self.workers)
            for worker, (deck, layout) in enumerate(cell_decks):
                decks.append((cell, worker, deck))
                layouts.append(("limits", layout))
            deck, points = self.plan.capacitance_deck(cell)
            decks.append((cell, len(cell_decks), deck))
            layouts.append(("capacitance", points))
        found = {cell: [] for cell in self.cells}
        target = self.max_transition * self.plan.derate
        for (cell, _, deck, results), (kind, layout) in zip(self._run("prerun", decks), layouts):
            self.stats["prerun_points"] += len(deck.expected)
            if kind == "capacitance":
                self.capacitance[cell] = self.pin_capacitance(cell, results, layout, "source")
                continue
            for key, (output, step_ids, light_ids, ramps) in layout.items():
                try:
                    low, _, steps, [heavy] = prerun.replay_bisection(
                        results, [[item] for item in step_ids], target, settings["bisection_min_load_ff"] * 1e-15,
                        settings["bisection_max_load_ff"] * 1e-15)
                except prerun.PrerunError as error:
                    raise CharacteriseError(f"{cell} {key} largest load: {error}") from None
                for light_id in light_ids:
                    if not results[light_id].ok:
                        raise CharacteriseError(f"{cell} {key} light point {light_id} failed: "
                                                f"{'; '.join(results[light_id].errors)}")
                fast, slow = (results[light_id].values for light_id in light_ids)
                found[cell].append(prerun.SeriesLoad(
                    key, output, low, steps, heavy / self.plan.derate, fast["slew"] / self.plan.derate,
                    fast["delay"], ramps[0], ramps[1], slow["slew"] / self.plan.derate, slow["delay"]))
        for cell in self.cells:
            self.plan.limits[cell] = prerun.output_limits(found[cell], self.digits)
            missing = set(self.config.cell(cell).outputs) - set(self.plan.limits[cell])
            if missing:
                raise CharacteriseError(f"{cell}: no series switches {', '.join(sorted(missing))}")

    # pin capacitance

    def pin_capacitance(self, cell, results, points, route):
        """Charge over swing per pin and edge, the largest over the sensitising states."""
        cell_config = self.config.cell(cell)
        found = {}
        for point, pin, edge, side, _, levels in points:
            result = results[point]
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
        for pin in cell_config.inputs:
            rise, rise_state = found[(pin, "rise")]
            fall, fall_state = found[(pin, "fall")]
            out[pin] = PinCapacitance(quantise(rise, 7), quantise(fall, 7), rise_state, fall_state)
        return out

    # timing points

    def simulate(self, stage, requests):
        """Simulate every (series, transition, load) not known yet; returns failures by series key.

        Each deck's points are stored as the deck ends. On an interrupt, the points of a stopped deck
        whose blocks ended are stored too, provided its quarter-step pair ended and agreed.
        """
        decks = []
        for cell, wanted in requests.items():
            todo = []
            for series, transition, load in wanted:
                key = point_key(series.key, "delay", transition, load)
                if key in self.samples:
                    continue
                row = self.known[cell].get(key)
                if row is not None and same_window(row, self.plan.timing_point(cell, series, transition, load, 0)):
                    self.samples[key] = Sample(float(row["delay"]), float(row["transition"]), row["glitch"] == "1")
                    self.stats["points_reused"] += 1
                    continue
                todo.append((series, transition, load))
            decks += self.plan.timing_decks(cell, list(dict.fromkeys(todo)), self.workers)

        failures = {}
        deck_hashes = {cell: self.plan.deck_hash(cell) for cell in requests}

        def finished(index, text, complete):
            timing = decks[index]
            results = measure.parse(text, timing.deck.expected, complete)
            self.stats["transient_seconds"] += deck_transient_seconds(results)
            # the table points and the quarter-step repeat, which shares the coarse point's series
            series_of = {point: entry[0] for point, entry in timing.points.items()}
            series_of[timing.fine] = series_of[timing.coarse]
            samples, errors = {}, {}
            for point, series in series_of.items():
                result = results[point]
                try:
                    if not result.ok:
                        raise CharacteriseError("; ".join(result.errors))
                    samples[point] = timing_sample(result.values, self.corner.vdd, series.output_edge,
                                                   self.plan.derate, self.config.dc["rail_pct"])
                except CharacteriseError as error:
                    errors[point] = str(error)
            if complete:
                self._check_convergence(timing, samples, errors)
            elif timing.coarse in errors or timing.fine in errors or convergence_problems(
                    samples[timing.coarse], samples[timing.fine], self.config.transient["convergence_error_pct"],
                    self.config.transient["convergence_error_fs"]):
                return

            rows = []
            for point, (series, transition, load, item) in timing.points.items():
                if point in errors:
                    if complete:
                        failures.setdefault(series.key, []).append(
                            f"{series.key} at {transition * 1e12:.5g} ps, {load * 1e15:.5g} fF: {errors[point]}")
                    continue
                sample = samples[point]
                self.samples[point_key(series.key, "delay", transition, load)] = sample
                self.stats["points_run"] += 1
                rows.append({
                    "series": series.key, "kind": "delay", "tin": spice_number(transition),
                    "index2": spice_number(load), "load": spice_number(item.load), "ramp": spice_number(item.ramp),
                    "step": spice_number(item.step), "stop": spice_number(item.stop), "delay": repr(sample.delay),
                    "transition": repr(sample.transition), "glitch": "1" if sample.glitch else "0",
                    "deck_hash": deck_hashes[timing.cell]})
            self.store.append(self.corner.name, timing.cell, timing.worker, rows)

        if decks:
            self._run(stage, [(timing.cell, timing.worker, timing.deck) for timing in decks], finished)
        return failures

    def _check_convergence(self, timing, samples, errors):
        settings = self.config.transient
        label = f"{self.corner.name} {timing.cell} worker {timing.worker}"
        for point in (timing.coarse, timing.fine):
            if point in errors:
                raise ConvergenceError(f"{label}: quarter-step check could not run, point {point} failed: "
                                       f"{errors[point]}")
        coarse, fine = samples[timing.coarse], samples[timing.fine]
        series, transition, load, _ = timing.points[timing.coarse]
        self.stats["convergence"].append({
            "cell": timing.cell, "worker": timing.worker, "series": series.key, "transition": transition,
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

    def group_spread(self, group, points):
        """How far the fastest side state lies below the slowest, per output edge, over the points."""
        if len(group.states) < 2:
            return {}
        out = {}
        for edge in EDGES:
            series_list = group.series(output_edge=edge)
            out[edge] = state_spread({(x, y): [self.samples[point_key(series.key, "delay", x, y)].delay
                                               for series in series_list] for x, y in points})
        return out

    def run(self):
        started = time.monotonic()
        self.dc_check()
        self.prerun()
        grid = self.config.grid
        results = {}
        active = []
        for cell in self.cells:
            index_1 = geometric(grid["min_transition_ps"] * 1e-12, self.max_transition, grid["base_points"],
                                self.digits)
            results[cell] = []
            for group in self.groups[cell]:
                index_2 = geometric(grid["min_load_ff"] * 1e-15, self.limits[cell][group.output].max_load,
                                    grid["base_points"], self.digits)
                if self.replay is not None:
                    # a group left out of the committed sample is left out of its replay too
                    replayed = self.replay.get(cell, {}).get(group.key)
                    if replayed is None:
                        continue
                    plan = Plan(tuple(replayed[0]), tuple(replayed[1]), self.digits)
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
                    result.spread = self.group_spread(result.group, result.plan.grid())
                break

            missed = []
            for cell, result in active:
                result.tables, result.states = self.group_tables(result.group, result.plan.checked())
                errors = centre_errors(result.plan, result.tables, error_pct, error_abs)
                result.worst_centre = max(errors, key=lambda item: item.ratio)
                result.misses = [item for item in errors if item.missed]
                result.spread = self.group_spread(result.group, result.plan.grid())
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
                points = result.plan.checked() + list(result.simulated)
                tables, _ = self.group_tables(result.group, list(dict.fromkeys(points)))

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
        points = len(self.samples) + self.stats["prerun_points"]
        self.stats["wall_seconds"] = time.monotonic() - started
        self._write_states(results)
        return CornerResult(self.corner, self.plan.shipped, self.plan.thresholds, self.plan.derate,
                            self.max_transition, self.limits, self.capacitance, results, points, self.stats)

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
