"""Scripts and points as planned: every input and load written into each point, the window and step
of a point from the pre-run's figures, the repeated point, and how scripts are split among
sessions. Nothing here runs ngspice."""

import pytest

from sourceslew import config as configuration
from sourceslew.characterise.arcs import Series
from sourceslew.characterise.deck import (DeckError, Measures, Point, end_time, point_unit, script_text, spice_number,
                                          template_path)
from sourceslew.characterise.flow import PinCapacitance
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.plan import Planner, repeated
from sourceslew.characterise.prerun import CellLimits

CONFIG = configuration.load()
KIT = Kit(**CONFIG.kit)
CORNER = CONFIG.corner("tt_025C_1v80")
HOLD = 2e-11
MEASURES = Measures(["delay"], ["meas tran delay_@0@ trig v(a1) val=0.9 rise=1 targ v(y) val=0.9 fall=last"])


def test_every_point_sets_every_input_and_the_load_and_destroys_its_plot():
    levels = {"A1": (0.0, 1.8), "A2": (1.8, 1.8), "B1": (0.0, 0.0)}
    unit = point_unit("one", Point(0, levels, "A1", 1e-10, 1e-15, 1e-12, 2e-9, "Y"), MEASURES, ["Y"], HOLD)
    text, expected, starts = script_text([unit, unit], (("reltol", 0.001),), first=7)
    lines = text.splitlines()
    assert lines[:4] == ["*ng_script", "option reltol=0.001", "reset", "setplot const"]
    assert expected == {7: ["delay"], 8: ["delay"]} and starts == [7, 8]
    body = lines[lines.index("echo @point 8 begin"):lines.index("echo @point 8 end") + 1]
    assert body == ["echo @point 8 begin",
                    "alter @va1[pwl] = [ 0.0 0.0 2e-11 0.0 1.2e-10 1.8 ]",
                    "alter @va2[pwl] = [ 0.0 1.8 1.0 1.8 ]",
                    "alter @vb1[pwl] = [ 0.0 0.0 1.0 0.0 ]",
                    "alter cly = 1e-15",
                    "tran 1e-12 2e-09 0 1e-12",
                    "meas tran delay_8 trig v(a1) val=0.9 rise=1 targ v(y) val=0.9 fall=last",
                    "destroy all",
                    "echo @point 8 end"]
    assert sum(line == "reset" for line in lines) == 1 and "alterparam" not in text


def test_two_outputs_both_carry_the_point_load():
    """fa_2: every point sets COUT's and SUM's capacitor to its load, whichever output it measures."""
    levels = {"A": (0.0, 1.8), "B": (0.0, 0.0), "CIN": (0.0, 0.0)}
    unit = point_unit("sum", Point(0, levels, "A", 1e-10, 2e-15, 1e-12, 2e-9, "SUM"), MEASURES, ["COUT", "SUM"],
                      HOLD)
    assert "alter clcout = 2e-15" in unit.lines and "alter clsum = 2e-15" in unit.lines
    assert unit.lines.index("alter clsum = 2e-15") < unit.lines.index("tran 1e-12 2e-09 0 1e-12")


def test_an_output_named_in_others_carries_its_own_load():
    """fa_2: a SUM point with COUT at 144.91 fF, the load of the other output given apart."""
    levels = {"A": (0.0, 1.8), "B": (0.0, 0.0), "CIN": (0.0, 0.0)}
    point = Point(0, levels, "A", 1e-10, 2e-15, 1e-12, 2e-9, "SUM", others=(("COUT", 1.4491e-13),))
    unit = point_unit("sum", point, MEASURES, ["COUT", "SUM"], HOLD)
    assert "alter clcout = 1.4491e-13" in unit.lines and "alter clsum = 2e-15" in unit.lines
    with pytest.raises(ValueError, match=r"loads \['CARRY'\]"):
        point_unit("sum", Point(0, levels, "A", 1e-10, 2e-15, 1e-12, 2e-9, "SUM", others=(("CARRY", 1e-15),)),
                   MEASURES, ["COUT", "SUM"], HOLD)


def test_a_timing_point_with_the_measured_output_among_the_others_is_refused():
    planner = fa_2_planner()
    series = Series("fa_2", "A", "SUM", "negative_unate", (("B", 0), ("CIN", 1)), "rise")
    planner.limits["fa_2"] = {"SUM": CellLimits(8e-14, 3e-11, []), "COUT": CellLimits(1.2e-13, 3e-11, [])}
    point = planner.timing_point("fa_2", series, 5e-12, 5e-16, others=(("COUT", 1.2e-13),))
    assert point.others == (("COUT", 1.2e-13),) and point.load == 5e-16
    with pytest.raises(ValueError, match="measured output SUM"):
        planner.timing_point("fa_2", series, 5e-12, 5e-16, others=(("SUM", 1.2e-13),))


