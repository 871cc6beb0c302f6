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
                  Block("two", [point(2, second)], MEASURES)], HOLD)
    lines = deck.text.splitlines()
    assert not any(line.strip().startswith(("reset", "alterparam")) for line in lines)
    for label in ("* one", "* two"):
        start = lines.index(label)
        head = lines[start:start + 7]
        assert "alter @va2[pwl] = [ 0 1.8 1 1.8 ]" in head and "alter @vb1[pwl] = [ 0 0.0 1 0.0 ]" in head
        assert f"let pwl_a1[2] = {HOLD!r}" in head
    assert lines.index("let pwl_a1 = vector(6)") < lines.index("echo @deck begin")
    assert lines.count("  alter cl = load") == 1 and lines.count("alter cl = load") == 1


def test_a_moving_side_input_is_refused():
    levels = {"A1": (0.0, 1.8), "A2": (0.0, 1.8), "B1": (0.0, 0.0)}
    with pytest.raises(ValueError, match="A2 moves"):
        build("a21oi_1", CORNER, KIT.models, "cell.spice", [Block("one", [point(0, levels)], MEASURES)], HOLD)


def test_blocks_that_set_other_inputs_are_refused():
    whole = {"A1": (0.0, 1.8), "A2": (1.8, 1.8), "B1": (0.0, 0.0)}
    part = {"A1": (0.0, 1.8), "A2": (1.8, 1.8)}
    with pytest.raises(ValueError, match="sets inputs"):
        build("a21oi_1", CORNER, KIT.models, "cell.spice",
              [Block("one", [point(0, whole)], MEASURES), Block("two", [point(1, part)], MEASURES)], HOLD)


def test_a_cell_without_template_is_refused():
    with pytest.raises(DeckError, match="nokit_1 has no deck template"):
        template_path("sky130_fd_sc_hd__nokit_1")


def test_points_after_others_equal_fresh_decks(tmp_path):
    """alter in one process against one deck per point, at two ramps, two loads and both edges."""
    planner = Planner(CONFIG, KIT, CORNER, ["a21oi_1"])
    planner.max_transition = 7.7e-10
    planner.limits["a21oi_1"] = CellLimits(3.5e-14, 5e-11, [])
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
