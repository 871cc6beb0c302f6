"""sourceslew command line."""

import argparse
import gc
import importlib.metadata
import json
import os
import shlex
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from sourceslew import config as configuration
from sourceslew import outputs
from sourceslew.characterise import library, runner
from sourceslew.characterise.deck import template_path
from sourceslew.characterise.flow import CharacteriseError, Characteriser, Interrupted
from sourceslew.characterise.kit import Kit, KitError
from sourceslew.characterise.store import StoreError
from sourceslew.liberty.function import when_text
from sourceslew.liberty.reader import parse_file
from sourceslew.liberty.writer import write_library


def _list(text, option):
    """The comma-separated names of an option; an empty list or an empty name is refused."""
    items = [item.strip() for item in text.split(",")]
    if not any(items):
        raise OptionError(f"{option} names no {option[2:-1]}")
    if not all(items):
        raise OptionError(f"{option} {text!r} holds an empty name")
    return items


def _once(items, option):
    twice = configuration.repeated(items)
    if twice is not None:
        raise OptionError(f"{option} names {twice} twice")
    return items


def _corners(arguments, config):
    """The corners named by --corners, or the built ones; an unknown or repeated name is refused."""
    corners = _list(arguments.corners, "--corners") if arguments.corners is not None else config.build["corners"]
    for name in corners:
        config.corner(name)
    return _once(corners, "--corners")


def _workers(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} workers: at least one is needed")
    return value


def held_cells(path):
    """The cells of a library file, from its cell groups; none when it is missing."""
    if not path.is_file():
        return set()
    return {group.name for library in parse_file(path, keep_cell=lambda name: False).libraries()
            for group in library.groups("cell")}


def make_folders(*folders):
    for folder in folders:
        Path(folder).mkdir(parents=True, exist_ok=True)


def write_text(path, text):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)


def command_text(arguments):
    return shlex.join(["sourceslew", *arguments.words])


class OptionError(ValueError):
    pass


def commit():
    """The characteriser's commit, marked when its sources differ from it."""
    root = configuration.repository()
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "sourceslew", "config"],
                             cwd=root, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if changed else "")


def _comments(name, corner, result, command, kit):
    return [
        f"{name}: sky130_fd_sc_hd cells characterised in ngspice at {corner.name} "
        f"(process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C)",
        f"made by: {command}",
        f"commit: {commit()}",
        f"simulated points: {result.points}",
        f"device models: {kit.pdk} {kit.models.relative_to(kit.root)} section {corner.process}; "
        f"thresholds and slew_derate_from_library from the kit Liberty of {result.shipped}",
    ]


def centre_text(miss, one_dimensional=False):
    """The largest centre error of a group, as the report gives it."""
    if miss is None:
        return "no centre checked"
    x, y = miss.point
    where = f"{x * 1e12:.5g} ps" if one_dimensional else f"{x * 1e12:.5g} ps, {y * 1e15:.5g} fF"
    return (f"largest centre error {miss.error * 1e12:.3g} ps ({miss.error_pct:.2f}%, {miss.ratio:.2f} of the bound) "
            f"in {miss.table.partition(' when ')[0]} at {where}")


def state_counts(group):
    """{table: [(side state, entries)]} of a group's tables, every state of the table's edge named, most first."""
    out = {}
    for table, chosen in group.states.items():
        if group.group.one_dimensional and "transition" in table:
            continue
        edge = "rise" if "rise" in table else "fall"
        sides = {series.key: series.side for series in group.group.series(output_edge=edge)}
        counts = dict.fromkeys(sides.values(), 0)
        for key in chosen.values():
            if key not in sides:
                raise ValueError(f"{group.group.key}: table entry from {key}, which is not a series of the group")
            counts[sides[key]] += 1
        out[table] = sorted(counts.items(), key=lambda item: (-item[1], item[0]))
    return out


def ratio_text(stats):
    if stats["transient_seconds"] <= 0:
        return "no transient simulated"
    return f"{stats['ngspice_seconds'] / stats['transient_seconds']:.2f} times the transient time"


def others_lines(group):
    """A line for each table of a group of a cell with more than one output: how far the least of a
    point's runs, the other outputs at their loads, lies at most below the largest, and the share of
    the centre from either."""
    lines = []
    if len(group.other_ends) < 2:
        return lines
    first, last = (dict(end) for end in (group.other_ends[0], group.other_ends[-1]))
    loads = ", ".join(f"{output} at {first[output] * 1e15:.5g} to {last[output] * 1e15:.5g} fF" for output in first)
    runs = len(group.other_ends)
    for table, spread in group.others.items():
        x, y = spread.point
        lines.append(f"      {table} with {loads} in {runs} runs: the least run lies up to {100 * spread.share:.2f}% "
                     f"below the largest ({spread.fastest * 1e12:.5g} against {spread.slowest * 1e12:.5g} ps at "
                     f"{x * 1e12:.5g} ps, {y * 1e15:.5g} fF); the centre lies {100 * centre_share(spread):.2f}% "
                     "from either")
    return lines


