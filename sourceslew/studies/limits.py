"""Limits study: default_max_transition and max_capacitance against second simulations.

signoff does not simulate either figure. Both come from the pre-run's searches, and here each is
simulated again through the ordinary timing deck:

- max_capacitance: every series of the cell at the library's largest input transition and its
  max_capacitance. The slowest output transition must equal default_max_transition. A three-state
  output's max_capacitance is the total net capacitance, so its load capacitor is that less the
  written capacitance of the output for the series' edge, as in the characteriser. Its disable
  series are left out, because their transitions are written as scalar zero.
- default_max_transition: inv_1 driving a lumped capacitor of the fanout times inv_1's own pin
  capacitance (second route, measured here) instead of the fanout's instances, with an input of
  half of default_max_transition. Its output must come back at that half again, which is what the
  fanout settled to.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from sourceslew.characterise import prerun
from sourceslew.characterise.deck import quantise
from sourceslew.characterise.flow import Characteriser, CharacteriseError, PinCapacitance
from sourceslew.characterise.store import point_key
from sourceslew.studies import finish, written_library
from sourceslew.studies.pincap import second_route


@dataclass
class Check:
    corner: str
    figure: str
    written: float
    simulated: float
    bound_pct: float
    detail: str

    @property
    def error_pct(self):
        return 100.0 * abs(self.simulated - self.written) / self.written

    @property
    def ok(self):
        return self.error_pct <= self.bound_pct


def slowest(characteriser, cell, output, transition, load):
    """Slowest transition of an output over every series that switches it, with the series that gave it.
    load is the total net capacitance (index_2)."""
    requests = {cell: [(series, transition, load) for group in characteriser.groups[cell]
                       if group.output == output and not group.one_dimensional for series in group.series()]}
    if not requests[cell]:
        raise CharacteriseError(f"limits study: no input of {cell} switches {output}")
    failures = characteriser.simulate("limits", requests)
    if failures:
        raise CharacteriseError("; ".join(line for lines in failures.values() for line in lines))
    samples = [(characteriser.samples[point_key(series.key, "delay", transition, load)].transition, series.key)
               for series, _, _ in requests[cell]]
    return max(samples)


def pin_load(characteriser, cell, pin):
    """The written capacitance of a three-state output, set as the plan's own load of that pin so that
    each series' load capacitor is index_2 less it (R1). Returns the larger edge's figure."""
    if pin.rise_capacitance is None or pin.fall_capacitance is None:
        raise CharacteriseError(f"limits study: {cell} {pin.name} is three-state and has no rise_capacitance "
                                f"or no fall_capacitance")
    found = PinCapacitance(pin.rise_capacitance, pin.fall_capacitance, "written", "written")
    characteriser.plan.pin_loads.setdefault(cell, {})[pin.name] = found
    return found.capacitance


def table_limits(characteriser, short, cell, pin, max_load, light):
    """CellLimits of a written output whose series take their light-load transitions and delays at the
    fastest and the slowest input and their transition at the largest load from the written tables.
    These are the entries at the points where the pre-run measured them, so each point's step and
    window follow its own edge as in characterisation (ebufn_2 A to Z falling at 7330 ps and 47.8 fF,
    a 550 ps edge, moved 0.28% at a quarter of a step set from the light-load share alone)."""
    plan = characteriser.plan
    limits = prerun.CellLimits(max_load, light, [])
    for group in characteriser.groups[short]:
        if group.output != pin.name or group.one_dimensional:
            continue
        found = [timing for timing in pin.timing if timing.related_pin == group.pin and timing.when is None
                 and timing.timing_sense == group.sense and timing.timing_type == group.timing_type]
        if len(found) != 1:
            raise CharacteriseError(f"limits study: {cell.name} {pin.name} has {len(found)} written default groups "
                                    f"{group.key}, where one must")
        [timing] = found
        for series in group.series():
            edge = series.output_edge
            delay, slew = getattr(timing, f"cell_{edge}"), getattr(timing, f"{edge}_transition")
            if delay is None or slew is None or slew.index_2 is None:
                raise CharacteriseError(f"limits study: {cell.name} {group.key} has no cell_{edge} or "
                                        f"{edge}_transition of two dimensions")
            first, last = slew.index_1[0], slew.index_1[-1]
            limits.series[series.key] = (slew.values[0][0], slew.values[-1][-1],
                                         plan.external_load(short, series, slew.index_2[-1]))
            limits.delays[series.key] = (delay.values[0][0], delay.values[-1][0])
            limits.edges[series.key] = (plan.ramp(first, series.input_edge), slew.values[0][0],
                                        plan.ramp(last, series.input_edge), slew.values[-1][0])
    return limits


def corner_checks(config, kit, corner, written, characteriser, workers, build_dir):
    """The max_capacitance of every written output and default_max_transition at one corner."""
    settings = config.studies
    name = corner.name
    top = written.header.default_max_transition
    checks = []

    # max_capacitance of each written output; every output's limits are set first, because a point of
    # a cell with more than one output loads the others at loads up to their largest
    for cell in written.cells:
        short = cell.name.split("__")[-1]
        owns = {}
        for pin in cell.pins:
            if pin.direction != "output":
                continue
            if not pin.max_capacitance:
                raise CharacteriseError(f"limits study: {cell.name} {pin.name} has no max_capacitance")
            own = 0.0
            if pin.three_state is not None or pin.name in characteriser.plan.three_state(short):
                own = pin_load(characteriser, short, pin)
            characteriser.limits.setdefault(short, {})[pin.name] = table_limits(
                characteriser, short, cell, pin, quantise(pin.max_capacitance - own), settings["light_share"] * top)
            owns[pin.name] = own
        for pin in cell.pins:
            if pin.name not in owns:
                continue
            own = owns[pin.name]
            transition, series = slowest(characteriser, short, pin.name, top, pin.max_capacitance)
            included = f" ({own * 1e15:.5g} fF of it {pin.name}'s own)" if own else ""
            checks.append(Check(name, f"{short} {pin.name} max_capacitance", top, transition,
                                settings["max_capacitance_error_pct"],
                                f"{pin.max_capacitance * 1e15:.5g} fF{included} gives {transition * 1e12:.5g} ps "
                                f"({series})"))

    # default_max_transition by a lumped fanout
    pin = second_route(config, kit, corner, ["inv_1"], top, workers, Path(build_dir) / "limits")["inv_1"]["A"]
    load = quantise(config.prerun["fanout"] * pin.capacitance)
    half = quantise(top / config.prerun["max_transition_factor"])
    characteriser.limits["inv_1"] = {"Y": prerun.CellLimits(load, settings["light_share"] * top, [])}
    transition, series = slowest(characteriser, "inv_1", "Y", half, load)
    checks.append(Check(name, "default_max_transition", half, transition,
                        settings["max_transition_error_pct"],
                        f"inv_1 into {config.prerun['fanout']} x {pin.capacitance * 1e15:.4g} fF lumped, "
                        f"input {half * 1e12:.5g} ps, output {transition * 1e12:.5g} ps ({series})"))

    return checks


def run(config, kit, corners, lib_dir, workers, build_dir, report, title):
    checks = []
    lines = [title]
    for name in corners:
        corner = config.corner(name)
        path, written = written_library(lib_dir, name, "limits study")
        top = written.header.default_max_transition
        if not top or top <= 0:
            raise CharacteriseError(f"limits study: {path} has no default_max_transition")
        lines.append(f"{name}: {path}, default_max_transition {top * 1e12:.5g} ps")
        cells = [cell.name.split("__")[-1] for cell in written.cells]
        characteriser = Characteriser(config, kit, corner, sorted(set(cells) | {"inv_1"}), workers,
                                      Path(build_dir) / "limits", sys.stderr)
        characteriser.plan.max_transition = top
        try:
            checks += corner_checks(config, kit, corner, written, characteriser, workers, build_dir)
        finally:
            characteriser.close()

    for check in checks:
        verdict = "ok" if check.ok else "MISS"
        lines.append(f"  {check.corner} {check.figure}: {check.detail}; {check.error_pct:.2f}% "
                     f"against {check.written * 1e12:.5g} ps, bound {check.bound_pct}% {verdict}")
    missed = [check for check in checks if not check.ok]
    lines.append(f"{len(checks)} checks, {len(missed)} missed")
    finish(lines, report)
    return missed
