"""Deck filling: every input set at each block, ramps and loads by alter, and results that do not
depend on the points run before them in the same ngspice process."""

import io

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import runner
from sourceslew.characterise.arcs import Series
from sourceslew.characterise.deck import Block, DeckError, Measures, Point, build, template_path
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.measure import parse
from sourceslew.characterise.plan import Planner
from sourceslew.characterise.prerun import CellLimits

CONFIG = configuration.load()
KIT = Kit(**CONFIG.kit)
CORNER = CONFIG.corner("tt_025C_1v80")
HOLD = 2e-11
MEASURES = Measures(["delay"], ["meas tran delay_$&id trig v(a1) val=0.9 rise=1 targ v(y) val=0.9 fall=last"])


def point(number, levels, ramp=1e-10, load=1e-15):
    return Point(number, levels, "A1", ramp, load, 1e-12, 2e-9)


def test_every_block_sets_every_input_and_no_reset():
    first = {"A1": (0.0, 1.8), "A2": (1.8, 1.8), "B1": (0.0, 0.0)}
    second = {"A1": (1.8, 0.0), "A2": (1.8, 1.8), "B1": (0.0, 0.0)}
    deck = build("a21oi_1", CORNER, KIT.models, "cell.spice",
                 [Block("one", [point(0, first), point(1, first)], MEASURES),
                  Block("two", [point(2, second)], MEASURES)], HOLD, ["Y"])
    lines = deck.text.splitlines()
    assert not any(line.strip().startswith(("reset", "alterparam")) for line in lines)
    for label in ("* one", "* two"):
        start = lines.index(label)
        head = lines[start:start + 7]
        assert "alter @va2[pwl] = [ 0 1.8 1 1.8 ]" in head and "alter @vb1[pwl] = [ 0 0.0 1 0.0 ]" in head
        assert f"let pwl_a1[2] = {HOLD!r}" in head
    assert lines.index("let pwl_a1 = vector(6)") < lines.index("echo @deck begin")
    assert lines.count("  alter cly = load") == 1 and lines.count("alter cly = load") == 1


def test_two_outputs_both_carry_the_point_load():
    """fa_2: every point sets COUT's and SUM's capacitor to its load, whichever output it measures."""
    levels = {"A": (0.0, 1.8), "B": (0.0, 0.0), "CIN": (0.0, 0.0)}
    sum_points = [Point(0, levels, "A", 1e-10, 2e-15, 1e-12, 2e-9, "SUM"),
                  Point(1, levels, "A", 1e-10, 4e-15, 1e-12, 2e-9, "SUM")]
    carry = {"A": (0.0, 1.8), "B": (1.8, 1.8), "CIN": (0.0, 0.0)}
    cout_points = [Point(2, carry, "A", 1e-10, 3e-14, 1e-12, 2e-9, "COUT")]
    deck = build("fa_2", CORNER, KIT.models, "cell.spice",
                 [Block("sum", sum_points, MEASURES), Block("cout", cout_points, MEASURES)], HOLD, ["COUT", "SUM"])
    lines = [line.strip() for line in deck.text.splitlines()]
    marks = [lines.index("* sum"), lines.index("* cout"), lines.index("echo @deck end")]
    for start, end in zip(marks, marks[1:]):
        block = lines[start:end]
        body = block[block.index("echo @point $&id begin"):block.index("echo @point $&id end")]
        assert "alter clcout = load" in body and "alter clsum = load" in body
        assert body.index("alter clsum = load") < body.index("tran $&step $&stop 0 $&step")
    assert not any(line.startswith(("alter clsum = ", "alter clcout = ")) and not line.endswith("= load")
                   for line in lines)


def test_a_point_loading_an_unknown_output_is_refused():
    levels = {"A": (0.0, 1.8), "B": (0.0, 0.0), "CIN": (0.0, 0.0)}
    with pytest.raises(ValueError, match="loads output CARRY"):
        build("fa_2", CORNER, KIT.models, "cell.spice",
              [Block("one", [Point(0, levels, "A", 1e-10, 2e-15, 1e-12, 2e-9, "CARRY")], MEASURES)],
              HOLD, ["COUT", "SUM"])


def test_a_moving_side_input_is_refused():
    levels = {"A1": (0.0, 1.8), "A2": (0.0, 1.8), "B1": (0.0, 0.0)}
    with pytest.raises(ValueError, match="A2 moves"):
        build("a21oi_1", CORNER, KIT.models, "cell.spice", [Block("one", [point(0, levels)], MEASURES)], HOLD,
              ["Y"])


