"""A point of a cell with more than one output: the other outputs at loads from the least of the grid to
their largest, and the table's value at the centre of the least and the largest run. Nothing here runs
ngspice."""

import pytest

from sourceslew import config as configuration
from sourceslew.characterise.arcs import DISABLE, Series
from sourceslew.characterise.flow import (Characteriser, CharacteriseError, GroupResult, Sample, centre,
                                          centre_sample, run_key)
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.plan import Planner
from sourceslew.characterise.prerun import CellLimits
from sourceslew.characterise.store import point_key
from sourceslew import cli

CONFIG = configuration.load()
KIT = Kit(**CONFIG.kit)
CORNER = CONFIG.corner("tt_025C_1v80")
SERIES = Series("fa_2", "CIN", "SUM", "negative_unate", (("A", 0), ("B", 1)), "fall")


@pytest.mark.parametrize("values", [[100.0, 110.0], [110.0, 100.0]])
def test_the_centre_worked_out_in_either_order(values):
    # 2 x 100 x 110 / 210 = 104.7619: 4.762% above 100 and 4.762% below 110
    found = centre(values)
    assert found == pytest.approx(104.76190476, rel=1e-9)
    assert (found - 100.0) / 100.0 == pytest.approx((110.0 - found) / 110.0, rel=1e-12)


def test_the_centre_of_a_value_not_above_zero_is_the_mean():
    assert centre([-2.0, 4.0]) == pytest.approx(1.0) and centre([0.0, 3.0]) == pytest.approx(1.5)
    assert centre([7.0]) == 7.0
    with pytest.raises(CharacteriseError, match="no value"):
        centre([])


def test_a_sample_takes_the_centre_of_delay_and_transition_and_either_glitch():
    found = centre_sample([Sample(100.0, 30.0), Sample(110.0, 20.0, True)])
    assert found.delay == pytest.approx(104.76190476) and found.transition == pytest.approx(24.0)
    assert found.glitch


def fa_2_planner():
    planner = Planner(CONFIG, KIT, CORNER, ["fa_2"])
    planner.max_transition = 7.7e-10
    planner.limits["fa_2"] = {"SUM": CellLimits(1.4491e-13, 3e-11, []), "COUT": CellLimits(1.3e-13, 3e-11, [])}
    return planner


def test_a_switching_other_output_runs_at_five_loads_in_equal_ratios():
    planner = fa_2_planner()
    # CIN falling with A low and B high: COUT falls too; 0.5 x (130 / 0.5) ** (k / 4)
    loads = [dict(end)["COUT"] * 1e15 for end in planner.other_ends("fa_2", SERIES)]
    assert loads == pytest.approx([0.5, 2.0078, 8.0623, 32.374, 130.0], rel=1e-9)
    cout = Series("fa_2", "A", "COUT", "positive_unate", (("B", 1), ("CIN", 0)), "rise")
    assert [dict(end)["SUM"] * 1e15 for end in planner.other_ends("fa_2", cout)] == pytest.approx(
        [0.5, 2.063, 8.5121, 35.121, 144.91], rel=1e-9)


def test_an_other_output_that_holds_its_level_runs_once_at_the_least_load():
    planner = fa_2_planner()
    # CIN falling with A and B low: COUT stays low, SUM falls
    still = Series("fa_2", "CIN", "SUM", "positive_unate", (("A", 0), ("B", 0)), "fall")
    assert planner.other_ends("fa_2", still) == [(("COUT", 5e-16),)]


@pytest.mark.parametrize("step, expected", [(0, 0.5), (1, 2.0078), (3, 32.374), (4, 130.0)])
def test_the_range_loads_include_both_ends(step, expected):
    assert fa_2_planner().range_load(5e-16, 1.3e-13, step, 5) * 1e15 == pytest.approx(expected, rel=1e-9)


def test_a_cell_of_one_output_and_a_disable_point_run_once():
    planner = Planner(CONFIG, KIT, CORNER, ["inv_1", "ebufn_2"])
    assert planner.other_ends("inv_1", Series("inv_1", "A", "Y", "negative_unate", (), "rise")) == [None]
    disable = Series("ebufn_2", "TE_B", "Z", "positive_unate", (("A", 1),), "rise", DISABLE, "rise")
    assert planner.other_ends("ebufn_2", disable) == [None]