def test_a_point_loading_an_unknown_output_is_refused():
    levels = {"A": (0.0, 1.8), "B": (0.0, 0.0), "CIN": (0.0, 0.0)}
    with pytest.raises(ValueError, match="loads output CARRY"):
        point_unit("one", Point(0, levels, "A", 1e-10, 2e-15, 1e-12, 2e-9, "CARRY"), MEASURES, ["COUT", "SUM"], HOLD)


def test_a_moving_side_input_is_refused():
    levels = {"A1": (0.0, 1.8), "A2": (0.0, 1.8), "B1": (0.0, 0.0)}
    with pytest.raises(ValueError, match="A2 moves"):
        point_unit("one", Point(0, levels, "A1", 1e-10, 1e-15, 1e-12, 2e-9, "Y"), MEASURES, ["Y"], HOLD)


def test_a_cell_without_template_is_refused():
    with pytest.raises(DeckError, match="nokit_1 has no deck template"):
        template_path("sky130_fd_sc_hd__nokit_1")


def test_a_unit_key_follows_its_own_lines_and_not_its_place():
    levels = {"A1": (0.0, 1.8), "A2": (1.8, 1.8), "B1": (0.0, 0.0)}
    unit = point_unit("one", Point(0, levels, "A1", 1e-10, 1e-15, 1e-12, 2e-9, "Y"), MEASURES, ["Y"], HOLD)
    finer = point_unit("one", Point(0, levels, "A1", 1e-10, 1e-15, 5e-13, 2e-9, "Y"), MEASURES, ["Y"], HOLD)
    longer = point_unit("one", Point(0, levels, "A1", 1e-10, 1e-15, 1e-12, 3e-9, "Y"), MEASURES, ["Y"], HOLD)
    assert unit.render(0) != unit.render(5)
    assert len({unit.key("circuit"), finer.key("circuit"), longer.key("circuit"), unit.key("other")}) == 4


# heads: the precharge of a three-state output and the reset that takes it up

LOW = ("alterparam zstart=0.0", "reset")
HIGH = ("alterparam zstart=1.8", "reset")


def headed(label, head):
    levels = {"A": (1.8, 1.8), "TE_B": (1.8, 0.0)}
    return point_unit(label, Point(0, levels, "TE_B", 1e-10, 1e-15, 1e-12, 2e-9, "Z"), MEASURES, ["Z"], HOLD,
                      head=head)


def heads_before(text):
    """The head lines written before each unit's label, in script order."""
    lines = text.splitlines()
    found, pending = [], []
    for line in lines[lines.index("echo @deck begin") + 1:]:
        if line.startswith("alterparam") or line == "reset":
            pending.append(line)
        elif line.startswith("* "):
            found.append((line[2:], tuple(pending)))
            pending = []
    return found


def test_a_head_is_written_where_it_changes_and_again_in_a_new_script():
    units = [headed("low 1", LOW), headed("low 2", LOW), headed("high", HIGH), headed("low 3", LOW)]
    text, expected, starts = script_text(units, (("reltol", 0.001),))
    assert heads_before(text) == [("low 1", LOW), ("low 2", ()), ("high", HIGH), ("low 3", LOW)]
    assert starts == [0, 1, 2, 3] and len(expected) == 4

    # a new script inherits nothing, so its first unit writes its head again
    text, _, _ = script_text(units[1:2], (("reltol", 0.001),))
    assert heads_before(text) == [("low 2", LOW)]


def test_a_unit_key_changes_with_its_head():
    low, high, bare = headed("one", LOW), headed("one", HIGH), headed("one", ())
    assert low.lines == high.lines == bare.lines
    assert len({low.key("circuit"), high.key("circuit"), bare.key("circuit")}) == 3