def test_blocks_that_set_other_inputs_are_refused():
    whole = {"A1": (0.0, 1.8), "A2": (1.8, 1.8), "B1": (0.0, 0.0)}
    part = {"A1": (0.0, 1.8), "A2": (1.8, 1.8)}
    with pytest.raises(ValueError, match="sets inputs"):
        build("a21oi_1", CORNER, KIT.models, "cell.spice",
              [Block("one", [point(0, whole)], MEASURES), Block("two", [point(1, part)], MEASURES)], HOLD,
              ["Y"])


def test_a_cell_without_template_is_refused():
    with pytest.raises(DeckError, match="nokit_1 has no deck template"):
        template_path("sky130_fd_sc_hd__nokit_1")


def test_points_after_others_equal_fresh_decks(tmp_path):
    """alter in one process against one deck per point, at two ramps, two loads and both edges."""
    planner = Planner(CONFIG, KIT, CORNER, ["a21oi_1"])
    planner.max_transition = 7.7e-10
    planner.limits["a21oi_1"] = {"Y": CellLimits(3.5e-14, 5e-11, [])}
    rise = Series("a21oi_1", "B1", "Y", "negative_unate", (("A1", 1), ("A2", 0)), "rise")
    fall = Series("a21oi_1", "A1", "Y", "negative_unate", (("A2", 1), ("B1", 0)), "fall")
    wanted = [(rise, 5e-12, 5e-16), (rise, 6e-10, 3e-14), (fall, 1e-10, 2e-15), (fall, 6e-10, 3e-14)]
    points = [planner.timing_point("a21oi_1", series, x, y, number) for number, (series, x, y) in enumerate(wanted)]
    blocks = [Block("rise", points[:2], planner.timing_measures(rise)),
              Block("fall", points[2:], planner.timing_measures(fall))]
    decks = [planner.deck("a21oi_1", blocks)]
    for number, (series, _, _) in enumerate(wanted):
        decks.append(planner.deck("a21oi_1", [Block("alone", [points[number]], planner.timing_measures(series))]))
    jobs = [runner.Job(deck, tmp_path / f"w{index}", KIT.subckt("a21oi_1").text) for index, deck in enumerate(decks)]
    logs = runner.run(jobs, 2, planner.init, "alter", io.StringIO())

    together = parse(logs[0][0], decks[0].expected)
    for number in range(len(wanted)):
        alone = parse(logs[number + 1][0], decks[number + 1].expected)[number]
        assert together[number].ok and alone.ok, (together[number].errors, alone.errors)
        for name in ("delay", "slew", "start", "end"):
            assert together[number].values[name] == pytest.approx(alone.values[name], rel=1e-9, abs=1e-18), name


def test_the_window_holds_the_series_light_load_delay():
    """fa_2 SUM follows internal stages: its window is the ramp, two light-load delays and eight transitions."""
    planner = Planner(CONFIG, KIT, CORNER, ["fa_2"])
    planner.max_transition = 7.7e-10
    series = Series("fa_2", "A", "SUM", "negative_unate", (("B", 0), ("CIN", 1)), "rise")
    planner.limits["fa_2"] = {"SUM": CellLimits(8e-14, 3e-11, [], {series.key: (3e-11, 7.7e-10, 8e-14)},
                                                {series.key: 1.7e-10}),
                              "COUT": CellLimits(1.2e-13, 3e-11, [])}
    item = planner.timing_point("fa_2", series, 5e-12, 5e-16, 0)
    expected = 3e-11 + (7.7e-10 - 3e-11) * 5e-16 / 8e-14 + 0.1 * item.ramp
    assert item.stop == pytest.approx(HOLD + item.ramp + 2 * 1.7e-10 + 8 * expected, rel=1e-4)
    assert item.step == pytest.approx(expected / 160, rel=1e-4)
    assert item.output == "SUM" and item.load == 5e-16
    # without a measured delay the window is the ramp and the transitions alone
    other = Series("fa_2", "B", "SUM", "negative_unate", (("A", 0), ("CIN", 1)), "rise")
    planner.limits["fa_2"]["SUM"].delays = {}
    bare = planner.timing_point("fa_2", other, 5e-12, 5e-16, 1)
    assert bare.stop == pytest.approx(HOLD + bare.ramp + 8 * (3e-11 + (7.7e-10 - 3e-11) * 5e-16 / 8e-14
                                                                + 0.1 * bare.ramp), rel=1e-4)


