"""ngspice sessions: the kit's settings in every run folder, scripts sourced into one loaded circuit,
points that do not depend on the scripts before them, flat memory, and a killed process that fails
only the script in flight. One inv_1 session at tt_025C_1v80 serves the tests in this file, so
that they pay few model loads."""

import io
import re
import threading
import time
from types import SimpleNamespace

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import runner
from sourceslew.characterise.arcs import Series
from sourceslew.characterise.deck import Point, fill, point_unit, template_path
from sourceslew.characterise.flow import Characteriser
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.measure import parse
from sourceslew.characterise.plan import Planner
from sourceslew.characterise.prerun import CellLimits

CONFIG = configuration.load()
KIT = Kit(**CONFIG.kit)
CORNER = CONFIG.corner("tt_025C_1v80")
RISE = Series("inv_1", "A", "Y", "negative_unate", (), "fall")
FALL = Series("inv_1", "A", "Y", "negative_unate", (), "rise")


@pytest.fixture(scope="module")
def planner():
    planner = Planner(CONFIG, KIT, CORNER, ["inv_1"])
    planner.max_transition = 7.7356e-10
    planner.limits["inv_1"] = {"Y": CellLimits(7.2537e-14, 5e-11, [])}
    return planner


@pytest.fixture(scope="module")
def pool(planner, tmp_path_factory):
    pool = runner.Pool(tmp_path_factory.mktemp("sessions"), planner.init, io.StringIO())
    yield pool
    pool.close()


def run(pool, planner, units):
    """Results of the units in one script of the inv_1 session: [[PointResult]] per unit."""
    text, expected, starts = planner.script(units)
    found = []
    pool.run([runner.Script(planner.circuit("inv_1"), 0, text, expected)], 1, "test",
             lambda index, result: found.append(result))
    [result] = found
    parsed = parse(result.text, expected)
    return [[parsed[start + offset] for offset in range(len(unit.names))] for unit, start in zip(units, starts)], result


def timing(planner, series, transition, load):
    return planner.timing_unit("inv_1", series, planner.timing_point("inv_1", series, transition, load))


def test_the_session_folder_holds_the_kit_settings_and_the_dc_levels(pool, planner):
    units = [unit for unit, _ in planner.dc_units("inv_1")]
    results, result = run(pool, planner, units)
    folder = pool.sessions[("inv_1", 0)].folder
    shipped = (KIT.root / "libs.tech" / "ngspice" / "spinit").read_text()
    assert (folder / ".spiceinit").read_text() == shipped + "set num_threads=1\n"
    assert "Compatibility modes selected: hs a" in (folder / "load.log").read_text()
    assert result.status == 0 and "@deck end" in result.text
    # A=0 then A=1
    [low], [high] = results
    assert low.ok and high.ok, (low.errors, high.errors)
    assert low.values["outy"] == pytest.approx(CORNER.vdd, abs=0.01 * CORNER.vdd)
    assert high.values["outy"] == pytest.approx(0.0, abs=0.01 * CORNER.vdd)


def test_a_point_gives_the_same_result_after_other_scripts_and_points(pool, planner):
    """Four points in one script, then each in a script of its own in the same process: the reset at
    each script and the values written out in each point leave nothing from the points before."""
    wanted = [(RISE, 5e-12, 5e-16), (RISE, 6e-10, 3e-14), (FALL, 1e-10, 2e-15), (FALL, 6e-10, 3e-14)]
    units = [timing(planner, *item) for item in wanted]
    together, _ = run(pool, planner, units)
    for number, unit in enumerate(units):
        [[alone]], _ = run(pool, planner, [unit])
        [point] = together[number]
        assert point.ok and alone.ok, (point.errors, alone.errors)
        for name in ("delay", "slew", "start", "end"):
            assert point.values[name] == pytest.approx(alone.values[name], rel=1e-9, abs=1e-18), name
    assert pool.stats.loads == 1


def test_memory_stays_flat_from_the_tenth_point_to_the_last(pool, planner):
    """ngspice keeps the plot of every analysis unless it is destroyed, about 3 MB a point."""
    units = [timing(planner, RISE, 5e-12 * (1 + number % 5), 5e-16 * (1 + number)) for number in range(40)]
    text, expected, _ = planner.script(units)
    text = re.sub(r"^(echo @point (\d+) end)$", r"rusage space\n\1", text, flags=re.MULTILINE)
    found = []
    pool.run([runner.Script(planner.circuit("inv_1"), 0, text, expected)], 1, "memory",
             lambda index, result: found.append(result))
    sizes = [float(value) for value in re.findall(r"^Current ngspice program size =\s*(\S+) MB", found[0].text,
                                                  re.MULTILINE)]
    assert len(sizes) == 40
    assert sizes[-1] == sizes[9], sizes


