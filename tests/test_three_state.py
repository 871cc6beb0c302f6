"""ebufn_2 without ngspice: its enable and disable groups, the disable measure and the DC release
check on given values, and the library written, read back and replayed. test_three_state_decks.py
runs the decks."""

import math
import re
import subprocess
from types import SimpleNamespace

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import library
from sourceslew.characterise.arcs import COMBINATIONAL, DISABLE, ENABLE, groups
from sourceslew.characterise.flow import (CharacteriseError, GroupResult, PinCapacitance, disable_sample,
                                          release_problems, series_sample)
from sourceslew.characterise.grid import NO_LOAD, Plan
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.plan import Planner
from sourceslew.liberty.reader import read_library
from sourceslew.liberty.writer import format_library, write_library

CONFIG = configuration.load()
EBUFN_2 = CONFIG.cell("ebufn_2")


def by_key():
    return {group.key: group for group in groups(EBUFN_2)}


# groups

def test_ebufn_2_has_a_data_group_an_enable_group_and_a_disable_group():
    found = by_key()
    assert {key: (group.sense, group.timing_type, group.one_dimensional) for key, group in found.items()} == {
        "A-Z-positive_unate": ("positive_unate", COMBINATIONAL, False),
        "TE_B-Z-three_state_enable": ("negative_unate", ENABLE, False),
        "TE_B-Z-three_state_disable": ("positive_unate", DISABLE, True),
    }


def test_a_drives_z_only_with_te_b_low():
    group = by_key()["A-Z-positive_unate"]
    assert group.states == [(("TE_B", 0),)]
    assert [(series.key, series.input_edge, series.output_edge) for series in group.series()] == [
        ("A-Z-rise-TE_B0", "rise", "rise"), ("A-Z-fall-TE_B0", "fall", "fall")]
    assert all(series.timing_type == COMBINATIONAL for series in group.series())


@pytest.mark.parametrize("key, series", [
    # key, input edge, output edge, start level, side state
    ("TE_B-Z-three_state_enable", [("TE_B-Z-fall-A0-enable", "fall", "fall", 1, (("A", 0),)),
                                   ("TE_B-Z-fall-A1-enable", "fall", "rise", 0, (("A", 1),))]),
    # as OpenSTA maps them: 0 to Z a rise, 1 to Z a fall
    ("TE_B-Z-three_state_disable", [("TE_B-Z-rise-A0-disable", "rise", "rise", 0, (("A", 0),)),
                                    ("TE_B-Z-rise-A1-disable", "rise", "fall", 1, (("A", 1),))]),
])
def test_each_three_state_series_names_its_edges_start_level_and_state(key, series):
    group = by_key()[key]
    assert [(item.key, item.input_edge, item.output_edge, item.start_level, item.state)
            for item in group.series()] == series
    assert {item.timing_type for item in group.series()} == {group.timing_type}
    for edge in ("rise", "fall"):
        assert [item.key for item in group.series(output_edge=edge)] == [
            name for name, _, output_edge, _, _ in series if output_edge == edge]


def test_te_b_falls_from_high_to_enable_and_rises_to_release():
    enable, disable = by_key()["TE_B-Z-three_state_enable"], by_key()["TE_B-Z-three_state_disable"]
    for item in enable.series():
        assert item.levels(1.8)["TE_B"] == (1.8, 0.0)
    for item in disable.series():
        assert item.levels(1.8)["TE_B"] == (0.0, 1.8)


# the disable measure

@pytest.mark.parametrize("start, current", [(0, 3.2e-4), (1, -1.1e-4)])
def test_the_disable_delay_runs_from_the_threshold_to_half_of_the_current(start, current):
    sample = disable_sample({"current": current, "trig": 2.4e-11, "released": 5.2e-11, "residual": 1e-7}, start)
    assert sample.delay == pytest.approx(2.8e-11, rel=1e-12) and sample.transition == 0.0


@pytest.mark.parametrize("start, current", [(0, 3.2e-4), (1, -1.1e-4)])
@pytest.mark.parametrize("share, fails", [(0.499, False), (0.501, True), (1.2, True)])
def test_a_current_at_half_its_level_or_above_at_the_end_of_the_window_fails(start, current, share, fails):
    values = {"current": current, "trig": 2.4e-11, "released": 5.2e-11, "residual": share * abs(current)}
    if fails:
        with pytest.raises(CharacteriseError, match="at the end of the window, not below"):
            disable_sample(values, start)
    else:
        assert disable_sample(values, start).delay == pytest.approx(2.8e-11)


