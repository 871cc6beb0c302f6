"""Pin capacitance study: each written rise_capacitance and fall_capacitance against a second route.

The second simulation keeps the definition (charge over swing, the largest over the sensitising
side states) and changes the route: the current is taken through the 0 V probe in series with the
pin instead of from the driving source, the ramp is longer and the light load is another. A
three-state output is ramped by its source in the held circuit with the driver off, as in the
pre-run, and its current is taken through that source's probe.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from sourceslew.characterise.flow import Characteriser, CharacteriseError
from sourceslew.studies import finish, written_library


@dataclass
class Comparison:
    corner: str
    cell: str
    pin: str
    edge: str
    written: float           # F, from the library file
    second: float            # F, second route
    state: str

    @property
    def error_pct(self):
        return 100.0 * abs(self.written - self.second) / self.second

    def ok(self, bound_pct):
        return self.error_pct <= bound_pct


def compare(corner, cell, written_pins, second, bound_pct):
    """Comparisons of every pin and edge of the second route; a pin or figure missing from the library
    fails, and so does a written pin that the second route did not measure."""
    unmeasured = sorted(set(written_pins) - set(second))
    if unmeasured:
        raise CharacteriseError(f"{cell} at {corner}: the second route measured no {', '.join(unmeasured)}")
    out = []
    for pin, value in second.items():
        if pin not in written_pins:
            raise CharacteriseError(f"{cell} at {corner}: pin {pin} is missing from the library")
        written = written_pins[pin]
        for edge, measured, state in (("rise", value.rise, value.rise_state), ("fall", value.fall, value.fall_state)):
            figure = getattr(written, f"{edge}_capacitance")
            if figure is None:
                raise CharacteriseError(f"{cell} at {corner}: pin {pin} has no {edge}_capacitance")
            out.append(Comparison(corner, cell, pin, edge, figure, measured, state))
    return out


def second_route(config, kit, corner, cells, max_transition, workers, build_dir):
    """Second-route pin capacitances of each cell: {cell: {pin: PinCapacitance}}."""
    settings = config.capacitance
    characteriser = Characteriser(config, kit, corner, cells, workers, build_dir, sys.stderr)
    characteriser.plan.max_transition = max_transition
    ramp = settings["ramp_ps"] * 1e-12 * settings["check_ramp_ratio"]
    plan = characteriser.plan
    batches, inputs, outputs = [], {}, {}
    for cell in characteriser.cells:
        inputs[cell] = plan.capacitance_units(cell, ramp, settings["check_load_ff"] * 1e-15, "probe")
        batches.append((plan.circuit(cell), 0, [unit for unit, _ in inputs[cell]]))
        if cell in plan.held:
            outputs[cell] = plan.output_capacitance_units(cell, ramp, "probe")
            batches.append((plan.held_circuit(cell), 0, [unit for unit, _ in outputs[cell]]))
    try:
        results = characteriser.run_units("pincap", batches)
    finally:
        characteriser.close()

    found = {}
    for cell, units in inputs.items():
        found[cell] = characteriser.pin_capacitance(cell, [(results[unit][0], item) for unit, item in units], "probe")
        if cell in outputs:
            found[cell].update(characteriser.pin_capacitance(
                cell, [(results[unit][0], item) for unit, item in outputs[cell]], "probe",
                list(plan.three_state(cell))))
    return found


def run(config, kit, corners, lib_dir, workers, build_dir, report, title):
    bound = config.capacitance["check_error_pct"]
    lines = [title]
    missed = []
    for name in corners:
        corner = config.corner(name)
        path, written = written_library(lib_dir, name, "pin capacitance study")
        cells = [cell.name.split("__")[-1] for cell in written.cells]
        if not cells:
            raise CharacteriseError(f"pin capacitance study: {path} holds no cell")
        second = second_route(config, kit, corner, cells, written.header.default_max_transition, workers,
                              Path(build_dir) / "pincap")
        lines.append(f"{name}: {path}")
        for cell in written.cells:
            short = cell.name.split("__")[-1]
            pins = {pin.name: pin for pin in cell.pins
                    if pin.direction == "input" or pin.three_state is not None or pin.name in second[short]}
            for item in compare(name, short, pins, second[short], bound):
                verdict = "ok" if item.ok(bound) else "MISS"
                lines.append(f"  {short} {item.pin} {item.edge}: written {item.written * 1e15:.4f} fF, "
                             f"second route {item.second * 1e15:.4f} fF ({item.state}), "
                             f"{item.error_pct:.2f}% {verdict}")
                if not item.ok(bound):
                    missed.append(item)
    lines.append(f"bound {bound}% of the second route; {len(missed)} missed")
    finish(lines, report)
    return missed
