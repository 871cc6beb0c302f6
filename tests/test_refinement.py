"""Refinement on an analytic surface with a diagonal knee, through the characteriser's own loop, in the
default's tables and in a side state's own."""

import io

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import library, prerun
from sourceslew.characterise.flow import Characteriser, PinCapacitance, Sample
from sourceslew.characterise.grid import bilinear
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.store import point_key
from sourceslew.liberty.writer import write_library
from sourceslew.studies.states import check_library

MAX_TRANSITION = 7.7356e-10
MAX_LOAD = 3.5e-14
SLOPE = MAX_TRANSITION / MAX_LOAD


def knee(x, y):
    """Follows the input above the line x = SLOPE * y and the load below it, with a soft corner."""
    return ((x / 1e-10) ** 4 + (SLOPE * y / 1e-10) ** 4) ** 0.25 * 1e-10 + 2e-11


def characterise(tmp_path, **caps):
    config = configuration.load()
    config.grid.update(caps)
    characteriser = Characteriser(config, Kit(**config.kit), config.corner("tt_025C_1v80"), ["inv_1"], 1,
                                  tmp_path, io.StringIO())

    def fake_prerun():
        characteriser.plan.max_transition = MAX_TRANSITION
        characteriser.plan.limits["inv_1"] = {"Y": prerun.CellLimits(MAX_LOAD, 4e-11, [])}

    def fake_simulate(stage, requests):
        for wanted in requests.values():
            for series, x, y in wanted:
                value = knee(x, y)
                characteriser.samples[point_key(series.key, "delay", x, y)] = Sample(value, 0.8 * value)
        return {}

    characteriser.dc_check = lambda fanout=False: None
    characteriser.prerun = fake_prerun
    characteriser.simulate = fake_simulate
    result = characteriser.run()
    return config, result


def test_diagonal_knee_meets_the_bound_within_the_caps(tmp_path):
    config, result = characterise(tmp_path)
    [group] = result.groups["inv_1"]
    grid = config.grid
    assert group.ok and group.misses == [] and group.capped == ""
    assert len(group.plan.index_1) <= grid["max_points_axis"] and len(group.plan.index_2) <= grid["max_points_axis"]
    assert len(group.simulated) <= grid["max_points_series"] and group.passes <= grid["max_passes"] + 1
    assert group.passes > 1 and group.worst_centre.ratio <= 1.0

    # the knee is what refinement had to resolve: the base grid misses it
    assert len(group.plan.index_1) > grid["base_points"] and len(group.plan.index_2) > grid["base_points"]

    # every cell centre of the written table against the surface
    plan = group.plan
    values = [[group.tables["cell_rise"][(x, y)] for y in plan.index_2] for x in plan.index_1]
    for x, y in plan.centres():
        error = abs(bilinear(plan.index_1, plan.index_2, values, x, y) - knee(x, y))
        assert error <= max(0.02 * knee(x, y), 0.8e-12)


@pytest.mark.parametrize("cap", ["max_points_series", "max_points_axis", "max_passes"])
def test_caps_just_too_small_end_as_a_listed_miss(tmp_path, cap):
    _, whole = characterise(tmp_path / "whole")
    [needed] = whole.groups["inv_1"]
    need = {"max_points_series": len(needed.simulated),
            "max_points_axis": max(len(needed.plan.index_1), len(needed.plan.index_2)),
            "max_passes": needed.passes - 1}[cap]

    config, result = characterise(tmp_path / "short", **{cap: need - 1})
    [group] = result.groups["inv_1"]
    assert not group.ok and group.misses and group.capped
    worst = max(group.misses, key=lambda miss: miss.ratio)
    assert worst.ratio > 1.0

    model, omitted = library.build(result, Kit(**config.kit), config, ["inv_1"], ["test"], "test")
    assert model.cells == []
    keys = [item.key for item in omitted]
    assert keys == ["arc:sky130_fd_sc_hd__inv_1/A/Y/negative_unate/tt_025C_1v80",
                    "sourceslew:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present"]
    assert f"by {worst.error * 1e12:.3g} ps ({worst.error_pct:.2f}%)" in omitted[0].reason
    assert group.capped in omitted[0].reason


# a21oi_1 B1 to Y: the knee lies in the fastest side state only, below a plane that every other series follows

def plane(x, y):
    return 0.5 * (x + SLOPE * y) + 5e-11