def test_an_other_output_without_its_largest_load_is_refused():
    planner = fa_2_planner()
    del planner.limits["fa_2"]["COUT"]
    with pytest.raises(ValueError, match="no largest load of COUT"):
        planner.other_ends("fa_2", SERIES)


def characteriser(monkeypatch, delays):
    """A characteriser of fa_2 whose runs give delays["light"] with COUT at the least load,
    delays["heavy"] at its largest and delays["between"] at the loads between."""
    found = Characteriser(CONFIG, KIT, CORNER, ["fa_2"], 1, "/nonexistent", None)
    found.plan.max_transition = 7.7e-10
    found.plan.limits.update(fa_2_planner().limits)
    asked = []

    def run_points(self, stage, requests):
        for cell, wanted in requests.items():
            for series, transition, load, others in wanted:
                asked.append(others)
                cout = dict(others)["COUT"]
                end = "heavy" if cout > 1e-13 else "light" if cout < 1e-15 else "between"
                if end in delays:
                    self.run_samples[run_key(series, transition, load, others)] = Sample(delays[end], 2 * delays[end])
        return {} if len(delays) == 3 else {SERIES.key: ["one run failed"]}

    monkeypatch.setattr(Characteriser, "run_points", run_points)
    return found, asked


@pytest.mark.parametrize("light, heavy", [(486.9e-12, 464.3e-12), (464.3e-12, 486.9e-12)])
def test_a_point_holds_the_centre_of_the_least_and_the_largest_run(monkeypatch, light, heavy):
    found, asked = characteriser(monkeypatch, {"light": light, "heavy": heavy, "between": 470.0e-12})
    assert found.simulate("pass0", {"fa_2": [(SERIES, 1e-11, 1e-15)]}) == {}
    assert asked == found.plan.other_ends("fa_2", SERIES) and len(asked) == 5
    sample = found.samples[point_key(SERIES.key, "delay", 1e-11, 1e-15)]
    # 2 x 486.9 x 464.3 / 951.2 = 475.3315 ps, 2.38% from either
    assert sample.delay * 1e12 == pytest.approx(475.33152, rel=1e-6)
    assert sample.transition * 1e12 == pytest.approx(2 * 475.33152, rel=1e-6)
    # a second request of the same point runs nothing
    assert found.simulate("pass1", {"fa_2": [(SERIES, 1e-11, 1e-15)]}) == {} and len(asked) == 5


def test_a_run_between_the_ends_above_both_sets_the_largest(monkeypatch):
    """SUM's transition peaks where COUT's edge overlaps its own: the middle runs decide."""
    found, _ = characteriser(monkeypatch, {"light": 100e-12, "heavy": 102e-12, "between": 110e-12})
    found.simulate("pass0", {"fa_2": [(SERIES, 1e-11, 1e-15)]})
    sample = found.samples[point_key(SERIES.key, "delay", 1e-11, 1e-15)]
    # 2 x 100 x 110 / 210
    assert sample.delay * 1e12 == pytest.approx(104.76190476, rel=1e-9)


def test_a_point_with_one_run_missing_holds_no_value(monkeypatch):
    found, _ = characteriser(monkeypatch, {"light": 486.9e-12, "heavy": 464.3e-12})
    assert found.simulate("pass0", {"fa_2": [(SERIES, 1e-11, 1e-15)]}) == {SERIES.key: ["one run failed"]}
    assert point_key(SERIES.key, "delay", 1e-11, 1e-15) not in found.samples


def test_the_report_gives_the_spread_of_the_two_runs_and_the_centre_s_share(monkeypatch):
    found, _ = characteriser(monkeypatch, {"light": 486.9e-12, "heavy": 464.3e-12, "between": 470.0e-12})
    group = next(item for item in found.groups["fa_2"] if item.key == "CIN-SUM-negative_unate")
    points = [(1e-11, 1e-15)]
    found.simulate("pass0", {"fa_2": [(series, x, y) for series in group.series() for x, y in points]})
    result = GroupResult(group, None)
    result.others = found.other_spread("fa_2", group, points)
    result.other_ends = found.most_runs("fa_2", group)
    lines = cli.others_lines(result)
    assert len(lines) == 4
    assert lines[0] == ("      cell_rise with COUT at 0.5 to 130 fF in 5 runs: the least run lies up to 4.64% below the "
                        "largest (464.3 against 486.9 ps at 10 ps, 1 fF); the centre lies 2.38% from either")
