"""Deck templates filled as circuits, and the control scripts sourced into them.

A circuit is a cell's deck template with the corner, the models and the subckt filled in. It is
loaded once per ngspice session. A script holds units: a unit is one stored result, either one
point written out in full or a loop whose points depend on each other (a bisection). The k-th
point of a unit is written @k@ in its lines and numbered when the script is put together, so a
unit's key does not depend on where it lands.
"""

import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "decks"

_TOKEN = re.compile(r"@(\d+)@")


def quantise(value, digits=5):
    """Round to the significant digits that ngspice's $& substitution keeps exactly."""
    return float(f"{value:.{digits - 1}e}")


def spice_number(value):
    return f"{value:.5g}"


def exact(value):
    """A number written in full, for values that ngspice reads from the script text."""
    return repr(float(value))


def node(pin):
    return pin.lower()


def driver(pin):
    return f"v{pin.lower()}"


def probe(pin):
    return f"v{pin.lower()}p"


def capacitor(output):
    """The load capacitor of an output pin in a deck template."""
    return f"cl{output.lower()}"


class DeckError(ValueError):
    pass


def template_path(cell, held=False):
    """A cell's deck template, or with `held` the second template of a cell with a three-state output,
    in which a source holds that output."""
    short = cell.split("__")[-1]
    path = DECKS / f"{short}{'_held' if held else ''}.sp"
    if not path.is_file():
        what = "a three-state output and no deck template that holds it" if held else "no deck template"
        raise DeckError(f"cell {short} has {what}: {path} is missing")
    return path


@dataclass
class Point:
    """One transient of a series. Levels map each input pin to its start and end voltage."""
    id: int
    levels: dict
    pin: str                 # switching input, None for a DC vector
    ramp: float = 0.0        # 0 to 100% duration of the input ramp (s)
    load: float = 0.0        # external capacitor (F)
    step: float = 0.0        # largest transient step (s)
    stop: float = 0.0        # transient stop time (s)
    output: str = None       # output measured, None for a point that measures no output edge
    max_step: float = None   # largest step where it differs from the printing step
    others: tuple = None     # (output, capacitor in F) of the outputs that carry a load of their own


@dataclass
class Measures:
    """The measure lines of one kind of point: its id is written @0@, the time at which the final level
    is read @endat@ and the stop time @stop@."""
    names: list
    lines: list


@dataclass(frozen=True)
class Unit:
    """Control lines of one stored result and the measure names of each of its points.

    head holds the lines that set the circuit up for the unit, such as an initial condition and the
    reset that takes it up. A script writes a head once for each run of units that share it.
    """
    label: str
    lines: tuple
    names: tuple             # one list of measure names per point
    head: tuple = ()

    def render(self, first):
        return [_TOKEN.sub(lambda match: str(first + int(match.group(1))), line) for line in self.lines]

    def key(self, circuit):
        """Hash of the circuit (deck, subckt, ngspice initialisation) and of the unit's head and lines."""
        text = "\n".join([circuit, *self.head, *self.lines])
        return hashlib.sha256(text.encode()).hexdigest()[:20]


# Vectors made by let after the first analysis belong to that analysis's plot and are lost with it,
# so the working vectors of the loops are made in the const plot before any analysis.
WORKING_VECTORS = ("id", "ramp", "load", "step", "stop", "n", "lo", "hi", "base", "window")


def level_lines(levels, switching, hold, ramp):
    """alter lines that set every input: the switching pin ramps after the hold, the others stay."""
    lines = []
    for pin, (start, end) in levels.items():
        if pin == switching:
            vector = [0.0, start, hold, start, hold + ramp, end]
        elif start != end:
            raise ValueError(f"input {pin} moves from {start} to {end} but is not the switching pin")
        else:
            vector = [0.0, start, 1.0, start]
        lines.append(f"alter @{driver(pin)}[pwl] = [ " + " ".join(exact(value) for value in vector) + " ]")
    return lines


