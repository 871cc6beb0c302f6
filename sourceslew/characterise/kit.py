"""Access to the process kit under $PDK_ROOT: cell netlists, LEF area, Liberty header, models."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from sourceslew.liberty.reader import read_header

THRESHOLD_NAMES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

_CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def parse_corner_name(name):
    match = _CORNER_NAME.match(name)
    if match is None:
        raise KitError(f"corner name {name!r} is not of the form tt_025C_1v80")
    process, negative, temp, volts, decimals = match.groups()
    return Corner(name, process, float(f"{volts}.{decimals}"), -float(temp) if negative else float(temp))


@dataclass
class Subckt:
    name: str
    ports: list
    text: str


class Kit:
    def __init__(self, pdk="sky130A", library="sky130_fd_sc_hd",
                 models="libs.tech/combined/sky130.lib.spice", pdk_root=None):
        root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: it must name the folder that holds the process kits")
        self.root = Path(root) / pdk
        if not self.root.is_dir():
            raise KitError(f"kit {pdk!r} not found: {self.root} is not a folder")
        self.pdk = pdk
        self.library = library
        self.reference = self.root / "libs.ref" / library
        if not self.reference.is_dir():
            raise KitError(f"cell library {library!r} not found in kit {pdk!r}: {self.reference} is not a folder")
        self.models = self._file(self.root / models, "device models")
        self.netlist = self._file(self.reference / "spice" / f"{library}.spice", "cell netlists")
        self.lef = self._file(self.reference / "lef" / f"{library}.lef", "cell LEF")
        self.spinit = self._file(self.root / "libs.tech" / "ngspice" / "spinit", "ngspice initialisation")
        self._subckts = None

    def _file(self, path, what):
        if not path.is_file():
            raise KitError(f"{what} missing from kit {self.pdk!r}: {path}")
        return path

    def ngspice_init(self):
        """The kit's own ngspice initialisation, as the kit ships it."""
        text = self.spinit.read_text()
        if not any(line.strip() and not line.lstrip().startswith("*") for line in text.splitlines()):
            raise KitError(f"ngspice initialisation {self.spinit} holds no command")
        return text

    def cell_name(self, cell):
        return cell if cell.startswith(self.library + "__") else f"{self.library}__{cell}"

    def subckt(self, cell):
        """The cell's .subckt block alone, with its port order."""
        name = self.cell_name(cell)
        if self._subckts is None:
            self._subckts = {}
            current = None
            lines = []
            for line in self.netlist.read_text().splitlines():
                words = line.split()
                if words and words[0].lower() == ".subckt":
                    current = words[1]
                    lines = [line]
                elif current is not None:
                    lines.append(line)
                    if words and words[0].lower() == ".ends":
                        self._subckts[current] = "\n".join(lines) + "\n"
                        current = None
        if name not in self._subckts:
            raise KitError(f"cell {name} has no .subckt in {self.netlist}")
        text = self._subckts[name]
        ports = text.splitlines()[0].split()[2:]
        return Subckt(name, ports, text)

    def area(self, cell):
        """Width times height from the LEF SIZE statement, in square micrometres."""
        name = self.cell_name(cell)
        inside = False
        for line in self.lef.read_text().splitlines():
            words = line.split()
            if words[:2] == ["MACRO", name]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                return round(float(words[1]) * float(words[3]), 6)
            elif inside and words[:2] == ["END", name]:
                break
        raise KitError(f"cell {name} has no SIZE in {self.lef}")

    def shipped_corners(self):
        folder = self.reference / "lib"
        corners = []
        for path in sorted(folder.glob(f"{self.library}__*.lib")):
            tag = path.stem[len(self.library) + 2:]
            if _CORNER_NAME.match(tag):
                corners.append(parse_corner_name(tag))
        if not corners:
            raise KitError(f"no Liberty corner files in {folder}")
        return corners

    def nearest_corner(self, corner):
        """The shipped corner of the same process closest in temperature, then in supply."""
        same = [c for c in self.shipped_corners() if c.process == corner.process]
        if not same:
            raise KitError(f"kit {self.pdk!r} ships no Liberty of process {corner.process!r}")
        return min(same, key=lambda c: (abs(c.temp - corner.temp), abs(c.vdd - corner.vdd)))

    def liberty_path(self, corner_name):
        return self._file(self.reference / "lib" / f"{self.library}__{corner_name}.lib", "Liberty")

    def thresholds(self, corner):
        """Thresholds and slew_derate_from_library from the header of the nearest shipped Liberty."""
        shipped = self.nearest_corner(corner)
        path = self.liberty_path(shipped.name)
        header = read_header(path)
        values = {}
        for name in THRESHOLD_NAMES + ("slew_derate_from_library",):
            text = header.value(name)
            if text is None:
                raise KitError(f"{name} missing from the header of {path}")
            values[name] = float(text)
        derate = values.pop("slew_derate_from_library")
        return shipped.name, values, derate
