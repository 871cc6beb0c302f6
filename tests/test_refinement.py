"""Refinement on an analytic surface with a diagonal knee, through the characteriser's own loop."""

import io

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import library, prerun
from sourceslew.characterise.flow import Characteriser, Sample
from sourceslew.characterise.grid import bilinear
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.store import point_key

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
