"""Library configuration (config/library.toml) and the corners of the locked limits file."""

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sourceslew.characterise.kit import Corner, KitError
from sourceslew.liberty.function import Function, FunctionError

CONFIG = Path("config") / "library.toml"
LIMITS = Path("signoff") / "sourceslew.limits.toml"


class ConfigError(ValueError):
    pass


@dataclass
class CellConfig:
    name: str
    inputs: list
    outputs: dict            # output pin -> Function
    three_state: dict = field(default_factory=dict)   # output pin -> Function under which it is released

    @property
    def function_text(self):
        return {pin: function.text for pin, function in self.outputs.items()}


@dataclass
class Config:
    kit: dict
    build: dict
    grid: dict
    prerun: dict
    transient: dict
    capacitance: dict
    studies: dict
    dc: dict
    budget: dict
    cells: dict              # short name -> CellConfig
    corners: dict            # name -> Corner

    def cell(self, name):
        short = name.split("__")[-1]
        if short not in self.cells:
            raise ConfigError(f"cell {name!r} is not in the library configuration")
        return self.cells[short]

    def corner(self, name):
        if name not in self.corners:
            raise ConfigError(f"corner {name!r} is not in the limits file (known: {', '.join(self.corners)})")
        return self.corners[name]


def repository():
    """The repository the command runs in: the current folder or the nearest folder above it that
    holds config/library.toml, as a path from the current folder."""
    here = Path.cwd()
    for folder in (here, *here.parents):
        if (folder / CONFIG).is_file():
            return Path(os.path.relpath(folder, here))
    raise ConfigError(f"no {CONFIG} in {here} or a folder above it: sourceslew runs inside its repository")


# every number of the configuration: a missing one, or one out of its range, stops the load
POSITIVE, SHARE, COUNT, POINTS, PASSES = "positive", "share", "count", "points", "passes"
RANGES = {
    POSITIVE: "a positive number",
    SHARE: "a number of 0 or more",
    COUNT: "a whole number of 1 or more",
    POINTS: "a whole number of 2 or more",
    PASSES: "a whole number of 0 or more",
}
SETTINGS = {
    "build": {"min_points_session": POSITIVE, "min_points_devices": POSITIVE},
    "grid": {"base_points": POINTS, "min_transition_ps": POSITIVE, "min_load_ff": POSITIVE,
             "significant_digits": COUNT, "max_points_axis": POINTS, "max_passes": PASSES,
             "max_points_series": COUNT, "centre_error_pct": POSITIVE, "centre_error_ps": POSITIVE,
             "other_load_runs": POINTS},
    "prerun": {"fanout": COUNT, "settle_iterations": COUNT, "window_ramps": POSITIVE, "slow_input_ps": POSITIVE,
               "max_transition_factor": POSITIVE, "bisection_steps": COUNT, "bisection_min_load_ff": POSITIVE,
               "bisection_max_load_ff": POSITIVE},
    "transient": {"ramp_share": SHARE, "step_divisor": POSITIVE, "edge_divisor": POSITIVE,
                  "settle_transitions": POSITIVE, "settle_delays": SHARE, "hold_ps": POSITIVE,
                  "convergence_step_ratio": POSITIVE, "largest_step_ratio": POSITIVE, "reltol": POSITIVE,
                  "chgtol": POSITIVE, "trtol": POSITIVE,
                  "repeat_reltol": POSITIVE, "convergence_error_pct": POSITIVE, "convergence_error_fs": POSITIVE},
    "capacitance": {"ramp_ps": POSITIVE, "load_ff": POSITIVE, "check_ramp_ratio": POSITIVE,
                    "check_load_ff": POSITIVE, "check_error_pct": POSITIVE},
    "studies": {"light_share": POSITIVE, "max_capacitance_error_pct": POSITIVE,
                "max_transition_error_pct": POSITIVE, "disable_error_pct": POSITIVE,
                "disable_error_ps": POSITIVE,
                "zload_error_pct": POSITIVE, "zload_error_ps": POSITIVE,
                "otherload_error_pct": POSITIVE, "otherload_error_ps": POSITIVE},
    "dc": {"rail_pct": POSITIVE},
    "budget": {"ci_minutes": POSITIVE, "cores": COUNT, "other_minutes": SHARE, "margin_minutes": SHARE,
               "point_seconds": POSITIVE, "load_seconds": POSITIVE},
}
KIT_KEYS = ("pdk", "library", "models")


