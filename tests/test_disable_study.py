import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import library
from sourceslew.characterise.arcs import DISABLE, Group, flip, groups
from sourceslew.characterise.flow import TABLE_NAMES, Characteriser, CharacteriseError, GroupResult, PinCapacitance
from sourceslew.characterise.grid import NO_LOAD, Plan
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.measure import PointResult
from sourceslew.liberty.model import Cell, Library, Pin
from sourceslew.liberty.reader import read_library
from sourceslew.liberty.writer import write_library
from sourceslew.studies import disable
from sourceslew.studies.disable import Check, disable_arcs, edge_delays, pick_transition, separation

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "disable_swap.patch"
CORNER = "tt_025C_1v80"
BOUND = 25.0
FLOOR = 2e-12


def check(written, second, apart=0.5):
    return Check(CORNER, "lib", "ebufn_2", "TE_B to Z", 5e-11, written, second, apart, BOUND, FLOOR)


# the transition

@pytest.mark.parametrize("order", [1, -1])
def test_the_transition_is_where_the_edges_lie_furthest_apart(order):
    # 0 to Z the larger at 50 ps (50% apart), 1 to Z the larger at 500 ps (34% apart)
    index = [5e-12, 5e-11, 5e-10][::order]
    rise = SimpleNamespace(index_1=index, values=[3.0e-11, 4.0e-11, 5.0e-11][::order])
    fall = SimpleNamespace(index_1=index, values=[3.5e-11, 2.0e-11, 7.6e-11][::order])
    transition, written, share = pick_transition(rise, fall)
    assert (transition, written, share) == (5e-11, {"rise": 4.0e-11, "fall": 2.0e-11}, 0.5)


def test_a_tie_goes_to_the_first_transition():
    rise = SimpleNamespace(index_1=[5e-12, 5e-11], values=[4e-11, 2e-11])
    fall = SimpleNamespace(index_1=[5e-12, 5e-11], values=[2e-11, 4e-11])
    assert pick_transition(rise, fall)[0] == 5e-12


def test_separation_is_the_smaller_share_in_both_orders():
    assert separation(1e-10, 1.15e-10) == separation(1.15e-10, 1e-10) == pytest.approx(0.15 / 1.15)
    assert separation(7.6e-11, -4.0e-11) == pytest.approx(11.6 / 7.6)


@pytest.mark.parametrize("rise, fall, apart", [
    (1e-10, 7.4999e-11, True), (7.4999e-11, 1e-10, True),
    (1e-10, 7.5001e-11, False), (7.5001e-11, 1e-10, False),
])
def test_edges_just_past_and_just_within_the_bound_apart(rise, fall, apart):
    item = check({"rise": rise, "fall": fall}, {"rise": rise, "fall": fall}, separation(rise, fall))
    assert item.apart is apart
    assert any("would go unseen" in problem for problem in item.problems()) is not apart


def test_tables_on_other_index_values_are_refused():
    rise = SimpleNamespace(index_1=[5e-12, 5e-11], values=[3e-11, 4e-11])
    fall = SimpleNamespace(index_1=[5e-12, 6e-11], values=[3e-11, 2e-11])
    with pytest.raises(CharacteriseError, match="do not share their index_1"):
        pick_transition(rise, fall)