def centre_share(spread):
    """Share by which the centre of two values lies from either of them."""
    return (spread.slowest - spread.fastest) / (spread.slowest + spread.fastest)


def _summary(result, omitted):
    stats = result.stats
    lines = [f"corner {result.corner.name}",
             f"  max_transition {result.max_transition * 1e12:.5g} ps "
             f"(twice the settled transition of inv_1 driving its fanout: {stats['fanout_rise_ps']:.5g} ps rise, "
             f"{stats['fanout_fall_ps']:.5g} ps fall)",
             f"  simulated points {result.points} (run {stats['points_run']}, reused {stats['points_reused']}, "
             f"pre-run {stats['prerun_points']}, DC check {stats['dc_points']}, quarter-step repeats "
             f"{stats['repeat_points']}; DC, pre-run and study points reused {stats['other_reused']})",
             f"  ngspice transient time {stats['transient_seconds']:.1f} s, ngspice process time "
             f"{stats['ngspice_seconds']:.1f} s ({ratio_text(stats)}), characteriser wall time "
             f"{stats['wall_seconds']:.1f} s",
             f"  {stats['model_loads']} model loads of {stats['load_seconds']:.1f} s each on average, largest "
             f"ngspice process {stats['peak_rss_mb']:.0f} MB ({stats['peak_circuit'] or 'none'})"]
    for cell, groups in result.groups.items():
        for output, limits in result.limits[cell].items():
            loads = [value for group in groups if group.group.output == output and not group.group.one_dimensional
                     for value in group.plan.index_2]
            span = (f", index_2 {min(loads) * 1e15:.5g} to {max(loads) * 1e15:.5g} fF" if loads else "")
            own = result.capacitance.get(cell, {}).get(output)
            if own is not None:
                span += f" (the total, {output}'s own {own.capacitance * 1e15:.5g} fF included)"
            lines.append(f"  {cell} {output}: largest external load {limits.max_load * 1e15:.5g} fF{span}")
        for group in groups:
            state = "written" if group.ok else "missed"
            size = (f"{len(group.plan.index_1)} points" if group.group.one_dimensional
                    else f"{len(group.plan.index_1)} by {len(group.plan.index_2)} grid")
            count = len(group.group.states)
            lines.append(f"    {group.group.key}: {size}, {group.passes} passes, {len(group.simulated)} points a series, "
                         f"{count} side state{'s' if count > 1 else ''}, "
                         f"{centre_text(group.worst_centre, group.group.one_dimensional)}, {state}")
            for side, miss in group.state_centres.items():
                lines.append(f"      when {when_text(side)}: {centre_text(miss)}")
            for step in group.steps:
                lines.append(f"      {step.table} steps by {step.size * 1e12:.4g} ps between {step.low * 1e12:.5g} and "
                             f"{step.high * 1e12:.5g} ps, adjacent index values")
            for table, counts in state_counts(group).items():
                text = ", ".join(f"{side} {count}" for side, count in counts)
                lines.append(f"      entries by side state, {table}: {text}")
            for edge, spread in group.spread.items():
                if spread is None:
                    continue
                x, y = spread.point
                lines.append(f"      {len(group.group.states)} side states, cell_{edge}: the fastest lies up to "
                             f"{100 * spread.share:.1f}% below the slowest ({spread.fastest * 1e12:.4g} against "
                             f"{spread.slowest * 1e12:.4g} ps at {x * 1e12:.5g} ps, {y * 1e15:.5g} fF)")
            lines += others_lines(group)
    for item in omitted:
        lines.append(f"  left out: {item.key}  {item.reason}")
    return lines