def test_a_killed_process_fails_only_the_script_in_flight(pool, planner):
    first, _ = run(pool, planner, [timing(planner, RISE, 5e-12, 5e-16)])
    assert first[0][0].ok

    # a point that runs long, killed once the point before it has ended
    session = pool.sessions[("inv_1", 0)]
    slow = Point(0, RISE.levels(CORNER.vdd), "A", 1e-9, 5e-16, 1e-15, 1e-7, "Y")
    long_unit = point_unit("long", slow, planner.timing_measures(RISE), ["Y"], planner.hold)
    started = threading.Event()
    ended = session.points

    def point_ended():
        ended()
        started.set()

    session.points = point_ended
    killer = threading.Thread(target=lambda: started.wait() and pool.kill())
    killer.start()
    loads = pool.stats.loads
    results, result = run(pool, planner, [timing(planner, FALL, 5e-12, 5e-16), long_unit])
    killer.join()
    session.points = ended
    assert result.status != 0 and f"@exit {result.status}" in result.text
    assert all(not point.ok and any("ngspice exit status" in error for error in point.errors)
               for points in results for point in points)

    # the next script starts a new process and loads the models again
    again, result = run(pool, planner, [timing(planner, RISE, 5e-12, 5e-16)])
    assert result.status == 0 and again[0][0].ok
    assert again[0][0].values == first[0][0].values
    assert pool.stats.loads == loads + 1

    # a process killed between scripts fails no script: the next one starts a new process
    pool.kill()
    while session.alive:
        time.sleep(0.01)
    idle, result = run(pool, planner, [timing(planner, RISE, 5e-12, 5e-16)])
    assert result.status == 0 and idle[0][0].values == first[0][0].values
    assert pool.stats.loads == loads + 2


def test_a_circuit_that_ngspice_refuses_is_named_with_its_message(tmp_path):
    circuit = runner.Circuit("broken", "broken.sp", "* broken\nXDUT a y nosuch\n.control\necho @circuit loaded\n"
                             ".endc\n.end\n", "")
    pool = runner.Pool(tmp_path, runner.spiceinit(KIT.ngspice_init()), io.StringIO())
    try:
        with pytest.raises(runner.RunError, match=r"deck template broken\.sp: .*nosuch"):
            pool.run([runner.Script(circuit, 0, "*ng_script\n", {})], 1, "broken", lambda index, result: None)
    finally:
        pool.close()


def test_an_error_in_the_finished_callback_stops_the_run_and_is_raised_again(tmp_path, monkeypatch):
    class Idle:
        def run(self, text):
            return runner.ScriptResult(f"{text}\n", 0.0, 0)

    pool = runner.Pool(tmp_path, "", io.StringIO())
    monkeypatch.setattr(pool, "session", lambda circuit, slot: Idle())
    circuit = runner.Circuit("idle", "idle.sp", "", "")
    seen = []

    def finished(index, result):
        seen.append(index)
        raise RuntimeError("finished failed")

    scripts = [runner.Script(circuit, 0, "first", {}), runner.Script(circuit, 0, "second", {})]
    with pytest.raises(RuntimeError, match="finished failed"):
        pool.run(scripts, 1, "idle", finished)
    assert seen == [0]


@pytest.mark.parametrize("log, text", [
    ('Circuit: * deck\n\nToo many parameters for subcircuit type "sky130_fd_sc_hd__inv_1" (instance: xxdut)\n'
     '    Simulation interrupted due to error!\n',
     'Too many parameters for subcircuit type "sky130_fd_sc_hd__inv_1" (instance: xxdut)'),
    ("warning, can't find model 'nosuch' from line\n    m1 a b c d nosuch\n\nError on line 17 or its substitute:\n"
     "  m1 a b c d nosuch\ncould not find a valid modelname\n    Simulation interrupted due to error!\n",
     "Error on line 17 or its substitute: m1 a b c d nosuch could not find a valid modelname"),
    ("Error in line   vx y\n    Not enough parameters\n    line no. 17 from file circuit.sp\n\n"
     "ERROR: fatal error in ngspice, exit(1)\n",
     "Error in line vx y Not enough parameters line no. 17 from file circuit.sp"),
    ("\nWarning: 'c1 y' is not a valid capacitor instance line, ignored!\n\n@circuit loaded\n",
     "Warning: 'c1 y' is not a valid capacitor instance line, ignored!"),
    ("Circuit: * deck\n\n@circuit loaded\n", None),
])
def test_a_refused_circuit_is_given_in_ngspice_own_words_on_one_line(log, text):
    assert runner.refusal(log.splitlines()) == text


