"""Typed library model. Every time is in seconds, every capacitance in farads."""

from dataclasses import dataclass, field

import numpy as np


@dataclass
class Table:
    index_1: list            # input_net_transition (s)
    index_2: list | None     # total_output_net_capacitance (F), None for a one-dimensional table
    values: np.ndarray       # seconds, shape (len(index_1), len(index_2)) or (len(index_1),)

    def __post_init__(self):
        self.values = np.asarray(self.values, dtype=float)
        shape = (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))
        if self.values.shape != shape:
            raise ValueError(f"table values of shape {self.values.shape} for indices of shape {shape}")


@dataclass
class TimingGroup:
    related_pin: str
    timing_sense: str                # positive_unate, negative_unate, non_unate
    timing_type: str = "combinational"
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None
    scalar_transition: bool = False  # three_state_disable: transitions written as scalar zero
    when: str | None = None          # the condition of a conditional group
    sdf_cond: str | None = None      # the same condition in SDF's syntax
    line: int | None = field(default=None, compare=False)   # where the reader found the group


@dataclass
class Pin:
    name: str
    direction: str                   # input or output
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    three_state: str | None = None
    max_capacitance: float | None = None
    related_power_pin: str = "VPWR"
    related_ground_pin: str = "VGND"
    timing: list = field(default_factory=list)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


DEFAULT_PG_PINS = (
    PgPin("VGND", "primary_ground", "VGND"),
    PgPin("VNB", "pwell", "VNB"),
    PgPin("VPB", "nwell", "VPB"),
    PgPin("VPWR", "primary_power", "VPWR"),
)


@dataclass
class Cell:
    name: str
    area: float                      # square micrometres
    pins: list
    pg_pins: tuple = DEFAULT_PG_PINS


@dataclass
class Header:
    name: str
    corner: str
    process: float                   # Liberty process factor (1.0 for every sky130 corner)
    voltage: float
    temperature: float
    thresholds: dict                 # input_threshold_pct_rise ... slew_upper_threshold_pct_fall
    slew_derate_from_library: float
    default_max_transition: float    # seconds
    comments: list = field(default_factory=list)


@dataclass
class Library:
    header: Header
    cells: list