def characterise_states(tmp_path, **caps):
    config = configuration.load()
    config.grid.update(caps)
    characteriser = Characteriser(config, Kit(**config.kit), config.corner("tt_025C_1v80"), ["a21oi_1"], 1,
                                  tmp_path, io.StringIO())

    def fake_prerun():
        characteriser.plan.max_transition = MAX_TRANSITION
        characteriser.plan.limits["a21oi_1"] = {"Y": prerun.CellLimits(MAX_LOAD, 4e-11, [])}
        characteriser.capacitance["a21oi_1"] = {pin: PinCapacitance(2e-15, 2e-15, "", "") for pin in ("A1", "A2", "B1")}

    def fake_simulate(stage, requests):
        for wanted in requests.values():
            for series, x, y in wanted:
                # the plane lies above half the knee everywhere, so the default is the plane
                value = 0.5 * knee(x, y) if series.key.startswith("B1-Y-") and series.side == "A10A20" else plane(x, y)
                characteriser.samples[point_key(series.key, "delay", x, y)] = Sample(value, 0.8 * value)
        return {}

    characteriser.dc_check = lambda fanout=False: None
    characteriser.prerun = fake_prerun
    characteriser.simulate = fake_simulate
    return config, characteriser.run()


def test_a_knee_in_one_side_state_alone_is_refined(tmp_path):
    config, result = characterise_states(tmp_path)
    found = {group.group.key: group for group in result.groups["a21oi_1"]}
    b1 = found["B1-Y-negative_unate"]
    assert b1.ok and b1.passes > 1 and len(b1.plan.index_1) > config.grid["base_points"]
    # the default is the plane, which its base grid interpolates exactly
    assert b1.worst_centre.ratio < 1e-6
    assert found["A1-Y-negative_unate"].passes == 1

    fastest = (("A1", 0), ("A2", 0))
    assert set(b1.state_centres) == set(b1.group.states)
    assert all(miss.ratio <= 1.0 for miss in b1.state_centres.values())
    plan = b1.plan
    for name in library.TABLES:
        table = b1.conditional[fastest][name]
        values = [[table[(x, y)] for y in plan.index_2] for x in plan.index_1]
        scale = 1.0 if name.startswith("cell") else 0.8
        for x, y in plan.centres():
            wanted = scale * 0.5 * knee(x, y)
            assert abs(bilinear(plan.index_1, plan.index_2, values, x, y) - wanted) <= max(0.02 * wanted, 0.8e-12)

    # the written library holds each state's own tables, and the default is their largest entry
    model, omitted = library.build(result, Kit(**config.kit), config, ["a21oi_1"], ["test"],
                                   "sourceslew_hd_tt_025C_1v80")
    assert omitted == []
    path = write_library(model, tmp_path / "sourceslew_hd_tt_025C_1v80.lib")
    assert check_library(path).problems == []
    [y] = [pin for pin in model.cells[0].pins if pin.name == "Y"]
    [own] = [timing for timing in y.timing if timing.when == "!A1&!A2"]
    assert own.sdf_cond == "A1 == 1'b0 && A2 == 1'b0"
    assert own.cell_rise.values[1][2] == 0.5 * knee(plan.index_1[1], plan.index_2[2])


@pytest.mark.parametrize("cap", ["max_points_series", "max_points_axis", "max_passes"])
def test_a_side_state_short_of_the_bound_at_a_cap_leaves_the_cell_out(tmp_path, cap):
    _, whole = characterise_states(tmp_path / "whole")
    [needed] = [group for group in whole.groups["a21oi_1"] if group.group.key == "B1-Y-negative_unate"]
    need = {"max_points_series": len(needed.simulated),
            "max_points_axis": max(len(needed.plan.index_1), len(needed.plan.index_2)),
            "max_passes": needed.passes - 1}[cap]

    config, result = characterise_states(tmp_path / "short", **{cap: need - 1})
    [group] = [group for group in result.groups["a21oi_1"] if group.group.key == "B1-Y-negative_unate"]
    assert not group.ok and group.capped
    worst = max(group.misses, key=lambda miss: miss.ratio)
    assert worst.table.endswith(" when !A1&!A2")

    model, omitted = library.build(result, Kit(**config.kit), config, ["a21oi_1"], ["test"], "test")
    assert model.cells == []
    assert [item.key for item in omitted] == ["arc:sky130_fd_sc_hd__a21oi_1/B1/Y/negative_unate/tt_025C_1v80",
                                              "sourceslew:liberty:sky130_fd_sc_hd__a21oi_1/tt_025C_1v80/present"]
    assert f"{worst.table} misses its cell centre" in omitted[0].reason
