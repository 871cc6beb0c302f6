"""The step control trial's comparison and its choice of corner and group; the trial itself runs
outside CI (the manual gives its figures)."""

import pytest

from sourceslew.characterise.deck import script_head
from sourceslew.characterise.flow import Sample
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.plan import Planner
from sourceslew.characterise.trial import FIXED, pairs, slowest_corner, slowest_group, timing
from sourceslew.config import load as load_config
from sourceslew.liberty.model import Cell, Header, Library, Pin, Table, TimingGroup
from sourceslew.liberty.writer import write_library

THRESHOLDS = {f"{kind}_pct_{edge}": value
              for kind, value in (("input_threshold", 50.0), ("output_threshold", 50.0),
                                  ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))
              for edge in ("rise", "fall")}
KEY = ("S-Y-rise-A01A10", "delay", "5e-12", "5e-16")


@pytest.mark.parametrize("fixed, controlled, share, past", [
    (1e-9, 1.0019e-9, 0.95, False), (1e-9, 1.0021e-9, 1.05, True), (1e-9, 0.9979e-9, 1.05, True),
    # near zero the 10 fs floor holds
    (1e-15, 10e-15, 0.9, False), (1e-15, 12e-15, 1.1, True),
])
def test_a_pair_just_inside_and_just_past_the_bound(fixed, controlled, share, past):
    [delay, _] = pairs({KEY: Sample(fixed, 1e-10)}, {KEY: Sample(controlled, 1e-10)}, 0.2, 10.0)
    assert delay.share == pytest.approx(share, rel=0.06)
    assert (delay.share > 1.0) is past


def test_the_transition_is_compared_too():
    [delay, transition] = pairs({KEY: Sample(1e-9, 1e-10)}, {KEY: Sample(1e-9, 1.003e-10)}, 0.2, 10.0)
    assert delay.share == 0.0 and transition.share == pytest.approx(1.5)


def test_a_point_missing_from_the_controlled_run_fails():
    with pytest.raises(KeyError):
        pairs({KEY: Sample(1e-9, 1e-10)}, {}, 0.2, 10.0)


def library(path, top, scales):
    """An a21oi_1 library whose group of each pin has its delays scaled."""
    rows = [[1 + row + column for column in range(2)] for row in range(2)]
    return entries_library(path, top, {pin: [[scale * value for value in row] for row in rows]
                                       for pin, scale in scales.items()})


def entries_library(path, top, entries):
    """An a21oi_1 library with the given 2 by 2 entries (in units of 10 ps) in each pin's group, as
    cell_rise, or as (cell_rise, cell_fall); the transition tables repeat cell_rise."""
    index_1, index_2 = [5e-12, 1e-10], [5e-16, 1e-14]
    pins = [Pin(name, "input", 2e-15, 2e-15, 2e-15) for name in ("A1", "A2", "B1")]
    timing = []
    for pin, given in entries.items():
        rise, fall = given if isinstance(given, tuple) else (given, given)
        rise, fall = (Table(index_1, index_2, [[value * 1e-11 for value in row] for row in rows])
                      for rows in (rise, fall))
        timing.append(TimingGroup(pin, "negative_unate", cell_rise=rise, cell_fall=fall, rise_transition=rise,
                                  fall_transition=rise))
    pins.append(Pin("Y", "output", function="!((A1&A2)|B1)", max_capacitance=1e-14, timing=timing))
    header = Header("trial", "tt_025C_1v80", 1.0, 1.8, 25.0, THRESHOLDS, 1.0, top, ["test library"])
    write_library(Library(header, [Cell("sky130_fd_sc_hd__a21oi_1", 4.3792, pins)]), path)
    return path


@pytest.mark.parametrize("scales, slowest", [({"A1": 1.0, "B1": 2.0}, "B1"), ({"A1": 2.0, "B1": 1.0}, "A1")])
def test_the_slowest_group_in_either_order(tmp_path, scales, slowest):
    path = library(tmp_path / "trial.lib", 1e-9, scales)
    assert list(slowest_group(path, "a21oi_1")["a21oi_1"]) == [f"{slowest}-Y-negative_unate"]


