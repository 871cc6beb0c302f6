"""Dcalc agreement study: every stage of the calculator against OpenSTA's report_dcalc on the same
Liberty, netlist and SDC, on each written library and on its copy rewritten in ps and fF.

A stage is one timing arc of one timing group of one instance from one input edge to one output edge
in one pass. Its delay and its own output slew must be within 1% of OpenSTA's value or 0.5 ps,
whichever is larger, and the ps and fF copy must give the seconds of the ns and pF library within the
same bound. A stage that one side times and the other does not is a miss, and so is a stage that one
side searches for arrivals and the other drops under the constants. Every output port's latest and
earliest arrival of each edge must agree with report_checks within the same bound. OpenSTA's report is
read strictly: a warning, an unparsed line, or a missing or repeated section, pin pair, edge or pass
stops the study.
"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from sourceslew.characterise import library as characterised
from sourceslew.liberty import units
from sourceslew.liberty.function import Function, FunctionError, vectors
from sourceslew.liberty.rescale import rescale
from sourceslew.studies import finish
from sourceslew.timing import calc
from sourceslew.timing.netlist import read_verilog
from sourceslew.timing.sdc import read_sdc

TCL = Path(__file__).resolve().parent.parent / "tcl" / "dcalc.tcl"
COMMAND = "sta -no_init -no_splash -exit sourceslew/tcl/dcalc.tcl"

# bound: 1% of OpenSTA's value or 0.5 ps, whichever is larger
SHARE = 0.01
FLOOR = 0.5e-12

# variant: (SDC suffix, units of the library copy or None for the written file)
VARIANTS = {"ns_pf": (".sdc", None), "ps_ff": (".ps_ff.sdc", ("1ps", (1, "ff")))}
QUANTITIES = ("delay", "slew")
PASSES = ("max", "min")
EDGES = ("rise", "fall")

# report_dcalc's transitions: a three-state output going to Z from 0 is timed as a rise, from 1 as a fall
TRANSITIONS = {"^": "rise", "v": "fall", "Z1": "rise", "Z0": "fall", "0Z": "rise", "1Z": "fall"}
KINDS = {"combinational": ("^", "v"), "tristate enable": ("Z1", "Z0"), "tristate disable": ("0Z", "1Z")}
SENSES = ("positive_unate", "negative_unate", "non_unate")
UNIT_NAMES = ("time", "capacitance", "resistance", "voltage", "current", "power", "distance")
NUMBER = r"-?\d+\.\d+"
TABLE_LINES = [re.compile(pattern) for pattern in (
    rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}",
    r"\.+|v?\s*-+|Table is indexed by",
    rf"(-------|\|)? *(input_net_transition|total_output_net_capacitance) = {NUMBER}",
    rf"\|?\s*{NUMBER}(\s+{NUMBER})*",
    rf"({NUMBER} )?\|(\s+{NUMBER})+",
    rf"(Table value|Table value constant|PVT scale factor|Driver waveform slew) = {NUMBER}",
)]


class DcalcError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Key:
    instance: str
    from_pin: str
    to_pin: str
    from_edge: str
    to_edge: str
    delay_pass: str
    when: str = ""           # the group's when as the library writes it, empty for a group without one

    def text(self):
        when = f" when {self.when}" if self.when else ""
        return f"{self.instance} {self.from_pin}->{self.to_pin}{when} {self.from_edge}->{self.to_edge} {self.delay_pass}"


@dataclass(frozen=True)
class Values:
    delay: float             # s
    slew: float              # s, the arc's own output slew
    live: bool = True        # the arc carries arrivals, not only its slew


@dataclass(frozen=True)
class Comparison:
    variant: str
    corner: str
    case: str
    key: Key
    quantity: str
    ours: float
    theirs: float

    @property
    def error(self):
        return abs(self.ours - self.theirs)

    @property
    def bound(self):
        return bound(self.theirs)

    @property
    def share(self):
        return self.error / self.bound

    @property
    def missed(self):
        return self.error > self.bound

    @property
    def percent(self):
        if self.theirs == 0:
            return 0.0 if self.error == 0 else float("inf")
        return 100 * self.error / abs(self.theirs)


def bound(reference):
    return max(SHARE * abs(reference), FLOOR)


# OpenSTA's report


def timed_edges(kind, sense):
    """(input edge, output edge) pairs that OpenSTA 3.1.0 times for a group of this type and sense."""
    if kind == "combinational":
        return {"positive_unate": {("rise", "rise"), ("fall", "fall")},
                "negative_unate": {("rise", "fall"), ("fall", "rise")}}.get(
            sense, {(source, sink) for source in EDGES for sink in EDGES})
    inputs = {"positive_unate": ("rise",), "negative_unate": ("fall",)}.get(sense, EDGES)
    return {(source, sink) for source in inputs for sink in EDGES}


def sections(text):
    """[(marker words, lines)] of a run of dcalc.tcl, up to its end marker."""
    bad = [line.strip() for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    if bad:
        raise DcalcError(f"OpenSTA: {bad[0]}" + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    found = []
    ended = False
    for line in text.splitlines():
        if ended:
            if line.strip():
                raise DcalcError(f"unparsed line {line!r} after the end marker")
        elif line == "@end":
            ended = True
        elif line.startswith("@"):
            found.append((line[1:].split(), []))
        elif found:
            found[-1][1].append(line)
        elif line.strip():
            raise DcalcError(f"unparsed line {line!r} before the first marker")
    if not ended:
        raise DcalcError("OpenSTA stopped before the end marker")
    return found


def time_scale(lines):
    """Seconds per time unit, from report_units."""
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r" (\w+) (\S+)", line)
        if match is None or match.group(1) not in UNIT_NAMES or match.group(1) in found:
            raise DcalcError(f"report_units: unparsed line {line!r}")
        found[match.group(1)] = match.group(2)
    if "time" not in found:
        raise DcalcError("report_units printed no time unit")
    try:
        return units.time_scale(found["time"])
    except ValueError as error:
        raise DcalcError(f"report_units: {error}") from None


def parse_groups(lines, where, from_pin, to_pin):
    """[(sense, type, {(input edge, output edge): (delay text, slew text)})] of one report_dcalc."""
    groups = []
    header = {}
    arc = None
    for line in lines:
        text = line.strip()
        if not text:
            continue
        found = re.fullmatch(r"(Library|Cell|Arc sense|Arc type): (.+)", text)
        if found:
            if found.group(1) == "Library":
                header, arc = {}, None
            if found.group(1) in header:
                raise DcalcError(f"{where}: {found.group(1)} twice in a group: {line!r}")
            header[found.group(1)] = found.group(2)
            continue
        found = re.fullmatch(r"(\S+) ([\^v]) -> (\S+) (\S+)", text)
        if found:
            start, mark, end, transition = found.groups()
            sense, kind = header.get("Arc sense"), header.get("Arc type")
            if set(header) != {"Library", "Cell", "Arc sense", "Arc type"}:
                raise DcalcError(f"{where}: an arc before its library, cell, sense and type: {line!r}")
            if sense not in SENSES or kind not in KINDS:
                raise DcalcError(f"{where}: a group of sense {sense!r} and type {kind!r}: {line!r}")
            if (start, end) != (from_pin, to_pin) or transition not in KINDS[kind]:
                raise DcalcError(f"{where}: unparsed line {line!r}")
            if not groups or groups[-1][3] is not header:
                groups.append((sense, kind, {}, header))
            edges = (TRANSITIONS[mark], TRANSITIONS[transition])
            if edges in groups[-1][2]:
                raise DcalcError(f"{where}: {edges[0]} to {edges[1]} twice in a group: {line!r}")
            arc = groups[-1][2][edges] = {}
            continue
        found = re.fullmatch(rf"(Delay|Slew) = ({NUMBER})", text)
        if found and arc is not None:
            if found.group(1) in arc:
                raise DcalcError(f"{where}: {found.group(1)} twice in an arc: {line!r}")
            arc[found.group(1)] = found.group(2)
            continue
        if arc is None or not any(pattern.fullmatch(text) for pattern in TABLE_LINES):
            raise DcalcError(f"{where}: unparsed line {line!r}")
    if not groups:
        raise DcalcError(f"{where}: no arc reported")
    out = []
    for sense, kind, arcs, _ in groups:
        for edges, values in arcs.items():
            for name in ("Delay", "Slew"):
                if name not in values:
                    raise DcalcError(f"{where}: no {name} for {edges[0]} to {edges[1]} ({sense}, {kind})")
        missing = sorted(timed_edges(kind, sense) - set(arcs))
        if missing:
            raise DcalcError(f"{where}: no {missing[0][0]} to {missing[0][1]} in the {sense} {kind} group")
        extra = sorted(set(arcs) - timed_edges(kind, sense))
        if extra:
            raise DcalcError(f"{where}: {extra[0][0]} to {extra[0][1]} in the {sense} {kind} group")
        out.append((sense, kind, {edges: (values["Delay"], values["Slew"]) for edges, values in arcs.items()}))
    return out


# OpenSTA's sim_timing_sense: the transitions that an arc keeps under the constants
SIM_SENSES = {"positive_unate": {("rise", "rise"), ("fall", "fall")},
              "negative_unate": {("rise", "fall"), ("fall", "rise")},
              "non_unate": None, "unknown": None, "none": set()}
ROLES = {"combinational": "combinational", "tristate_enable": "tristate enable",
         "tristate_disable": "tristate disable"}
TIMING_TYPES = {"combinational": "combinational", "tristate enable": "three_state_enable",
                "tristate disable": "three_state_disable"}


def same_condition(first, second):
    """Whether two condition strings are the same function (OpenSTA writes A1*!A2 for A1&!A2)."""
    one, other = Function(first), Function(second)
    names = sorted(set(one.inputs) | set(other.inputs))
    return all(one.evaluate(state) == other.evaluate(state) for state in vectors(names))


def library_when(where, groups, sense, kind, condition):
    """The when text of the library group that OpenSTA lists with this sense, type and cond."""
    found = []
    for group in groups:
        if TIMING_TYPES[kind] != group.timing_type or group.timing_sense not in (None, sense):
            continue
        if (group.when is None) != (not condition):
            continue
        try:
            if group.when is None or same_condition(group.when, condition):
                found.append(group.when or "")
        except FunctionError as error:
            raise DcalcError(f"{where}: {error}") from None
    if len(set(found)) != 1:
        raise DcalcError(f"{where}: {len(set(found))} groups of the library match the {sense} {kind} group with "
                         f"cond {condition!r}, not one")
    return found[0]


def live_edges(where, arcs, disabled, sim, conditional):
    """The (input edge, output edge) pairs of a group that OpenSTA searches. A group that constants
    disable keeps none, unless its sense alone takes some of its arcs away and no when is involved."""
    if not disabled:
        return set(arcs)
    allowed = SIM_SENSES[sim]
    kept = set(arcs) if allowed is None else set(arcs) & allowed
    if kept in (set(arcs), set()):
        return set()
    if conditional:
        raise DcalcError(f"{where}: OpenSTA disables a group that its {sim} sense leaves some arcs of, and a when "
                         f"of the pair may disable it too, so its arcs cannot be told apart")
    return kept


def parse_arrival(lines, where, port, scale):
    """The arrival time of report_checks in seconds, or None where it found no path."""
    text = "\n".join(lines)
    if text.strip() == "No paths found.":
        return None
    endpoint = re.search(r"^Endpoint: (\S+) \(output port", text, re.M)
    arrival = re.search(rf"^\s*({NUMBER})\s+data arrival time$", text, re.M)
    if endpoint is None or endpoint.group(1) != port or arrival is None:
        raise DcalcError(f"{where}: no path to {port} with its arrival")
    return units.to_si(arrival.group(1), scale)


def parse_report(text, pairs):
    """({Key: Values} in seconds, {(port, edge, pass): arrival in seconds or None}) of a run of
    dcalc.tcl. pairs maps (instance, from pin, to pin) of every timing group whose pins are both
    connected to ([TimingGroup], tied): the run must list the groups and report each pair in both
    passes, and a pair with a pin tied in the netlist, which the calculator does not time, is left
    out."""
    parts = sections(text)
    if not parts or parts[0][0] != ["units"]:
        raise DcalcError("no report_units section first")
    scale = time_scale(parts[0][1])
    listed, reports, arrivals = {}, {}, {}
    for words, lines in parts[1:]:
        marker = "@" + " ".join(words)
        if len(words) >= 8 and words[0] == "group":
            blank = next((line for line in lines if line.strip()), None)
            if blank is not None:
                raise DcalcError(f"{marker}: unparsed line {blank!r}")
            sense, role, disabled, sim = words[4:8]
            if sense not in SENSES or role not in ROLES or disabled not in ("0", "1") or sim not in SIM_SENSES:
                raise DcalcError(f"unparsed marker {marker}")
            listed.setdefault(tuple(words[1:4]), []).append((sense, ROLES[role], disabled == "1", sim,
                                                             " ".join(words[8:])))
        elif len(words) == 5 and words[0] == "dcalc" and words[4] in PASSES:
            key = tuple(words[1:])
            if key in reports:
                raise DcalcError(f"{marker} twice")
            reports[key] = lines
        elif len(words) == 4 and words[0] == "arrival" and words[2] in EDGES and words[3] in PASSES:
            key = tuple(words[1:])
            if key in arrivals:
                raise DcalcError(f"{marker} twice")
            arrivals[key] = parse_arrival(lines, marker, words[1], scale)
        else:
            raise DcalcError(f"unknown marker {marker}")

    reported = {key[:3] for key in reports} | set(listed)
    for pair in list(pairs) + sorted(reported - set(pairs)):
        name = " ".join(pair)
        if pair not in pairs:
            raise DcalcError(f"{name}: reported, but no timing group of the netlist joins these pins")
        if pairs[pair][1]:
            continue
        if pair not in listed:
            raise DcalcError(f"{name}: no group listed")
        for delay_pass in PASSES:
            if (*pair, delay_pass) not in reports:
                raise DcalcError(f"{name}: no report_dcalc ({delay_pass})")

    stages = {}
    for (instance, from_pin, to_pin, delay_pass), lines in reports.items():
        pair = (instance, from_pin, to_pin)
        groups, tied = pairs[pair]
        if tied:
            continue
        where = f"report_dcalc {instance} {from_pin}->{to_pin} ({delay_pass})"
        found = parse_groups(lines, where, from_pin, to_pin)
        names = listed[pair]
        if [(sense, kind) for sense, kind, _ in found] != [item[:2] for item in names]:
            raise DcalcError(f"{where}: the groups reported are not those listed for the pair")
        conditional = any(item[4] for item in names)
        for (sense, kind, arcs), (_, _, disabled, sim, condition) in zip(found, names):
            when = library_when(where, groups, sense, kind, condition)
            live = live_edges(where, arcs, disabled, sim, conditional)
            for (from_edge, to_edge), (delay, slew) in arcs.items():
                key = Key(instance, from_pin, to_pin, from_edge, to_edge, delay_pass, when)
                if key in stages:
                    raise DcalcError(f"{where}: {from_edge} to {to_edge} in two groups")
                stages[key] = Values(units.to_si(delay, scale), units.to_si(slew, scale), (from_edge, to_edge) in live)
    return stages, arrivals


def opensta_version():
    if shutil.which("sta") is None:
        raise DcalcError("sta (OpenSTA) is not on PATH")
    result = subprocess.run(["sta", "-version"], capture_output=True, text=True, timeout=60)
    version = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"\S+", version):
        raise DcalcError(f"sta -version printed {result.stdout + result.stderr!r}")
    return version


def run_opensta(liberty, netlist, top, sdc, log):
    if shutil.which("sta") is None:
        raise DcalcError("sta (OpenSTA) is not on PATH")
    environment = {**os.environ, "SOURCESLEW_LIBERTY": str(Path(liberty).resolve()),
                   "SOURCESLEW_NETLIST": str(Path(netlist).resolve()), "SOURCESLEW_TOP": top,
                   "SOURCESLEW_SDC": str(Path(sdc).resolve())}
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], capture_output=True, text=True,
                                timeout=600, env=environment)
    except subprocess.TimeoutExpired:
        raise DcalcError("OpenSTA did not end within 600 s") from None
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        bad = [line.strip() for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
        raise DcalcError(f"OpenSTA failed with status {result.returncode}: {bad[0] if bad else 'see ' + str(log)}")
    return text


# the calculator


def timed_pairs(netlist, libraries):
    """{(instance, from pin, to pin): ([TimingGroup], tied)} of every timing group whose two pins are
    connected, tied where either pin is tied to 1'b0 or 1'b1."""
    cells = {}
    for _, library in libraries:
        for cell in library.cells:
            cells.setdefault(cell.name, cell)
    pairs = {}
    for instance in netlist.instances:
        if instance.cell not in cells:
            raise DcalcError(f"instance {instance.name}: cell {instance.cell} is in none of the libraries read")
        for pin in cells[instance.cell].pins:
            for group in pin.timing:
                pair = (instance.name, group.related_pin, pin.name)
                if pin.name in instance.pins and group.related_pin in instance.pins:
                    tied = any(not isinstance(netlist.net(instance.pins[name]), str)
                               for name in (pin.name, group.related_pin))
                    pairs.setdefault(pair, ([], tied))[0].append(group)
    return pairs


def timed(liberty, netlist_path, top, sdc):
    """The calculator's Calculation of one case, with the netlist and the libraries it read."""
    netlist = read_verilog(netlist_path, top)
    libraries = calc.read_libraries([liberty], {instance.cell for instance in netlist.instances})
    time_unit, capacitance_unit = calc.sdc_units(liberty)
    constraints = read_sdc(sdc, netlist, time_unit, capacitance_unit)
    return calc.calculate(libraries, netlist, constraints), netlist, libraries


