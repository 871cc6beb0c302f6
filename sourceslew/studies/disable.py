"""Three-state disable study: each written disable table at one input transition against a second
simulation that holds the output at a quarter of the swing instead of a half.

signoff does not simulate disable arcs. The bound catches a factor of two, and has a floor, because
the half-level delay crosses zero inside the grid (R38). It is also applied to the swapped pair (written cell_rise against the second 1 to Z, cell_fall against the second 0 to Z), and
the study fails where that pair passes too, because a writer that swaps the tables would then pass
(R15). The transition is therefore the written one at which the two edges lie furthest apart.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from sourceslew.characterise import prerun
from sourceslew.characterise.arcs import DISABLE, EDGES, flip, groups
from sourceslew.characterise.flow import Characteriser, CharacteriseError, Sample, series_sample, worst_state
from sourceslew.characterise.grid import NO_LOAD
from sourceslew.studies import finish, written_library

STUDY = "disable study"

# the held output's level in the second simulation, as a share of the swing
HELD = 0.25

# cell_rise of a disable arc is the 0 to Z case and cell_fall the 1 to Z case, as OpenSTA maps them
EDGE_NAMES = {"rise": "0 to Z", "fall": "1 to Z"}


@dataclass
class Arc:
    """One written disable group and the configured group whose series fill it."""
    cell: str
    group: object            # arcs.Group
    timing: object           # liberty.model.TimingGroup
    pin: object              # liberty.model.Pin of the output

    @property
    def name(self):
        return f"{self.group.pin} to {self.group.output}"


def separation(rise, fall):
    """The share by which two delays lie apart, taken against the larger: the smaller of the shares by
    which each lies away from the other."""
    larger = max(abs(rise), abs(fall))
    return abs(rise - fall) / larger if larger else 0.0


def pick_transition(rise, fall):
    """(transition, {edge: written delay}, separation) at the written index value where cell_rise and
    cell_fall lie furthest apart; the first wins a tie."""
    if list(rise.index_1) != list(fall.index_1):
        raise CharacteriseError("cell_rise and cell_fall of the disable group do not share their index_1")
    if not len(rise.index_1):
        raise CharacteriseError("the disable tables hold no entry")
    best = None
    for transition, up, down in zip(rise.index_1, rise.values, fall.values):
        share = separation(up, down)
        if best is None or share > best[2]:
            best = (transition, {"rise": float(up), "fall": float(down)}, share)
    return best


@dataclass
class Check:
    corner: str
    library: str             # file name
    cell: str
    arc: str                 # related pin to output
    transition: float        # s, a written index_1 value
    written: dict            # rise (0 to Z), fall (1 to Z) -> s, from the library
    second: dict             # the same by the second simulation
    separation: float        # share by which the written edges lie apart at this transition
    bound_pct: float
    floor: float             # s, the least bound

    def error(self, edge, against=None):
        return abs(self.written[edge] - self.second[against or edge])

    def limit(self, against):
        """The bound about a second delay: its share or the floor, whichever is larger."""
        return max(self.bound_pct / 100.0 * abs(self.second[against]), self.floor)

    def error_pct(self, edge, against=None):
        second = self.second[against or edge]
        return 100.0 * self.error(edge, against) / abs(second) if second else float("inf")

    def swapped_pct(self, edge):
        return self.error_pct(edge, flip(edge))

    def edge_ok(self, edge):
        return self.error(edge) <= self.limit(edge)

    def swapped_ok(self, edge):
        return self.error(edge, flip(edge)) <= self.limit(flip(edge))

    @property
    def apart(self):
        gap = abs(self.written["rise"] - self.written["fall"])
        return 100.0 * self.separation > self.bound_pct and gap > self.floor

    @property
    def swap_seen(self):
        return not all(self.swapped_ok(edge) for edge in EDGES)

    def bound_text(self):
        return f"{self.bound_pct:g}% or {self.floor * 1e12:g} ps"

    def problems(self):
        out = []
        if not self.apart:
            out.append(f"cell_rise and cell_fall lie no more than {self.bound_text()} apart at any written "
                       "transition, so a swap of the two would go unseen")
        for edge in EDGES:
            if not self.edge_ok(edge):
                out.append(f"cell_{edge} is {self.error(edge) * 1e12:.3f} ps ({self.error_pct(edge):.2f}%) off the "
                           f"second {EDGE_NAMES[edge]}, past the bound of {self.bound_text()}")
        if not self.swap_seen:
            if all(self.edge_ok(edge) for edge in EDGES):
                out.append("the swapped pair passes as well, so a swap of cell_rise and cell_fall would go unseen")
            else:
                out.append("cell_rise and cell_fall match the second 1 to Z and 0 to Z within the bound: "
                           "the tables look swapped")
        return out

    @property
    def ok(self):
        return not self.problems()

    def lines(self):
        ratio = {name: values["fall"] / values["rise"] if values["rise"] else float("inf")
                 for name, values in (("written", self.written), ("second", self.second))}
        out = [f"  {self.cell} {self.arc} at {self.transition * 1e12:.5g} ps, written cell_rise and cell_fall "
               f"{100 * self.separation:.1f}% apart"]
        for edge in EDGES:
            out.append(f"    {EDGE_NAMES[edge]} (cell_{edge}): written {self.written[edge] * 1e12:.3f} ps, second "
                       f"{self.second[edge] * 1e12:.3f} ps, {self.error(edge) * 1e12:.3f} ps ({self.error_pct(edge):.2f}%)")
        out.append(f"    swapped: cell_rise against 1 to Z {self.swapped_pct('rise'):.2f}%, cell_fall against "
                   f"0 to Z {self.swapped_pct('fall'):.2f}%")
        out.append(f"    1 to Z over 0 to Z: written {ratio['written']:.3f}, second {ratio['second']:.3f}")
        out += [f"    MISS: {problem}" for problem in self.problems()] or ["    ok"]
        return out


def disable_arcs(config, written, path, expected):
    """Every disable group of the library's three-state outputs. expected: the cells with a three-state
    output that the library must hold. A cell missing, a three-state output without its disable group
    and a group without both delay tables fail the study, as does a library with no three-state cell."""
    held = {cell.name.split("__")[-1]: cell for cell in written.cells}
    missing = [cell for cell in expected if config.cell(cell).three_state and cell not in held]
    if missing:
        raise CharacteriseError(f"{STUDY}: {path} holds no {', '.join(missing)}")
    arcs = []
    for short, cell in held.items():
        released = [pin.name for pin in cell.pins if pin.three_state]
        released += [name for name in config.cell(short).three_state if name not in released]
        if not released:
            continue
        pins = {pin.name: pin for pin in cell.pins}
        wanted = [group for group in groups(config.cell(short)) if group.timing_type == DISABLE]
        for output in released:
            if output not in pins:
                raise CharacteriseError(f"{STUDY}: {path} {cell.name} has no pin {output}")
            found = [timing for timing in pins[output].timing if timing.timing_type == DISABLE and timing.when is None]
            if not found:
                raise CharacteriseError(f"{STUDY}: {path} {cell.name} {output} has no three_state_disable group")
            for timing in found:
                group = next((group for group in wanted
                              if (group.pin, group.output) == (timing.related_pin, output)), None)
                if group is None:
                    raise CharacteriseError(f"{STUDY}: {path} {cell.name} has a three_state_disable group from "
                                            f"{timing.related_pin} to {output} that the configuration does not give")
                for table in ("cell_rise", "cell_fall"):
                    if getattr(timing, table) is None:
                        raise CharacteriseError(f"{STUDY}: {path} {cell.name} {timing.related_pin} to {output} "
                                                f"three_state_disable has no {table}")
                arcs.append(Arc(short, group, timing, pins[output]))
    if not arcs:
        raise CharacteriseError(f"{STUDY}: {path} holds no three-state cell")
    return arcs


def second_simulation(config, kit, corner, points, top, loads, workers, build_dir):
    """Disable delays with the output held at a quarter of the swing: {(cell, series key, transition): s}.

    points: {cell: [(series, transition)]}; top: the library's default_max_transition; loads: {cell:
    {output: max_capacitance}}. The step and window of a point come from the light-load estimate.
    """
    characteriser = Characteriser(config, kit, corner, list(points), workers, build_dir, sys.stderr)
    plan = characteriser.plan
    plan.max_transition = top
    layout, batches = [], []
    try:
        for cell, wanted in points.items():
            for output, load in loads[cell].items():
                characteriser.limits.setdefault(cell, {})[output] = prerun.CellLimits(
                    load, config.studies["light_share"] * top, [])
            units = []
            for series, transition in wanted:
                point = plan.timing_point(cell, series, transition, NO_LOAD, held=HELD)
                unit = plan.timing_unit(cell, series, point)
                layout.append((cell, series, transition, unit))
                if unit not in units:
                    units.append(unit)
            batches.append((plan.held_circuit(cell), 0, units))
        results = characteriser.run_units("disable", batches)
    finally:
        characteriser.close()

    delays = {}
    for cell, series, transition, unit in layout:
        [result] = results[unit]
        where = f"{STUDY}: {corner.name} {cell} {series.key} at {transition * 1e12:.5g} ps"
        if not result.ok:
            raise CharacteriseError(f"{where} failed: {'; '.join(result.errors)}")
        try:
            sample = series_sample(series, result.values, corner.vdd, plan.derate, config.dc["rail_pct"])
        except CharacteriseError as error:
            raise CharacteriseError(f"{where}: {error}") from None
        delays[(cell, series.key, transition)] = sample.delay
    return delays


def edge_delays(arc, transition, delays):
    """{edge: delay} of the second simulation, each edge the slowest of its series, as the tables hold it."""
    out = {}
    for edge in EDGES:
        candidates = [(series.key, Sample(delays[(arc.cell, series.key, transition)], 0.0))
                      for series in arc.group.series(output_edge=edge)]
        out[edge] = worst_state(candidates)[1].delay
    return out


def library_checks(config, kit, corner, path, written, expected, workers, build_dir):
    """The checks of one library at its corner."""
    bound, floor = config.studies["disable_error_pct"], config.studies["disable_error_ps"] * 1e-12
    top = written.header.default_max_transition
    if not top or top <= 0:
        raise CharacteriseError(f"{STUDY}: {path} has no default_max_transition")
    arcs = disable_arcs(config, written, path, expected)

    # one transition an arc, where its written edges lie furthest apart
    picked, points, loads = [], {}, {}
    for arc in arcs:
        try:
            transition, delays, share = pick_transition(arc.timing.cell_rise, arc.timing.cell_fall)
        except CharacteriseError as error:
            raise CharacteriseError(f"{STUDY}: {path} {arc.cell} {arc.name}: {error}") from None
        picked.append((arc, transition, delays, share))
        points.setdefault(arc.cell, []).extend((series, transition) for series in arc.group.series())
        if not arc.pin.max_capacitance:
            raise CharacteriseError(f"{STUDY}: {path} {arc.cell} {arc.pin.name} has no max_capacitance")
        loads.setdefault(arc.cell, {})[arc.pin.name] = arc.pin.max_capacitance

    second = second_simulation(config, kit, corner, points, top, loads, workers, build_dir)
    return [Check(corner.name, Path(path).name, arc.cell, arc.name, transition, delays,
                  edge_delays(arc, transition, second), share, bound, floor)
            for arc, transition, delays, share in picked]


def run(config, kit, corners, lib_dir, workers, build_dir, report, title, sample_dir=None):
    bound = config.studies["disable_error_pct"]
    lines = [title]
    checks = []
    for name in corners:
        corner = config.corner(name)
        libraries = [(*written_library(lib_dir, name, STUDY), config.build["cells"])]
        if sample_dir is not None:
            libraries.append((*written_library(sample_dir, name, STUDY, sample=True), config.build["sample_cells"]))
        for path, written, expected in libraries:
            found = library_checks(config, kit, corner, path, written, expected, workers,
                                   Path(build_dir) / "disable")
            lines.append(f"{name}: {path}")
            for check in found:
                lines += check.lines()
            checks += found
    missed = [check for check in checks if not check.ok]
    lines.append(f"bound {bound:g}% of the second simulation or {config.studies['disable_error_ps']:g} ps, output "
                 f"held at a quarter of the swing; "
                 f"{len(checks)} checks, {len(missed)} missed")
    finish(lines, report)
    return missed