@pytest.mark.parametrize("values", [
    {"current": 3.2e-4, "trig": 2.4e-11, "released": 5.2e-11},
    {"current": 3.2e-4, "trig": 2.4e-11, "released": math.nan, "residual": 0.0},
    {"current": 3.2e-4, "released": 5.2e-11, "residual": 0.0},
    {"trig": 2.4e-11, "released": 5.2e-11, "residual": 0.0},
    {"current": 3.2e-4, "trig": 2.4e-11, "released": 5.2e-11, "residual": math.inf},
    {},
])
def test_a_disable_point_without_its_measures_fails(values):
    missing = next(name for name in ("current", "trig", "released", "residual")
                   if name not in values or not math.isfinite(values[name]))
    with pytest.raises(CharacteriseError, match=f"measure {missing} is missing"):
        disable_sample(values, 0)


@pytest.mark.parametrize("start, current, side", [(0, -3.2e-4, "low"), (1, 1.1e-4, "high"), (0, 0.0, "low"),
                                                  (1, 0.0, "high")])
def test_a_current_of_the_wrong_sign_for_the_start_level_fails(start, current, side):
    with pytest.raises(CharacteriseError, match=f"a driver holding the output {side}"):
        disable_sample({"current": current, "trig": 2.4e-11, "released": 5.2e-11, "residual": 0.0}, start)


def test_a_disable_series_is_judged_on_its_current_not_its_output_edge():
    [series, _] = by_key()["TE_B-Z-three_state_disable"].series()
    edge = {"delay": 3e-11, "first": 5e-11, "last": 5e-11, "slew": 2e-11, "start": 0.0, "end": 1.8}
    with pytest.raises(CharacteriseError, match="measure current is missing"):
        series_sample(series, edge, 1.8, 1.0, 10.0)
    assert series_sample(series, {"current": 3.2e-4, "trig": 2.4e-11, "released": 5.2e-11, "residual": 0.0}, 1.8,
                         1.0, 10.0).delay == pytest.approx(2.8e-11)


# the DC release check

def held(a0_driven=3.2e-4, a1_driven=-1.1e-4, a0_released=1e-9, a1_released=-2e-9):
    """Currents through Z's probe with Z held at half the swing, for every vector of ebufn_2."""
    return [({"A": 0, "TE_B": 0}, a0_driven), ({"A": 0, "TE_B": 1}, a0_released),
            ({"A": 1, "TE_B": 0}, a1_driven), ({"A": 1, "TE_B": 1}, a1_released)]


def problems(results):
    return release_problems("ebufn_2", "Z", EBUFN_2.three_state["Z"], EBUFN_2.outputs["Z"], results)


def test_a_driver_that_holds_and_releases_as_declared_passes():
    assert problems(held()) == []


@pytest.mark.parametrize("changes, text", [
    ({"a0_driven": -3.2e-4}, "A=0 TE_B=0: Z held at half the swing draws -0.00032 A, where Z = A drives it low"),
    ({"a1_driven": 1.1e-4}, "A=1 TE_B=0: Z held at half the swing draws 0.00011 A, where Z = A drives it high"),
])
def test_a_driven_current_of_the_wrong_sign_is_a_problem(changes, text):
    assert problems(held(**changes)) == [f"ebufn_2 {text}"]


def test_no_driven_current_is_a_problem_and_leaves_no_bound_to_release_within():
    found = problems(held(a0_driven=0.0))
    assert found[0] == "ebufn_2 A=0 TE_B=0: Z held at half the swing draws 0 A, where Z = A drives it low"
    assert [text.split(":")[0] for text in found[1:]] == ["ebufn_2 A=0 TE_B=1", "ebufn_2 A=1 TE_B=1"]