def endpoint_arrivals(calculation):
    """{(port, edge, pass): arrival in seconds} of every endpoint that an arrival reaches."""
    found = {}
    for endpoint in calculation.endpoints:
        found[endpoint.port, endpoint.edge, "max"] = endpoint.late.arrival
        found[endpoint.port, endpoint.edge, "min"] = endpoint.early.arrival
    return found


def calculate(liberty, netlist_path, top, sdc):
    """({Key: Values}, [(Key, Values)] timed more than once, out-of-grid lookups, timed pairs, endpoint
    arrivals) of the calculator on one case."""
    return collect(*timed(liberty, netlist_path, top, sdc))


def collect(calculation, netlist, libraries):
    """What calculate returns, from a Calculation and the netlist and libraries it was made of."""
    stages, twice = {}, []
    for mode in ("late", "early"):
        for stage in calculation.stages[mode]:
            arc = stage.arc
            key = Key(arc.instance.name, arc.group.related_pin, arc.sink.pin, stage.from_edge, stage.to_edge,
                      stage.delay_pass, arc.group.when or "")
            values = Values(stage.delay, stage.slew, stage.live)
            if key in stages:
                twice.append((key, values))
            else:
                stages[key] = values
    return (stages, twice, len(calculation.records), timed_pairs(netlist, libraries),
            endpoint_arrivals(calculation))


