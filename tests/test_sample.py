"""The committed CI sample, held by count against the CI budget."""

from pathlib import Path

import pytest

from sourceslew import config as configuration
from sourceslew.characterise.sample import (SampleCount, SampleError, model_loads, replay_seconds, sample_points,
                                            spare_seconds)
from sourceslew.liberty.model import Cell, Header, Library, Pin, Table, TimingGroup
from sourceslew.liberty.reader import LibertyError
from sourceslew.liberty.writer import write_library

ROOT = Path(__file__).resolve().parent.parent
CONFIG = configuration.load()
THRESHOLDS = {f"{kind}_pct_{edge}": value
              for kind, value in (("input_threshold", 50.0), ("output_threshold", 50.0),
                                  ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))
              for edge in ("rise", "fall")}
BUDGET = {"ci_minutes": 60, "cores": 2, "other_minutes": 32, "margin_minutes": 10, "point_seconds": 0.05,
          "load_seconds": 10.0}


def test_committed_sample_fits_the_ci_budget():
    budget = CONFIG.budget
    count = sample_points(ROOT / "lib" / "sample", CONFIG, CONFIG.build["corners"], budget["cores"])
    assert set(count.by_file) == {str(ROOT / "lib" / "sample" / f"sourceslew_hd_sample_{corner}.lib")
                                  for corner in CONFIG.build["corners"]}
    seconds, spare = replay_seconds(count, budget), spare_seconds(budget)
    assert seconds <= spare, (f"the sample replays {count.points} points and {count.loads} model loads, "
                              f"{seconds:.0f} s of ngspice time, where the CI budget leaves {spare:.0f} s")


def test_budget_by_hand():
    # (60 - 32 - 10) minutes on two cores; 20,000 points at 50 ms and 14 loads at 10 s
    assert spare_seconds(BUDGET) == 2160.0
    assert replay_seconds(SampleCount(20000, 14, {}), BUDGET) == pytest.approx(1140.0)


def test_loads_of_each_cell_and_corner_on_each_core_and_the_fanout():
    # inv_1, nand2_1, a21oi_1 and ebufn_2 at three corners on two cores: 24 loads and 3 of the fanout
    assert model_loads(4, 3, 2) == 27
    assert model_loads(1, 1, 1) == 2


@pytest.mark.parametrize("points, loads, fits", [(43200, 0, True), (43201, 0, False), (43000, 1, True),
                                                 (43001, 1, False)])
def test_just_past_the_budget_in_points_or_loads(points, loads, fits):
    assert (replay_seconds(SampleCount(points, loads, {}), BUDGET) <= spare_seconds(BUDGET)) is fits


@pytest.mark.parametrize("change", [{"other_minutes": 50}, {"margin_minutes": 28}, {"point_seconds": 0.0},
                                    {"load_seconds": 0.0}, {"cores": 0}])
def test_a_budget_that_leaves_nothing_fails(change):
    with pytest.raises(SampleError, match="leaves nothing"):
        spare_seconds({**BUDGET, **change})


