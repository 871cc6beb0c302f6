"""SDF 3.0 written from a calculation: one CELL an instance, an IOPATH a pin pair with the early delay
as min and the late delay as max."""

import re
from dataclasses import dataclass, field
from decimal import ROUND_HALF_EVEN, Decimal

from sourceslew.liberty import units
from sourceslew.timing.design import EDGES
from sourceslew.timing.graph import CalcError

# the six transitions of SDF in the order of an IOPATH's delay list
SLOTS = ("01", "10", "0Z", "Z1", "1Z", "Z0")
SLOT_OF = {("combinational", "rise"): "01", ("combinational", "fall"): "10",
           ("three_state_enable", "rise"): "Z1", ("three_state_enable", "fall"): "Z0",
           ("three_state_disable", "rise"): "0Z", ("three_state_disable", "fall"): "1Z"}
QUALIFIERS = {"rise": "posedge", "fall": "negedge"}
FEMTOSECOND = Decimal("1e-15")
IDENTIFIER = re.compile(r"[A-Za-z0-9_]")


@dataclass
class Entry:
    """One IOPATH: values {slot: {"min": s, "max": s}}, edge None for both input edges."""

    from_pin: str
    to_pin: str
    edge: str | None
    values: dict
    three_state: bool


@dataclass
class Cell:
    instance: str
    cell: str
    entries: list = field(default_factory=list)


def timescale(calculation):
    """(TIMESCALE text, seconds per unit) of the first library read."""
    text = calculation.libraries[0].time_unit
    if text is None:
        raise CalcError(f"{calculation.libraries[0].path}: no time_unit to give the SDF its TIMESCALE")
    key = re.sub(r"\s+", "", text).lower()
    return key, units.time_scale(key)


def decimals(scale):
    """Decimals of a written value, so that it lies within half a femtosecond of the calculator's."""
    return -(FEMTOSECOND / scale).adjusted()


def number_text(seconds, scale, places):
    value = (Decimal(repr(float(seconds))) / scale).quantize(Decimal(1).scaleb(-places), rounding=ROUND_HALF_EVEN)
    if value == 0:
        value = abs(value)
    return f"{value:f}"


def escaped(name):
    """An SDF identifier: every character but letters, digits and underscore after a backslash."""
    return "".join(character if IDENTIFIER.fullmatch(character) else "\\" + character for character in name)


def pair_delays(calculation):
    """{(instance, from pin, to pin): {(input edge, slot): {"min": s, "max": s}}}.

    Each value is taken over the live stages of the pin pair, the late pass's largest and the early
    pass's smallest. Where the constants leave no live stage for an input edge and slot, every stage
    of it counts, because OpenSTA annotates those arcs too."""
    found = {}
    for mode, delay_pass, pick in (("late", "max", max), ("early", "min", min)):
        gathered = {}
        for stage in calculation.stages[mode]:
            arc = stage.arc
            key = (arc.instance.name, arc.source.pin, arc.sink.pin)
            slot = SLOT_OF[arc.group.timing_type, stage.to_edge]
            live, every = gathered.setdefault(key, {}).setdefault((stage.from_edge, slot), ([], []))
            every.append(stage.delay)
            if stage.live:
                live.append(stage.delay)
        for key, slots in gathered.items():
            for transition, (live, every) in slots.items():
                found.setdefault(key, {}).setdefault(transition, {})[delay_pass] = pick(live or every)
    return found


def cells(calculation):
    """[Cell] in netlist order, each pin pair an Entry, or one for each input edge where an output
    transition follows from both edges."""
    delays = pair_delays(calculation)
    out = []
    for instance in calculation.netlist.instances:
        _, model = calculation.graph.cells[instance.name]
        cell = Cell(instance.name, model.name)
        for pin in model.pins:
            if pin.direction != "output":
                continue
            related = list(dict.fromkeys(group.related_pin for group in pin.timing))
            for name in related:
                transitions = delays.get((instance.name, name, pin.name))
                if transitions is None:
                    continue
                slots = [slot for _, slot in transitions]
                three_state = pin.three_state is not None
                if len(slots) == len(set(slots)):
                    values = {slot: value for (_, slot), value in transitions.items()}
                    cell.entries.append(Entry(name, pin.name, None, values, three_state))
                    continue
                for edge in EDGES:
                    values = {slot: value for (source, slot), value in transitions.items() if source == edge}
                    if values:
                        cell.entries.append(Entry(name, pin.name, edge, values, three_state))
        out.append(cell)
    return out


def _triple(value, scale, places):
    if value is None:
        return "()"
    return f"({number_text(value['min'], scale, places)}::{number_text(value['max'], scale, places)})"


def entry_text(entry, scale, places):
    source = escaped(entry.from_pin)
    if entry.edge is not None:
        source = f"({QUALIFIERS[entry.edge]} {source})"
    slots = SLOTS if entry.three_state else SLOTS[:2]
    triples = " ".join(_triple(entry.values.get(slot), scale, places) for slot in slots)
    return f"(IOPATH {source} {escaped(entry.to_pin)} {triples})"


def write(calculation, program, version):
    """The SDF text of a calculation."""
    unit, scale = timescale(calculation)
    places = decimals(scale)
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', f' (DESIGN "{calculation.netlist.module}")',
             f' (PROGRAM "{program}")', f' (VERSION "{version}")', " (DIVIDER /)", f" (TIMESCALE {unit})"]
    for cell in cells(calculation):
        lines += [" (CELL", f'  (CELLTYPE "{cell.cell}")', f"  (INSTANCE {escaped(cell.instance)})"]
        if cell.entries:
            lines += ["  (DELAY", "   (ABSOLUTE"]
            lines += [f"    {entry_text(entry, scale, places)}" for entry in cell.entries]
            lines += ["   )", "  )"]
        lines.append(" )")
    lines.append(")")
    return "\n".join(lines) + "\n"
