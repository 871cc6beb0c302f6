"""mux2i_1 and fa_2: side states grouped by sense, the per-point worst state, two outputs, and the
table entries each state supplied."""

import io
from types import SimpleNamespace

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import library
from sourceslew.characterise.arcs import groups
from sourceslew.characterise.flow import Characteriser, GroupResult, PinCapacitance, Sample
from sourceslew.characterise.grid import Plan
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.prerun import CellLimits
from sourceslew.characterise.store import point_key
from sourceslew.cli import state_counts
from sourceslew.config import CellConfig
from sourceslew.liberty.function import Function, vectors
from sourceslew.liberty.model import Header, Library
from sourceslew.liberty.reader import read_library
from sourceslew.liberty.writer import write_library

CONFIG = configuration.load()


def by_key(cell_config):
    return {group.key: group.states for group in groups(cell_config)}


def test_fa_2_a_to_sum_has_a_group_of_each_sense():
    found = by_key(CONFIG.cell("fa_2"))
    assert found["A-SUM-positive_unate"] == [(("B", 0), ("CIN", 0)), (("B", 1), ("CIN", 1))]
    assert found["A-SUM-negative_unate"] == [(("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0))]
    assert found["A-COUT-positive_unate"] == [(("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0))]
    assert "A-COUT-negative_unate" not in found
    assert sorted(found) == sorted(
        [f"{pin}-SUM-{sense}" for pin in ("A", "B", "CIN") for sense in ("positive_unate", "negative_unate")]
        + [f"{pin}-COUT-positive_unate" for pin in ("A", "B", "CIN")])


def test_fa_2_sum_series_of_each_output_edge():
    [positive] = [group for group in groups(CONFIG.cell("fa_2")) if group.key == "A-SUM-positive_unate"]
    [negative] = [group for group in groups(CONFIG.cell("fa_2")) if group.key == "A-SUM-negative_unate"]
    assert [item.key for item in positive.series(output_edge="rise")] == ["A-SUM-rise-B0CIN0", "A-SUM-rise-B1CIN1"]
    assert [item.key for item in negative.series(output_edge="rise")] == ["A-SUM-fall-B0CIN1", "A-SUM-fall-B1CIN0"]
    assert negative.series(output_edge="rise")[1].levels(1.8) == {"A": (1.8, 0.0), "B": (1.8, 1.8),
                                                                  "CIN": (0.0, 0.0)}


def test_mux2i_1_select_has_a_group_of_each_sense():
    found = by_key(CONFIG.cell("mux2i_1"))
    # A0=1 A1=0: Y rises as S rises; A0=0 A1=1: Y falls
    assert found["S-Y-positive_unate"] == [(("A0", 1), ("A1", 0))]
    assert found["S-Y-negative_unate"] == [(("A0", 0), ("A1", 1))]
    assert found["A0-Y-negative_unate"] == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]
    assert found["A1-Y-negative_unate"] == [(("A0", 0), ("S", 1)), (("A0", 1), ("S", 1))]
    assert sorted(found) == ["A0-Y-negative_unate", "A1-Y-negative_unate", "S-Y-negative_unate",
                             "S-Y-positive_unate"]


def test_an_input_of_one_sense_gets_no_group_of_the_other():
    cell = CellConfig("oai_like", ["A", "B", "C"], {"Y": Function("!((A|B)&C)")})
    found = by_key(cell)
    assert sorted(found) == ["A-Y-negative_unate", "B-Y-negative_unate", "C-Y-negative_unate"]
    assert found["C-Y-negative_unate"] == [(("A", 0), ("B", 1)), (("A", 1), ("B", 0)), (("A", 1), ("B", 1))]


# fa_2 SUM and COUT against every vector

@pytest.mark.parametrize("vector", list(vectors(["A", "B", "CIN"])), ids=str)
def test_fa_2_functions_against_the_sum_of_the_bits(vector):
    cell = CONFIG.cell("fa_2")
    total = sum(vector.values())
    assert cell.outputs["SUM"].evaluate(vector) == total % 2
    assert cell.outputs["COUT"].evaluate(vector) == total // 2


@pytest.mark.parametrize("vector", list(vectors(["A0", "A1", "S"])), ids=str)
def test_mux2i_1_function_against_the_selected_input(vector):
    selected = vector["A1"] if vector["S"] else vector["A0"]
    assert CONFIG.cell("mux2i_1").outputs["Y"].evaluate(vector) == 1 - selected


# the worst state at each point

FIRST, SECOND = (5e-12, 5e-16), (3e-10, 2e-14)


def characteriser(tmp_path, samples):
    found = Characteriser(CONFIG, Kit(**CONFIG.kit), CONFIG.corner("tt_025C_1v80"), ["fa_2"], 1, tmp_path,
                          io.StringIO())
    found.samples = {point_key(key, "delay", *point): Sample(*value) for (key, point), value in samples.items()}
    return found


@pytest.mark.parametrize("flipped", [False, True])
def test_each_point_takes_the_slower_state_and_the_larger_transition(tmp_path, flipped):
    """A-SUM-positive_unate: B0CIN0 slower at one point and B1CIN1 at the other, then the other way
    round; each transition table takes the larger transition, whichever state gave the delay."""
    low, high = "A-SUM-rise-B0CIN0", "A-SUM-rise-B1CIN1"
    if flipped:
        low, high = high, low
    samples = {(low, FIRST): (4.0e-11, 3.0e-11), (high, FIRST): (3.5e-11, 6.0e-11),
               (low, SECOND): (2.0e-10, 2.5e-10), (high, SECOND): (2.2e-10, 2.1e-10),
               ("A-SUM-fall-B0CIN0", FIRST): (3.0e-11, 2.0e-11), ("A-SUM-fall-B1CIN1", FIRST): (3.0e-11, 2.4e-11),
               ("A-SUM-fall-B0CIN0", SECOND): (1.0e-10, 1.0e-10), ("A-SUM-fall-B1CIN1", SECOND): (1.1e-10, 9e-11)}
    run = characteriser(tmp_path, samples)
    [group] = [group for group in run.groups["fa_2"] if group.key == "A-SUM-positive_unate"]
    tables, states = run.group_tables(group, [FIRST, SECOND])
    assert (tables["cell_rise"][FIRST], states["cell_rise"][FIRST]) == (4.0e-11, low)
    assert (tables["rise_transition"][FIRST], states["rise_transition"][FIRST]) == (6.0e-11, high)
    assert (tables["cell_rise"][SECOND], states["cell_rise"][SECOND]) == (2.2e-10, high)
    assert (tables["rise_transition"][SECOND], states["rise_transition"][SECOND]) == (2.5e-10, low)
    # a tie goes to the first state of the group
    assert (tables["cell_fall"][FIRST], states["cell_fall"][FIRST]) == (3.0e-11, "A-SUM-fall-B0CIN0")
    assert (tables["fall_transition"][FIRST], states["fall_transition"][FIRST]) == (2.4e-11, "A-SUM-fall-B1CIN1")
    assert (tables["cell_fall"][SECOND], states["cell_fall"][SECOND]) == (1.1e-10, "A-SUM-fall-B1CIN1")
    assert (tables["fall_transition"][SECOND], states["fall_transition"][SECOND]) == \
        (1.0e-10, "A-SUM-fall-B0CIN0")


def test_entries_each_state_supplied(tmp_path):
    [group] = [group for group in groups(CONFIG.cell("fa_2")) if group.key == "A-SUM-negative_unate"]
    result = GroupResult(group, Plan((FIRST[0], SECOND[0]), (FIRST[1], SECOND[1])))
    result.states = {"cell_rise": {FIRST: "A-SUM-fall-B1CIN0", SECOND: "A-SUM-fall-B1CIN0",
                                   (FIRST[0], SECOND[1]): "A-SUM-fall-B0CIN1"},
                     "fall_transition": {FIRST: "A-SUM-rise-B1CIN0", SECOND: "A-SUM-rise-B1CIN0",
                                         (FIRST[0], SECOND[1]): "A-SUM-rise-B1CIN0"}}
    assert state_counts(result) == {"cell_rise": [("B1CIN0", 2), ("B0CIN1", 1)],
                                    "fall_transition": [("B1CIN0", 3), ("B0CIN1", 0)]}
    result.states["fall_transition"][FIRST] = "A-SUM-rise-B1CIN1"
    with pytest.raises(ValueError, match="not a series of the group"):
        state_counts(result)


# the written cell: two senses on one pin pair, an output of each with its own max_capacitance

def written(tmp_path, cell, loads):
    config = CONFIG.cell(cell)
    results = []
    index_1, index_2 = (5e-12, 1e-10), (5e-16, 1e-14)
    for number, group in enumerate(groups(config)):
        result = GroupResult(group, Plan(index_1, index_2))
        for name in library.TABLES:
            result.tables[name] = {(x, y): (number + 1) * 1e-11 + x + 1e3 * y for x in index_1 for y in index_2}
        if group.conditional:
            result.conditional = {state: {name: {point: value - 1e-12 * rank for point, value in table.items()}
                                          for name, table in result.tables.items()}
                                  for rank, state in enumerate(group.states)}
        results.append(result)
    capacitance = {pin: PinCapacitance(2e-15, 2.1e-15, "", "") for pin in config.inputs}
    limits = {output: CellLimits(load, 1e-11, []) for output, load in loads.items()}

    result = SimpleNamespace(capacitance={cell: capacitance}, limits={cell: limits})
    model = library._cell(result, Kit(**CONFIG.kit), config, results)
    thresholds = {f"{kind}_pct_{edge}": value for kind, value in (
        ("input_threshold", 50.0), ("output_threshold", 50.0), ("slew_lower_threshold", 20.0),
        ("slew_upper_threshold", 80.0)) for edge in ("rise", "fall")}
    header = Header(name="two_sense", corner="tt_025C_1v80", process=1.0, voltage=1.8, temperature=25.0,
                    thresholds=thresholds, slew_derate_from_library=1.0, default_max_transition=1e-9)
    path = tmp_path / "two_sense.lib"
    write_library(Library(header, [model]), path)
    [read] = read_library(path).cells
    return {pin.name: pin for pin in read.pins}


def test_fa_2_is_written_with_both_senses_and_a_limit_per_output(tmp_path):
    pins = written(tmp_path, "fa_2", {"COUT": 1.2e-13, "SUM": 9.5e-14})
    assert pins["COUT"].max_capacitance == pytest.approx(1.2e-13)
    assert pins["SUM"].max_capacitance == pytest.approx(9.5e-14)
    defaults = {name: [timing for timing in pin.timing if timing.when is None] for name, pin in pins.items()}
    assert sorted((timing.related_pin, timing.timing_sense) for timing in defaults["SUM"]) == [
        (pin, sense) for pin in ("A", "B", "CIN") for sense in ("negative_unate", "positive_unate")]
    assert sorted((timing.related_pin, timing.timing_sense) for timing in defaults["COUT"]) == [
        (pin, "positive_unate") for pin in ("A", "B", "CIN")]
    # every group of fa_2 has two side states, each written again as a conditional group
    assert [(timing.when, timing.sdf_cond) for timing in pins["SUM"].timing[:3]] == [
        (None, None), ("!B&!CIN", "B == 1'b0 && CIN == 1'b0"), ("B&CIN", "B == 1'b1 && CIN == 1'b1")]
    assert len(pins["SUM"].timing) == 18 and len(pins["COUT"].timing) == 9
    assert pins["SUM"].function.replace(" ", "") == "A^B^CIN"


def test_mux2i_1_data_inputs_are_written_in_one_sense(tmp_path):
    pins = written(tmp_path, "mux2i_1", {"Y": 6e-14})
    assert sorted((timing.related_pin, timing.timing_sense) for timing in pins["Y"].timing if timing.when is None) == [
        ("A0", "negative_unate"), ("A1", "negative_unate"), ("S", "negative_unate"), ("S", "positive_unate")]
    # the select has one state of each sense, and each data input two
    assert [(timing.related_pin, timing.when) for timing in pins["Y"].timing if timing.when is not None] == [
        ("A0", "!A1&!S"), ("A0", "A1&!S"), ("A1", "!A0&S"), ("A1", "A0&S")]
