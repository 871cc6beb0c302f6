"""Z load study: signoff's arcs items on a three-state output, simulated again with the external capacitor
at index_2 less the output's own capacitance.

signoff's arcs check loads Z of ebufn_2 with index_2 as the external capacitor, where index_2 is the
total net capacitance with Z's own capacitance included, as OpenSTA sums it (R1, R2). Its Z items
therefore stand in signoff/pending under one 'tool:' row, and this study stands in for them: at every
point that signoff picked, the timing deck is run with the capacitor at index_2 less Z's capacitance
for the output edge and compared with the table, and with the capacitor at index_2, which must give
signoff's own ngspice value back.
"""

import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sourceslew.characterise.arcs import COMBINATIONAL
from sourceslew.characterise.flow import Characteriser, CharacteriseError, PinCapacitance
from sourceslew.liberty.lookup import bilinear
from sourceslew.characterise.store import point_key
from sourceslew.studies import finish, written_library

ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<figure>delay|slew)/(?P<pin>[^/~-]+)-(?P<output>[^/~-]+)"
                  r"(?:~(?P<sense>neg|pos))?/(?P<edge>rise|fall)(?P<between>/between)?$")
TEXT = re.compile(r"^the table gives (?P<table>-?[0-9.eE+-]+) ps at slew (?P<slew>[0-9.eE+-]+) ps \(a straight ramp\), "
                  r"load (?P<load>[0-9.eE+-]+) fF[;,]")
SENSES = {"neg": "negative_unate", "pos": "positive_unate"}
TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
          ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}


class StudyError(CharacteriseError):
    pass


@dataclass
class Item:
    """One signoff arcs item on a three-state output, as its report names and describes it."""
    name: str
    cell: str
    corner: str
    figure: str              # delay or slew
    pin: str
    output: str
    sense: str | None        # the group's sense where signoff names it
    edge: str                # output edge
    transition: float        # s
    load: float              # F, index_2
    table: float             # s, signoff's lookup
    ngspice: float           # s, signoff's simulation (the largest where it gives two)
    status: str


def parse_item(entry):
    """An Item from a report.json arcs item; None for an item that is not a delay or slew."""
    name = entry.get("name", "")
    match = ITEM.match(name)
    if match is None:
        return None
    text = TEXT.match(entry.get("text", ""))
    if text is None:
        raise StudyError(f"signoff arcs item {name}: cannot read its text {entry.get('text')!r}")
    simulated = entry.get("ngspice_ps")
    if not isinstance(simulated, list) or not simulated or not all(isinstance(value, (int, float)) for value in simulated):
        raise StudyError(f"signoff arcs item {name}: ngspice_ps is {simulated!r}")
    table = entry.get("table_ps")
    if not isinstance(table, (int, float)):
        raise StudyError(f"signoff arcs item {name}: table_ps is {table!r}")
    return Item(name, match["cell"], match["corner"], match["figure"], match["pin"], match["output"],
                SENSES.get(match["sense"]), match["edge"], float(text["slew"]) * 1e-12, float(text["load"]) * 1e-15,
                table * 1e-12, max(simulated) * 1e-12, entry.get("status", ""))


