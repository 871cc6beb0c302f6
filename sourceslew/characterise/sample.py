"""The CI sample held by count: the points its replay simulates against what the CI budget allows."""

import math
from dataclasses import dataclass
from pathlib import Path

from sourceslew.characterise import library
from sourceslew.characterise.arcs import groups
from sourceslew.liberty.reader import read_library


class SampleError(ValueError):
    pass


@dataclass
class SampleCount:
    points: int
    by_file: dict            # path -> points


def point_budget(budget):
    """Timing points that the replay may simulate: the CI minutes left by the other steps and the
    margin, on every core, at the measured cost of a replayed point."""
    spare = budget["ci_minutes"] - budget["other_minutes"] - budget["margin_minutes"]
    if spare <= 0 or budget["point_seconds"] <= 0 or budget["cores"] < 1:
        raise SampleError(f"the CI budget leaves nothing for the sample: {budget}")
    return math.floor(spare * 60.0 * budget["cores"] / budget["point_seconds"])


def sample_points(folder, config, corners):
    """Points of every series of the committed sample files: index_1 by index_2 by the group's series."""
    by_file = {}
    for corner in corners:
        path = Path(folder) / f"{library.library_name(corner, sample=True)}.lib"
        if not path.is_file():
            raise SampleError(f"sample library {path} of a built corner is missing")
        written = read_library(path)
        if not written.cells:
            raise SampleError(f"{path} holds no cell")
        total = 0
        for cell in written.cells:
            series = {group.key: len(group.series()) for group in groups(config.cell(cell.name))}
            for pin in cell.pins:
                for timing in pin.timing:
                    key = f"{timing.related_pin}-{pin.name}-{timing.timing_sense}"
                    if key not in series:
                        raise SampleError(f"{path}: {cell.name} has a group {key} that its function does not give")
                    total += len(timing.cell_rise.index_1) * len(timing.cell_rise.index_2) * series[key]
        by_file[str(path)] = total
    return SampleCount(sum(by_file.values()), by_file)
