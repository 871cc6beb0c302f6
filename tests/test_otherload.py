"""Other-output load study: its points, loads, bound and worst, and a run with the transients faked."""

from pathlib import Path

import numpy as np
import pytest

from sourceslew import config as configuration
from sourceslew.characterise.flow import Characteriser, Sample, run_key
from sourceslew.characterise.kit import Kit
from sourceslew.liberty.model import Table
from sourceslew.liberty.reader import read_library
from sourceslew.studies import otherload
from sourceslew.studies.otherload import StudyError

LIB = Path(__file__).resolve().parent.parent / "lib"
FA_2 = "sky130_fd_sc_hd__fa_2"
CORNER = "tt_025C_1v80"


def test_the_points_are_a_grid_point_and_two_points_off_the_grid():
    points = otherload.study_points([1e-12, 5e-12, 2e-11, 1e-10], [1e-15, 3e-15, 9e-15])
    assert [name for name, _, _ in points] == ["grid", "quarter", "last"]
    assert points[0][1:] == (5e-12, 3e-15)
    assert (points[1][1] * 1e12, points[1][2] * 1e15) == pytest.approx((2.0, 1.5), rel=1e-9)
    # three quarters into the last interval of each axis: 2e-11 + 0.75 x 8e-11, 3e-15 + 0.75 x 6e-15
    assert (points[2][1] * 1e12, points[2][2] * 1e15) == pytest.approx((80.0, 7.5), rel=1e-9)


def test_a_grid_with_one_value_on_an_axis_is_refused():
    with pytest.raises(StudyError, match="1 by 3"):
        otherload.study_points([1e-12], [1e-15, 2e-15, 3e-15])


def test_the_other_loads_are_the_ends_and_midway_between_those_of_characterisation():
    # characterisation at 0.5 x 226.26 ** (k / 4); the study at 0.5 x 226.26 ** ((k + 0.5) / 4) and the ends
    loads = otherload.other_loads(0.5e-15, 113.13e-15, 5)
    assert [value * 1e15 for value in loads] == pytest.approx([0.5, 0.98468, 3.819, 14.812, 57.445, 113.13], rel=1e-9)
    loads = otherload.other_loads(0.5e-15, 113.13e-15, 1)
    assert [value * 1e15 for value in loads] == pytest.approx([0.5, 113.13], rel=1e-9)
    for light, heavy in ((0.5e-15, 0.5e-15), (2e-15, 1e-15), (0.0, 1e-15)):
        with pytest.raises(StudyError, match="is empty"):
            otherload.other_loads(light, heavy, 5)


@pytest.mark.parametrize("table, simulated, missed", [
    (105.01e-12, 100e-12, 1),      # just past 5%
    (104.99e-12, 100e-12, 0),      # just within
    (10.21e-12, 8.2e-12, 1),       # just past 2 ps, which is larger than 5% there
    (10.19e-12, 8.2e-12, 0),
    (94.99e-12, 100e-12, 1),       # late and early alike
])
def test_the_bound_is_five_per_cent_or_two_ps(table, simulated, missed):
    _, count = otherload.worst([(table, simulated, "here")], 5.0, 2.0)
    assert count == missed


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_the_largest_share_of_the_bound_in_either_order(order):
    comparisons = [(103e-12, 100e-12, "three per cent"), (1004e-12, 1060e-12, "over five per cent")][::order]
    (table, simulated, where), missed = otherload.worst(comparisons, 5.0, 2.0)
    assert where == "over five per cent" and missed == 1


def test_no_comparison_fails():
    with pytest.raises(StudyError, match="no comparison"):
        otherload.worst([], 5.0, 2.0)


def corner_table():
    """A table whose corners all differ."""
    return Table([1e-11, 2e-11, 4e-11], [1e-15, 2e-15, 6e-15],
                 np.array([[10.0, 12.0, 20.0], [11.0, 14.0, 25.0], [13.0, 17.0, 33.0]]) * 1e-12)