def read_items(signoff_dir, outputs):
    """The arcs items of the three-state outputs, {full cell name: [output pins]}, from report.json."""
    path = Path(signoff_dir) / "report.json"
    if not path.is_file():
        raise StudyError(f"Z load study: {path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"Z load study: {path} is not JSON: {error}") from None
    arcs = report.get("checks", {}).get("arcs") if isinstance(report.get("checks"), dict) else None
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise StudyError(f"Z load study: {path} holds no arcs check with items")
    items = []
    for entry in arcs["items"]:
        name = entry.get("name", "") if isinstance(entry, dict) else ""
        cell = name.split("/", 1)[0]
        if cell not in outputs:
            continue
        item = parse_item(entry)
        if item is not None and item.output in outputs[cell]:
            items.append(item)
    return items


def within(value, reference, error_pct, error_ps):
    return abs(value - reference) <= max(error_pct / 100.0 * abs(reference), error_ps * 1e-12)


@dataclass
class Result:
    item: Item
    written: float           # our table at the item's point
    own: float               # deck with index_2 less Z's capacitance
    tool: float              # deck with index_2 as the capacitor, signoff's way
    external: float          # the capacitor of `own` (F)
    error_pct: float
    error_ps: float
    bound_pct: float
    bound_ps: float

    @property
    def ok(self):
        return within(self.own, self.written, self.bound_pct, self.bound_ps)

    @property
    def reproduced(self):
        """signoff's ngspice value given back by the deck loaded signoff's way."""
        return within(self.tool, self.item.ngspice, self.bound_pct, self.bound_ps)


def lookup(timing, table_name, transition, load):
    """Our table's value at the item's point, by the same interpolation as the characteriser's."""
    table = getattr(timing, table_name)
    if table is None or table.index_2 is None:
        raise StudyError(f"the group from {timing.related_pin} has no two-dimensional {table_name}")
    return bilinear(list(table.index_1), list(table.index_2), table.values.tolist(), transition, load)


def group_of(cell_groups, item):
    """The characteriser's group that an item judges: its pin pair and, where signoff names one, its
    sense; disable groups are never simulated by signoff."""
    found = [group for group in cell_groups if group.pin == item.pin and group.output == item.output
             and group.timing_type != "three_state_disable" and (item.sense is None or group.sense == item.sense)]
    if len(found) != 1:
        raise StudyError(f"{item.name}: {len(found)} timing groups of the cell match, where one must")
    return found[0]


def written_group(cell, group):
    for pin in cell.pins:
        if pin.name != group.output:
            continue
        for timing in pin.timing:
            kind = timing.timing_type or COMBINATIONAL
            if timing.when is None and timing.related_pin == group.pin and timing.timing_sense == group.sense and kind == group.timing_type:
                return timing
    raise StudyError(f"{cell.name}: no written group {group.key}")


def slowest(characteriser, cell, group, edge, figure, transition, load):
    """The largest delay or transition over the group's series of that output edge at one point."""
    series_list = group.series(output_edge=edge)
    failures = characteriser.simulate("zload", {cell: [(series, transition, load) for series in series_list]})
    if failures:
        raise StudyError("; ".join(line for lines in failures.values() for line in lines))
    name = "delay" if figure == "delay" else "transition"
    values = [getattr(characteriser.samples[point_key(series.key, "delay", transition, load)], name)
              for series in series_list]
    return max(values)


def corner_results(config, kit, corner, written, items, workers, build_dir):
    bound_pct, bound_ps = config.studies["zload_error_pct"], config.studies["zload_error_ps"]
    cells = sorted({item.cell.split("__")[-1] for item in items})
    characteriser = Characteriser(config, kit, corner, cells, workers, build_dir, sys.stderr)
    by_name = {cell.name: cell for cell in written.cells}
    own, results = {}, []
    try:
        # the pre-run gives each point its step and window, as in characterisation; a build folder
        # that holds the characterisation's stored pre-run reuses it
        characteriser.dc_check(fanout=True)
        characteriser.prerun()
        if characteriser.plan.max_transition != written.header.default_max_transition:
            raise StudyError(f"Z load study: the pre-run at {corner.name} gives max_transition "
                             f"{characteriser.plan.max_transition * 1e12:.5g} ps, the library "
                             f"{written.header.default_max_transition * 1e12:.5g} ps")
        for item in items:
            if item.cell not in by_name:
                raise StudyError(f"{item.name}: {item.cell} is not in the library")
            cell = by_name[item.cell]
            short = cell.name.split("__")[-1]
            pin = next((pin for pin in cell.pins if pin.name == item.output), None)
            if pin is None or pin.rise_capacitance is None or pin.fall_capacitance is None or not pin.max_capacitance:
                raise StudyError(f"{item.name}: {item.output} has no rise_capacitance, fall_capacitance or "
                                 "max_capacitance in the library")
            own[short] = {item.output: PinCapacitance(pin.rise_capacitance, pin.fall_capacitance, "", "")}
            group = group_of(characteriser.groups[short], item)
            timing = written_group(cell, group)
            table = lookup(timing, TABLES[(item.figure, item.edge)], item.transition, item.load)

            # our convention, then signoff's, on the same sessions; a point's samples and runs are
            # keyed by index_2, so they are forgotten in between
            characteriser.plan.pin_loads = dict(own)
            characteriser.forget()
            ours = slowest(characteriser, short, group, item.edge, item.figure, item.transition, item.load)
            external = characteriser.plan.external_load(short, group.series(output_edge=item.edge)[0], item.load)
            characteriser.plan.pin_loads = {}
            characteriser.forget()
            theirs = slowest(characteriser, short, group, item.edge, item.figure, item.transition, item.load)
            results.append(Result(item, table, ours, theirs, external, 100.0 * abs(ours - table) / abs(table)
                                  if table else math.inf, abs(ours - table) * 1e12, bound_pct, bound_ps))
    finally:
        characteriser.close()
    return results


def run(config, kit, corners, lib_dir, workers, build_dir, report, title, signoff_dir):
    outputs = {kit.cell_name(name): list(cell.three_state) for name, cell in config.cells.items()
               if cell.three_state and name in config.build["cells"]}
    if not outputs:
        raise StudyError("Z load study: no built cell has a three-state output")
    items = read_items(signoff_dir, outputs)
    lines = [title, f"signoff run: {Path(signoff_dir) / 'report.json'}"]
    results = []
    for name in corners:
        path, written = written_library(lib_dir, name, "Z load study")
        chosen = [item for item in items if item.corner == name]
        for cell in outputs:
            if not any(item.cell == cell for item in chosen):
                raise StudyError(f"Z load study: signoff's report holds no delay or slew item of {cell} at {name}")
        lines.append(f"{name}: {path}, {len(chosen)} items")
        results += corner_results(config, kit, config.corner(name), written, chosen, workers, build_dir)
    missed = []
    for result in results:
        item = result.item
        verdict = "ok" if result.ok and result.reproduced else "MISS"
        lines.append(f"  {item.name} at {item.transition * 1e12:.5g} ps, index_2 {item.load * 1e15:.5g} fF: table "
                     f"{result.written * 1e12:.5g} ps, deck at {result.external * 1e15:.5g} fF {result.own * 1e12:.5g} ps "
                     f"({result.error_pct:.2f}%, {result.error_ps:.3g} ps); deck at {item.load * 1e15:.5g} fF "
                     f"{result.tool * 1e12:.5g} ps against signoff's {item.ngspice * 1e12:.5g} ps; {verdict}")
        if verdict != "ok":
            missed.append(result)
    bound = f"{results[0].bound_pct}% or {results[0].bound_ps} ps" if results else "none"
    lines.append(f"bound {bound}; {len(results)} items, {len(missed)} missed")
    finish(lines, report)
    return missed