def test_the_load_capacitor_is_the_total_less_the_output_capacitance_of_its_edge():
    """ebufn_2 Z rising and falling at 10 fF of total net capacitance with Z's own 3.2 and 3 fF."""
    planner = Planner(CONFIG, KIT, CORNER, ["ebufn_2"])
    rising = Series("ebufn_2", "A", "Z", "positive_unate", (("TE_B", 0),), "rise")
    falling = Series("ebufn_2", "A", "Z", "positive_unate", (("TE_B", 0),), "fall")
    assert planner.external_load("ebufn_2", rising, 1e-14) == 1e-14
    planner.pin_loads["ebufn_2"] = {"Z": PinCapacitance(3.2e-15, 3e-15, "A1TE_B1", "A1TE_B1")}
    assert planner.external_load("ebufn_2", rising, 1e-14) == 6.8e-15
    assert planner.external_load("ebufn_2", falling, 1e-14) == 7e-15
    assert planner.own_load("ebufn_2", "Z") == 3.2e-15


def test_the_fanout_deck_is_inv_1_at_its_corner_and_numbers_its_points_from_the_first():
    corner = CONFIG.corner("ss_n40C_1v28")
    planner = Planner(CONFIG, KIT, corner, ["a21oi_1"])
    fanout, iterations = CONFIG.prerun["fanout"], CONFIG.prerun["settle_iterations"]

    # inv_1 and its loads at ss, -40 C, 1.28 V
    circuit = planner.fanout_circuit()
    lines = circuit.text.splitlines()
    assert (circuit.name, circuit.template, circuit.subckt) == ("fanout", "fanout.sp", KIT.subckt("inv_1").text)
    assert lines[:6] == [
        f"* sourceslew deck: sky130_fd_sc_hd__inv_1 driving {fanout} sky130_fd_sc_hd__inv_1 loads, ss_n40C_1v28",
        f'.lib "{KIT.models}" ss', '.include "cell.spice"', ".temp -40", ".option noinit", ".param vdd=1.28"]
    assert "XDUT a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1" in lines
    assert [line for line in lines if line.startswith("XL")] == [
        f"XL{index} y vgnd vnb vpb vpwr l{index} sky130_fd_sc_hd__inv_1" for index in range(fanout)]

    # both edges in one script, each loop counting its own points from the unit's first id
    units = planner.fanout_units()
    assert list(units) == ["rise", "fall"]
    text, expected, starts = planner.script(list(units.values()))
    assert starts == [0, iterations]
    assert expected == {point: ["slew"] for point in range(2 * iterations)}
    body = text.splitlines()
    for edge, first in zip(units, starts):
        loop = body[body.index(f"* fanout {edge}"):]
        loop = [line.strip() for line in loop[:loop.index("end") + 1]]
        assert loop[1] == f"* fanout stage, output {edge}"
        assert loop[loop.index("let n = 0") + 1:loop.index("let n = 0") + 3] == [
            f"while n < {iterations}", f"let id = {first} + n"]
        assert loop[-2:] == ["let n = n + 1", "end"]
        assert "echo @point $&id begin" in loop and "echo @point $&id end" in loop


# windows and steps

def fa_2_planner(corner=CORNER):
    planner = Planner(CONFIG, KIT, corner, ["fa_2"])
    planner.max_transition = 7.7e-10
    return planner


def test_the_window_holds_the_delay_at_the_point_ramp_and_load():
    """fa_2 SUM follows internal stages: the window adds two delays, linear in the ramp between the
    pre-run's fastest and slowest light points, with the edge's load term."""
    planner = fa_2_planner()
    series = Series("fa_2", "A", "SUM", "negative_unate", (("B", 0), ("CIN", 1)), "rise")
    fast_ramp, slow_ramp = planner.ramp(5e-12, "rise"), planner.ramp(7.7e-10, "rise")
    planner.limits["fa_2"] = {"SUM": CellLimits(8e-14, 3e-11, [], {series.key: (3e-11, 7.7e-10, 8e-14)},
                                                {series.key: (2.7e-10, 1.7e-10)},
                                                {series.key: (fast_ramp, 3e-11, slow_ramp, 6e-11)}),
                              "COUT": CellLimits(1.2e-13, 3e-11, [])}
    for transition, load in ((5e-12, 5e-16), (3e-10, 2e-14), (7.7e-10, 8e-14)):
        item = planner.timing_point("fa_2", series, transition, load)
        share = (item.ramp - fast_ramp) / (slow_ramp - fast_ramp)
        load_term = (7.7e-10 - 3e-11) * load / 8e-14
        delay = 2.7e-10 + (1.7e-10 - 2.7e-10) * share + load_term
        expected = 3e-11 + load_term + 0.1 * item.ramp
        assert item.stop == pytest.approx(HOLD + item.ramp + 2 * delay + 4 * expected, rel=1e-4)
        assert item.output == "SUM" and item.load == load

    # without a measured delay the window is the ramp and the transitions alone
    other = Series("fa_2", "B", "SUM", "negative_unate", (("A", 0), ("CIN", 1)), "rise")
    bare = planner.timing_point("fa_2", other, 5e-12, 5e-16)
    assert bare.stop == pytest.approx(HOLD + bare.ramp + 4 * (3e-11 + (7.7e-10 - 3e-11) * 5e-16 / 8e-14
                                                              + 0.1 * bare.ramp), rel=1e-4)