@pytest.mark.parametrize("cell, fewest", [("inv_1", 60), ("a21oi_1", 60), ("mux2i_1", 36), ("fa_2", 12)])
def test_fewest_points_a_deck_by_the_devices_of_the_cell(cell, fewest):
    assert Planner(CONFIG, KIT, CORNER, [cell]).min_points_deck(cell) == fewest


def test_a_small_pass_of_fa_2_spreads_over_workers():
    planner = Planner(CONFIG, KIT, CORNER, ["fa_2", "a21oi_1"])
    planner.max_transition = 7.7e-10
    planner.limits["fa_2"] = {"SUM": CellLimits(8e-14, 3e-11, []), "COUT": CellLimits(1.2e-13, 3e-11, [])}
    planner.limits["a21oi_1"] = {"Y": CellLimits(3.5e-14, 3e-11, [])}
    [group] = [group for group in planner.groups["fa_2"] if group.key == "A-SUM-negative_unate"]
    todo = [(group.series()[0], 5e-12 * (1 + n), 5e-16) for n in range(45)]
    assert len(planner.timing_decks("fa_2", todo, 7)) == 4
    [b1] = [group for group in planner.groups["a21oi_1"] if group.pin == "B1"]
    assert len(planner.timing_decks("a21oi_1", [(b1.series()[0], x, y) for _, x, y in todo], 7)) == 1


def edge_planner(slow_light):
    """mux2i_1 with S to Y falling measured at 49.6 ps (or `slow_light`) at the slowest input."""
    planner = Planner(CONFIG, KIT, CONFIG.corner("ss_n40C_1v28"), ["mux2i_1"])
    planner.max_transition = 3.9251e-9
    series = Series("mux2i_1", "S", "Y", "negative_unate", (("A0", 1), ("A1", 0)), "rise")
    slow_ramp = planner.ramp(3.9251e-9, "rise")
    planner.limits["mux2i_1"] = {"Y": CellLimits(5e-14, 3e-11, [], {series.key: (3e-11, 3.9e-9, 5e-14)},
                                                 {series.key: 1e-10},
                                                 {series.key: (8.3e-12, 3e-11, slow_ramp, slow_light)})}
    return planner, series


def test_a_sharp_edge_at_a_slow_input_holds_the_step():
    planner, series = edge_planner(4.96e-11)
    item = planner.timing_point("mux2i_1", series, 3.9251e-9, 5e-16, 0)
    edge = 4.96e-11 + (3.9e-9 - 3e-11) * 5e-16 / 5e-14
    assert item.step == pytest.approx(edge / 40, rel=1e-4)
    assert item.step < planner.estimate("mux2i_1", item.ramp, 5e-16, series) / 160


def test_a_slow_edge_leaves_the_step_of_the_estimate():
    planner, series = edge_planner(1.2e-9)
    item = planner.timing_point("mux2i_1", series, 3.9251e-9, 5e-16, 0)
    assert item.step == pytest.approx(planner.estimate("mux2i_1", item.ramp, 5e-16, series) / 160, rel=1e-4)


def test_the_edge_runs_linear_in_the_ramp_between_the_two_inputs():
    planner, series = edge_planner(4.96e-11)
    _, fast, slow_ramp, slow = planner.limits["mux2i_1"]["Y"].edges[series.key]
    middle = (8.3e-12 + slow_ramp) / 2
    assert planner.edge("mux2i_1", middle, 0.0, series) == pytest.approx((fast + slow) / 2)
    assert planner.edge("mux2i_1", 2 * slow_ramp, 0.0, series) == pytest.approx(slow)
    other = Series("mux2i_1", "A0", "Y", "negative_unate", (("A1", 0), ("S", 0)), "rise")
    assert planner.edge("mux2i_1", middle, 0.0, other) is None


@pytest.mark.parametrize("step", [1.2e-12, 1e-16, 2e-11])
def test_the_final_level_is_read_inside_the_window(step):
    from sourceslew.characterise.deck import end_time, spice_number

    item = Point(0, {"A1": (0.0, 1.8)}, "A1", 6.5418e-9, 5e-16, step, 1.3379e-8, "Y")
    written = float(spice_number(end_time(item)))
    assert written < item.stop
    assert written <= item.stop - step and item.stop - written <= max(step, 1.4e-3 * item.stop)
