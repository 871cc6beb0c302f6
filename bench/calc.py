#!/usr/bin/env python3
"""Wall time and peak memory of sourceslew calc against OpenSTA's report_checks on mapped netlists."""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "bench"
KIT_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
PROJECT_LIBRARY = ROOT / "lib" / "sourceslew_hd_tt_025C_1v80.lib"
GNU_TIME = "/usr/bin/time"

# design -> (Verilog, input ports, output ports)
DESIGNS = {
    "multiplier": (ROOT / "bench" / "multiplier.v", "a[*] b[*]", "p[*]"),
    "addsel": (ROOT / "tests" / "cases" / "mapping" / "addsel.v", "a[*] b[*] c[*] s", "y[*] carry"),
}
LIBRARIES = ("project", "kit")

# the mapping study's flags; Yosys 0.69 takes up a cached SCL of a library rewritten at the same path
YOSYS_SCRIPT = """libcache -scl -disable
read_verilog {design}
synth -top {top} -flatten
abc -liberty {library}
opt_clean -purge
write_verilog -noattr -noexpr {verilog}
"""

# both libraries are in ns and pF
SDC = """create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports {{{inputs}}}]
set_output_delay 0 -clock virtual [get_ports {{{outputs}}}]
set_input_transition 0.05 [get_ports {{{inputs}}}]
set_load 0.005 [get_ports {{{outputs}}}]
"""

STA_SCRIPT = """read_liberty {{{library}}}
read_verilog {{{verilog}}}
link_design {top}
read_sdc {{{sdc}}}
report_checks -path_delay min_max -digits 4
"""

# both tools print four decimals, so two roundings of one arrival can differ by one unit
TOLERANCE = 1e-4 + 1e-9


class BenchError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


@dataclass
class Case:
    design: str
    library: str
    library_path: Path
    folder: Path
    cells: int = 0
    calc: list = field(default_factory=list)     # [(s, bytes)] of the counted runs
    sta: list = field(default_factory=list)
    worst: float = 0.0


def refuse(message):
    print(f"bench/calc.py: {message}", file=sys.stderr)
    sys.exit(2)


def options(argv):
    parser = Parser(prog="bench/calc.py", description=__doc__)
    parser.add_argument("--runs", type=int, default=3,
                        help="counted runs of each tool after one warm-up, at least 3 (default: 3)")
    parser.add_argument("--cpus", metavar="LIST",
                        help="CPU list for taskset, the same for both tools (default: none, no taskset)")
    parser.add_argument("--designs", nargs="+", choices=sorted(DESIGNS), default=list(DESIGNS),
                        help="designs to map and time (default: multiplier addsel)")
    parser.add_argument("--libraries", nargs="+", choices=LIBRARIES, default=list(LIBRARIES),
                        help="project: lib/sourceslew_hd_tt_025C_1v80.lib, kit: the kit's tt_025C_1v80 "
                             "library under $PDK_ROOT (default: project kit)")
    parser.add_argument("--kit-library", metavar="FILE",
                        help="the kit's library (default: $PDK_ROOT/" + str(KIT_LIBRARY) + ")")
    parser.add_argument("--sourceslew", metavar="FILE", default=str(ROOT / "build" / "venv" / "bin" / "sourceslew"),
                        help="the command timed (default: build/venv/bin/sourceslew of this checkout)")
    arguments = parser.parse_args(argv)
    if arguments.runs < 3:
        refuse(f"--runs {arguments.runs}: the median needs at least 3 runs")
    if not Path(arguments.sourceslew).is_file():
        refuse(f"--sourceslew: {arguments.sourceslew} is missing (make venv)")
    for tool in ("yosys", "sta", *(["taskset"] if arguments.cpus else [])):
        if shutil.which(tool) is None:
            refuse(f"{tool} is not on PATH")
    if not Path(GNU_TIME).is_file():
        refuse(f"{GNU_TIME} is missing (Debian package time)")
    if "kit" in arguments.libraries:
        if arguments.kit_library is None:
            if not os.environ.get("PDK_ROOT"):
                refuse("--kit-library: not given and PDK_ROOT is not set")
            arguments.kit_library = str(Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY)
        if not Path(arguments.kit_library).is_file():
            refuse(f"--kit-library: {arguments.kit_library} is missing")
    if "project" in arguments.libraries and not PROJECT_LIBRARY.is_file():
        refuse(f"{PROJECT_LIBRARY} is missing")
    return arguments


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                            text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def synthesise(case):
    verilog, _, _ = DESIGNS[case.design]
    mapped = case.folder / "mapped.v"
    script = case.folder / "map.ys"
    script.write_text(YOSYS_SCRIPT.format(design=verilog, top=case.design, library=case.library_path.resolve(),
                                          verilog=mapped))
    # abc keeps its temporary files under TMPDIR, which is kept short
    environment = {**os.environ, "TMPDIR": "/tmp"}
    result = subprocess.run(["yosys", "-q", "-l", str(case.folder / "yosys.log"), "-s", str(script)],
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0 or not mapped.is_file():
        raise BenchError(f"{case.design} on {case.library}: Yosys failed with status {result.returncode}, "
                         f"see {case.folder / 'yosys.log'}")
    case.cells = len(re.findall(r"^\s*sky130_fd_sc_hd__\S+\s", mapped.read_text(), re.M))
    return mapped


def measured(command, cpus, folder, name):
    """(wall s, peak resident bytes, standard output) of one run under GNU time."""
    timing = folder / f"{name}.time"
    pinned = ["taskset", "-c", cpus] if cpus else []
    # Python keeps its compiled modules as a user's install does, so the warm-up run writes them and
    # the counted runs do not compile the package again
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONDONTWRITEBYTECODE"}
    result = subprocess.run([GNU_TIME, "-v", "-o", str(timing), *pinned, *command], capture_output=True, text=True,
                            env=environment)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed with status {result.returncode}, see {folder / (name + '.log')}")
    text = timing.read_text()
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", text)
    memory = re.search(r"Maximum resident set size \(kbytes\): (\d+)", text)
    if not wall or not memory:
        raise BenchError(f"{timing} holds no wall time or peak memory")
    hours, minutes, seconds = wall.groups()
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds), int(memory.group(1)) * 1024, result.stdout


