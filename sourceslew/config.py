"""Library configuration (config/library.toml) and the corners of the locked limits file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from sourceslew.characterise.kit import Corner, KitError
from sourceslew.liberty.function import Function

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "library.toml"
LIMITS = ROOT / "signoff" / "sourceslew.limits.toml"


class ConfigError(ValueError):
    pass


@dataclass
class CellConfig:
    name: str
    inputs: list
    outputs: dict            # output pin -> Function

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


# settings that divide or size a run: a missing, zero or negative one stops the load
POSITIVE = {
    "build": ("min_points_session", "min_points_devices"),
    "transient": ("step_divisor", "edge_divisor", "settle_transitions", "largest_step_ratio", "reltol",
                  "repeat_reltol"),
}


def _toml(path):
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} is not TOML: {error}") from None


def load(config_path=CONFIG, limits_path=LIMITS):
    config_path = Path(config_path)
    limits_path = Path(limits_path)
    for path in (config_path, limits_path):
        if not path.is_file():
            raise ConfigError(f"configuration file missing: {path}")
    data, limits = (_toml(path) for path in (config_path, limits_path))

    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if not corners:
        raise ConfigError(f"no [[corner]] in {limits_path}")

    cells = {}
    for entry in data.get("cell", []):
        outputs = {pin: Function(text) for pin, text in entry["outputs"].items()}
        for pin, function in outputs.items():
            unknown = set(function.inputs) - set(entry["inputs"])
            if unknown:
                raise ConfigError(f"{entry['name']} {pin}: function names pins that are not inputs: {sorted(unknown)}")
        cells[entry["name"]] = CellConfig(entry["name"], list(entry["inputs"]), outputs)

    try:
        config = Config(data["kit"], data["build"], data["grid"], data["prerun"], data["transient"],
                        data["capacitance"], data["studies"], data["dc"], data["budget"], cells, corners)
    except KeyError as missing:
        raise ConfigError(f"section {missing} missing from {config_path}") from None
    for section, keys in POSITIVE.items():
        for key in keys:
            value = getattr(config, section).get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise ConfigError(f"[{section}] {key} in {config_path} must be a positive number, not {value!r}")
    if not isinstance(config.transient.get("settle_delays"), (int, float)) or config.transient["settle_delays"] < 0:
        raise ConfigError(f"[transient] settle_delays in {config_path} must be a number of 0 or more, "
                          f"not {config.transient.get('settle_delays')!r}")
    for name in config.build["corners"]:
        config.corner(name)
    for name in config.build["cells"] + config.build["sample_cells"]:
        config.cell(name)
    if "sample_arcs" in config.build:
        raise ConfigError(f"[build] sample_arcs in {config_path} is no longer read: a sample keeps whole cells, "
                          "because an input left without arcs still maps and is then timed by nothing")
    return config


__all__ = ["Config", "CellConfig", "ConfigError", "KitError", "load"]
