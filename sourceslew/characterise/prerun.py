"""Pre-run: max_transition from inv_1 driving a fanout of inv_1, and each cell's largest load.

Both searches are written as control loops, each one unit of a script. Every measure is printed
under a point id and read back by the strict parser; the bisection is then replayed here from the
printed values and must agree with what ngspice decided.
"""

import math
from dataclasses import dataclass, field

from sourceslew.characterise.deck import Unit, exact, level_lines, load_lines, node, quantise, spice_number


@dataclass
class CellLimits:
    """Limits of one output pin of a cell."""
    max_load: float          # total output capacitance at which the slowest edge reaches max_transition
    light_transition: float  # slowest output transition at the fastest input and lightest load
    bisection: list          # (load, measured transition) of every step of the series that set max_load
    # series key -> (light-load transition, transition at the series' own largest load, that load)
    series: dict = field(default_factory=dict)
    # series key -> (light-load delay at the fastest input, at the slowest input)
    delays: dict = field(default_factory=dict)
    # series key -> (fastest ramp, its light-load transition, slowest ramp, its light-load transition)
    edges: dict = field(default_factory=dict)


class PrerunError(RuntimeError):
    pass


@dataclass
class SeriesLoad:
    """The pre-run of one series: its own largest load and the transitions it measured."""
    key: str
    output: str
    max_load: float          # bottom of the series' bisection bracket
    steps: list              # (load, measured transition) of every step
    heavy: float             # transition at max_load
    light: float             # transition at the fastest input and lightest load
    light_delay: float       # delay at the fastest input and lightest load
    fast_ramp: float         # ramp of the fastest input
    slow_ramp: float         # ramp of the slowest input
    slow_light: float        # transition at the slowest input and lightest load
    slow_delay: float        # delay at the slowest input and lightest load


def output_limits(found, digits):
    """{output: CellLimits} from the series' own searches, in series order.

    An output's largest load is the least over the series that switch it, which is where the
    slowest of them reaches max_transition; the first series wins a tie.
    """
    by_output = {}
    for item in found:
        by_output.setdefault(item.output, []).append(item)
    out = {}
    for output, items in by_output.items():
        least = items[0]
        for item in items[1:]:
            if item.max_load < least.max_load:
                least = item
        out[output] = CellLimits(quantise(least.max_load, digits), max(item.light for item in items), least.steps,
                                 {item.key: (item.light, item.heavy, item.max_load) for item in items},
                                 {item.key: (item.light_delay, item.slow_delay) for item in items},
                                 {item.key: (item.fast_ramp, item.light, item.slow_ramp, item.slow_light)
                                  for item in items})
    return out


def slew_measure(name, output, edge, low, high, ident="$&id"):
    first, second = (low, high) if edge == "rise" else (high, low)
    return (f"meas tran {name}_{ident} trig v({output}) val={spice_number(first)} {edge}=last "
            f"targ v({output}) val={spice_number(second)} {edge}=last")


def fanout_unit(edge, slow_ramp, iterations, slew_levels, ramp_factor, divisor, window, vdd, hold):
    """Settle the output transition of the fanout stage: each input ramp is the last output's.

    Each transient runs for `window` input ramps. The points depend on each other, so the loop is
    one unit of `iterations` points.
    """
    start, end = (vdd, 0.0) if edge == "rise" else (0.0, vdd)
    low, high = slew_levels(edge)
    lines = [f"* fanout stage, output {edge}",
             "let pwl_a = vector(6)", "let pwl_a[0] = 0",
             f"let pwl_a[1] = {exact(start)}", f"let pwl_a[2] = {exact(hold)}", f"let pwl_a[3] = {exact(start)}",
             f"let pwl_a[5] = {exact(end)}",
             f"let ramp = {spice_number(slow_ramp)}", "let n = 0",
             f"while n < {iterations}",
             "  let id = @0@ + n",
             f"  let step = ramp / {divisor}",
             f"  let stop = ramp * {window}",
             "  echo @point $&id begin",
             f"  let pwl_a[4] = {exact(hold)} + ramp",
             "  alter @va[pwl] = pwl_a",
             "  tran $&step $&stop 0 $&step",
             "  " + slew_measure("slew", "y", edge, low, high),
             "  rusage trantime",
             "  echo @point $&id end",
             f"  let ramp = slew_$&id * {spice_number(ramp_factor)}",
             "  destroy all",
             "  let n = n + 1", "end"]
    return Unit(f"fanout {edge}", tuple(lines), tuple(("slew",) for _ in range(iterations)))