# each edge against the second simulation

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("scale, ok", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_an_edge_just_within_and_just_past_the_bound(edge, scale, ok):
    second = {"rise": 4e-11, "fall": 2e-11}
    written = dict(second)
    written[edge] *= scale
    item = check(written, second)
    assert item.edge_ok(edge) is ok
    assert item.edge_ok(flip(edge)) and item.swap_seen
    assert item.ok is ok


@pytest.mark.parametrize("written, ok", [(-6.2499e-11, True), (-6.2501e-11, False)])
def test_a_negative_delay_is_judged_against_its_magnitude(written, ok):
    # 1 to Z is negative at a slow input, where the held output's current falls through half of it
    # before TE_B crosses its threshold
    item = check({"rise": 7.6e-11, "fall": written}, {"rise": 7.6e-11, "fall": -5e-11})
    assert item.edge_ok("fall") is ok


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("second, offset, ok", [
    # near the zero crossing 25% of the second delay is below the floor of 2 ps
    (4e-12, 1.999e-12, True), (4e-12, 2.001e-12, False), (4e-12, -1.999e-12, True), (4e-12, -2.001e-12, False),
    (0.0, 1.999e-12, True), (0.0, -2.001e-12, False), (-3e-12, 2.001e-12, False), (-3e-12, -1.999e-12, True),
    # past 8 ps the share is the larger
    (1e-11, 2.499e-12, True), (1e-11, -2.501e-12, False),
])
def test_the_floor_of_2_ps_just_within_and_just_past_in_both_directions(edge, second, offset, ok):
    other = {"rise": 7.6e-11, "fall": -4e-11}[flip(edge)]
    seconds = {edge: second, flip(edge): other}
    written = {edge: second + offset, flip(edge): other}
    item = check(written, seconds)
    assert item.edge_ok(edge) is ok
    assert item.edge_ok(flip(edge)) and item.swap_seen
    text = " ".join(item.problems())
    assert ("past the bound of 25% or 2 ps" in text) is not ok


@pytest.mark.parametrize("rise, fall, apart", [(1e-12, 3.001e-12, True), (1e-12, 2.999e-12, False),
                                               (3.001e-12, 1e-12, True), (2.999e-12, 1e-12, False)])
def test_edges_apart_by_no_more_than_the_floor_cannot_show_a_swap(rise, fall, apart):
    item = check({"rise": rise, "fall": fall}, {"rise": rise, "fall": fall}, separation(rise, fall))
    assert item.apart is apart


def test_a_swapped_pair_within_the_bound_fails_the_study():
    # the written edges lie 29% apart, but the second simulation puts both near 118 ps
    item = check({"rise": 1.0e-10, "fall": 1.4e-10}, {"rise": 1.18e-10, "fall": 1.18e-10},
                 separation(1.0e-10, 1.4e-10))
    assert item.apart and item.edge_ok("rise") and item.edge_ok("fall")
    assert not item.swap_seen and not item.ok
    assert item.problems() == ["the swapped pair passes as well, so a swap of cell_rise and cell_fall would go unseen"]


def test_swapped_tables_miss_and_are_named():
    item = check({"rise": 2e-11, "fall": 4e-11}, {"rise": 4e-11, "fall": 2e-11})
    assert not item.edge_ok("rise") and not item.edge_ok("fall") and not item.swap_seen
    assert item.problems()[-1] == ("cell_rise and cell_fall match the second 1 to Z and 0 to Z within the bound: "
                                   "the tables look swapped")


@pytest.mark.parametrize("order", [1, -1])
def test_each_edge_takes_its_slowest_series_in_both_orders(order):
    states = ((("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 1)))
    edges = ((states[0], "rise", "rise"), (states[1], "rise", "rise"), (states[2], "rise", "fall"))
    group = Group("cell", "TE_B", "Z", "positive_unate", list(states), DISABLE, edges[:2][::order] + edges[2:])
    arc = SimpleNamespace(cell="cell", group=group)
    delays = {("cell", "TE_B-Z-rise-A0B0-disable", 5e-11): 3e-11, ("cell", "TE_B-Z-rise-A0B1-disable", 5e-11): 4e-11,
              ("cell", "TE_B-Z-rise-A1B1-disable", 5e-11): 2e-11}
    assert edge_delays(arc, 5e-11, delays) == {"rise": 4e-11, "fall": 2e-11}


# a synthetic ebufn_2 at tt_025C_1v80

INDEX = (5e-12, 5e-11, 5e-10)
ZERO_TO_Z = (3.0e-11, 4.0e-11, 5.0e-11)
ONE_TO_Z = (3.5e-11, 2.0e-11, 7.6e-11)


def corner_result(config, kit):
    """A CornerResult of ebufn_2 alone: the disable tables above and flat tables elsewhere."""
    corner = config.corner(CORNER)
    _, thresholds, derate = kit.thresholds(corner)
    results = []
    for group in groups(config.cell("ebufn_2")):
        if group.one_dimensional:
            plan = Plan(INDEX, (NO_LOAD,))
            tables = {"cell_rise": {(x, NO_LOAD): value for x, value in zip(INDEX, ZERO_TO_Z)},
                      "cell_fall": {(x, NO_LOAD): value for x, value in zip(INDEX, ONE_TO_Z)}}
        else:
            plan = Plan(INDEX[:2], (4e-15, 2e-14))
            tables = {name: {point: 1e-10 for point in plan.grid()} for name in TABLE_NAMES}
        results.append(GroupResult(group, plan, tables))
    capacitance = {"A": PinCapacitance(2.0e-15, 2.1e-15, "TE_B0", "TE_B0"),
                   "TE_B": PinCapacitance(3.0e-15, 2.9e-15, "A0", "A0"),
                   "Z": PinCapacitance(3.2e-15, 3.0e-15, "A0", "A0")}
    return SimpleNamespace(corner=corner, thresholds=thresholds, derate=derate, max_transition=7.7356e-10,
                           groups={"ebufn_2": results}, capacitance={"ebufn_2": capacitance},
                           limits={"ebufn_2": {"Z": SimpleNamespace(max_load=6.9e-14)}})


def built(config, kit, module=library, sample=False):
    name = library.library_name(CORNER, sample)
    model, omitted = module.build(corner_result(config, kit), kit, config, ["ebufn_2"], ["synthetic"], name)
    assert omitted == []
    return model


def write(folder, model, sample=False):
    path = Path(folder) / f"{library.library_name(CORNER, sample)}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_library(model, path)
    return path


@pytest.fixture(scope="module")
def setup():
    config = configuration.load()
    return config, Kit(**config.kit)


def test_the_synthetic_library_holds_one_disable_arc(setup):
    config, kit = setup
    [arc] = disable_arcs(config, built(config, kit), "synthetic", ["ebufn_2"])
    assert (arc.cell, arc.name, arc.pin.name) == ("ebufn_2", "TE_B to Z", "Z")
    assert list(arc.timing.cell_rise.values) == list(ZERO_TO_Z)
    assert list(arc.timing.cell_fall.values) == list(ONE_TO_Z)


def test_a_missing_disable_group_fails(setup):
    config, kit = setup
    model = built(config, kit)
    [z] = [pin for pin in model.cells[0].pins if pin.name == "Z"]
    z.timing = [timing for timing in z.timing if timing.timing_type != DISABLE]
    with pytest.raises(CharacteriseError, match="Z has no three_state_disable group"):
        disable_arcs(config, model, "synthetic", ["ebufn_2"])


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_a_missing_disable_table_fails(setup, table):
    config, kit = setup
    model = built(config, kit)
    [timing] = [timing for pin in model.cells[0].pins for timing in pin.timing if timing.timing_type == DISABLE]
    setattr(timing, table, None)
    with pytest.raises(CharacteriseError, match=f"three_state_disable has no {table}"):
        disable_arcs(config, model, "synthetic", ["ebufn_2"])


def test_a_library_without_a_three_state_cell_fails(setup):
    config, kit = setup
    inverter = Cell("sky130_fd_sc_hd__inv_1", 3.75, [Pin("A", "input", 2e-15), Pin("Y", "output", function="!A")])
    model = Library(built(config, kit).header, [inverter])
    with pytest.raises(CharacteriseError, match="holds no three-state cell"):
        disable_arcs(config, model, "synthetic", [])
    with pytest.raises(CharacteriseError, match="holds no ebufn_2"):
        disable_arcs(config, model, "synthetic", ["inv_1", "ebufn_2"])


def test_a_missing_library_fails(setup, tmp_path):
    config, kit = setup
    with pytest.raises(CharacteriseError, match="sourceslew_hd_tt_025C_1v80.lib is missing"):
        disable.run(config, kit, [CORNER], tmp_path, 1, tmp_path / "build", None, "disable study")
    write(tmp_path, built(config, kit))
    with pytest.raises(CharacteriseError, match="sourceslew_hd_sample_tt_025C_1v80.lib is missing"):
        disable.run(config, kit, [CORNER], tmp_path, 1, tmp_path / "build", None, "disable study", tmp_path)


def test_a_missing_sample_library_is_refused_by_the_command(tmp_path, capsys):
    from sourceslew import cli

    config = configuration.load()
    write(tmp_path, built(config, Kit(**config.kit)))
    status = cli.main(["study", "disable", "--corners", CORNER, "--lib-dir", str(tmp_path), "--sample-dir",
                       str(tmp_path / "sample"), "--build", str(tmp_path / "build")])
    assert status == 2
    assert capsys.readouterr().err == (f"sourceslew: --sample-dir: {tmp_path}/sample/"
                                       "sourceslew_hd_sample_tt_025C_1v80.lib is missing\n")
    assert not (tmp_path / "build").exists()


# the study over a library, its second simulation replaced

def fake_units(delays, asked, errors=None):
    """A run_units that simulates nothing: every disable point of a series gives delays[series key], with
    the current before the edge flowing as a driver holding the output draws it."""
    def run_units(self, stage, batches):
        results = {}
        for circuit, _, units in batches:
            for unit in units:
                asked.append((self.corner.name, circuit.name, unit))
                low = "-A0-" in unit.label
                values = {"current": 1e-4 if low else -1e-4, "trig": 1.2e-10, "released": 1.2e-10 + delays[unit.label],
                          "residual": 0.0}
                results[unit] = [PointResult(None, values, list(errors or []))]
        return results
    return run_units


SECOND = {"TE_B-Z-rise-A0-disable": 4.4e-11, "TE_B-Z-rise-A1-disable": 2.1e-11}


def test_the_study_reports_each_library_and_edge(setup, tmp_path, monkeypatch, capsys):
    config, kit = setup
    lib = write(tmp_path / "lib", built(config, kit))
    sample = write(tmp_path / "sample", built(config, kit, sample=True), sample=True)
    asked = []
    monkeypatch.setattr(Characteriser, "run_units", fake_units(SECOND, asked))

    report = tmp_path / "disable.txt"
    missed = disable.run(config, kit, [CORNER], tmp_path / "lib", 1, tmp_path / "build", report, "disable study",
                         tmp_path / "sample")
    assert missed == []

    # both series at 50 ps in the held circuit, the output held at a quarter of 1.8 V
    assert sorted({unit.label for _, _, unit in asked}) == sorted(SECOND)
    for corner, circuit, unit in asked:
        assert (corner, circuit) == (CORNER, "ebufn_2_held")
        assert "alter @vz[pwl] = [ 0.0 0.45 1.0 0.45 ]" in unit.lines
        assert any(line.startswith("alter @vte_b[pwl] = [ 0.0 0.0 2e-11 0.0 1.03333e-10 1.8 ]")
                   for line in unit.lines)

    block = ["  ebufn_2 TE_B to Z at 50 ps, written cell_rise and cell_fall 50.0% apart",
             "    0 to Z (cell_rise): written 40.000 ps, second 44.000 ps, 4.000 ps (9.09%)",
             "    1 to Z (cell_fall): written 20.000 ps, second 21.000 ps, 1.000 ps (4.76%)",
             "    swapped: cell_rise against 1 to Z 90.48%, cell_fall against 0 to Z 54.55%",
             "    1 to Z over 0 to Z: written 0.500, second 0.477",
             "    ok"]
    text = report.read_text()
    assert capsys.readouterr().out == text
    assert text.splitlines() == ["disable study", f"{CORNER}: {lib}", *block, f"{CORNER}: {sample}", *block,
                                 "bound 25% of the second simulation or 2 ps, output held at a quarter of the "
                                 "swing; 2 checks, 0 missed"]


def test_the_study_returns_its_miss(setup, tmp_path, monkeypatch, capsys):
    config, kit = setup
    write(tmp_path, built(config, kit))
    monkeypatch.setattr(Characteriser, "run_units", fake_units({**SECOND, "TE_B-Z-rise-A1-disable": 2.7e-11}, []))
    [miss] = disable.run(config, kit, [CORNER], tmp_path, 1, tmp_path / "build", None, "disable study")
    assert (miss.cell, miss.transition) == ("ebufn_2", 5e-11)
    assert miss.second == pytest.approx({"rise": 4.4e-11, "fall": 2.7e-11})
    lines = capsys.readouterr().out.splitlines()
    assert "    MISS: cell_fall is 7.000 ps (25.93%) off the second 1 to Z, past the bound of 25% or 2 ps" in lines
    assert lines[-1].endswith("1 checks, 1 missed")


def test_a_failed_point_fails_the_study_with_its_message(setup, tmp_path, monkeypatch):
    config, kit = setup
    write(tmp_path, built(config, kit))
    monkeypatch.setattr(Characteriser, "run_units", fake_units(SECOND, [], ["measure released_0 failed"]))
    with pytest.raises(CharacteriseError, match="TE_B-Z-rise-A0-disable at 50 ps failed: measure released_0 failed"):
        disable.run(config, kit, [CORNER], tmp_path, 1, tmp_path / "build", None, "disable study")


def test_a_current_of_the_wrong_sign_fails_the_study(setup, tmp_path, monkeypatch):
    config, kit = setup
    write(tmp_path, built(config, kit))

    # every current flows into the cell, as for a low output, which 1 to Z is not
    def run_units(self, stage, batches):
        values = {"current": 1e-4, "trig": 1e-10, "released": 1.4e-10, "residual": 0.0}
        return {unit: [PointResult(None, values)]
                for _, _, units in batches for unit in units}

    monkeypatch.setattr(Characteriser, "run_units", run_units)
    with pytest.raises(CharacteriseError, match="TE_B-Z-rise-A1-disable at 50 ps: current 0.0001 A before the edge"):
        disable.run(config, kit, [CORNER], tmp_path, 1, tmp_path / "build", None, "disable study")


# the second simulation in ngspice

def test_the_second_simulation_gives_both_disable_delays(setup, tmp_path):
    config, kit = setup
    corner = config.corner(CORNER)
    [group] = [group for group in groups(config.cell("ebufn_2")) if group.timing_type == DISABLE]
    points = {"ebufn_2": [(series, 2e-11) for series in group.series()]}
    delays = disable.second_simulation(config, kit, corner, points, 7.7356e-10, {"ebufn_2": {"Z": 7.3e-14}}, 1,
                                       tmp_path)
    assert sorted(key for _, key, _ in delays) == ["TE_B-Z-rise-A0-disable", "TE_B-Z-rise-A1-disable"]
    for key, delay in delays.items():
        assert 5e-12 < delay < 2e-10, key


# the planted swap

def patched_library(tmp_path, monkeypatch):
    """library.py of a copy of the package with tests/faults/disable_swap.patch applied."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH, so the planted swap cannot be applied")
    shutil.copytree(ROOT / "sourceslew", tmp_path / "sourceslew", ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    name = f"patched_library_{tmp_path.name}"
    spec = importlib.util.spec_from_file_location(name, tmp_path / "sourceslew" / "characterise" / "library.py")
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, name, module)
    spec.loader.exec_module(module)
    return module


def test_the_planted_swap_is_caught(setup, tmp_path, monkeypatch):
    config, kit = setup
    patched = patched_library(tmp_path / "copy", monkeypatch)

    # the second simulation gives the unpatched tables
    def second_simulation(config, kit, corner, points, top, loads, workers, build_dir):
        tables = {"rise": dict(zip(INDEX, ZERO_TO_Z)), "fall": dict(zip(INDEX, ONE_TO_Z))}
        return {(cell, series.key, transition): tables[series.output_edge][transition]
                for cell, wanted in points.items() for series, transition in wanted}

    monkeypatch.setattr(disable, "second_simulation", second_simulation)
    found = {}
    for which, module in (("clean", library), ("patched", patched)):
        path = write(tmp_path / which, built(config, kit, module))
        [found[which]] = disable.library_checks(config, kit, config.corner(CORNER), path, read_library(path),
                                                ["ebufn_2"], 1, tmp_path / "build")
    clean, swapped = found["clean"], found["patched"]
    assert swapped.written == {"rise": clean.written["fall"], "fall": clean.written["rise"]}
    assert clean.ok and clean.problems() == []
    assert not swapped.ok
    assert swapped.problems()[-1].endswith("the tables look swapped")