def characterise(arguments):
    config = configuration.load(arguments.config)
    kit = Kit(**config.kit)
    corners = _corners(arguments, config)
    replay = arguments.replay is not None
    cells = _list(arguments.cells, "--cells") if arguments.cells is not None else (
        config.build["sample_cells"] if replay else config.build["cells"])
    command = command_text(arguments)
    build = Path(arguments.build)
    out = Path(arguments.out)
    # the sample goes where the libraries go unless it is named
    sample_out = Path(arguments.sample_out) if arguments.sample_out is not None else out / "sample"

    # everything that can be refused is refused before the first simulation
    for cell in cells:
        prefix = cell.rpartition("__")[0]
        if prefix and prefix != kit.library:
            raise OptionError(f"--cells: {cell} is not a cell of {kit.library}")
    cells = _once([config.cell(cell).name for cell in cells], "--cells")
    for cell in cells + ["inv_1"]:
        config.cell(cell)
        template_path(cell)
        kit.subckt(cell)
        kit.area(cell)
    kit.ngspice_init()
    runner.ngspice()
    indices = {}
    sources = {}
    if replay:
        for name in corners:
            source = Path(arguments.replay) / f"{library.library_name(name, sample=True)}.lib"
            if not source.is_file():
                raise OptionError(f"--replay: {source} is missing")
            sources[name] = source
            indices[name] = library.replay_indices(source, cells, config.grid["significant_digits"])
            absent = [cell for cell in cells if cell not in indices[name]]
            if absent:
                held = sorted(cell.split("__")[-1] for cell in held_cells(source))
                raise OptionError(f"--replay: {source} holds no {', '.join(absent)} "
                                  f"(it holds {', '.join(held) or 'no cell'})")
            # a sample keeps whole cells, because an input without arcs still maps and is then untimed (R31)
            missing = library.missing_groups(indices[name], config, cells)
            if missing:
                raise OptionError(f"--replay: {source} lacks {', '.join(missing)}; a sample holds every "
                                  "group of its cells")
    outputs.folder_check(build, "--build")

    # (path, option, library name, cells, sub-grid steps) of each corner's libraries
    planned = {}
    sample_cells = cells if replay else [cell for cell in config.build["sample_cells"] if cell in cells]
    for name in corners:
        planned[name] = []
        if not replay:
            full = library.library_name(name)
            planned[name].append((out / f"{full}.lib", "--out", full, cells, None))
        if sample_cells:
            sample = library.library_name(name, sample=True)
            planned[name].append((sample_out / f"{sample}.lib", "--sample-out", sample, sample_cells,
                                  None if replay else config.build.get("sample_steps")))
    hints = {"--out": "name another folder with --out",
             "--sample-out": "name another folder with --out or --sample-out"}
    for name, libraries in planned.items():
        for path, option, lib_name, lib_cells, _ in libraries:
            if name in sources and outputs.same(path, sources[name]):
                raise OptionError(f"{option}: {path} is the file that --replay reads; name another folder")
            outputs.library_check(path, option, lib_name, lib_cells, hints[option])
    if arguments.report:
        replayed = [("--replay", source) for source in sources.values()]
        outputs.check(arguments.report, "--report", "characterise", inputs=replayed)
    make_folders(build)

    report = []
    failed = False
    progress = runner.Progress(len(corners))
    for name in corners:
        corner = config.corner(name)
        progress.next_corner(name)
        characteriser = Characteriser(config, kit, corner, cells, arguments.workers, build, sys.stderr,
                                      indices.get(name), progress)
        result = characteriser.run()

        omitted_all = []
        removed = []
        for path, option, lib_name, lib_cells, steps in planned[name]:
            comments = _comments(lib_name, corner, result, command, kit)
            model, omitted = library.build(result, kit, config, lib_cells, comments, lib_name, steps)
            omitted_all += [item for item in omitted if item not in omitted_all]
            if replay and omitted:
                failed = True
            # a cell asked for and left out, with its rows and errors in the report, may leave the file (R35)
            outputs.library_check(path, option, lib_name, lib_cells, hints[option])
            if not model.cells:
                removed.append(path)
                if path.exists():
                    path.unlink()
                    print(f"sourceslew: removed {path}, because every cell of it missed", file=sys.stderr)
                else:
                    print(f"sourceslew: wrote no {path}, because every cell of it missed", file=sys.stderr)
                continue
            path.parent.mkdir(parents=True, exist_ok=True)
            write_library(model, path)
            print(f"wrote {path} ({len(model.cells)} cells)", file=sys.stderr)
        report += _summary(result, omitted_all)
        report += [f"  no library: {path.name}, every cell of it missed" for path in removed]
        summary = build / "char" / name / "summary.json"
        summary.parent.mkdir(parents=True, exist_ok=True)
        summary.write_text(json.dumps({
            "corner": name, "points": result.points, "max_transition": result.max_transition,
            "stats": result.stats,
            "omitted": [{"key": item.key, "reason": item.reason} for item in omitted_all],
        }, indent=1) + "\n")
    print("\n".join(report))
    if arguments.report:
        head = f"Characterisation report, written by `{command}` at commit {commit()}.\n\n"
        write_text(arguments.report, head + "\n".join(report) + "\n")
    return 1 if failed else 0


STUDIES = {"pincap": "pin capacitance study", "limits": "limits study", "disable": "three-state disable study",
           "zload": "Z load study", "otherload": "other-output load study"}

# the studies that also run on the sample libraries
SAMPLED = ("disable",)