def bisection_unit(label, candidate, target, low_load, high_load, steps, hold, settle, divisor, pivot_load, *,
                   outputs, head=()):
    """Bisection on the load of one output for its output transition at the slow input.

    candidate: (levels, pin, ramp, output, edge, slew_levels); every output of the cell carries the
    step's load. The first step simulates the geometric middle of [low_load, high_load]; a step
    whose measured transition exceeds `target` (in measured seconds) lowers the top of the bracket,
    any other raises the bottom. The window grows with the load past `pivot_load`, or past the
    bracket's bottom once a step has passed there, since an edge grows about in proportion to its
    load. The time step stays that of an edge of `target`, because the bracket is decided by edges
    near it. A step taken from the grown window put clkbuf_8's edge at 556.5 fF at 773.56 ps at
    tt_025C_1v80, where the timing deck gives 737.95 ps.
    The point of step n is the unit's n-th point.
    """
    levels, pin, ramp, output, edge, (low, high) = candidate
    if output not in outputs:
        raise PrerunError(f"a bisection loads one output of {list(outputs)}, not {output}")
    lines = [f"let lo = {spice_number(low_load)}", f"let hi = {spice_number(high_load)}",
             "let n = 0", f"while n < {steps}",
             "  let load = sqrt(lo * hi)",
             f"  let window = {spice_number(target)}",
             f"  let base = {spice_number(pivot_load)}",
             "  if lo > base",
             "    let base = lo",
             "  end",
             "  if load > base",
             f"    let window = {spice_number(target)} * load / base",
             "  end"]
    lines += [f"  {line}" for line in level_lines(levels, pin, hold, ramp) + load_lines(outputs, "load")]
    lines += ["  let id = @0@ + n",
              f"  let stop = {spice_number(hold + ramp)} + {settle} * window",
              f"  let step = {spice_number(quantise((ramp + target) / divisor))}",
              "  echo @point $&id begin",
              "  tran $&step $&stop 0 $&step",
              "  " + slew_measure("slew", node(output), edge, low, high),
              "  let load_$&id = load", "  print load_$&id",
              "  rusage trantime",
              "  echo @point $&id end",
              f"  if slew_$&id > {spice_number(target)}", "    let hi = load", "  else", "    let lo = load", "  end",
              "  destroy all",
              "  let n = n + 1", "end"]
    return Unit(label, tuple(lines), tuple(("slew", "load") for _ in range(steps)), tuple(head))


def replay_bisection(results, step_ids, target, low_load, high_load):
    """Redo the bisection from the printed values; fails where ngspice's loads disagree.

    Returns (low, high, [(load, worst slew)], slews of every candidate at the load `low`).
    """
    low, high = low_load, high_load
    steps = []
    at_low = None
    for ids in step_ids:
        for item in ids:
            if not results[item].ok:
                raise PrerunError(f"bisection point {item} failed: {'; '.join(results[item].errors)}")
        load = math.sqrt(low * high)
        printed = results[ids[0]].values["load"]
        if abs(printed - load) > 1e-5 * load:
            raise PrerunError(f"bisection step loads disagree: ngspice {printed:.6e}, replay {load:.6e}")
        slews = [results[item].values["slew"] for item in ids]
        worst = max(slews)
        steps.append((load, worst))
        if worst > target:
            high = load
        else:
            low = load
            at_low = slews
    if low == low_load:
        raise PrerunError(f"the output transition exceeds max_transition at every load down to {low_load:.3e} F")
    return low, high, steps, at_low
