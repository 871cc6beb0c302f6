"""Mapping study: a committed design mapped by Yosys and ABC onto a library, linked and timed by OpenSTA,
and timed by the calculator against OpenSTA.

A library passes when Yosys and ABC map the design with no error, the mapped netlist holds cells and
only cells of that library, every input of every mapped instance has an arc to each output whose
function depends on it (an input without one still maps, and OpenSTA then times nothing through it),
OpenSTA links the netlist and reports a worst and a best path with no warning, and the calculator's
every stage agrees with report_dcalc, every endpoint's arrivals with report_checks and its latest and
earliest arrival with OpenSTA's paths within the dcalc agreement study's bound. The kit's own libraries
are mapped and timed as any other.
"""

import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from sourceslew.liberty import units
from sourceslew.liberty.function import Function, FunctionError, sensitising_states
from sourceslew.liberty.reader import LibertyError, read_library
from sourceslew.studies import dcalc, finish

TCL = Path(__file__).resolve().parent.parent / "tcl" / "mapping.tcl"

# Yosys keeps the SCL that ABC makes of a library in a cache under the temp folder and, as seen with
# 0.69, takes it up again for a library rewritten at the same path, so the cache is turned off.
YOSYS_SCRIPT = """libcache -scl -disable
read_verilog {design}
synth -top {top} -flatten
abc -liberty {library}
opt_clean -purge
write_verilog -noattr -noexpr {verilog}
write_json {json}
"""


class MappingError(ValueError):
    pass


@dataclass
class TimedPath:
    delay: str               # max or min
    startpoint: str
    endpoint: str
    arrival: float           # s


@dataclass
class Outcome:
    library: Path
    cells: dict = field(default_factory=dict)        # cell -> instances
    library_cells: int = 0
    paths: list = field(default_factory=list)
    calculator: list = field(default_factory=list)   # report lines of the calculator against OpenSTA
    problems: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.problems


def _tool(name):
    if shutil.which(name) is None:
        raise MappingError(f"mapping study: {name} is not on PATH")
    return name


def dependencies(pin):
    """Inputs on which an output pin's function or three_state expression depends."""
    inputs = set()
    for text in (pin.function, pin.three_state):
        if text is None:
            continue
        function = Function(text)
        inputs |= {name for name in function.inputs if sensitising_states(function, name, function.inputs)}
    return inputs


def missing_arcs(cell):
    """(input, output) pairs where the output depends on the input and no timing group joins them."""
    missing = []
    for pin in cell.pins:
        if pin.direction != "output":
            continue
        if pin.function is None:
            missing.append(("function", pin.name))
            continue
        related = {timing.related_pin for timing in pin.timing}
        missing += [(name, pin.name) for name in sorted(dependencies(pin)) if name not in related]
        # an input of the release condition needs both of its three-state groups, or OpenSTA times
        # only one of enabling and releasing the output
        if pin.three_state is not None:
            for name in sorted(set(Function(pin.three_state).inputs) & related):
                kinds = {timing.timing_type for timing in pin.timing if timing.related_pin == name}
                missing += [(name, f"{pin.name} ({kind})") for kind in ("three_state_enable", "three_state_disable")
                            if kind not in kinds]
    return missing


def netlist_cells(document, top):
    """{instance: (cell type, connected ports)} of the top module of a Yosys JSON netlist."""
    try:
        cells = document["modules"][top]["cells"]
        return {name: (cell["type"], set(cell["connections"])) for name, cell in cells.items()}
    except (KeyError, TypeError) as error:
        raise MappingError(f"the mapped netlist has no module {top} with cells ({error})") from None


def check_netlist(instances, library):
    """Problems of a mapped netlist against the library: no cell, a cell not in the library, or an
    input of an instance with no arc to an output that depends on it."""
    if not instances:
        return ["the design mapped to no cell"]
    cells = {cell.name: cell for cell in library.cells}
    problems = []
    untimed = {}
    for instance, (kind, connected) in sorted(instances.items()):
        if kind not in cells:
            problems.append(f"instance {instance} is a {kind}, which the library does not hold")
            continue
        try:
            missing = missing_arcs(cells[kind])
        except FunctionError as error:
            problems.append(f"{kind}: {error}")
            continue
        for input_pin, output in missing:
            if input_pin == "function":
                untimed.setdefault((kind, f"output {output} has no function"), []).append(instance)
            elif input_pin in connected:
                untimed.setdefault((kind, f"{input_pin} has no arc to {output}"), []).append(instance)
    for (kind, what), names in untimed.items():
        problems.append(f"{kind} {what} ({len(names)} instances, first {names[0]})")
    return problems