def load_lines(outputs, load, others=None):
    """Lines that give every output's capacitor the load, or for an output named in `others`, the
    (output, capacitor) pairs, its own. load is a number or the name of a vector."""
    value = load if isinstance(load, str) else exact(load)
    own = dict(others or ())
    unknown = sorted(set(own) - set(outputs))
    if unknown:
        raise ValueError(f"loads {unknown}, which are not outputs of the deck {list(outputs)}")
    return [f"alter {capacitor(output)} = {exact(own[output]) if output in own else value}" for output in outputs]


def end_time(point):
    """Where the output's final level is read: a step before the stop, and at least a thousandth of
    the window, because a step below the fifth digit of the stop rounds to the stop itself, which
    the transient may not reach (mux2i_1 at ss_n40C_1v28, a 1.2 ps step in a 13 ns window)."""
    return quantise(point.stop - max(point.step, 1e-3 * point.stop))


def tran_line(point):
    largest = point.step if point.max_step is None else point.max_step
    return f"tran {spice_number(point.step)} {spice_number(point.stop)} 0 {spice_number(largest)}"


def point_unit(label, point, measures, outputs, hold, analysis="tran", head=()):
    """One point written out: every input's level, the ramp and the load, the analysis, the measures.

    outputs are the load capacitors of the circuit, none where a source holds the output. The plots
    are destroyed after the measures, because ngspice keeps every analysis's vectors (about 3 MB a
    point for a21oi_1) until its process ends.
    """
    if point.output is not None and point.output not in outputs:
        raise ValueError(f"{label}: loads output {point.output}, which is not one of {list(outputs)}")
    lines = ["echo @point @0@ begin"]
    if analysis == "tran":
        lines += level_lines(point.levels, point.pin, hold, point.ramp) + load_lines(outputs, point.load, point.others)
        lines.append(tran_line(point))
        values = {"endat": spice_number(end_time(point)), "stop": spice_number(point.stop)}
    else:
        lines += level_lines(point.levels, None, hold, 0.0) + ["op"]
        values = {}
    for line in measures.lines:
        for name, value in values.items():
            line = line.replace(f"@{name}@", value)
        lines.append(line)
    lines += ["destroy all", "echo @point @0@ end"]
    return Unit(label, tuple(lines), (tuple(measures.names),), tuple(head))


def script_head(options):
    """The lines that open every script. Options outlive a script and take effect at a reset, so each
    script sets every one of them and sets the circuit up again. options: (name, value) pairs."""
    return ["option " + " ".join(f"{name}={spice_number(value)}" for name, value in options), "reset"]


def script_text(units, options, first=0, tail=()):
    """A script of the units, its points numbered from `first`: (text, {id: names}, [first id of each]).

    tail: (lines, unit) run last, after lines of its own such as other options and a reset.
    """
    lines = ["*ng_script", *script_head(options), "setplot const"] + [f"let {name} = 0" for name in WORKING_VECTORS]
    lines.append("echo @deck begin")
    expected, starts = {}, []
    point = first
    # a parameter set by alterparam outlives a reset, so a unit's head is written only where it
    # differs from the head in force
    current = None
    for head, unit in [((), unit) for unit in units] + list(tail):
        starts.append(point)
        lines += list(head)
        if unit.head and unit.head != current:
            lines += list(unit.head)
            current = unit.head
        lines.append(f"* {unit.label}")
        lines += unit.render(point)
        for names in unit.names:
            expected[point] = list(names)
            point += 1
    lines.append("echo @deck end")
    return "\n".join(lines) + "\n", expected, starts


def fill(template, corner, models, subckt_file, extra=None):
    """The circuit of a deck template, with kit, corner and subckt filled in and a control block that
    only marks the end of the load."""
    text = Path(template).read_text()
    fields = {
        "CORNER": corner.name,
        "MODELS": str(models),
        "PROCESS": corner.process,
        "SUBCKT": str(subckt_file),
        "TEMP": spice_number(corner.temp),
        "VDD": spice_number(corner.vdd),
        "CONTROL": "set noaskquit\necho @circuit loaded",
    }
    fields.update(extra or {})
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = [word for word in text.split() if word.startswith("@") and word.endswith("@") and len(word) > 2]
    if leftover:
        raise ValueError(f"unfilled fields {leftover} in deck template {template}")
    return text