def study(arguments):
    from sourceslew.studies import disable, limits, otherload, pincap, zload

    config = configuration.load(arguments.config)
    kit = Kit(**config.kit)
    corners = _corners(arguments, config)
    sample_dir = getattr(arguments, "sample_dir", None)
    for name in corners:
        lib = Path(arguments.lib_dir) / f"{library.library_name(name)}.lib"
        if not lib.is_file():
            raise OptionError(f"--lib-dir: {lib} is missing")
        if sample_dir:
            sample = Path(sample_dir) / f"{library.library_name(name, sample=True)}.lib"
            if not sample.is_file():
                raise OptionError(f"--sample-dir: {sample} is missing")
    if arguments.study == "otherload":
        from sourceslew.liberty.reader import read_library
        paths = [Path(arguments.lib_dir) / f"{library.library_name(name)}.lib" for name in corners]
        if not any(otherload.studied_cells(read_library(path)) for path in paths):
            raise OptionError(f"--lib-dir: no cell of {', '.join(str(path) for path in paths)} has more than one "
                              "output")
    kit.ngspice_init()
    runner.ngspice()
    options = {"sample_dir": sample_dir} if arguments.study in SAMPLED else {}
    if arguments.study == "zload":
        report_json = Path(arguments.signoff) / "report.json"
        if not report_json.is_file():
            raise OptionError(f"--signoff: {report_json} is missing; run signoff first")
        options = {"signoff_dir": arguments.signoff}
    outputs.folder_check(arguments.build, "--build")
    outputs.check(arguments.report, "--report", f"study {arguments.study}", arguments.folders["report"])
    make_folders(arguments.build)
    report = Path(arguments.report)
    title = f"{STUDIES[arguments.study]}, written by `sourceslew study {arguments.study}` at commit {commit()}"
    module = {"pincap": pincap, "limits": limits, "disable": disable, "zload": zload,
              "otherload": otherload}[arguments.study]
    missed = module.run(config, kit, corners, arguments.lib_dir, arguments.workers, arguments.build, report, title,
                        **options)
    return 1 if missed else 0


def mapping(arguments):
    from sourceslew.studies import mapping as mapping_study

    config = configuration.load(arguments.config)
    corners = _corners(arguments, config)
    libraries = [Path(arguments.lib_dir) / f"{library.library_name(name)}.lib" for name in corners]
    if arguments.sample_dir:
        libraries += [Path(arguments.sample_dir) / f"{library.library_name(name, sample=True)}.lib"
                      for name in corners]
    if arguments.kit_corners is not None:
        kit = Kit(**config.kit)
        libraries += [kit.liberty_path(name) for name in _once(_list(arguments.kit_corners, "--kit-corners"),
                                                                "--kit-corners")]
    for path in libraries + [Path(arguments.design), Path(arguments.sdc)]:
        if not path.is_file():
            raise OptionError(f"{path} is missing")
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            raise OptionError(f"{tool} is not on PATH")
    outputs.folder_check(arguments.build, "--build")
    outputs.check(arguments.report, "--report", "study mapping", arguments.folders["report"])
    make_folders(arguments.build)
    title = f"mapping study, written by `sourceslew study mapping` at commit {commit()}"
    missed = mapping_study.run(libraries, arguments.design, arguments.top, arguments.sdc, arguments.build,
                               Path(arguments.report), title)
    return 1 if missed else 0


def states(arguments):
    from sourceslew.studies import states as states_study

    config = configuration.load(arguments.config)
    corners = _corners(arguments, config)
    libraries = []
    for name in corners:
        libraries.append((Path(arguments.lib_dir) / f"{library.library_name(name)}.lib", "--lib-dir"))
        if arguments.sample_dir:
            libraries.append((Path(arguments.sample_dir) / f"{library.library_name(name, sample=True)}.lib",
                              "--sample-dir"))
    for path, option in libraries:
        if not path.is_file():
            raise OptionError(f"{option}: {path} is missing")
    outputs.check(arguments.report, "--report", "study states", arguments.folders["report"],
                  inputs=[(option, path) for path, option in libraries])
    title = f"side-state study, written by `sourceslew study states` at commit {commit()}"
    missed = states_study.run([path for path, _ in libraries], Path(arguments.report), title)
    return 1 if missed else 0


def dcalc(arguments):
    from sourceslew.studies import dcalc as dcalc_study

    config = configuration.load(arguments.config)
    corners = _corners(arguments, config)
    libraries = [Path(arguments.lib_dir) / f"{library.library_name(name)}.lib" for name in corners]
    for path in libraries:
        if not path.is_file():
            raise OptionError(f"--lib-dir: {path} is missing")
    if shutil.which("sta") is None:
        raise OptionError("sta (OpenSTA) is not on PATH")
    outputs.folder_check(arguments.build, "--build")
    outputs.check(arguments.report, "--report", "study dcalc", arguments.folders["report"])
    if arguments.write_cases:
        from sourceslew.studies import dcalc_cases

        dcalc_cases.write_cases(config, arguments.lib_dir, arguments.cases)
    for name in corners:
        dcalc_study.case_files(Path(arguments.cases) / name)
    make_folders(arguments.build)
    title = f"dcalc agreement study, written by `sourceslew study dcalc` at commit {commit()}"
    failed = dcalc_study.run(corners, arguments.lib_dir, arguments.cases, arguments.build, Path(arguments.report),
                             title)
    return 1 if failed else 0