# comparison


def compare(ours, theirs, variant, corner, case):
    """([Comparison] of the stages both hold, [(Key, side, Values)] of those one holds)."""
    comparisons = [Comparison(variant, corner, case, key, quantity, getattr(ours[key], quantity),
                              getattr(theirs[key], quantity))
                   for key in sorted(set(ours) & set(theirs)) for quantity in QUANTITIES]
    alone = sorted([(key, "ours", ours[key]) for key in set(ours) - set(theirs)]
                   + [(key, "theirs", theirs[key]) for key in set(theirs) - set(ours)])
    return comparisons, alone


def live_lines(ours, theirs, variant, corner, case, reference):
    """MISS lines of the stages that one side searches for arrivals and the other keeps for its slew alone."""
    lines = []
    for key in sorted(set(ours) & set(theirs)):
        if ours[key].live != theirs[key].live:
            holder = "the calculator" if ours[key].live else reference
            lines.append(f"MISS {where_text(variant, corner, case, key)}: live in {holder} alone, dropped by "
                         f"the constants in the other")
    return lines


def arrival_lines(ours, theirs, variant, corner, case):
    """(MISS lines, count) of the endpoint arrivals against report_checks, within the stages' bound."""
    lines = []
    for port, edge, delay_pass in sorted(set(ours) | set(theirs)):
        where = f"MISS {variant} {corner} {case} arrival {port} {edge} {delay_pass}"
        mine, other = ours.get((port, edge, delay_pass)), theirs.get((port, edge, delay_pass))
        if (port, edge, delay_pass) not in theirs:
            lines.append(f"{where}: report_checks was not run there")
        elif mine is None and other is not None:
            lines.append(f"{where}: no arrival, OpenSTA's {ps(other)}")
        elif mine is not None and other is None:
            lines.append(f"{where}: {ps(mine)}, OpenSTA found no path")
        elif mine is not None and abs(mine - other) > bound(other):
            lines.append(f"{where}: {ps(mine)} against OpenSTA's {ps(other)}")
    return lines, len(theirs)