@pytest.mark.parametrize("least", ["a0_driven", "a1_driven"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, flagged", [(1.01, True), (0.99, False)])
def test_a_released_current_past_a_hundredth_of_the_least_driven_is_a_problem(least, sign, share, flagged):
    # the least driven current is A0's or A1's, and the released current of A=1 is set near its hundredth
    currents = {"a0_driven": 3.2e-4, "a1_driven": -3.2e-4}
    currents[least] = 1.1e-4 if least == "a0_driven" else -1.1e-4
    found = problems(held(**currents, a1_released=sign * share * 1.1e-6))
    if not flagged:
        assert found == []
        return
    [text] = found
    assert text.startswith("ebufn_2 A=1 TE_B=1: Z is released by TE_B but draws ")
    assert text.endswith("more than 1.1e-06 A")


@pytest.mark.parametrize("level, text", [(0, "ebufn_2: Z is never released over the input vectors"),
                                         (1, "ebufn_2: Z is never driven over the input vectors")])
def test_a_z_never_released_or_never_driven_is_a_problem(level, text):
    assert problems([item for item in held() if item[0]["TE_B"] == level]) == [text]


# the library

INDEX_1 = (5e-12, 3.1e-11, 1.9e-10, 7.7356e-10)
INDEX_2 = (3.7e-15, 1.1e-14, 3.5e-14)
MAX_LOAD = 1.2e-13


def tables(group, plan):
    """Made-up values, all different: each table and point its own."""
    names = ("cell_rise", "cell_fall") if group.one_dimensional else library.TABLES
    return {name: {(x, y): 1e-11 * (number + 1) + 0.3 * x + 1e3 * y for x in plan.index_1 for y in plan.index_2}
            for number, name in enumerate(names)}


def corner_result(rise, fall):
    """A CornerResult of ebufn_2 at tt_025C_1v80 with Z's own capacitance of `rise` and `fall`."""
    results = []
    for group in groups(EBUFN_2):
        plan = Plan(INDEX_1, (NO_LOAD,) if group.one_dimensional else INDEX_2)
        results.append(GroupResult(group, plan, tables(group, plan)))
    thresholds = {f"{kind}_pct_{edge}": value
                  for kind, value in (("input_threshold", 50.0), ("output_threshold", 50.0),
                                      ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))
                  for edge in ("rise", "fall")}
    capacitance = {"A": PinCapacitance(1.6e-15, 1.7e-15, "TE_B0", "TE_B0"),
                   "TE_B": PinCapacitance(4.1e-15, 3.9e-15, "A1", "A1"),
                   "Z": PinCapacitance(rise, fall, "A1TE_B1", "A1TE_B1")}
    return SimpleNamespace(corner=CONFIG.corner("tt_025C_1v80"), thresholds=thresholds, derate=1.0,
                           max_transition=7.7356e-10, groups={"ebufn_2": results},
                           capacitance={"ebufn_2": capacitance},
                           limits={"ebufn_2": {"Z": SimpleNamespace(max_load=MAX_LOAD)}})


def built(rise=3.2e-15, fall=2.9e-15):
    model, omitted = library.build(corner_result(rise, fall), Kit(**CONFIG.kit), CONFIG, ["ebufn_2"], ["test"], "test")
    assert omitted == []
    [cell] = model.cells
    return model, {pin.name: pin for pin in cell.pins}


@pytest.mark.parametrize("rise, fall", [(3.2e-15, 2.9e-15), (2.9e-15, 3.2e-15)])
def test_z_carries_its_capacitance_and_a_largest_load_that_counts_it(rise, fall):
    _, pins = built(rise, fall)
    z = pins["Z"]
    assert (z.direction, z.function, z.three_state) == ("output", "A", "TE_B")
    assert (z.capacitance, z.rise_capacitance, z.fall_capacitance) == (3.2e-15, rise, fall)
    # the external largest load and Z's own
    assert z.max_capacitance == 1.232e-13


def test_the_disable_group_is_one_dimensional_with_scalar_zero_transitions():
    _, pins = built()
    by_type = {timing.timing_type: timing for timing in pins["Z"].timing}
    assert set(by_type) == {COMBINATIONAL, ENABLE, DISABLE}
    disable = by_type[DISABLE]
    assert (disable.related_pin, disable.timing_sense, disable.scalar_transition) == ("TE_B", "positive_unate", True)
    assert disable.rise_transition is None and disable.fall_transition is None
    for number, name in enumerate(("cell_rise", "cell_fall")):
        table = getattr(disable, name)
        assert list(table.index_1) == list(INDEX_1) and table.index_2 is None
        assert table.values.tolist() == [1e-11 * (number + 1) + 0.3 * x for x in INDEX_1]
    enable = by_type[ENABLE]
    assert (enable.timing_sense, enable.scalar_transition) == ("negative_unate", False)
    assert list(enable.cell_rise.index_2) == list(INDEX_2) and enable.rise_transition.values.shape == (4, 3)

    text = format_library(built()[0])
    block = text[text.index("timing_type : three_state_disable"):]
    assert re.search(r'cell_rise \("disable_4"\) \{\s*index_1 \("[^"]*"\) ;\s*values \("[^"]*"\) ;', block)
    assert re.search(r'fall_transition \("scalar"\) \{\s*values \("0"\) ;', block)
    assert "lu_table_template (disable_4)" in text and "lu_table_template (delay_4_3)" in text


def test_the_reader_reads_the_written_three_state_cell_back(tmp_path):
    model, pins = built()
    path = write_library(model, tmp_path / "ebufn_2.lib")
    [cell] = read_library(path).cells
    back = {pin.name: pin for pin in cell.pins}
    for name in ("direction", "function", "three_state", "capacitance", "rise_capacitance", "fall_capacitance",
                 "max_capacitance"):
        assert getattr(back["Z"], name) == getattr(pins["Z"], name), name
    for timing, written in zip(back["Z"].timing, pins["Z"].timing):
        assert (timing.related_pin, timing.timing_sense, timing.timing_type, timing.scalar_transition) == (
            written.related_pin, written.timing_sense, written.timing_type, written.scalar_transition)
        for name in library.TABLES:
            table, original = getattr(timing, name), getattr(written, name)
            if original is None:
                assert table is None, name
                continue
            assert list(table.index_1) == list(original.index_1)
            assert table.index_2 == (None if original.index_2 is None else list(original.index_2))
            assert table.values == pytest.approx(original.values, rel=5e-7)


def test_replay_reads_a_three_state_library_back_to_the_group_keys(tmp_path):
    path = write_library(built()[0], tmp_path / "sourceslew_hd_sample_tt_025C_1v80.lib")
    indices = library.replay_indices(path, ["ebufn_2"], 5)
    assert indices == {"ebufn_2": {
        "A-Z-positive_unate": (INDEX_1, INDEX_2),
        "TE_B-Z-three_state_enable": (INDEX_1, INDEX_2),
        "TE_B-Z-three_state_disable": (INDEX_1, None),
    }}
    assert set(indices["ebufn_2"]) == set(by_key())
    assert library.missing_groups(indices, CONFIG, ["ebufn_2"]) == []


# the release time in ngspice, on a current whose crossings of its half level are known

def released_in_ngspice(tmp_path, profile):
    """The measure lines of a 0 to Z point run on a current source of the given (time, share of the
    held current) profile through Z's probe, with TE_B ramping from the hold: {name: value}."""
    config = configuration.load()
    planner = Planner(config, Kit(**config.kit), config.corner("tt_025C_1v80"), ["ebufn_2"])
    [series, _] = by_key()["TE_B-Z-three_state_disable"].series()
    held = 1e-5
    shape = " ".join(f"{time!r} {share * held!r}" for time, share in profile)
    lines = [line.replace("@0@", "1").replace("@endat@", "9.9e-11") for line in planner.disable_measures(series).lines]
    deck = "\n".join(["* release time of a known current", f"IZ 0 z PWL({shape})", "VZP z 0 0",
                      "VTE_B te_b 0 PWL(0 0 2e-11 0 3e-11 1.8)", ".control", "tran 1e-13 1e-10",
                      *lines, ".endc", ".end", ""])
    (tmp_path / "release.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "release.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+)_1\s*=\s*(\S+)", out, re.M)}


def test_the_release_time_counts_a_bump_above_half_by_its_time_above(tmp_path):
    # held until 20 ps, through half at 48.571 ps, a bump above half from 68 to 71.429 ps: 28.571 ps
    # and 3.429 ps above half after the hold, 32 ps in all, so released at 52 ps where the last
    # crossing of half lies at 71.429 ps
    profile = [(0.0, 1.0), (2e-11, 1.0), (6e-11, 0.3), (7e-11, 0.55), (8e-11, 0.2), (1e-10, 0.2)]
    values = released_in_ngspice(tmp_path, profile)
    assert values["released"] == pytest.approx(5.2e-11, abs=1e-16)
    assert values["trig"] == pytest.approx(2.5e-11, abs=1e-16)
    assert values["current"] == pytest.approx(1e-5) and values["residual"] == pytest.approx(2e-6)
    assert disable_sample(values, 0).delay == pytest.approx(2.7e-11, abs=1e-16)


def test_the_release_time_of_a_single_fall_is_its_crossing(tmp_path):
    profile = [(0.0, 1.0), (2e-11, 1.0), (6e-11, 0.0), (1e-10, 0.0)]
    assert released_in_ngspice(tmp_path, profile)["released"] == pytest.approx(4e-11, abs=1e-16)