def sample(folder, corner, index_1, index_2, pin="B1", conditional=None):
    """An a21oi_1 sample with one group; B1 to Y has six series, A1 to Y two. conditional gives the
    when of each conditional group written beside it, and the conditional groups' index_2."""
    values = [[1e-11 * (row + 1) + 1e-12 * column for column in range(len(index_2))] for row in range(len(index_1))]
    tables = {name: Table(index_1, index_2, values)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    timing = [TimingGroup(pin, "negative_unate", **tables)]
    if conditional is not None:
        whens, loads = conditional
        timing += [TimingGroup(pin, "negative_unate", when=when, **{name: Table(index_1, loads, values)
                                                                   for name in tables}) for when in whens]
    pins = [Pin(name, "input", 2e-15, 2e-15, 2e-15) for name in ("A1", "A2", "B1")]
    pins.append(Pin("Y", "output", function="!((A1&A2)|B1)", max_capacitance=index_2[-1], timing=timing))
    header = Header("sample", corner, 1.0, 1.8, 25.0, THRESHOLDS, 1.0, index_1[-1], ["test library"])
    folder.mkdir(parents=True, exist_ok=True)
    write_library(Library(header, [Cell("sky130_fd_sc_hd__a21oi_1", 4.3792, pins)]),
                  folder / f"sourceslew_hd_sample_{corner}.lib")


def axis(count, low):
    return [low * 1.5 ** step for step in range(count)]


def test_count_sums_every_series_over_the_corners(tmp_path):
    sample(tmp_path, "tt_025C_1v80", axis(4, 5e-12), axis(3, 5e-16))
    sample(tmp_path, "ss_n40C_1v20", axis(5, 5e-12), axis(2, 5e-16), pin="A1")
    count = sample_points(tmp_path, CONFIG, ["tt_025C_1v80", "ss_n40C_1v20"], 2)
    assert count.points == 4 * 3 * 6 + 5 * 2 * 2
    # one cell at two corners on two cores, and the fanout at each corner
    assert count.loads == 2 * (1 * 2 + 1)


def test_conditional_groups_add_no_points(tmp_path):
    """They are replayed from the series of their default: 4 by 3 by six series, as without them."""
    loads = axis(3, 5e-16)
    sample(tmp_path, "tt_025C_1v80", axis(4, 5e-12), loads, conditional=(["!A1&!A2", "!A1&A2", "A1&!A2"], loads))
    count = sample_points(tmp_path, CONFIG, ["tt_025C_1v80"], 2)
    assert count.points == 4 * 3 * 6 and count.loads == 3


def test_a_conditional_group_on_another_grid_fails(tmp_path):
    sample(tmp_path, "tt_025C_1v80", axis(4, 5e-12), axis(3, 5e-16), conditional=(["A1&!A2"], axis(3, 6e-16)))
    with pytest.raises(SampleError, match="B1-Y-negative_unate of sky130_fd_sc_hd__a21oi_1 are not on one grid"):
        sample_points(tmp_path, CONFIG, ["tt_025C_1v80"], 2)


@pytest.mark.parametrize("rows, passes", [(10, True), (11, False)])
def test_just_past_the_budget(tmp_path, rows, passes):
    # 10 by 6 by six series is 360 points at 1 s, and 2 loads at 30 s, against 7 minutes on one core
    budget = {"ci_minutes": 17, "cores": 1, "other_minutes": 5, "margin_minutes": 5, "point_seconds": 1.0,
              "load_seconds": 30.0}
    sample(tmp_path, "tt_025C_1v80", axis(rows, 5e-12), axis(6, 5e-16))
    count = sample_points(tmp_path, CONFIG, ["tt_025C_1v80"], 1)
    assert (replay_seconds(count, budget) <= spare_seconds(budget)) is passes


def test_a_missing_sample_file_fails(tmp_path):
    sample(tmp_path, "tt_025C_1v80", axis(4, 5e-12), axis(3, 5e-16))
    with pytest.raises(SampleError, match="ss_n40C_1v20.lib of a built corner is missing"):
        sample_points(tmp_path, CONFIG, ["tt_025C_1v80", "ss_n40C_1v20"], 2)


def test_a_garbled_sample_file_fails(tmp_path):
    sample(tmp_path, "tt_025C_1v80", axis(4, 5e-12), axis(3, 5e-16))
    path = tmp_path / "sourceslew_hd_sample_tt_025C_1v80.lib"
    path.write_text(path.read_text().replace("index_1", "index_1 ((", 1))
    with pytest.raises(LibertyError):
        sample_points(tmp_path, CONFIG, ["tt_025C_1v80"], 2)


def test_a_group_the_function_does_not_give_fails(tmp_path):
    sample(tmp_path, "tt_025C_1v80", axis(4, 5e-12), axis(3, 5e-16), pin="A3")
    with pytest.raises(SampleError, match="A3-Y-negative_unate"):
        sample_points(tmp_path, CONFIG, ["tt_025C_1v80"], 2)


def test_sample_arcs_is_refused(tmp_path):
    text = (ROOT / "config" / "library.toml").read_text()
    text = text.replace("[build]\n", '[build]\nsample_arcs = { a21oi_1 = ["A1-Y-negative_unate"] }\n', 1)
    path = tmp_path / "library.toml"
    path.write_text(text)
    with pytest.raises(configuration.ConfigError, match="sample_arcs .* keeps whole cells"):
        configuration.load(path)


def test_the_sample_maps():
    # ABC maps nothing without an inverter and a two-input gate, nor without a buffer
    assert {"inv_1", "nand2_1", "clkbuf_8"} <= set(CONFIG.build["sample_cells"])


@pytest.mark.parametrize("line, message", [
    ("sample_steps = { nor3_4 = 2 }", "names nor3_4, which is not a sample cell"),
    ("sample_steps = { a21oi_1 = 1 }", "whole number of 2 or more, not 1"),
    ("sample_steps = { a21oi_1 = 2.5 }", "whole number of 2 or more, not 2.5"),
    ('sample_steps = { a21oi_1 = "2" }', "whole number of 2 or more, not '2'"),
    ("sample_steps = 2", "must be a table"),
])
def test_a_bad_sample_step_is_refused(tmp_path, line, message):
    text = (ROOT / "config" / "library.toml").read_text()
    text = "\n".join(part for part in text.split("\n") if not part.startswith("sample_steps"))
    path = tmp_path / "library.toml"
    path.write_text(text.replace("[build]\n", f"[build]\n{line}\n", 1))
    with pytest.raises(configuration.ConfigError, match=message):
        configuration.load(path)


def test_a_point_of_a_two_output_cell_counts_once_a_run(tmp_path):
    """fa_2: A to COUT has two side states, so four series, and SUM switches in each, so each point
    runs other_load_runs (5) times, SUM at five loads."""
    index_1, index_2 = axis(3, 5e-12), axis(2, 5e-16)
    values = [[1e-11 * (row + 1) + 1e-12 * column for column in range(2)] for row in range(3)]
    tables = {name: Table(index_1, index_2, values)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    pins = [Pin(name, "input", 2e-15, 2e-15, 2e-15) for name in ("A", "B", "CIN")]
    pins.append(Pin("COUT", "output", function="(A&B)|(A&CIN)|(B&CIN)", max_capacitance=index_2[-1],
                    timing=[TimingGroup("A", "positive_unate", **tables)]))
    pins.append(Pin("SUM", "output", function="(A^B)^CIN", max_capacitance=index_2[-1]))
    header = Header("sample", "tt_025C_1v80", 1.0, 1.8, 25.0, THRESHOLDS, 1.0, index_1[-1], ["test library"])
    write_library(Library(header, [Cell("sky130_fd_sc_hd__fa_2", 20.0, pins)]),
                  tmp_path / "sourceslew_hd_sample_tt_025C_1v80.lib")
    count = sample_points(tmp_path, CONFIG, ["tt_025C_1v80"], 2)
    assert count.points == 3 * 2 * 4 * 5