def test_the_window_of_a_fast_point_at_a_slow_corner_worked_out():
    """a21oi_1 A1 rising, Y falling, at ss_n40C_1v20 in 5 ps into 0.5 fF, with the figures that the
    pre-run of a replay of lib/sample measured for the series: max_transition 7330 ps, light-load
    transitions 34.8053 ps and 587.7322 ps and delays 42.90657 ps and 2196.858 ps at ramps of
    8.3333 ps and 12217 ps, and 7329.201 ps at the series' own largest load of 345.78 fF."""
    planner = Planner(CONFIG, KIT, CONFIG.corner("ss_n40C_1v20"), ["a21oi_1"])
    planner.max_transition = 7.33e-9
    series = Series("a21oi_1", "A1", "Y", "negative_unate", (("A2", 1), ("B1", 0)), "rise")
    planner.limits["a21oi_1"] = {"Y": CellLimits(2.2721e-14, 5.18098e-10, [],
                                                 {series.key: (3.48053e-11, 7.329201e-09, 3.4578177e-13)},
                                                 {series.key: (4.290657e-11, 2.196858e-09)},
                                                 {series.key: (8.3333e-12, 3.48053e-11, 1.2217e-08, 5.877322e-10)})}
    item = planner.timing_point("a21oi_1", series, 5e-12, 5e-16)
    # ramp 5 / 0.6 = 8.3333 ps, the fastest input, so the light-load figures at the fastest input
    # load term (7329.201 - 34.8053) x 0.5 / 345.78177 = 10.5478 ps
    # expected edge 34.8053 + 10.5478 + 0.83333 = 46.1864 ps, step 46.1864 / 160 = 0.28867 ps
    # delay 42.90657 + 10.5478 = 53.4544 ps
    # stop 20 + 8.3333 + 2 x 53.4544 + 4 x 46.1864 = 319.99 ps
    assert item.ramp == pytest.approx(8.3333e-12, rel=1e-4)
    assert item.step == pytest.approx(2.8867e-13, rel=2e-4)
    assert item.max_step is None
    assert item.stop == pytest.approx(3.1999e-10, rel=2e-4)
    # the slowest input's delay in every window of the series gave 20 + 8.3333 + 2 x 2196.858 + 184.75 ps
    assert item.stop < 4.607e-9 / 14


@pytest.mark.parametrize("cell, fewest", [("inv_1", 80), ("a21oi_1", 80), ("mux2i_1", 48), ("fa_2", 15)])
def test_fewest_points_that_open_a_session_by_the_devices_of_the_cell(cell, fewest):
    assert Planner(CONFIG, KIT, CORNER, [cell]).min_points_session(cell) == fewest


def test_a_pass_spreads_over_sessions_by_count_and_keeps_those_running():
    planner = Planner(CONFIG, KIT, CORNER, ["fa_2", "a21oi_1"])
    assert planner.slots("fa_2", 45, 7, 0) == 3
    assert planner.slots("a21oi_1", 45, 7, 0) == 1
    # sessions already running cost no load
    assert planner.slots("a21oi_1", 45, 7, 3) == 3
    assert planner.slots("a21oi_1", 2, 7, 3) == 2
    assert planner.slots("fa_2", 45, 2, 0) == 2


def edge_planner(slow_light):
    """mux2i_1 with S to Y falling measured at 49.6 ps (or `slow_light`) at the slowest input."""
    planner = Planner(CONFIG, KIT, CONFIG.corner("ss_n40C_1v28"), ["mux2i_1"])
    planner.max_transition = 3.9251e-9
    series = Series("mux2i_1", "S", "Y", "negative_unate", (("A0", 1), ("A1", 0)), "rise")
    slow_ramp = planner.ramp(3.9251e-9, "rise")
    planner.limits["mux2i_1"] = {"Y": CellLimits(5e-14, 3e-11, [], {series.key: (3e-11, 3.9e-9, 5e-14)},
                                                 {series.key: (1e-10, 1e-10)},
                                                 {series.key: (8.3e-12, 3e-11, slow_ramp, slow_light)})}
    return planner, series