def worst(comparisons):
    """The comparison with the largest share of its bound; of equal shares the first in case,
    instance, arc, edge and pass order."""
    if not comparisons:
        return None
    return min(comparisons, key=lambda item: (-item.share, item.case, item.key, QUANTITIES.index(item.quantity)))


def ps(value):
    return f"{value * 1e12:.4f} ps"


def where_text(variant, corner, case, key):
    return f"{variant} {corner} {case} {key.text()}"


def miss_lines(comparisons, reference):
    """MISS lines, one a stage, of a comparison of a variant against reference (OpenSTA or ns_pf)."""
    lines = []
    missed = {}
    for item in comparisons:
        if item.missed:
            missed.setdefault((item.variant, item.corner, item.case, item.key), []).append(
                f"{item.quantity} {ps(item.ours)} against {reference}'s {ps(item.theirs)} ({item.percent:.3f}%, "
                f"{item.share:.2f} of the bound)")
    for (variant, corner, case, key), texts in missed.items():
        lines.append(f"MISS {where_text(variant, corner, case, key)}: {'; '.join(texts)}")
    return lines


def alone_lines(alone, variant, corner, case, reference):
    lines = []
    for key, side, values in alone:
        holder = reference if side == "theirs" else "the calculator"
        lines.append(f"MISS {where_text(variant, corner, case, key)}: timed by {holder} alone "
                     f"(delay {ps(values.delay)}, slew {ps(values.slew)})")
    return lines


