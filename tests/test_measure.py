"""The strict ngspice log parser, on written logs. tests/test_runner.py parses real ones."""

import io

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import runner
from sourceslew.characterise.arcs import Series
from sourceslew.characterise.flow import Characteriser
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.measure import parse
from sourceslew.characterise.prerun import CellLimits

HEAD = """
Note: No compatibility mode selected!
Circuit: * sourceslew deck: sky130_fd_sc_hd__inv_1, tt_025c_1v80
"""

NOISE = """Reset re-loads circuit * sourceslew deck: sky130_fd_sc_hd__inv_1, tt_025c_1v80

Circuit: * sourceslew deck: sky130_fd_sc_hd__inv_1, tt_025c_1v80
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00 Reference value :  4.67114e-09
No. of Data Rows : 512"""

DELAY = "delay_{id}            =  1.2e-11 targ=  3.2e-11 trig=  2.0e-11"
SLEW = "slew_{id}              =  4.5e-11 targ=  5.1e-11 trig=  6.0e-12"
TIME = "Transient analysis time = 0.01"
EXPECTED = {3: ["delay", "slew"], 4: ["delay", "slew"]}


def block(point, lines=None):
    lines = [DELAY, SLEW, TIME] if lines is None else lines
    body = [line.format(id=point) for line in lines]
    return "\n".join([f"@point {point} begin", NOISE, *body, f"@point {point} end"])


def log(*blocks, head=HEAD, begin=True, end=True, tail=""):
    parts = [head]
    if begin:
        parts.append("@deck begin")
    parts += blocks
    if end:
        parts.append("@deck end")
    parts.append("ngspice-45 done")
    parts.append(tail)
    return "\n".join(parts) + "\n"


def failed(results, point, text):
    result = results[point]
    assert not result.ok
    assert result.values == {}
    assert any(text in error for error in result.errors), result.errors


def test_clean_points_pass_with_their_values():
    results = parse(log(block(3), block(4)), EXPECTED)
    for point in (3, 4):
        assert results[point].ok, results[point].errors
        assert results[point].values == {"delay": 1.2e-11, "slew": 4.5e-11}
        assert results[point].transient_seconds == pytest.approx(0.01)


@pytest.mark.parametrize("line, text", [
    (" meas tran slew_{id} trig v(y) val=3.6e-01 rise=last targ v(y) val=1.44 rise=last failed!", "slew_3 failed"),
    ("Error: measure  slew_{id}  :  trig target not found", "slew_3 failed"),
])
def test_failed_measure_fails_the_point(line, text):
    results = parse(log(block(3, [DELAY, line, TIME]), block(4)), EXPECTED)
    failed(results, 3, text)
    assert results[4].ok


def test_missing_value_fails_the_point():
    results = parse(log(block(3, [DELAY, TIME]), block(4)), EXPECTED)
    failed(results, 3, "measure slew missing")
    assert results[4].ok


def test_repeated_value_fails_the_point():
    results = parse(log(block(3, [DELAY, SLEW, SLEW, TIME]), block(4)), EXPECTED)
    failed(results, 3, "measure slew given 2 times")
    assert results[4].ok


@pytest.mark.parametrize("line", [
    "Warning: timestep too small",
    "delay_{id} =",
    "delay_{id} = 1.2e-11 targ=",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_unrecognised_line_in_a_block_fails_the_point(line):
    results = parse(log(block(3, [DELAY, SLEW, line, TIME]), block(4)), EXPECTED)
    failed(results, 3, "unrecognised line")
    assert results[4].ok


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "NaN", "1.2e-1x"])
def test_value_that_is_not_a_finite_number_fails(text):
    results = parse(log(block(3, [f"delay_{{id}} = {text}", SLEW, TIME]), block(4)), EXPECTED)
    failed(results, 3, "not a finite number")
    assert results[4].ok


@pytest.mark.parametrize("line", ["delay_4 = 1.2e-11", "charge_{id} = 1.0e-15"])
def test_measure_of_another_point_or_name_fails(line):
    results = parse(log(block(3, [DELAY, SLEW, line, TIME]), block(4)), EXPECTED)
    failed(results, 3, "does not belong to point 3")
    assert results[4].ok


def test_block_never_ended_fails():
    unended = block(3).replace("@point 3 end", "")
    results = parse(log(block(4), unended), EXPECTED)
    failed(results, 3, "block not ended")
    assert results[4].ok


def test_block_cut_by_the_next_one_fails():
    unended = block(3).replace("@point 3 end", "")
    results = parse(log(unended, block(4)), EXPECTED)
    failed(results, 3, "block not ended before point 4")
    assert results[4].ok


@pytest.mark.parametrize("begin, end, text", [
    (False, True, "no '@deck begin'"),
    (True, False, "no '@deck end'"),
])
def test_deck_markers_missing_fail_every_point(begin, end, text):
    results = parse(log(block(3), block(4), begin=begin, end=end), EXPECTED)
    for point in EXPECTED:
        failed(results, point, text)


def test_exit_status_fails_every_point():
    results = parse(log(block(3), block(4), tail="@exit 1"), EXPECTED)
    for point in EXPECTED:
        failed(results, point, "ngspice exit status 1")


def test_error_before_the_deck_fails_every_point():
    head = HEAD + "Error: unknown subckt: xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1\n"
    results = parse(log(block(3), block(4), head=head), EXPECTED)
    for point in EXPECTED:
        failed(results, point, "unknown subckt")