@pytest.mark.parametrize("x, y, expected", [
    # off the grid in both axes in the first cell: a quarter along each
    (1.25e-11, 1.25e-15, 10.0 + 0.25 * 1 + 0.25 * 2 + 0.0625 * (14 - 11 - 12 + 10)),
    # in the last interval of both axes, three quarters along each
    (3.5e-11, 5e-15, 14.0 + 0.75 * 3 + 0.75 * 11 + 0.5625 * (33 - 17 - 25 + 14)),
])
def test_the_lookup_off_the_grid_worked_out(x, y, expected):
    timing = type("Timing", (), {"cell_rise": corner_table()})()
    assert otherload.lookup(timing, "cell_rise", x, y, "here") * 1e12 == pytest.approx(expected, rel=1e-9)


def fa_2_cell():
    [cell] = read_library(LIB / f"sourceslew_hd_{CORNER}.lib", cells=[FA_2]).cells
    return cell


def test_a_missing_conditional_group_fails():
    config = configuration.load()
    from sourceslew.characterise.arcs import groups
    cell = fa_2_cell()
    by_key = {group.key: group for group in groups(config.cell("fa_2"))}
    group = by_key["CIN-SUM-negative_unate"]
    default, states = otherload.written_groups(cell, group)
    assert default.when is None and len(states) == 2
    [sum_pin] = [pin for pin in cell.pins if pin.name == "SUM"]
    sum_pin.timing = [timing for timing in sum_pin.timing
                      if not (timing.related_pin == "CIN" and timing.when == "A&!B"
                              and timing.timing_sense == "negative_unate")]
    with pytest.raises(StudyError, match="no conditional group when A&!B"):
        otherload.written_groups(cell, group)
    sum_pin.timing = [timing for timing in sum_pin.timing if timing.related_pin != "CIN"]
    with pytest.raises(StudyError, match="no written group CIN-SUM-negative_unate"):
        otherload.written_groups(cell, group)


def test_a_missing_library_fails(tmp_path):
    config = configuration.load()
    with pytest.raises(Exception, match="is missing"):
        otherload.run(config, Kit(**config.kit), [CORNER], tmp_path, 1, tmp_path / "build", None, "study")


@pytest.mark.parametrize("order", [1, -1])
def test_a_default_is_judged_against_the_largest_state_in_either_order(order):
    samples = [Sample(100e-12, 30e-12), Sample(90e-12, 40e-12)][::order]
    assert otherload.largest(samples, "delay") == 100e-12
    assert otherload.largest(samples, "transition") == 40e-12
    with pytest.raises(StudyError, match="no state"):
        otherload.largest([], "delay")


def fake_run(table_of, heavy_factor):
    """run_points that gives each run the written value of its own state at its point, times
    heavy_factor on the SUM negative_unate rises where COUT carries its max_capacitance."""
    asked = []

    def run_points(self, stage, requests):
        for cell, wanted in requests.items():
            for series, transition, load, others in wanted:
                asked.append((series.key, transition, load, others))
                delay, slew = table_of(series, transition, load)
                heavy = dict(others).get("COUT", 0) > 1e-13
                if heavy and series.output == "SUM" and series.sense == "negative_unate" \
                        and series.output_edge == "rise":
                    delay *= heavy_factor
                self.run_samples[run_key(series, transition, load, others)] = Sample(delay, slew)
        return {}

    return run_points, asked


def own_values(cell):
    """(delay, transition) of the written group of a series' own state at a point: its conditional
    group where there is one, else the default."""
    def table_of(series, transition, load):
        [pin] = [pin for pin in cell.pins if pin.name == series.output]
        when = "&".join(name if level else f"!{name}" for name, level in series.state)
        found = [timing for timing in pin.timing if timing.related_pin == series.pin
                 and timing.timing_sense == series.sense and timing.when in (None, when)]
        timing = max(found, key=lambda item: item.when is not None)
        edge = series.output_edge
        return (otherload.lookup(timing, f"cell_{edge}", transition, load, "here"),
                otherload.lookup(timing, f"{edge}_transition", transition, load, "here"))
    return table_of