def worst_text(item):
    if item is None:
        return "no stage"
    return f"worst {item.percent:.3f}% ({ps(item.error)}) at"


# the study


def case_files(folder):
    """Every CASE.v of a corner's folder, sorted, each with its two SDC files; a missing one is refused."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DcalcError(f"--cases: {folder} is missing")
    cases = sorted(folder.glob("*.v"))
    if not cases:
        raise DcalcError(f"--cases: {folder} holds no CASE.v")
    for case in cases:
        for suffix, _ in VARIANTS.values():
            sdc = case.with_suffix(suffix)
            if not sdc.is_file():
                raise DcalcError(f"--cases: {sdc} is missing")
    return cases


@dataclass
class Tally:
    stages: int = 0
    missed: int = 0
    records: int = 0
    arrivals: int = 0

    def add(self, other):
        for name in ("stages", "missed", "records", "arrivals"):
            setattr(self, name, getattr(self, name) + getattr(other, name))


@dataclass
class Timed:
    """One case in one variant."""

    ours: dict
    twice: list
    theirs: dict
    records: int
    our_arrivals: dict = field(default_factory=dict)     # (port, edge, pass) -> s
    their_arrivals: dict = field(default_factory=dict)   # (port, edge, pass) -> s or None


def study_case(liberty, case, variant, folder):
    sdc = case.with_suffix(VARIANTS[variant][0])
    ours, twice, records, pairs, our_arrivals = calculate(liberty, case, case.stem, sdc)
    text = run_opensta(liberty, case, case.stem, sdc, folder / f"{case.stem}.{variant}.sta.log")
    theirs, their_arrivals = parse_report(text, pairs)
    if not theirs:
        raise DcalcError("OpenSTA timed no stage")
    return Timed(ours, twice, theirs, records, our_arrivals, their_arrivals)


def study_variant(corner, variant, liberty, cases, folder, plain):
    """(report lines, Tally, [Comparison] with OpenSTA, {case: Timed}) of one library; plain holds the
    ns and pF library's runs that a copy must give the seconds of."""
    tally = Tally()
    found, misses, runs = [], [], {}
    against, differences = [], []
    for case in cases:
        try:
            timed = runs[case.stem] = study_case(liberty, case, variant, folder)
        except (ValueError, OSError) as error:
            raise DcalcError(f"{variant} {corner} {case.stem}: {error}") from None
        comparisons, alone = compare(timed.ours, timed.theirs, variant, corner, case.stem)
        found += comparisons
        misses += miss_lines(comparisons, "OpenSTA") + alone_lines(alone, variant, corner, case.stem, "OpenSTA")
        misses += live_lines(timed.ours, timed.theirs, variant, corner, case.stem, "OpenSTA")
        misses += [f"MISS {where_text(variant, corner, case.stem, key)}: timed twice by the calculator "
                   f"(delay {ps(values.delay)}, slew {ps(values.slew)})" for key, values in timed.twice]
        missed, count = arrival_lines(timed.our_arrivals, timed.their_arrivals, variant, corner, case.stem)
        misses += missed
        tally.arrivals += count
        tally.stages += len(set(timed.ours) | set(timed.theirs))
        tally.records += timed.records
        if plain is not None:
            comparisons, alone = compare(timed.ours, plain[case.stem].ours, variant, corner, case.stem)
            against += comparisons
            differences += miss_lines(comparisons, "ns_pf") + alone_lines(alone, variant, corner, case.stem, "ns_pf")
            differences += live_lines(timed.ours, plain[case.stem].ours, variant, corner, case.stem, "ns_pf")
            if not comparisons:
                differences.append(f"MISS {variant} {corner} {case.stem}: no stage to compare with ns_pf")
    tally.missed = len(misses) + len(differences)
    top = worst(found)
    text = (f"{corner} {variant} {liberty}: {len(cases)} cases, {tally.stages} stages and {tally.arrivals} endpoint "
            f"arrivals, {len(misses)} missed, ")
    text += worst_text(top)
    if top is not None:
        text += f" {top.case} {top.key.text()} {top.quantity}"
    text += f", {tally.records} out-of-grid lookups"
    if plain is not None:
        largest = f"largest difference {ps(max(item.error for item in against))}" if against else "no stage"
        text += (f"; against ns_pf {len({(item.case, item.key) for item in against})} stages, {len(differences)} "
                 f"missed, {largest}")
    return [text] + misses + differences, tally, found, runs