def test_garbled_line_between_blocks_fails_every_point():
    results = parse(log(block(3), "Error: no such vector slew_3", block(4)), EXPECTED)
    for point in EXPECTED:
        failed(results, point, "outside a point")


def test_point_with_no_block_fails():
    results = parse(log(block(3)), EXPECTED)
    assert results[3].ok
    failed(results, 4, "no block in the log")


def test_block_of_unexpected_point_fails_every_point():
    results = parse(log(block(3), block(4), block(9)), EXPECTED)
    for point in EXPECTED:
        failed(results, point, "unexpected point 9")


def test_failed_point_leaves_its_neighbours():
    bad = block(4, [DELAY, " meas tran slew_{id} trig v(y) val=0.36 fall=last targ v(y) val=1.44 fall=last failed!"])
    results = parse(log(block(3), bad, block(5)), {**EXPECTED, 5: ["delay", "slew"]})
    failed(results, 4, "slew_4 failed")
    assert results[3].ok and results[5].ok
    assert results[5].values == {"delay": 1.2e-11, "slew": 4.5e-11}


@pytest.mark.parametrize("cut", ["@point", "@point 4", "@point 4 begin", "@point 4 begin\nDoing analysis at",
                                 "@point 4 begin\n" + DELAY.format(id=4)[:20]])
def test_a_stopped_run_cut_mid_line_keeps_its_ended_points(cut):
    """ngspice's echo writes word by word, so a kill can leave '@point 4' of '@point 4 begin'."""
    stopped = "\n".join([HEAD, "@deck begin", block(3), cut])
    text = runner.log_text(stopped, -9)
    assert text == stopped[:stopped.rfind("\n") + 1] + "@exit -9\n"
    results = parse(text, EXPECTED, complete=False)
    assert results[3].ok, results[3].errors
    assert not results[4].ok


def test_a_cut_line_is_dropped_only_from_a_failed_run():
    whole = log(block(3), block(4))
    assert runner.log_text(whole, 0) == whole
    assert runner.log_text(whole, 1) == whole + "@exit 1\n"
    assert runner.log_text("@deck begin\n@point 3", 1) == "@deck begin\n@exit 1\n"
    failed(parse(runner.log_text(whole, 1), EXPECTED), 3, "ngspice exit status 1")


@pytest.mark.parametrize("readings, total", [
    ([0.1, 0.25, 0.4], 0.4),
    # a reset before the last point starts the count again
    ([0.1, 0.25, 0.4, 0.05], 0.45),
    ([0.1, 0.25, 0.05, 0.2], 0.45),
    # a failed point prints no reading
    ([0.1, 0.0, 0.4], 0.4),
])
def test_transient_time_of_a_script_sums_the_counts_between_resets(readings, total):
    from sourceslew.characterise.flow import script_transient_seconds
    from sourceslew.characterise.measure import PointResult

    results = {point: PointResult(point, transient_seconds=seconds) for point, seconds in enumerate(readings)}
    assert script_transient_seconds(results) == pytest.approx(total)


# running totals printed after each of two points, the second counting on from the first
READINGS = (0.125, 0.5)


def inv_1_characteriser(build, monkeypatch, values):
    """An inv_1 run at tt_025C_1v80 whose scripts are not simulated: each point prints `values` and the
    next of READINGS."""
    config = configuration.load()
    run = Characteriser(config, Kit(**config.kit), config.corner("tt_025C_1v80"), ["inv_1"], 1, build, io.StringIO())
    run.plan.max_transition = 7.7356e-10
    run.plan.limits["inv_1"] = {"Y": CellLimits(7.2537e-14, 5e-11, [])}

    def simulated(scripts, workers, stage, finished):
        [script] = scripts
        assert len(script.expected) == len(READINGS)
        blocks = []
        for (point, names), seconds in zip(script.expected.items(), READINGS):
            lines = [f"{name}_{{id}} = {values[name]}" for name in names]
            blocks.append(block(point, lines + [f"Transient analysis time = {seconds}"]))
        finished(0, runner.ScriptResult(log(*blocks), 0.0, 0))

    monkeypatch.setattr(run.pool, "run", simulated)
    return run


def test_transient_time_of_two_capacitance_points_is_the_larger_total(tmp_path, monkeypatch):
    run = inv_1_characteriser(tmp_path, monkeypatch, {"charge": -3.6e-15, "starty": 1.8, "endy": 0.0})
    units = [unit for unit, _ in run.plan.capacitance_units("inv_1", 1e-10, 5e-16, "source")]
    results = run.run_units("capacitance", [(run.plan.circuit("inv_1"), 0, units)])
    assert all(point.ok for unit in units for point in results[unit])
    assert run.stats["transient_seconds"] == 0.5


def test_transient_time_of_a_timing_point_and_its_repeat_is_the_larger_total(tmp_path, monkeypatch):
    values = {"delay": 3e-11, "first": 5e-11, "last": 5e-11, "slew": 2e-11, "start": 1.8, "end": 0.0}
    run = inv_1_characteriser(tmp_path, monkeypatch, values)
    series = Series("inv_1", "A", "Y", "negative_unate", (), "rise")
    assert run.simulate("pass0", {"inv_1": [(series, 5e-12, 5e-16)]}) == {}
    assert run.stats["transient_seconds"] == run.stats["timing_seconds"] == 0.5
