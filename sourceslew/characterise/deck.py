"""Filling the per-cell deck templates with a .control loop over points."""

import hashlib
from dataclasses import dataclass, field
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "decks"


def quantise(value, digits=5):
    """Round to the significant digits that ngspice's $& substitution keeps exactly."""
    return float(f"{value:.{digits - 1}e}")


def spice_number(value):
    return f"{value:.5g}"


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


def template_path(cell):
    short = cell.split("__")[-1]
    path = DECKS / f"{short}.sp"
    if not path.is_file():
        raise DeckError(f"cell {short} has no deck template: {path} is missing")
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


@dataclass
class Measures:
    """The measure lines of one kind of point, with {id} and the point's numbers substituted."""
    names: list
    lines: list


@dataclass
class Block:
    """Points that share their measure statements: one loop in the deck."""
    label: str
    points: list
    measures: Measures
    analysis: str = "tran"   # tran or op


@dataclass
class Deck:
    cell: str
    corner: str
    text: str
    expected: dict = field(default_factory=dict)   # point id -> measure names

    @property
    def hash(self):
        return hashlib.sha256(self.text.encode()).hexdigest()[:16]


# Vectors made by let or compose after the first analysis belong to that analysis's plot and are
# lost at the next one, so every working vector is made in the const plot before any analysis.
WORKING_VECTORS = ("k", "id", "ramp", "load", "step", "stop", "endat", "n", "lo", "hi", "window", "worst")


def exact(value):
    """A number written in full, for values that ngspice reads from the deck text."""
    return repr(float(value))


def pwl_vector(pin):
    return f"pwl_{node(pin)}"


def set_levels(levels, switching, hold):
    """Lines that give every input its start level; the switching pin's ramp end is left to the loop.

    alter changes a source in place, so no reset is needed and the models stay loaded. The analyses
    start from a fresh operating point, so a point does not depend on the points before it.
    """
    lines = []
    for pin, (start, end) in levels.items():
        if pin == switching:
            vector = pwl_vector(pin)
            lines += [f"let {vector}[1] = {exact(start)}", f"let {vector}[2] = {exact(hold)}",
                      f"let {vector}[3] = {exact(start)}", f"let {vector}[5] = {exact(end)}"]
        elif start != end:
            raise ValueError(f"input {pin} moves from {start} to {end} but is not the switching pin")
        else:
            lines.append(f"alter @{driver(pin)}[pwl] = [ 0 {exact(start)} 1 {exact(start)} ]")
    return lines


def ramp_lines(pin, hold, ramp="ramp"):
    """Lines that end the switching pin's ramp at hold plus the vector `ramp` and apply it."""
    vector = pwl_vector(pin)
    return [f"let {vector}[4] = {exact(hold)} + {ramp}", f"alter @{driver(pin)}[pwl] = {vector}"]


def load_lines(outputs, load="load"):
    """Lines that give every output's capacitor the load: an output that is not measured carries the
    same load as the one that is, as signoff's arcs check loads them (R27)."""
    return [f"alter {capacitor(output)} = {load}" for output in outputs]


def end_time(point):
    """Where the output's final level is read: a step before the stop, and at least a thousandth of
    the window, because a step below the fifth digit of the stop rounds to the stop itself, which
    the transient may not reach (mux2i_1 at ss_n40C_1v28, a 1.2 ps step in a 13 ns window)."""
    return quantise(point.stop - max(point.step, 1e-3 * point.stop))


def control_loop(block, prefix, hold, outputs):
    """A while loop over the block's points: alter of the ramp and the load, analysis, measures.

    outputs: the cell's output pins, each of which carries the point's load.
    Returns (vectors to compose before any analysis, loop lines).
    """
    points = block.points
    uniform = all(point.levels == points[0].levels and point.pin == points[0].pin
                  and point.output == points[0].output for point in points)
    if not uniform:
        raise ValueError(f"{block.label}: points of one loop must share their input levels, switching pin "
                         f"and loaded output")
    if points[0].output is not None and points[0].output not in outputs:
        raise ValueError(f"{block.label}: loads output {points[0].output}, which is not one of {list(outputs)}")
    switching = points[0].pin if block.analysis == "tran" else None
    lines = [f"* {block.label}"] + set_levels(points[0].levels, switching, hold)

    columns = {"id": [point.id for point in points]}
    if block.analysis == "tran":
        columns.update(ramp=[point.ramp for point in points], load=[point.load for point in points],
                       step=[point.step for point in points], stop=[point.stop for point in points],
                       endat=[end_time(point) for point in points])
    # compose of a single value gives a scalar, which cannot be indexed, so one point is written out
    single = len(points) == 1
    vectors = []
    if single:
        for column, values in columns.items():
            lines.append(f"let {column} = {spice_number(values[0])}")
        indent = ""
    else:
        for column, values in columns.items():
            vectors.append(f"compose {prefix}_{column} values " + " ".join(spice_number(v) for v in values))
        lines += ["let k = 0", f"while k < length({prefix}_id)"]
        lines += [f"  let {column} = {prefix}_{column}[k]" for column in columns]
        indent = "  "

    body = ["echo @point $&id begin"]
    if block.analysis == "tran":
        body += ramp_lines(switching, hold) + load_lines(outputs) + ["tran $&step $&stop 0 $&step"]
    else:
        body += ["op"]
    body += list(block.measures.lines)
    body.append("echo @point $&id end")
    lines += [indent + line for line in body]
    if not single:
        lines += ["  let k = k + 1", "end"]
    return vectors, lines


def fill(template, corner, models, subckt_file, control, extra=None, vectors=(), pins=()):
    """Deck text from a template: kit, corner and the .control body substituted.

    pins: the inputs whose PWL the control body sets from a vector.
    """
    text = Path(template).read_text()
    head = (["set noaskquit"] + [f"let {name} = 0" for name in WORKING_VECTORS]
            + [f"let {pwl_vector(pin)} = vector(6)" for pin in pins] + list(vectors))
    fields = {
        "CORNER": corner.name,
        "MODELS": str(models),
        "PROCESS": corner.process,
        "SUBCKT": str(subckt_file),
        "TEMP": spice_number(corner.temp),
        "VDD": spice_number(corner.vdd),
        "CONTROL": "\n".join(head + ["echo @deck begin"] + list(control) + ["echo @deck end", "quit"]),
    }
    fields.update(extra or {})
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = [word for word in text.split() if word.startswith("@") and word.endswith("@") and len(word) > 2]
    if leftover:
        raise ValueError(f"unfilled fields {leftover} in deck template {template}")
    return text


def build(cell, corner, models, subckt_file, blocks, hold, outputs):
    """Deck for one cell, corner and worker, with the measures expected of each point.

    Every block sets every input, and every point every output's load, so nothing is carried over
    from the block before.
    """
    control = []
    vectors = []
    expected = {}
    pins = None
    for index, block in enumerate(blocks):
        if not block.points:
            continue
        block_pins = sorted(block.points[0].levels)
        if pins is not None and block_pins != pins:
            raise ValueError(f"{block.label}: sets inputs {block_pins}, where the deck's other blocks set {pins}")
        pins = block_pins
        block_vectors, lines = control_loop(block, f"b{index}", hold, outputs)
        vectors += block_vectors
        control += lines
        for point in block.points:
            if point.id in expected:
                raise ValueError(f"point id {point.id} appears twice in one deck")
            expected[point.id] = list(block.measures.names)
    text = fill(template_path(cell), corner, models, subckt_file, control, vectors=vectors, pins=pins or ())
    return Deck(cell, corner.name, text, expected)
