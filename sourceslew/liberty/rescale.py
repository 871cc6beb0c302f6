"""A written library rewritten in other units, every time and capacitance converted exactly."""

import re
from pathlib import Path

from sourceslew.liberty import writer
from sourceslew.liberty.reader import read_library


def capacitance_unit(text):
    """(multiple, unit) of a capacitance unit written as "1ff" or "1pf"; ValueError for anything else."""
    match = re.fullmatch(r"\s*(\d+)\s*([fp]f)\s*", str(text), re.IGNORECASE)
    if match is None:
        raise ValueError(f"capacitance unit {text!r} is neither 1ff nor 1pf")
    unit = (int(match.group(1)), match.group(2).lower())
    writer.capacitance_shift(unit)
    return unit


def rescale(source, target, time_unit="1ps", capacitive_load_unit=(1, "ff")):
    """Read the library at source and write it to target in the units given."""
    writer.time_shift(time_unit)
    writer.capacitance_shift(capacitive_load_unit)
    library = read_library(source)
    multiple, unit = capacitive_load_unit
    # the copy's own name lets a tool read it beside its source
    name = f"{library.header.name}_{time_unit.lstrip('0123456789')}_{unit}"
    library.header.comments = list(library.header.comments) + [
        f"rescaled: time_unit {time_unit}, capacitive_load_unit ({multiple}, {unit}), from {Path(source).name}, "
        f"as library {name}"]
    library.header.name = name
    return writer.write_library(library, target, time_unit, capacitive_load_unit)