def test_a_sharp_edge_at_a_slow_input_holds_the_step():
    planner, series = edge_planner(4.96e-11)
    item = planner.timing_point("mux2i_1", series, 3.9251e-9, 5e-16)
    edge = 4.96e-11 + (3.9e-9 - 3e-11) * 5e-16 / 5e-14
    assert item.step == pytest.approx(edge / 40, rel=1e-4)
    assert item.step < planner.estimate("mux2i_1", item.ramp, 5e-16, series) / 160


def test_a_slow_edge_leaves_the_step_of_the_estimate():
    planner, series = edge_planner(1.2e-9)
    item = planner.timing_point("mux2i_1", series, 3.9251e-9, 5e-16)
    assert item.step == pytest.approx(planner.estimate("mux2i_1", item.ramp, 5e-16, series) / 160, rel=1e-4)


def test_the_edge_runs_linear_in_the_ramp_between_the_two_inputs():
    planner, series = edge_planner(4.96e-11)
    _, fast, slow_ramp, slow = planner.limits["mux2i_1"]["Y"].edges[series.key]
    middle = (8.3e-12 + slow_ramp) / 2
    assert planner.edge("mux2i_1", middle, 0.0, series) == pytest.approx((fast + slow) / 2)
    assert planner.edge("mux2i_1", 2 * slow_ramp, 0.0, series) == pytest.approx(slow)
    other = Series("mux2i_1", "A0", "Y", "negative_unate", (("A1", 0), ("S", 0)), "rise")
    assert planner.edge("mux2i_1", middle, 0.0, other) is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("ratio", [1, 2])
def test_the_repeated_point_has_the_largest_ramp_over_its_edge(order, ratio, monkeypatch):
    """S at its slowest input with a sharp edge against a faster input into a heavy load: the first
    has the larger ratio of ramp to expected edge, whichever of the two comes first. Under ngspice's
    step control (largest step twice the step) the repeat also runs at a tighter reltol."""
    planner, series = edge_planner(4.96e-11)
    monkeypatch.setitem(planner.config.transient, "largest_step_ratio", ratio)
    chosen = [(series, 3.9251e-9, 5e-16), (series, 1e-9, 4e-14)]
    todo = []
    for index in order:
        item = chosen[index]
        point = planner.timing_point("mux2i_1", *item)
        todo.append((*item, point, planner.timing_unit("mux2i_1", series, point)))
    [script] = planner.timing_scripts("mux2i_1", todo, 1)
    assert script.points[0][1:3] == (3.9251e-9, 5e-16)
    coarse = script.points[0][3]
    [tran] = [line for line in script.fine.lines if line.startswith("tran ")]
    assert float(tran.split()[1]) == pytest.approx(coarse.step / 4, rel=1e-4)
    assert float(tran.split()[4]) == pytest.approx(coarse.step * ratio / 4, rel=1e-4)

    # the repeat runs last; under step control after a reset of its own at repeat_reltol
    text, expected, ids, fine = planner.timing_text(script)
    assert ids == [0, 1] and fine == 2 and len(expected) == 3
    lines = text.splitlines()
    before = lines[lines.index("echo @point 2 begin") - 3:lines.index("echo @point 2 begin")]
    if ratio == 1:
        assert before[-1] == f"* {series.key}" and "reset" not in before
    else:
        assert before == ["option reltol=0.0001 chgtol=1e-14 trtol=7", "reset", f"* {series.key}"]


@pytest.mark.parametrize("ratios, index", [([1.0, 2.0], 1), ([2.0, 1.0], 0), ([3.0, 3.0], 0)])
def test_the_largest_ratio_wins_in_either_order_and_the_first_a_tie(ratios, index):
    assert repeated(ratios) == index


def test_no_point_to_repeat_is_refused():
    with pytest.raises(ValueError, match="no point"):
        repeated([])


@pytest.mark.parametrize("step", [1.2e-12, 1e-16, 2e-11])
def test_the_final_level_is_read_inside_the_window(step):
    item = Point(0, {"A1": (0.0, 1.8)}, "A1", 6.5418e-9, 5e-16, step, 1.3379e-8, "Y")
    written = float(spice_number(end_time(item)))
    assert written < item.stop
    assert written <= item.stop - step and item.stop - written <= max(step, 1.4e-3 * item.stop)