def test_a_deck_whose_first_analysis_ngspice_refuses_is_named_with_its_message(tmp_path, planner):
    dut = "XDUT a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1\n"
    text = template_path("inv_1").read_text()
    assert dut in text
    # a T line without z0 passes the load and stops the first analysis
    template = tmp_path / "inv_1.sp"
    template.write_text(text.replace(dut, dut + "this is garbage\n"))
    circuit = runner.Circuit("inv_1", template.name, fill(template, CORNER, KIT.models, "cell.spice"),
                             KIT.subckt("inv_1").text)
    script, expected, _ = planner.script([unit for unit, _ in planner.dc_units("inv_1")])
    pool = runner.Pool(tmp_path / "run", planner.init, io.StringIO())
    try:
        with pytest.raises(runner.RunError, match=r"^ngspice refused the circuit of deck template inv_1\.sp: Fatal "
                                                  r"error: this: transmission line z0 must be given .*\(log: "):
            pool.run([runner.Script(circuit, 0, script, expected)], 1, "DC check", lambda index, result: None)
    finally:
        pool.close()


def test_a_corner_whose_only_load_was_refused_still_ends_with_its_figures(tmp_path):
    characteriser = Characteriser(CONFIG, KIT, CORNER, ["inv_1"], 1, tmp_path, io.StringIO())
    characteriser.pool.stats.loads = 1
    characteriser.close()
    assert (characteriser.stats["model_loads"], characteriser.stats["load_seconds"]) == (1, 0.0)


def test_progress_counts_the_whole_run_and_never_backwards():
    progress = runner.Progress(3)
    progress.next_corner("tt_025C_1v80")
    progress.planned, progress.done, progress.reused = 120, 40, 15
    first = progress.line("pass0")
    assert first.startswith("tt_025C_1v80 (corner 1 of 3) pass0: 40 simulated and 15 reused of 120 points, 0 min ")
    # a second corner adds to the counts of the first
    progress.next_corner("ss_n40C_1v28")
    progress.reuse(10)
    progress.start_stage(50)
    assert progress.line("DC check and fanout").startswith(
        "ss_n40C_1v28 (corner 2 of 3) DC check and fanout: 40 simulated and 25 reused of 180 points, ")


def test_the_time_left_in_a_stage_is_given_once_its_rate_is_known(monkeypatch):
    now = [1000.0]
    monkeypatch.setattr(runner, "time", SimpleNamespace(monotonic=lambda: now[0]))
    progress = runner.Progress(1)
    progress.next_corner("tt_025C_1v80")
    progress.start_stage(30)
    for _ in range(30):
        progress.point_ended()
    progress.reuse(10)
    progress.start_stage(100)
    now[0] += 5
    assert progress.line("pass1") == ("tt_025C_1v80 (corner 1 of 1) pass1: 30 simulated and 10 reused of 140 points, "
                                      "0 min 05 s")

    # the first point, which waited for the model load, gives no rate
    progress.point_ended()
    now[0] += 10
    assert progress.line("pass1").endswith("31 simulated and 10 reused of 140 points, 0 min 15 s")

    # 24 more points in 48 s leave 75 at half a point a second
    for _ in range(24):
        progress.point_ended()
    now[0] += 38
    assert progress.line("pass1") == ("tt_025C_1v80 (corner 1 of 1) pass1: 55 simulated and 10 reused of 140 points, "
                                      "0 min 53 s, about 2 min 30 s left in pass1")
    for _ in range(75):
        progress.point_ended()
    assert progress.line("pass1").endswith("130 simulated and 10 reused of 140 points, 0 min 53 s")


def test_a_corner_counts_its_points_as_the_progress_line_does(tmp_path, monkeypatch):
    characteriser = Characteriser(CONFIG, KIT, CORNER, ["inv_1"], 1, tmp_path, io.StringIO())

    def run(scripts, workers, label, finished):
        for index, script in enumerate(scripts):
            lines = ["@deck begin"]
            for point, names in script.expected.items():
                lines += [f"@point {point} begin", *(f"{name}_{point} = 0.0" for name in names), f"@point {point} end"]
                characteriser.progress.point_ended()
            finished(index, runner.ScriptResult("\n".join(lines + ["@deck end"]), 0.0, 0))

    monkeypatch.setattr(characteriser.pool, "run", run)
    units = [unit for unit, _ in characteriser.plan.dc_units("inv_1")]
    batches = [(characteriser.plan.circuit("inv_1"), 0, units)]
    try:
        characteriser.run_units("DC check", batches)
        # the rerun of the same units takes them from the store
        characteriser.run_units("DC check", batches)
    finally:
        characteriser.close()
    progress = characteriser.progress
    assert len(units) == 2
    assert (progress.done, progress.reused, progress.planned, characteriser.points) == (2, 2, 4, 4)