def sta_arrivals(text):
    """{pass: (endpoint, edge, arrival)} of report_checks -path_delay min_max."""
    bad = [line.strip() for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if bad:
        raise BenchError(f"OpenSTA: {bad[0]}")
    found = {}
    for block in text.split("Startpoint: ")[1:]:
        kind = re.search(r"^Path Type: (max|min)$", block, re.M)
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        arrival = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time$", block, re.M)
        if not (kind and end and arrival):
            raise BenchError("OpenSTA printed a path without its type, endpoint or arrival")
        pin = re.search(rf"^\s*-?\d+\.\d+\s+-?\d+\.\d+ ([v^]) {re.escape(end.group(1))} \(out\)$", block, re.M)
        if not pin:
            raise BenchError(f"OpenSTA's {kind.group(1)} path does not end at output {end.group(1)}")
        edge = "rise" if pin.group(1) == "^" else "fall"
        found[kind.group(1)] = (end.group(1), edge, float(arrival.group(1)))
    if set(found) != {"max", "min"}:
        raise BenchError("OpenSTA printed no max or no min path")
    return found


def calc_arrivals(text):
    """{(endpoint, edge, pass): arrival} of a calculator report."""
    found = {}
    for block in text.split("\nStartpoint: ")[1:]:
        end = re.search(r"^Endpoint: (\S+) \(.*\b(rise|fall)\)$", block, re.M)
        kind = re.search(r"^Path type: (max|min) ", block, re.M)
        arrival = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time$", block, re.M)
        if not (end and kind and arrival):
            raise BenchError("the calculator printed a path without its endpoint, type or arrival")
        found[end.group(1), end.group(2), kind.group(1)] = float(arrival.group(1))
    if not found:
        raise BenchError("the calculator printed no path")
    return found


def compare(case, report, sta_text):
    """The worst arrival, once the calculator's latest and earliest arrival and its arrival at each of
    OpenSTA's two endpoints agree with OpenSTA's."""
    ours = calc_arrivals(report.read_text())
    theirs = sta_arrivals(sta_text)
    problems = []
    for kind, pick in (("max", max), ("min", min)):
        endpoint, edge, arrival = theirs[kind]
        at = ours.get((endpoint, edge, kind))
        if at is None or abs(at - arrival) > TOLERANCE:
            found = "none" if at is None else f"{at:.4f}"
            problems.append(f"{kind} arrival at {endpoint} {edge} {found} against OpenSTA's {arrival:.4f}")
        extreme = pick(value for (_, _, each), value in ours.items() if each == kind)
        if abs(extreme - arrival) > TOLERANCE:
            problems.append(f"{kind} arrival over the endpoints {extreme:.4f} against OpenSTA's {arrival:.4f}")
    if problems:
        raise BenchError(f"{case.design} on {case.library}: the calculator disagrees with OpenSTA: "
                         + "; ".join(problems))
    return theirs["max"][2]


def run_case(case, arguments):
    if case.folder.exists():
        shutil.rmtree(case.folder)
    case.folder.mkdir(parents=True)
    _, inputs, outputs = DESIGNS[case.design]
    mapped = synthesise(case)
    sdc = case.folder / "design.sdc"
    sdc.write_text(SDC.format(inputs=inputs, outputs=outputs))
    tcl = case.folder / "sta.tcl"
    tcl.write_text(STA_SCRIPT.format(library=case.library_path.resolve(), verilog=mapped, top=case.design, sdc=sdc))
    report = case.folder / "calc.txt"
    calc = [arguments.sourceslew, "calc", "--liberty", str(case.library_path.resolve()), "--verilog", str(mapped),
            "--sdc", str(sdc), "--top", case.design, "--report", str(report)]
    sta = ["sta", "-no_init", "-no_splash", "-exit", str(tcl)]

    # warm-up and agreement
    measured(calc, arguments.cpus, case.folder, "calc_0")
    _, _, sta_text = measured(sta, arguments.cpus, case.folder, "sta_0")
    case.worst = compare(case, report, sta_text)

    for number in range(1, arguments.runs + 1):
        case.calc.append(measured(calc, arguments.cpus, case.folder, f"calc_{number}")[:2])
        case.sta.append(measured(sta, arguments.cpus, case.folder, f"sta_{number}")[:2])
        print(f"  run {number}: calc {case.calc[-1][0]:.2f} s, sta {case.sta[-1][0]:.2f} s", file=sys.stderr)


def median(runs, which):
    return statistics.median(run[which] for run in runs)


def table(cases, arguments):
    mebibyte = 1024 * 1024
    rows = [("design", "library", "cells", "calc s", "sta s", "ratio", "calc MiB", "sta MiB", "ratio",
             "worst arrival ns")]
    for case in cases:
        calc_time, sta_time = median(case.calc, 0), median(case.sta, 0)
        calc_memory, sta_memory = median(case.calc, 1), median(case.sta, 1)
        rows.append((case.design, case.library, str(case.cells), f"{calc_time:.2f}", f"{sta_time:.2f}",
                     f"{calc_time / sta_time:.1f}", f"{calc_memory / mebibyte:.0f}", f"{sta_memory / mebibyte:.0f}",
                     f"{calc_memory / sta_memory:.1f}", f"{case.worst:.4f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = [f"commit {commit()}, {arguments.sourceslew}, median of {arguments.runs} runs after one warm-up, "
             + (f"taskset -c {arguments.cpus}" if arguments.cpus else "no taskset")]
    for row in rows:
        lines.append("  ".join(text.ljust(width) if column < 2 else text.rjust(width)
                               for column, (text, width) in enumerate(zip(row, widths))))
    return "\n".join(lines)


def main(argv=None):
    arguments = options(sys.argv[1:] if argv is None else argv)
    paths = {"project": PROJECT_LIBRARY, "kit": Path(arguments.kit_library or "")}
    cases = [Case(design, library, paths[library], BUILD / f"{design}_{library}")
             for design in arguments.designs for library in arguments.libraries]
    try:
        for case in cases:
            print(f"{case.design} on {case.library}", file=sys.stderr)
            run_case(case, arguments)
    except BenchError as error:
        print(f"bench/calc.py: {error}", file=sys.stderr)
        return 1
    print(table(cases, arguments))
    return 0


if __name__ == "__main__":
    sys.exit(main())