def sdf_readback(arguments):
    from sourceslew.studies import sdf as sdf_study

    config = configuration.load(arguments.config)
    corners = _corners(arguments, config)
    for name in corners:
        path = Path(arguments.lib_dir) / f"{library.library_name(name)}.lib"
        if not path.is_file():
            raise OptionError(f"--lib-dir: {path} is missing")
        if not (Path(arguments.cases) / name).is_dir():
            raise OptionError(f"--cases: {Path(arguments.cases) / name} is missing")
    for path, option in ((arguments.sdf_cases, "--sdf-cases"),):
        if not Path(path).is_dir():
            raise OptionError(f"{option}: {path} is missing")
    for path, option in ((arguments.design, "--design"), (arguments.sdc, "--sdc")):
        if not Path(path).is_file():
            raise OptionError(f"{option}: {path} is missing")
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            raise OptionError(f"{tool} is not on PATH")
    outputs.folder_check(arguments.build, "--build")
    outputs.check(arguments.report, "--report", "study sdf", arguments.folders["report"])
    make_folders(arguments.build)
    title = f"SDF read-back study, written by `sourceslew study sdf` at commit {commit()}"
    failed = sdf_study.run(corners, arguments.lib_dir, arguments.cases, arguments.sdf_cases, arguments.design,
                           arguments.top, arguments.sdc, arguments.build, Path(arguments.report), title)
    return 1 if failed else 0


def trial(arguments):
    from sourceslew.characterise import trial as step_trial

    config = configuration.load(arguments.config)
    kit = Kit(**config.kit)
    corners = _corners(arguments, config)
    for name in corners:
        for path in (Path(arguments.replay) / f"{library.library_name(name, sample=True)}.lib",
                     Path(arguments.lib_dir) / f"{library.library_name(name)}.lib"):
            if not path.is_file():
                raise OptionError(f"{path} is missing")
    if arguments.ratio <= 1:
        raise OptionError(f"--ratio {arguments.ratio:g}: the largest step must be more than the fixed step")
    kit.ngspice_init()
    runner.ngspice()
    outputs.folder_check(arguments.build, "--build")
    outputs.check(arguments.report, "--report", "trial", arguments.folders["report"])
    make_folders(arguments.build)
    command = command_text(arguments)
    lines, agreed = step_trial.run(config, kit, corners, arguments.replay, arguments.lib_dir, arguments.ratio,
                                   arguments.workers, arguments.build, sys.stderr)
    text = f"Step control trial, written by `{command}` at commit {commit()}.\n\n" + "\n".join(lines) + "\n"
    print(text, end="")
    write_text(arguments.report, text)
    return 0 if agreed else 1


