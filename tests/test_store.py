"""Stored results: a unit is reused only under its own key, which follows the circuit, the ngspice
settings and the unit's own lines, so a changed step rule simulates the point again."""

import io
import json

import pytest

from sourceslew import config as configuration
from sourceslew.characterise.arcs import Series
from sourceslew.characterise.flow import Characteriser
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.prerun import CellLimits
from sourceslew.characterise.store import Store, StoreError

CORNER = "tt_025C_1v80"
SERIES = Series("a21oi_1", "A1", "Y", "negative_unate", (("A2", 1), ("B1", 0)), "rise")
VALUES = {"delay": 2.1e-11, "first": 5e-11, "last": 5e-11, "slew": 1.7e-11, "start": 1.8, "end": 0.0}


def characteriser(build, config=None):
    config = config or configuration.load()
    run = Characteriser(config, Kit(**config.kit), config.corner(CORNER), ["a21oi_1"], 1, build, io.StringIO())
    run.plan.max_transition = 7.7356e-10
    run.plan.limits["a21oi_1"] = {"Y": CellLimits(3.5045e-14, 3e-11, [])}
    return run


def unit_of(run, transition=5e-12, load=5e-16):
    point = run.plan.timing_point("a21oi_1", SERIES, transition, load)
    return run.plan.timing_unit("a21oi_1", SERIES, point)


def store_point(run, unit):
    circuit = run.plan.circuit("a21oi_1")
    Store(run.build / "char").append(CORNER, "a21oi_1", 0, [(unit.key(run.plan.identity(circuit)), unit.label,
                                                              [VALUES])])


def test_a_stored_point_is_reused_under_the_same_rule(tmp_path):
    run = characteriser(tmp_path)
    unit = unit_of(run)
    store_point(run, unit)
    again = characteriser(tmp_path)
    found, todo = again._stored(again.plan.circuit("a21oi_1"), [unit_of(again), unit_of(again, 1e-10)])
    assert [point.values for point in found[unit_of(again)]] == [VALUES]
    assert todo == [unit_of(again, 1e-10)]


@pytest.mark.parametrize("section, key, value", [("transient", "step_divisor", 80),
                                                 ("transient", "settle_transitions", 6),
                                                 ("transient", "hold_ps", 25.0),
                                                 ("transient", "largest_step_ratio", 2),
                                                 ("transient", "reltol", 0.0005)])
def test_a_changed_step_or_window_rule_simulates_the_point_again(tmp_path, section, key, value):
    run = characteriser(tmp_path)
    store_point(run, unit_of(run))
    config = configuration.load()
    getattr(config, section)[key] = value
    changed = characteriser(tmp_path, config)
    found, todo = changed._stored(changed.plan.circuit("a21oi_1"), [unit_of(changed)])
    assert found == {} and len(todo) == 1


def test_changed_ngspice_settings_simulate_the_point_again(tmp_path):
    run = characteriser(tmp_path)
    store_point(run, unit_of(run))
    other = characteriser(tmp_path)
    other.plan.init = other.plan.init + "set ngbehavior=ps\n"
    found, todo = other._stored(other.plan.circuit("a21oi_1"), [unit_of(other)])
    assert found == {} and len(todo) == 1


def test_a_row_cut_by_a_kill_is_dropped_and_the_next_rows_follow_it(tmp_path):
    store = Store(tmp_path)
    store.append(CORNER, "inv_1", 0, [("one", "first", [VALUES])])
    path = tmp_path / CORNER / "inv_1" / "worker0.jsonl"
    path.write_text(path.read_text() + '{"key": "two", "label": "cut", "val')
    assert set(store.load(CORNER, "inv_1")) == {"one"}
    store.append(CORNER, "inv_1", 0, [("three", "third", [VALUES])])
    assert set(store.load(CORNER, "inv_1")) == {"one", "three"}
    assert len(path.read_text().splitlines()) == 2


def test_a_garbled_row_that_is_not_the_last_stops_the_load(tmp_path):
    store = Store(tmp_path)
    path = tmp_path / CORNER / "inv_1" / "worker0.jsonl"
    path.parent.mkdir(parents=True)
    path.write_text("not a row\n" + json.dumps({"key": "one", "label": "x", "values": [VALUES]}) + "\n")
    with pytest.raises(StoreError, match="worker0.jsonl line 1 is not a stored row"):
        store.load(CORNER, "inv_1")


def test_a_stored_unit_of_another_point_count_is_simulated_again(tmp_path):
    run = characteriser(tmp_path)
    unit = unit_of(run)
    circuit = run.plan.circuit("a21oi_1")
    Store(tmp_path / "char").append(CORNER, "a21oi_1", 0, [(unit.key(run.plan.identity(circuit)), unit.label,
                                                            [VALUES, VALUES])])
    found, todo = characteriser(tmp_path)._stored(circuit, [unit])
    assert found == {} and todo == [unit]