def time_unit(lines):
    """Seconds per reported time unit from report_units ("time 1ns")."""
    for line in lines:
        match = re.fullmatch(r"\s*time\s+(\S+)", line)
        if match:
            return float(units.time_scale(match.group(1)))
    raise MappingError("OpenSTA printed no time unit (report_units)")


def parse_report(text):
    """The worst (max) and best (min) path of an OpenSTA run of mapping.tcl, in seconds.

    Any warning or error, a missing section or a section without a path fails.
    """
    lines = text.splitlines()
    bad = [line.strip() for line in lines if re.match(r"\s*(Warning|Error)\b", line)]
    if bad:
        raise MappingError(f"OpenSTA: {bad[0]}" + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    if "@end" not in [line.strip() for line in lines]:
        raise MappingError("OpenSTA stopped before the end of its reports")
    sections, current, outside = {}, None, []
    for line in lines:
        marker = re.fullmatch(r"@report (max|min)", line.strip())
        if marker:
            current = sections.setdefault(marker.group(1), [])
        elif line.strip() == "@end":
            current = None
        elif current is not None:
            current.append(line)
        else:
            outside.append(line)
    scale = time_unit(outside)
    paths = []
    for delay in ("max", "min"):
        if delay not in sections:
            raise MappingError(f"OpenSTA printed no {delay} path report")
        section = "\n".join(sections[delay])
        start = re.search(r"^Startpoint: (\S+)", section, re.M)
        end = re.search(r"^Endpoint: (\S+)", section, re.M)
        kind = re.search(r"^Path Type: (\S+)", section, re.M)
        arrival = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+data arrival time$", section, re.M)
        if not (start and end and kind and arrival) or kind.group(1) != delay:
            raise MappingError(f"OpenSTA's {delay} report holds no whole path: "
                               f"{section.strip().splitlines()[0] if section.strip() else 'empty'}")
        paths.append(TimedPath(delay, start.group(1), end.group(1), float(arrival.group(1)) * scale))
    return paths


def map_design(library_path, design, top, folder):
    """Yosys and ABC on one library; the mapped Verilog and JSON netlists, or MappingError."""
    folder.mkdir(parents=True, exist_ok=True)
    verilog, netlist = folder / "mapped.v", folder / "mapped.json"
    for stale in (verilog, netlist):
        stale.unlink(missing_ok=True)
    script = folder / "map.ys"
    script.write_text(YOSYS_SCRIPT.format(design=Path(design).resolve(), top=top,
                                          library=Path(library_path).resolve(), verilog=verilog, json=netlist))
    result = subprocess.run([_tool("yosys"), "-q", "-l", str(folder / "yosys.log"), "-s", str(script)],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
        raise MappingError(f"Yosys failed with status {result.returncode}: "
                           f"{errors[-1] if errors else 'no ERROR line, see ' + str(folder / 'yosys.log')}")
    if not verilog.is_file() or not netlist.is_file():
        raise MappingError(f"Yosys wrote no mapped netlist into {folder}")
    try:
        document = json.loads(netlist.read_text())
    except json.JSONDecodeError as error:
        raise MappingError(f"{netlist}: {error}") from None
    return verilog, document


def time_netlist(library_path, verilog, top, constraints, folder):
    environment = {**os.environ, "SOURCESLEW_LIBERTY": str(Path(library_path).resolve()),
                   "SOURCESLEW_NETLIST": str(verilog), "SOURCESLEW_TOP": top,
                   "SOURCESLEW_SDC": str(Path(constraints).resolve())}
    result = subprocess.run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(TCL)], capture_output=True,
                            text=True, timeout=600, env=environment)
    output = result.stdout + result.stderr
    (folder / "sta.log").write_text(output)
    if result.returncode != 0:
        bad = [line.strip() for line in output.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
        raise MappingError(f"OpenSTA failed with status {result.returncode}: {bad[0] if bad else 'see sta.log'}")
    return parse_report(output)


def calculator_half(library_path, verilog, top, constraints, folder, paths, opensta_seconds=None):
    """The calculator against OpenSTA on the mapped netlist: every stage against report_dcalc as in the
    dcalc agreement study, every endpoint's arrivals against report_checks, and the latest and the
    earliest arrival over the endpoints against OpenSTA's worst and best path. Returns (report lines,
    problems)."""
    try:
        started = time.monotonic()
        calculation, netlist, libraries = dcalc.timed(library_path, verilog, top, constraints)
        seconds = time.monotonic() - started
        ours, twice, records, pairs, arrivals_ours = dcalc.collect(calculation, netlist, libraries)
        text = dcalc.run_opensta(library_path, verilog, top, constraints, folder / "dcalc.log")
        theirs, arrivals_theirs = dcalc.parse_report(text, pairs)
    except (ValueError, OSError) as error:
        return [], [f"the calculator against OpenSTA could not run: {error}"]
    comparisons, alone = dcalc.compare(ours, theirs, "ns_pf", "", "mapped")
    arrival_misses, endpoints = dcalc.arrival_lines(arrivals_ours, arrivals_theirs, "ns_pf", "", "mapped")
    problems = [line[len("MISS "):] for line in dcalc.miss_lines(comparisons, "OpenSTA")
                + dcalc.alone_lines(alone, "ns_pf", "", "mapped", "OpenSTA")
                + dcalc.live_lines(ours, theirs, "ns_pf", "", "mapped", "OpenSTA") + arrival_misses]
    problems += [f"{key.text()}: timed twice by the calculator" for key, _ in twice]
    top_item = dcalc.worst(comparisons)
    line = (f"  calculator against OpenSTA: {len(set(ours) | set(theirs))} stages and {endpoints} endpoint arrivals, "
            f"{len(problems)} missed, ")
    line += dcalc.worst_text(top_item) + (f" {top_item.key.text()} {top_item.quantity}" if top_item else "")
    lines = [line + f", {records} out-of-grid lookups"]
    if opensta_seconds is not None:
        lines.append(f"  wall time: the calculator {seconds:.2f} s to read, bind and time the mapped netlist, "
                     f"OpenSTA {opensta_seconds:.2f} s to read, link and report its worst and best path")
    arrivals = {"max": [], "min": []}
    for endpoint in calculation.endpoints:
        arrivals["max"].append(endpoint.late.arrival)
        arrivals["min"].append(endpoint.early.arrival)
    for path in paths:
        found = max(arrivals[path.delay]) if path.delay == "max" else min(arrivals[path.delay])
        error = abs(found - path.arrival)
        text = (f"{'worst' if path.delay == 'max' else 'best'} arrival {found * 1e12:.1f} ps against OpenSTA's "
                f"{path.arrival * 1e12:.1f} ps")
        lines.append(f"  calculator {text}")
        if error > dcalc.bound(path.arrival):
            problems.append(f"calculator {text}")
    return lines, problems


def study_library(library_path, design, top, constraints, folder):
    outcome = Outcome(Path(library_path))
    try:
        library = read_library(library_path)
    except (LibertyError, OSError) as error:
        outcome.problems.append(f"the library cannot be read: {error}")
        return outcome
    outcome.library_cells = len(library.cells)
    try:
        verilog, document = map_design(library_path, design, top, folder)
        instances = netlist_cells(document, top)
    except MappingError as error:
        outcome.problems.append(str(error))
        return outcome
    for kind, _ in instances.values():
        outcome.cells[kind] = outcome.cells.get(kind, 0) + 1
    outcome.problems += check_netlist(instances, library)
    if outcome.problems:
        return outcome
    try:
        started = time.monotonic()
        outcome.paths = time_netlist(library_path, verilog, top, constraints, folder)
        seconds = time.monotonic() - started
    except MappingError as error:
        outcome.problems.append(str(error))
        return outcome
    outcome.calculator, problems = calculator_half(library_path, verilog, top, constraints, folder, outcome.paths,
                                                   seconds)
    outcome.problems += problems
    return outcome


def run(libraries, design, top, constraints, build_dir, report, title):
    """Every library in turn; the outcomes that missed."""
    lines = [title, f"design {design} (top {top}), constraints {constraints}"]
    missed = []
    for number, path in enumerate(libraries):
        outcome = study_library(path, design, top, constraints, Path(build_dir) / "mapping" / f"{number}_{Path(path).stem}")
        used = ", ".join(f"{kind.split('__')[-1]} {count}" for kind, count in sorted(outcome.cells.items()))
        lines.append(f"{path}: {sum(outcome.cells.values())} instances of {len(outcome.cells)} of its "
                     f"{outcome.library_cells} cells ({used or 'none'})")
        for item in outcome.paths:
            lines.append(f"  {'worst' if item.delay == 'max' else 'best'} path {item.startpoint} to {item.endpoint}, "
                         f"arrival {item.arrival * 1e12:.1f} ps")
        lines += outcome.calculator
        for problem in outcome.problems:
            lines.append(f"  MISS {problem}")
        if not outcome.ok:
            missed.append(outcome)
    lines.append(f"{len(libraries)} libraries, {len(missed)} missed")
    finish(lines, report)
    return missed