def in_range(value, kind):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    if kind == POSITIVE:
        return value > 0
    if kind == SHARE:
        return value >= 0
    least = {COUNT: 1, POINTS: 2, PASSES: 0}[kind]
    return isinstance(value, int) and value >= least


def _toml(path):
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} is not TOML: {error}") from None


def names(value):
    return isinstance(value, list) and all(isinstance(item, str) and item.strip() for item in value)


def _corner(entry, number, path):
    where = f"{path}: [[corner]] entry {number}"
    if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
        raise ConfigError(f"{where} has no name")
    try:
        return Corner(entry["name"], str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
    except KeyError as missing:
        raise ConfigError(f"{where} ({entry['name']}) has no {missing.args[0]}") from None
    except (TypeError, ValueError):
        raise ConfigError(f"{where} ({entry['name']}): vdd and temp must be numbers") from None


def _cell(entry, number, path):
    where = f"{path}: [[cell]] entry {number}"
    if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"].strip():
        raise ConfigError(f"{where} has no name")
    name = entry["name"]
    where += f" ({name})"
    unknown = sorted(set(entry) - {"name", "inputs", "outputs", "three_state"})
    if unknown:
        raise ConfigError(f"{where} has keys other than name, inputs, outputs and three_state: {', '.join(unknown)}")
    inputs = entry.get("inputs")
    if not names(inputs) or not inputs:
        raise ConfigError(f"{where} needs inputs, a list of its input pins such as [\"A\"]")
    if len(set(inputs)) != len(inputs):
        raise ConfigError(f"{where} names an input twice: {inputs}")
    texts = entry.get("outputs")
    if not isinstance(texts, dict) or not texts:
        raise ConfigError(f"{where} needs outputs, a table of each output pin and its function such as "
                          f"{{ Y = \"!A\" }}")
    outputs = {}
    for pin, text in texts.items():
        if pin in inputs:
            raise ConfigError(f"{where}: {pin} is both an input and an output")
        if not isinstance(text, str):
            raise ConfigError(f"{where} {pin}: the function must be a string, not {text!r}")
        try:
            outputs[pin] = Function(text)
        except FunctionError as error:
            raise ConfigError(f"{where} {pin}: {error}") from None
        unknown = set(outputs[pin].inputs) - set(inputs)
        if unknown:
            raise ConfigError(f"{where} {pin}: function names pins that are not inputs: {sorted(unknown)}")
    three_state = {}
    texts = entry.get("three_state", {})
    if not isinstance(texts, dict):
        raise ConfigError(f"{where}: three_state must be a table of each released output and its condition such as "
                          f"{{ Z = \"TE_B\" }}")
    for pin, text in texts.items():
        if pin not in outputs:
            raise ConfigError(f"{where}: three_state names {pin}, which is not an output")
        if not isinstance(text, str):
            raise ConfigError(f"{where} three_state {pin}: the condition must be a string, not {text!r}")
        try:
            condition = Function(text)
        except FunctionError as error:
            raise ConfigError(f"{where} three_state {pin}: {error}") from None
        unknown = set(condition.inputs) - set(inputs)
        if unknown:
            raise ConfigError(f"{where} three_state {pin}: condition names pins that are not inputs: {sorted(unknown)}")
        shared = set(condition.inputs) & set(outputs[pin].inputs)
        if shared:
            raise ConfigError(f"{where} three_state {pin}: {sorted(shared)} both enable and drive the output, "
                              "which the three-state decks do not handle")
        three_state[pin] = condition
    return CellConfig(name, list(inputs), outputs, three_state)


def load(config_path=None, limits_path=None):
    """The configuration of the repository found from the current folder; config_path replaces its
    config/library.toml."""
    if config_path is None or limits_path is None:
        root = repository()
        config_path = root / CONFIG if config_path is None else config_path
        limits_path = root / LIMITS if limits_path is None else limits_path
    config_path = Path(config_path)
    limits_path = Path(limits_path)
    for path in (config_path, limits_path):
        if not path.is_file():
            raise ConfigError(f"configuration file missing: {path}")
    data, limits = (_toml(path) for path in (config_path, limits_path))

    corners = {}
    for number, entry in enumerate(limits.get("corner", []), 1):
        corner = _corner(entry, number, limits_path)
        corners[corner.name] = corner
    if not corners:
        raise ConfigError(f"no [[corner]] in {limits_path}")

    cells = {}
    for number, entry in enumerate(data.get("cell", []), 1):
        cell = _cell(entry, number, config_path)
        if cell.name in cells:
            raise ConfigError(f"{config_path}: [[cell]] entry {number} repeats the name {cell.name}")
        cells[cell.name] = cell

    for section in ("kit", "build", *SETTINGS):
        if not isinstance(data.get(section), dict):
            raise ConfigError(f"section [{section}] missing from {config_path}")
    config = Config(data["kit"], data["build"], data["grid"], data["prerun"], data["transient"],
                    data["capacitance"], data["studies"], data["dc"], data["budget"], cells, corners)

    # the kit is named in full, so that no built-in default stands in for it
    missing = [key for key in KIT_KEYS if not isinstance(config.kit.get(key), str) or not config.kit[key].strip()]
    if missing:
        raise ConfigError(f"[kit] in {config_path} must give {', '.join(KIT_KEYS)}; missing or empty: "
                          f"{', '.join(missing)}")
    unknown = sorted(set(config.kit) - set(KIT_KEYS))
    if unknown:
        raise ConfigError(f"[kit] in {config_path} has unknown keys: {', '.join(unknown)}")

    for section, keys in SETTINGS.items():
        for key, kind in keys.items():
            value = getattr(config, section).get(key)
            if not in_range(value, kind):
                raise ConfigError(f"[{section}] {key} in {config_path} must be {RANGES[kind]}, not {value!r}")
    for key in ("corners", "cells"):
        value = config.build.get(key)
        if not names(value) or not value:
            raise ConfigError(f"[build] {key} in {config_path} must be a list of names, not {value!r}")
        if len(set(value)) != len(value):
            raise ConfigError(f"[build] {key} in {config_path} names {repeated(value)} twice")
    for name in config.build["corners"]:
        config.corner(name)
    for name in config.build["cells"] + config.build["sample_cells"]:
        config.cell(name)
    steps = config.build.get("sample_steps", {})
    if not isinstance(steps, dict):
        raise ConfigError(f"[build] sample_steps in {config_path} must be a table of sample cells and steps")
    for name, step in steps.items():
        if name not in config.build["sample_cells"]:
            raise ConfigError(f"[build] sample_steps in {config_path} names {name}, which is not a sample cell")
        if isinstance(step, bool) or not isinstance(step, int) or step < 2:
            raise ConfigError(f"[build] sample_steps of {name} in {config_path} must be a whole number of 2 or "
                              f"more, not {step!r}")
    if "sample_arcs" in config.build:
        raise ConfigError(f"[build] sample_arcs in {config_path} is no longer read: a sample keeps whole cells, "
                          "because an input left without arcs still maps and is then timed by nothing")
    return config


def repeated(items):
    """The first item that comes twice, or None."""
    seen = set()
    for item in items:
        if item in seen:
            return item
        seen.add(item)
    return None


__all__ = ["Config", "CellConfig", "ConfigError", "KitError", "load", "repository"]
