"""The CI sample held by count: the points and model loads of its replay against the CI budget."""

from dataclasses import dataclass
from pathlib import Path

from sourceslew.characterise import library
from sourceslew.characterise.arcs import group_key, groups, runs_per_point
from sourceslew.liberty.reader import read_library


class SampleError(ValueError):
    pass


@dataclass
class SampleCount:
    points: int              # timing points of every series over every corner
    loads: int               # model loads of the replay on the budget's cores
    by_file: dict            # path -> points


def spare_seconds(budget):
    """ngspice process time that the replay may take: the CI minutes left by the other steps and the
    margin, on every core."""
    spare = budget["ci_minutes"] - budget["other_minutes"] - budget["margin_minutes"]
    if spare <= 0 or budget["point_seconds"] <= 0 or budget["load_seconds"] <= 0 or budget["cores"] < 1:
        raise SampleError(f"the CI budget leaves nothing for the sample: {budget}")
    return spare * 60.0 * budget["cores"]


def replay_seconds(count, budget):
    """Expected ngspice process time of the replay: its timing points at the measured cost a point
    (pre-run included) and its model loads at the measured cost a load."""
    return count.points * budget["point_seconds"] + count.loads * budget["load_seconds"]


def model_loads(circuits, corners, cores):
    """A replay loads the models once per circuit of the sample cells, corner and session, a circuit
    taking at most one session a core, and once per corner for the fanout of the pre-run (R30). A cell
    with a three-state output has two circuits."""
    return corners * (circuits * cores + 1)


def sample_points(folder, config, corners, cores):
    """Points of every series of the committed sample files, index_1 by index_2 by the group's series,
    and the model loads of their replay on `cores` workers."""
    by_file = {}
    cells = set()
    for corner in corners:
        path = Path(folder) / f"{library.library_name(corner, sample=True)}.lib"
        if not path.is_file():
            raise SampleError(f"sample library {path} of a built corner is missing")
        written = read_library(path)
        if not written.cells:
            raise SampleError(f"{path} holds no cell")
        total = 0
        for cell in written.cells:
            cells.add(cell.name)
            # a point runs once a series, or other_load_runs times where another output switches
            runs = config.grid["other_load_runs"]
            series = {group.key: sum(runs_per_point(config.cell(cell.name), item, runs) for item in group.series())
                      for group in groups(config.cell(cell.name))}
            grids = {}
            for pin in cell.pins:
                for timing in pin.timing:
                    key = group_key(timing.related_pin, pin.name, timing.timing_sense, timing.timing_type)
                    if key not in series:
                        raise SampleError(f"{path}: {cell.name} has a group {key} that its function does not give")
                    table = timing.cell_rise
                    index_2 = None if table.index_2 is None else tuple(table.index_2)
                    grids.setdefault(key, set()).add((tuple(table.index_1), index_2))
            # a conditional group is replayed from the points of its default, so it adds none
            for key, found in grids.items():
                if len(found) != 1:
                    raise SampleError(f"{path}: the groups {key} of {cell.name} are not on one grid")
                [(index_1, index_2)] = found
                total += len(index_1) * (1 if index_2 is None else len(index_2)) * series[key]
        by_file[str(path)] = total
    circuits = sum(2 if config.cell(name).three_state else 1 for name in cells)
    return SampleCount(sum(by_file.values()), model_loads(circuits, len(corners), cores), by_file)