def run(corners, lib_dir, cases_dir, build_dir, report, title):
    """The study on every corner in turn; True when it missed or stopped."""
    lines = [title]
    total = Tally()
    count = 0
    everything = []
    try:
        lines.append(f"OpenSTA {opensta_version()} ({COMMAND}) against the calculator, bound 1% of OpenSTA's value "
                     f"or 0.5 ps, whichever is larger; stages and lookups counted in each variant")
        for corner in corners:
            source = Path(lib_dir) / f"{characterised.library_name(corner)}.lib"
            if not source.is_file():
                raise DcalcError(f"library {source} is missing")
            cases = case_files(Path(cases_dir) / corner)
            folder = Path(build_dir) / "dcalc" / corner
            folder.mkdir(parents=True, exist_ok=True)
            plain = None
            for variant, (_, rescaled) in VARIANTS.items():
                liberty = source
                if rescaled is not None:
                    liberty = rescale(source, folder / f"{source.stem}.{variant}.lib", *rescaled)
                found, tally, comparisons, runs = study_variant(corner, variant, liberty, cases, folder, plain)
                lines += found
                everything += comparisons
                total.add(tally)
                plain = runs
            count += len(cases)
    except DcalcError as error:
        lines.append(f"stopped: {error}")
        finish(lines, report)
        return True
    top = worst(everything)
    if top is None:
        lines.append(f"{count} cases, 0 stages: nothing was compared")
        finish(lines, report)
        return True
    lines.append(f"{count} cases, {total.stages} stages, {total.arrivals} endpoint arrivals, {total.missed} missed; "
                 f"{worst_text(top)} "
                 f"{top.variant} {top.corner} {top.case} {top.key.text()}; {total.records} out-of-grid lookups")
    finish(lines, report)
    return total.missed > 0