WIDE, NARROW = [[1, 2], [3, 10]], [[2, 3], [4, 5]]


@pytest.mark.parametrize("entries, slowest", [({"A1": WIDE, "B1": NARROW}, "A1"), ({"A1": NARROW, "B1": WIDE}, "B1")])
def test_the_slowest_group_holds_the_largest_entry_not_the_largest_least(tmp_path, entries, slowest):
    path = entries_library(tmp_path / "trial.lib", 1e-9, entries)
    assert list(slowest_group(path, "a21oi_1")["a21oi_1"]) == [f"{slowest}-Y-negative_unate"]


SLOW_FALL = ([[1, 2], [3, 4]], [[1, 2], [3, 9]])
SLOW_RISE = ([[1, 2], [3, 9]], [[1, 2], [3, 4]])
EVEN = ([[1, 2], [3, 6]], [[1, 2], [3, 6]])


@pytest.mark.parametrize("entries, slowest", [
    ({"A1": SLOW_FALL, "B1": EVEN}, "A1"), ({"A1": EVEN, "B1": SLOW_FALL}, "B1"),
    ({"A1": SLOW_RISE, "B1": EVEN}, "A1"), ({"A1": EVEN, "B1": SLOW_RISE}, "B1"),
])
def test_the_slowest_group_is_judged_on_cell_rise_and_cell_fall(tmp_path, entries, slowest):
    path = entries_library(tmp_path / "trial.lib", 1e-9, entries)
    assert list(slowest_group(path, "a21oi_1")["a21oi_1"]) == [f"{slowest}-Y-negative_unate"]


def test_a_cell_missing_from_the_library_fails(tmp_path):
    path = library(tmp_path / "trial.lib", 1e-9, {"A1": 1.0})
    with pytest.raises(ValueError, match="holds no fa_2"):
        slowest_group(path, "fa_2")


@pytest.mark.parametrize("tops, slowest", [((7.7e-10, 7.3e-9), "ss"), ((7.3e-9, 7.7e-10), "tt")])
def test_the_slowest_corner_in_either_order(tmp_path, tops, slowest):
    paths = {name: library(tmp_path / f"{name}.lib", top, {"A1": 1.0}) for name, top in zip(("tt", "ss"), tops)}
    assert slowest_corner(paths) == slowest


@pytest.mark.parametrize("fixed, controlled, text", [
    (200.0, 50.0, "transient time 200.0 s fixed, 50.0 s controlled (4.00 times less)"),
    (50.0, 200.0, "transient time 50.0 s fixed, 200.0 s controlled (0.25 times less)"),
    (0.0, 50.0, "transient time stored points fixed, 50.0 s controlled"),
    (200.0, 0.0, "transient time 200.0 s fixed, stored points controlled"),
])
def test_a_run_of_stored_points_has_no_time_and_no_ratio(fixed, controlled, text):
    assert timing(fixed, controlled) == text


def test_the_fixed_run_sets_ngspice_s_own_tolerances_and_the_step_as_the_largest(tmp_path):
    """The reference of the trial is the step that wrote the libraries: largest step at the step, and
    the tolerances that ngspice takes when none is set, under which its step control is inert."""
    config = load_config()
    config.transient.update({"largest_step_ratio": 4, "reltol": 1e-4, "chgtol": 1e-19, "trtol": 0.1})
    controlled = Planner(config, Kit(**config.kit), config.corner("tt_025C_1v80"), ["inv_1"])
    config = load_config()
    config.transient.update(FIXED)
    fixed = Planner(config, Kit(**config.kit), config.corner("tt_025C_1v80"), ["inv_1"])
    assert script_head(fixed.options()) == ["option reltol=0.001 chgtol=1e-14 trtol=7", "reset"]
    assert script_head(controlled.options()) == ["option reltol=0.0001 chgtol=1e-19 trtol=0.1", "reset"]
    assert fixed.identity(fixed.fanout_circuit()) != controlled.identity(controlled.fanout_circuit())
