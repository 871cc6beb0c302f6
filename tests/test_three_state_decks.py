"""ebufn_2's decks in ngspice at tt_025C_1v80: Z precharged to each rail for the enable points, a
disable point whose current never falls, and Z's capacitance with the driver on and off. One
characteriser serves the module, with one session of the timing circuit, a second one for the
script without heads, and one of the held circuit."""

import io
import re
from dataclasses import replace

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import flow
from sourceslew.characterise.arcs import groups
from sourceslew.characterise.flow import CharacteriseError, Characteriser
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.prerun import CellLimits
from sourceslew.liberty.function import Function

CELL = "ebufn_2"
TRANSITION = 5e-12


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    config = configuration.load()
    found = Characteriser(config, Kit(**config.kit), config.corner("tt_025C_1v80"), [CELL], 2,
                          tmp_path_factory.mktemp("three_state"), io.StringIO())
    found.plan.max_transition = 7.7356e-10
    # a light-load edge of 100 ps sets a window of some 450 ps for a 5 ps input
    found.plan.limits[CELL] = {"Z": CellLimits(1e-13, 1e-10, [])}
    yield found
    found.close()


def series_of(run, key):
    [group] = [group for group in groups(run.config.cell(CELL)) if group.key == key]
    return group.series()


def enable_units(run):
    """Z rising from 0 first, which the deck's own zstart=0 gives, then Z falling from 1, which needs
    the second precharge."""
    series = sorted(series_of(run, "TE_B-Z-three_state_enable"), key=lambda item: item.start_level)
    assert [item.key for item in series] == ["TE_B-Z-fall-A1-enable", "TE_B-Z-fall-A0-enable"]
    points = [run.plan.timing_point(CELL, item, TRANSITION, 5e-16) for item in series]
    return series, [run.plan.timing_unit(CELL, item, point) for item, point in zip(series, points)]


def sample(run, series, result):
    return flow.timing_sample(result.values, run.corner.vdd, series.output_edge, run.plan.derate,
                              run.config.dc["rail_pct"])


def test_each_enable_point_starts_at_its_precharge_rail(run):
    series, units = enable_units(run)
    text, _, _ = run.plan.script(units)
    assert [line for line in text.splitlines() if line.startswith("alterparam")] == [
        "alterparam zstart=0.0", "alterparam zstart=1.8"]

    results = run.run_units("enable", [(run.plan.circuit(CELL), 0, units)])
    for item, unit in zip(series, units):
        [result] = results[unit]
        assert result.ok, (item.key, result.errors)
        assert result.values["start"] == pytest.approx(item.start_level * run.corner.vdd, abs=1e-3), item.key
        found = sample(run, item, result)
        assert found.delay > 0 and found.transition > 0 and not found.glitch


def test_without_the_heads_the_second_point_is_not_precharged(run):
    """The same script in a session of its own, which starts from the deck's zstart=0: the first
    point still rises from 0, and the second finds Z already low and has no falling edge (R20)."""
    series, units = enable_units(run)
    bare = [replace(unit, head=()) for unit in units]
    assert "alterparam" not in run.plan.script(bare)[0]

    results = run.run_units("no heads", [(run.plan.circuit(CELL), 1, bare)])
    [first], [second] = results[bare[0]], results[bare[1]]
    assert first.ok and first.values["start"] == pytest.approx(0.0, abs=1e-3)
    assert sample(run, series[0], first).delay > 0
    assert not second.ok and "measure delay missing" in second.errors
    with pytest.raises(CharacteriseError, match="measure delay is missing"):
        sample(run, series[1], second)


def test_a_disable_point_whose_current_never_falls_fails(run):
    """A window that ends 2 ps after TE_B's threshold leaves the current above half its level: the point
    fails on its current at the end of the window, never with a default. TE_B held at its start level
    leaves the driver on, and that point fails with no threshold crossed. Both lie beside the same
    point with TE_B rising and its own window."""
    series = series_of(run, "TE_B-Z-three_state_disable")
    points = [run.plan.timing_point(CELL, item, TRANSITION, 0.0) for item in series]
    levels = dict(points[0].levels)
    levels["TE_B"] = (levels["TE_B"][0], levels["TE_B"][0])
    still = run.plan.timing_unit(CELL, series[0], replace(points[0], levels=levels))
    short = run.plan.timing_unit(CELL, series[0], replace(points[0], stop=run.plan.hold + points[0].ramp / 2 + 2e-12))
    units = [run.plan.timing_unit(CELL, item, point) for item, point in zip(series, points)] + [still, short]

    results = run.run_units("disable", [(run.plan.held_circuit(CELL), 0, units)])
    for item, unit in zip(series, units):
        [result] = results[unit]
        assert result.ok, (item.key, result.errors)
        assert flow.disable_sample(result.values, item.start_level).delay > 0

    [result] = results[short]
    assert result.ok, result.errors
    with pytest.raises(CharacteriseError, match="at the end of the window, not below"):
        flow.disable_sample(result.values, series[0].start_level)

    [result] = results[still]
    assert not result.ok and result.values == {}
    assert any(re.search(r"measure trig_\d+ failed$", error) for error in result.errors), result.errors
    assert "measure trig missing" in result.errors
    with pytest.raises(CharacteriseError, match="is missing or not finite"):
        flow.disable_sample(result.values, series[0].start_level)
    with pytest.raises(CharacteriseError):
        flow.series_sample(series[0], result.values, run.corner.vdd, run.plan.derate, run.config.dc["rail_pct"])


def test_z_capacitance_with_the_driver_on_is_far_from_the_released_one(run, monkeypatch):
    """Z ramped by its source with TE_B high, as characterised, and with TE_B low, where the driver
    fights the source. At tt_025C_1v80 the driver-on points gave 180 fF (A low) and -6.5 fF (A high)
    for a rising Z and -23 fF and 63 fF for a falling one, against 3.2 fF and 3.0 fF released."""
    ramp = run.config.capacitance["ramp_ps"] * 1e-12
    released = run.plan.output_capacitance_units(CELL, ramp, "source")
    monkeypatch.setattr(run.config.cell(CELL), "three_state", {"Z": Function("!TE_B")})
    driven = run.plan.output_capacitance_units(CELL, ramp, "source")
    monkeypatch.undo()
    assert {item[2] for _, item in released} == {"A0TE_B1", "A1TE_B1"}
    assert {item[2] for _, item in driven} == {"A0TE_B0", "A1TE_B0"}

    units = [unit for unit, _ in released + driven]
    results = run.run_units("Z capacitance", [(run.plan.held_circuit(CELL), 0, units)])
    off = run.pin_capacitance(CELL, [(results[unit][0], item) for unit, item in released], "source", ["Z"])["Z"]
    for value in (off.rise, off.fall):
        assert 1e-15 < value < 1e-14

    for unit, (pin, edge, side, _, levels) in driven:
        [result] = results[unit]
        assert result.ok, (side, edge, result.errors)
        value = -result.values["charge"] / (levels[pin][1] - levels[pin][0])
        written = getattr(off, edge)
        assert not written / 2 <= value <= 2 * written, (side, edge, value)
    with pytest.raises(CharacteriseError, match="is not positive"):
        run.pin_capacitance(CELL, [(results[unit][0], item) for unit, item in driven], "source", ["Z"])
