"""Trial of ngspice's own step control against the fixed step: every point of the CI sample and of
the slowest groups of fa_2 and mux2i_1, simulated both ways and compared pair by pair (R32)."""

import copy
from dataclasses import dataclass
from pathlib import Path

from sourceslew.characterise import library
from sourceslew.characterise.arcs import group_key
from sourceslew.characterise.flow import Characteriser
from sourceslew.characterise.store import point_key
from sourceslew.liberty.reader import read_library

TABLES = ("cell_rise", "cell_fall")

# the fixed step: the largest step at the step itself and ngspice's own reltol, chgtol and trtol, under
# which the truncation error never shortens a step of these cells
FIXED = {"largest_step_ratio": 1, "reltol": 1e-3, "chgtol": 1e-14, "trtol": 7}


@dataclass
class Pair:
    key: tuple               # (series, kind, transition, index_2)
    figure: str              # delay or transition
    fixed: float
    controlled: float
    share: float             # difference over its bound


def pairs(fixed, controlled, error_pct, error_fs):
    """Every delay and transition of the points of `fixed`, each against the same point of
    `controlled`; a point missing from `controlled` raises KeyError."""
    out = []
    for key, sample in fixed.items():
        other = controlled[key]
        for figure in ("delay", "transition"):
            first, second = getattr(sample, figure), getattr(other, figure)
            bound = max(error_pct / 100.0 * abs(first), error_fs * 1e-15)
            out.append(Pair(key, figure, first, second, abs(second - first) / bound))
    return out


def slowest_corner(paths):
    """The corner of the largest default_max_transition, where the ramps are longest; the first wins a
    tie. paths: {corner: library file}."""
    best = None
    for name, path in paths.items():
        top = read_library(path).header.default_max_transition
        if best is None or top > best[0]:
            best = (top, name)
    if best is None:
        raise ValueError("no corner to choose from")
    return best[1]


def slowest_group(path, cell):
    """{cell: {group key: (index_1, index_2)}} of the cell's group with the largest delay entry."""
    written = read_library(path)
    short = [item for item in written.cells if item.name.split("__")[-1] == cell]
    if not short:
        raise ValueError(f"{path} holds no {cell}")
    best = None
    for pin in short[0].pins:
        for timing in pin.timing:
            if timing.when is not None:
                continue
            largest = max(value for name in TABLES for row in getattr(timing, name).values for value in row)
            if best is None or largest > best[0]:
                best = (largest, group_key(timing.related_pin, pin.name, timing.timing_sense, timing.timing_type))
    if best is None:
        raise ValueError(f"{path}: {cell} has no timing group")
    indices = library.replay_indices(path, [cell], 5)[cell]
    return {cell: {best[1]: indices[best[1]]}}


def simulate(config, kit, corner, cells, replay, transient, workers, build, stream):
    """Samples of every replayed point with the [transient] settings changed as `transient` says, and
    the transient time of the timing points."""
    settings = copy.deepcopy(config)
    settings.transient.update(transient)
    ratio = settings.transient["largest_step_ratio"]
    characteriser = Characteriser(settings, kit, corner, cells, workers, build, stream, replay)
    result = characteriser.run()
    samples = {}
    for cell, groups in result.groups.items():
        for group in groups:
            if group.failures:
                raise ValueError(f"{corner.name} {group.group.key} at largest step ratio {ratio}: "
                                 f"{group.failures[0]}")
            for series in group.group.series():
                for x, y in group.plan.grid():
                    key = point_key(series.key, "delay", x, y)
                    samples[key] = characteriser.samples[key]
    return samples, result.stats["timing_seconds"]


def timing(fixed, controlled):
    """The transient times of both runs; a run whose every point was stored before has no time of its own."""
    words = [f"{seconds:.1f} s {name}" if seconds > 0 else f"stored points {name}"
             for seconds, name in ((fixed, "fixed"), (controlled, "controlled"))]
    text = "transient time " + ", ".join(words)
    if fixed > 0 and controlled > 0:
        text += f" ({fixed / controlled:.2f} times less)"
    return text


def run(config, kit, corners, sample_dir, lib_dir, ratio, workers, build, stream):
    """Report lines and whether every pair agreed."""
    settings = config.transient
    error_pct, error_fs = settings["convergence_error_pct"], settings["convergence_error_fs"]
    cases = []
    for name in corners:
        path = Path(sample_dir) / f"{library.library_name(name, sample=True)}.lib"
        cells = [cell.name.split("__")[-1] for cell in read_library(path).cells]
        cases.append((name, f"sample {', '.join(cells)}", cells,
                      library.replay_indices(path, cells, config.grid["significant_digits"])))
    paths = {name: Path(lib_dir) / f"{library.library_name(name)}.lib" for name in corners}
    slow = slowest_corner(paths)
    path = paths[slow]
    for cell in ("fa_2", "mux2i_1"):
        replay = slowest_group(path, cell)
        cases.append((slow, f"{cell} {next(iter(replay[cell]))}", [cell], replay))

    lines = [f"largest step {ratio:g} times the fixed step, reltol {settings['reltol']:g}, chgtol "
             f"{settings['chgtol']:g} and trtol {settings['trtol']:g}, against the fixed step at reltol "
             f"{FIXED['reltol']:g}, chgtol {FIXED['chgtol']:g} and trtol {FIXED['trtol']:g}; bound {error_pct}% or {error_fs} fs on every delay and transition", ""]
    missed = 0
    for name, label, cells, replay in cases:
        corner = config.corner(name)
        folder = Path(build) / name
        fixed, fixed_seconds = simulate(config, kit, corner, cells, replay, FIXED, workers, folder, stream)
        controlled, controlled_seconds = simulate(config, kit, corner, cells, replay, {"largest_step_ratio": ratio},
                                                  workers, folder, stream)
        found = pairs(fixed, controlled, error_pct, error_fs)
        over = [pair for pair in found if pair.share > 1.0]
        missed += len(over)
        worst = max(found, key=lambda pair: pair.share)
        series, _, x, y = worst.key
        lines.append(f"{name} {label}: {len(fixed)} points, {timing(fixed_seconds, controlled_seconds)}; "
                     f"{len(over)} of {len(found)} pairs past the bound; largest {worst.share:.2f} of the bound, "
                     f"{worst.figure} of {series} at {x} s, {y} F: {worst.fixed:.6e} s fixed, "
                     f"{worst.controlled:.6e} s controlled")
    lines += ["", f"{missed} pairs past the bound: "
              + ("step control agrees at every point" if not missed else "step control is not adopted")]
    return lines, missed == 0