def _ratio(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None


def guard(arguments):
    from sourceslew import pending
    from sourceslew.characterise.arcs import group_key, groups
    from sourceslew.liberty.reader import read_library

    config = configuration.load(arguments.config)
    kit = Kit(**config.kit)
    path = Path(arguments.pending)
    print(f"{path}:")
    print(path.read_text() if path.is_file() else "(missing)\n", end="")
    rows = pending.parse(path)
    problems = [f"row {row.key} holds an accuracy check open: {row.reason}" for row in pending.accuracy_rows(rows)]
    present = {}
    for name in config.build["corners"]:
        lib = Path(arguments.lib_dir) / f"{library.library_name(name)}.lib"
        if not lib.is_file():
            problems.append(f"library {lib} of a built corner is missing")
            continue
        written = read_library(lib)
        present[name] = {cell.name: {group_key(timing.related_pin, pin.name, timing.timing_sense, timing.timing_type, "/")
                                     for pin in cell.pins for timing in pin.timing} for cell in written.cells}
    wanted = {kit.cell_name(cell): [group_key(group.pin, group.output, group.sense, group.timing_type, "/")
                                    for group in groups(config.cell(cell))] for cell in config.build["cells"]}
    problems += pending.omission_problems(rows, present, wanted, list(config.corners))
    for problem in problems:
        print(f"guard: {problem}", file=sys.stderr)
    print(f"guard: {len(rows)} pending rows, {len(problems)} problems")
    return 1 if problems else 0


def reference(arguments):
    from sourceslew.reference import report

    out = Path(arguments.out)
    outputs.check(out, "--out", "reference", arguments.folders["out"])
    command = "sourceslew reference " + shlex.join(["--signoff", arguments.signoff, "--out", arguments.out])
    text = report(arguments.signoff, command)
    write_text(out, text)
    print(text, end="")
    print(f"wrote {out}", file=sys.stderr)
    return 0


def _limit(text):
    try:
        value = int(text)
    except ValueError:
        raise OptionError(f"--every-path {text!r} is not a whole number") from None
    if value < 1:
        raise OptionError(f"--every-path {value}: at least one path is needed")
    return value


def calc(arguments):
    from sourceslew.timing import calc as calculator

    inputs = [*((path, "--liberty") for path in arguments.liberty), (arguments.verilog, "--verilog"),
              (arguments.sdc, "--sdc")]
    for path, option in inputs:
        if Path(path).is_dir():
            raise OptionError(f"{option}: {path} is a folder, not a file")
        if not Path(path).exists():
            raise OptionError(f"{option}: {path} is missing")
        if not Path(path).is_file():
            raise OptionError(f"{option}: {path} is not a regular file")
        if not os.access(path, os.R_OK):
            raise OptionError(f"{option}: cannot read {path}")
    limit = None if arguments.every_path is None else _limit(arguments.every_path)
    inputs = [("--liberty", path) for path in arguments.liberty] + [("--verilog", arguments.verilog),
                                                                    ("--sdc", arguments.sdc)]
    if arguments.report:
        outputs.check(arguments.report, "--report", "calc", inputs=inputs)
    if arguments.json:
        if arguments.report and outputs.same(arguments.json, arguments.report):
            raise OptionError(f"--json: {arguments.json} is the --report file as well")
        outputs.check(arguments.json, "--json", "calc", inputs=inputs, recorded=True)
    if arguments.sdf:
        for option, other in (("--report", arguments.report), ("--json", arguments.json)):
            if other and outputs.same(arguments.sdf, other):
                raise OptionError(f"--sdf: {arguments.sdf} is the {option} file as well")
        outputs.check(arguments.sdf, "--sdf", "calc", inputs=inputs, recorded=True)

    from sourceslew.timing.netlist import read_verilog
    from sourceslew.timing.sdc import read_sdc

    # a large design makes millions of small objects and few cycles, and the cyclic collector's passes
    # over them took about half of the calculation, so it is held off until the report is made
    collecting = gc.isenabled()
    gc.disable()
    try:
        netlist = read_verilog(arguments.verilog, arguments.top)
        libraries = calculator.read_libraries(arguments.liberty, {instance.cell for instance in netlist.instances})
        time_unit, capacitance_unit = calculator.sdc_units(arguments.liberty[0])
        constraints = read_sdc(arguments.sdc, netlist, time_unit, capacitance_unit)
        calculation = calculator.calculate(libraries, netlist, constraints, limit)
        text = f"Timing report, written by `{command_text(arguments)}`.\n\n" + calculator.report(calculation)
        if arguments.sdf:
            from sourceslew.timing import sdf

            delays = sdf.write(calculation, "sourceslew", version())
    finally:
        if collecting:
            gc.enable()
    if arguments.report:
        write_text(arguments.report, text)
        print(f"wrote {arguments.report}", file=sys.stderr)
    else:
        print(text, end="")
    if arguments.json:
        write_text(arguments.json, json.dumps(calculator.to_json(calculation), indent=1) + "\n")
        outputs.record(arguments.json, "calc")
        print(f"wrote {arguments.json}", file=sys.stderr)
    if arguments.sdf:
        write_text(arguments.sdf, delays)
        outputs.record(arguments.sdf, "calc")
        print(f"wrote {arguments.sdf}", file=sys.stderr)
    return 0


def rescale(arguments):
    from sourceslew.liberty.rescale import capacitance_unit, rescale as rewrite
    from sourceslew.liberty.writer import time_shift

    try:
        time_shift(arguments.time_unit)
    except ValueError as error:
        raise OptionError(f"--time-unit: {error}") from None
    try:
        unit = capacitance_unit(arguments.capacitance_unit)
    except ValueError as error:
        raise OptionError(f"--capacitance-unit: {error}") from None
    source = Path(arguments.input)
    if not source.is_file():
        raise OptionError(f"--in: {source} is missing")
    out = Path(arguments.out)
    if out.resolve().is_relative_to((configuration.repository() / "lib").resolve()):
        raise OptionError(f"--out: {out} lies under lib/, which holds the libraries of sourceslew characterise")
    outputs.check(out, "--out", "rescale", inputs=[("--in", source)])
    out.parent.mkdir(parents=True, exist_ok=True)
    path = rewrite(source, out, arguments.time_unit, unit)
    print(f"wrote {path}", file=sys.stderr)
    return 0


def version():
    try:
        return importlib.metadata.version("sourceslew")
    except importlib.metadata.PackageNotFoundError:
        return "unknown (not installed)"


def command_line():
    parser = argparse.ArgumentParser(prog="sourceslew")
    parser.add_argument("--version", action="version", version=f"%(prog)s {version()}")
    commands = parser.add_subparsers(dest="command", required=True)
    workers = os.cpu_count() or 1

    # a folder or file of the repository: its default is taken from the repository the command runs
    # in, and a path given on the command line from the current folder
    def place(command, option, default, text):
        command.add_argument(option, help=f"{text} (default: {default} of the repository)")
        folders = command.get_default("folders") or {}
        command.set_defaults(folders={**folders, option[2:].replace("-", "_"): default})

    def configured(command):
        command.add_argument("--config", help="library configuration (default: config/library.toml of the "
                                              "repository)")

    run = commands.add_parser("characterise", help="characterise cells in ngspice and write Liberty")
    run.add_argument("--corners", help="comma-separated corner names (default: the built corners)")
    run.add_argument("--cells", help="comma-separated cell names (default: the configured cells, or the sample "
                                     "cells with --replay)")
    configured(run)
    run.add_argument("--workers", type=_workers, default=workers,
                     help=f"ngspice processes at once (default: the cores, {workers})")
    place(run, "--build", "build", "folder for runs and raw results")
    place(run, "--out", "lib", "folder for the libraries")
    run.add_argument("--sample-out", help="folder for the sample libraries (default: sample in the --out folder, "
                                          "lib/sample of the repository)")
    run.add_argument("--replay", help="folder of sample libraries whose index values are simulated, with no "
                                      "refinement (default: none, a full run)")
    run.add_argument("--report", help="file for the short report (default: none)")
    run.set_defaults(handler=characterise)

    studies = commands.add_parser("study", help="the project's own accuracy studies")
    which = studies.add_subparsers(dest="study", required=True)
    for name, title in STUDIES.items():
        one = which.add_parser(name, help=title)
        one.add_argument("--corners", help="comma-separated corner names (default: the built corners)")
        configured(one)
        place(one, "--lib-dir", "lib", "folder of the libraries studied")
        one.add_argument("--workers", type=_workers, default=workers,
                         help=f"ngspice processes at once (default: the cores, {workers})")
        place(one, "--build", "build/studies", "folder for runs and raw results")
        place(one, "--report", f"build/studies/{name}.txt", "file for the report")
        if name in SAMPLED:
            one.add_argument("--sample-dir", help="folder of sample libraries to study as well (default: none)")
        if name == "zload":
            place(one, "--signoff", "build/signoff/sourceslew", "folder of the signoff run whose arcs items are "
                  "simulated again")
        one.set_defaults(handler=study)

    one = which.add_parser("mapping", help="Yosys and ABC map a committed design onto each library, OpenSTA "
                                           "links and times it")
    one.add_argument("--corners", help="comma-separated corner names (default: the built corners)")
    configured(one)
    place(one, "--lib-dir", "lib", "folder of the libraries mapped")
    one.add_argument("--sample-dir", help="folder of sample libraries to map as well (default: none)")
    one.add_argument("--kit-corners", help="comma-separated corners of the kit's own Liberty to map as well, read "
                                           "from $PDK_ROOT (default: none)")
    place(one, "--design", "tests/cases/mapping/addsel.v", "Verilog of the design")
    one.add_argument("--top", default="addsel", help="top module (default: addsel)")
    place(one, "--sdc", "tests/cases/mapping/addsel.sdc", "constraints for OpenSTA")
    place(one, "--build", "build/studies", "folder for the runs")
    place(one, "--report", "build/studies/mapping.txt", "file for the report")
    one.set_defaults(handler=mapping)

    one = which.add_parser("states", help="every default timing group of each library against its conditional "
                                          "groups, one for each side state")
    one.add_argument("--corners", help="comma-separated corner names (default: the built corners)")
    configured(one)
    place(one, "--lib-dir", "lib", "folder of the libraries")
    one.add_argument("--sample-dir", help="folder of sample libraries to check as well (default: none)")
    place(one, "--report", "build/studies/states.txt", "file for the report")
    one.set_defaults(handler=states)

    one = which.add_parser("dcalc", help="every stage of the calculator against OpenSTA's report_dcalc, on each "
                                         "library and on its copy in ps and fF")
    one.add_argument("--corners", help="comma-separated corner names (default: the built corners)")
    configured(one)
    place(one, "--lib-dir", "lib", "folder of the libraries")
    place(one, "--cases", "tests/cases/dcalc", "folder of the cases, one folder a corner")
    one.add_argument("--write-cases", action="store_true",
                     help="write the cases from the libraries and the configuration before the study (default: the "
                          "cases as they are)")
    place(one, "--build", "build/studies", "folder for the runs")
    place(one, "--report", "build/studies/dcalc.txt", "file for the report")
    one.set_defaults(handler=dcalc)

    one = which.add_parser("sdf", help="the calculator's SDF of every dcalc case and of the mapping design, read "
                                       "back by OpenSTA, on each library and on its copy in ps and fF")
    one.add_argument("--corners", help="comma-separated corner names (default: the built corners)")
    configured(one)
    place(one, "--lib-dir", "lib", "folder of the libraries")
    place(one, "--cases", "tests/cases/dcalc", "folder of the dcalc agreement study's cases, one folder a corner")
    place(one, "--sdf-cases", "tests/cases/sdf", "folder of the study's own cases and the mapping design's SDC in ps "
                                                 "and fF")
    place(one, "--design", "tests/cases/mapping/addsel.v", "Verilog of the mapping design")
    one.add_argument("--top", default="addsel", help="top module of the mapping design (default: addsel)")
    place(one, "--sdc", "tests/cases/mapping/addsel.sdc", "constraints of the mapping design in ns and pF")
    place(one, "--build", "build/studies", "folder for the runs")
    place(one, "--report", "build/studies/sdf.txt", "file for the report")
    one.set_defaults(handler=sdf_readback)

    steps = commands.add_parser("trial", help="ngspice's own step control against the fixed step, point by point")
    steps.add_argument("--ratio", type=_ratio, default=2.0,
                       help="largest step of the step control over the fixed step (default: 2)")
    steps.add_argument("--corners", help="comma-separated corner names (default: the built corners)")
    configured(steps)
    place(steps, "--replay", "lib/sample", "folder of the sample libraries")
    place(steps, "--lib-dir", "lib", "folder of the libraries whose slowest fa_2 and mux2i_1 groups are run")
    steps.add_argument("--workers", type=_workers, default=workers,
                       help=f"ngspice processes at once (default: the cores, {workers})")
    place(steps, "--build", "build/trial", "folder for runs and raw results")
    place(steps, "--report", "build/trial/steps.txt", "file for the report")
    steps.set_defaults(handler=trial)

    check = commands.add_parser("guard", help="print the pending list and refuse rows that hold accuracy open")
    check.add_argument("pending", nargs="?", help="the pending list (default: signoff/pending of the repository)")
    check.set_defaults(folders={"pending": "signoff/pending"})
    configured(check)
    place(check, "--lib-dir", "lib", "folder of the libraries whose cells and arcs the rows are checked against")
    check.set_defaults(handler=guard)

    compare = commands.add_parser("reference", help="report our tables' error against the kit's from a signoff run")
    place(compare, "--signoff", "build/signoff/sourceslew", "folder of the signoff run")
    place(compare, "--out", "reports/reference.txt", "file for the report")
    compare.set_defaults(handler=reference)

    timing = commands.add_parser("calc", help="time a flat netlist against Liberty and SDC: arrivals, paths and "
                                              "out-of-grid lookups")
    timing.add_argument("--liberty", nargs="+", required=True, metavar="FILE",
                        help="Liberty files in the order read; the first that holds a cell gives it, and SDC numbers "
                             "are in the first one's units (required, no default)")
    timing.add_argument("--verilog", required=True, metavar="FILE",
                        help="flat structural netlist (required, no default)")
    timing.add_argument("--sdc", required=True, metavar="FILE", help="constraints (required, no default)")
    timing.add_argument("--top", metavar="NAME", help="top module (default: none, for a netlist of one module)")
    timing.add_argument("--json", metavar="FILE", help="file for the report's content as JSON (default: none)")
    timing.add_argument("--sdf", metavar="FILE", help="file for SDF 3.0 of every cell arc's early and late delay "
                                                      "(default: none)")
    timing.add_argument("--every-path", metavar="N", help="list every start-to-end path too, and stop with an error "
                                                          "past N of them (default: none listed)")
    timing.add_argument("--report", metavar="FILE", help="file for the text report (default: standard output)")
    timing.set_defaults(handler=calc, folders={})

    units = commands.add_parser("rescale", help="rewrite a written library in other time and capacitance units")
    units.add_argument("--in", dest="input", required=True, help="the library read (required, no default)")
    units.add_argument("--out", required=True, help="the library written (required, no default)")
    units.add_argument("--time-unit", default="1ps", help="1ns or 1ps (default: 1ps)")
    units.add_argument("--capacitance-unit", default="1ff", help="1pf or 1ff (default: 1ff)")
    units.set_defaults(handler=rescale, folders={})

    return parser


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    arguments = command_line().parse_args(words)
    arguments.words = words

    # a kill or a closed terminal stops the run as Ctrl-C does, so that no ngspice run is left behind
    def stop(number, frame):
        raise KeyboardInterrupt

    for number in (signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, stop)
    try:
        unset = [option for option in arguments.folders if getattr(arguments, option) is None]
        if unset:
            root = configuration.repository()
            for option in unset:
                setattr(arguments, option, str(root / arguments.folders[option]))
        return arguments.handler(arguments)
    except Interrupted as error:
        print(f"sourceslew: {error}", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        print("sourceslew: interrupted; no ngspice run was going on", file=sys.stderr)
        return 130
    except (CharacteriseError, KitError, configuration.ConfigError, runner.RunError, StoreError, ValueError) as error:
        print(f"sourceslew: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