def test_the_study_runs_every_state_at_three_loads_and_names_each_missed_table(tmp_path, monkeypatch):
    config = configuration.load()
    run_points, asked = fake_run(own_values(fa_2_cell()), 0.93)
    monkeypatch.setattr(Characteriser, "run_points", run_points)
    report = tmp_path / "otherload.txt"
    missed = otherload.run(config, Kit(**config.kit), [CORNER], LIB, 1, tmp_path / "build", report, "study")
    # nine groups of four series at three points: six loads of the other output where it switches (the
    # SUM negative_unate groups, where COUT switches, and the COUT groups), two where it holds its level
    assert len(asked) == 6 * 4 * 3 * 6 + 3 * 4 * 3 * 2
    loads = {key: {round(dict(others)["COUT" if key.split("-")[1] == "SUM" else "SUM"] * 1e15, 4)
                   for name, _, _, others in asked if name.startswith(key)} for key in ("A-SUM", "A-COUT")}
    assert loads["A-COUT"] == {0.5, 1.0156, 4.1905, 17.29, 71.34, 144.91}
    # 7% below the table at the heavy end misses every SUM negative_unate cell_rise, default and when
    names = sorted(item.name for item in missed)
    assert len(names) == 9 and all("SUM-negative_unate cell_rise" in name for name in names)
    assert sum(item.when is None for item in missed) == 3
    # a when group against its own state: 1 / 0.93 at each point; a default against the larger state,
    # whose interpolated value can lie below the default's between grid points, so at least that
    share = 100 * (1 / 0.93 - 1)
    assert all(item.missed == 3 for item in missed)
    assert all(item.error_pct == pytest.approx(share, rel=1e-6) for item in missed if item.when is not None)
    assert all(item.error_pct >= share * (1 - 1e-6) for item in missed if item.when is None)
    assert "108 tables, 1512 comparisons, 9 tables missed" in report.read_text()


def test_the_study_passes_where_every_run_gives_the_table(tmp_path, monkeypatch):
    config = configuration.load()
    run_points, _ = fake_run(own_values(fa_2_cell()), 1.0)
    monkeypatch.setattr(Characteriser, "run_points", run_points)
    assert otherload.run(config, Kit(**config.kit), [CORNER], LIB, 1, tmp_path / "build", None, "study") == []


def test_a_failed_run_stops_the_study(tmp_path, monkeypatch):
    config = configuration.load()
    monkeypatch.setattr(Characteriser, "run_points",
                        lambda self, stage, requests: {"A-SUM-rise-B0CIN0": ["A-SUM at 5 ps: measure delay failed"]})
    with pytest.raises(StudyError, match="measure delay failed"):
        otherload.run(config, Kit(**config.kit), [CORNER], LIB, 1, tmp_path / "build", None, "study")


def test_an_output_without_max_capacitance_stops_the_study(monkeypatch):
    config = configuration.load()
    cell = fa_2_cell()
    [cout] = [pin for pin in cell.pins if pin.name == "COUT"]
    cout.max_capacitance = None
    characteriser = Characteriser(config, Kit(**config.kit), config.corner(CORNER), ["fa_2"], 1, "/nonexistent",
                                  None)
    characteriser.plan.max_transition = 7.7e-10
    with pytest.raises(StudyError, match="COUT has no max_capacitance"):
        otherload.cell_results(config, cell, characteriser, "fa_2")


def test_a_library_without_a_cell_of_two_outputs_is_refused_and_nothing_is_written(tmp_path, capsys):
    from sourceslew import cli
    sample = LIB / "sample" / f"sourceslew_hd_sample_{CORNER}.lib"
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"sourceslew_hd_{CORNER}.lib").write_text(sample.read_text())
    code = cli.main(["study", "otherload", "--corners", CORNER, "--lib-dir", str(tmp_path / "lib"),
                     "--build", str(tmp_path / "build"), "--report", str(tmp_path / "report.txt")])
    assert code == 2 and "has more than one output" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lib"]
