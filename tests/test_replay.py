import sys

import pytest

from sourceslew import cli
from sourceslew import config as configuration
from sourceslew.characterise import flow, library, prerun
from sourceslew.characterise.flow import Characteriser, Sample
from sourceslew.characterise.kit import Kit
from sourceslew.liberty.model import Cell, Header, Library, Pin, Table, TimingGroup
from sourceslew.liberty.writer import write_library

THRESHOLDS = {f"{kind}_pct_{edge}": value
              for kind, value in (("input_threshold", 50.0), ("output_threshold", 50.0),
                                  ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))
              for edge in ("rise", "fall")}


def _library(path, shared=True, twin=None):
    """a21oi_1 with its B1 group alone; with twin (shared or not), a conditional group beside it whose
    tables are or are not on the default's index values."""
    index_1 = [5e-12, 3.1e-11, 7.7356e-10]
    index_2 = [5e-16, 2.2e-15, 1.1e-14, 3.5045e-14]
    values = [[1e-11 * (row + 1) + 1e-12 * column for column in range(4)] for row in range(3)]
    other = [5e-16, 2.3e-15, 1.1e-14, 3.5045e-14]

    def timing(loads, last, when=None):
        return TimingGroup("B1", "negative_unate", cell_rise=Table(index_1, loads, values),
                           cell_fall=Table(index_1, loads, values), rise_transition=Table(index_1, loads, values),
                           fall_transition=Table(index_1, last, values), when=when)

    groups = [timing(index_2, index_2 if shared else other)]
    if twin is not None:
        loads = index_2 if twin else other
        groups.append(timing(loads, loads, "A1&!A2"))
    pins = [Pin("A1", "input", 2e-15, 2e-15, 2e-15), Pin("A2", "input", 2e-15, 2e-15, 2e-15),
            Pin("B1", "input", 2e-15, 2e-15, 2e-15),
            Pin("Y", "output", function="!((A1&A2)|B1)", max_capacitance=3.5045e-14, timing=groups)]
    header = Header("sample", "tt_025C_1v80", 1.0, 1.8, 25.0, THRESHOLDS, 1.0, 7.7356e-10, ["test library"])
    write_library(Library(header, [Cell("sky130_fd_sc_hd__a21oi_1", 4.3792, pins)]), path)
    return index_1, index_2


def fake_run(characteriser, monkeypatch, requested=None):
    """The characteriser's own loop over a21oi_1, with a pre-run and points made up here."""
    def fake_prerun():
        characteriser.plan.max_transition = 7.7356e-10
        characteriser.plan.limits["a21oi_1"] = {"Y": prerun.CellLimits(3.5045e-14, 4e-11, [])}
        characteriser.capacitance["a21oi_1"] = {pin: flow.PinCapacitance(2e-15, 2e-15, "", "")
                                                for pin in ("A1", "A2", "B1")}

    def fake_simulate(stage, requests):
        for wanted in requests.values():
            for series, transition, load in wanted:
                if requested is not None:
                    requested.append((stage, series.key, transition, load))
                key = flow.point_key(series.key, "delay", transition, load)
                characteriser.samples[key] = Sample(transition + load * 1e3, 1e-11)
        return {}

    monkeypatch.setattr(characteriser, "dc_check", lambda fanout=False: None)
    monkeypatch.setattr(characteriser, "prerun", fake_prerun)
    monkeypatch.setattr(characteriser, "simulate", fake_simulate)
    return characteriser.run()


def test_replay_indices_read_back_exactly(tmp_path):
    path = tmp_path / "sample.lib"
    index_1, index_2 = _library(path)
    indices = library.replay_indices(path, ["a21oi_1"], 5)
    assert list(indices) == ["a21oi_1"]
    assert indices["a21oi_1"] == {"B1-Y-negative_unate": (tuple(index_1), tuple(index_2))}


def test_replay_refuses_tables_with_other_indices(tmp_path):
    path = tmp_path / "sample.lib"
    _library(path, shared=False)
    with pytest.raises(ValueError, match="do not share"):
        library.replay_indices(path, ["a21oi_1"], 5)


def test_replay_takes_a_conditional_group_on_its_default_index(tmp_path):
    path = tmp_path / "sample.lib"
    index_1, index_2 = _library(path, twin=True)
    assert library.replay_indices(path, ["a21oi_1"], 5) == {
        "a21oi_1": {"B1-Y-negative_unate": (tuple(index_1), tuple(index_2))}}
    _library(path, twin=False)
    with pytest.raises(ValueError, match="B1-Y-negative_unate do not share"):
        library.replay_indices(path, ["a21oi_1"], 5)


INDEX_1 = (5e-12, 3.1e-11, 7.7356e-10)
INDEX_2 = (5e-16, 1.1e-14, 3.5045e-14)


def replayed_a21oi_1(tmp_path, monkeypatch, requested=None):
    """A replay of every group of a21oi_1 on a three by three grid, with made-up points."""
    config = configuration.load()
    replay = {"a21oi_1": {key: (INDEX_1, INDEX_2)
                          for key in ("A1-Y-negative_unate", "A2-Y-negative_unate", "B1-Y-negative_unate")}}
    characteriser = Characteriser(config, Kit(**config.kit), config.corner("tt_025C_1v80"), ["a21oi_1"], 1,
                                  tmp_path, sys.stderr, replay)
    return fake_run(characteriser, monkeypatch, requested)


def test_replay_simulates_grid_points_only(tmp_path, monkeypatch):
    """One pass over the committed grid: no centre, no midpoint, no refinement."""
    index_1, index_2 = INDEX_1, INDEX_2
    requested = []
    result = replayed_a21oi_1(tmp_path, monkeypatch, requested)

    assert {stage for stage, *_ in requested} == {"replay"}
    assert {(transition, load) for _, _, transition, load in requested} == {
        (x, y) for x in index_1 for y in index_2}
    # A1 and A2 one side state each, B1 three, both edges
    assert len(requested) == 9 * (2 + 2 + 6)
    assert len(result.groups["a21oi_1"]) == 3
    for group in result.groups["a21oi_1"]:
        assert group.ok and group.passes == 1
        assert (group.plan.index_1, group.plan.index_2) == (index_1, index_2)


def test_groups_missing_from_a_replay():
    config = configuration.load()
    grid = ((5e-12, 3.1e-11, 7.7356e-10), (5e-16, 1.1e-14, 3.5045e-14))
    replay = {"a21oi_1": {"A1-Y-negative_unate": grid, "B1-Y-negative_unate": grid}}
    assert library.missing_groups(replay, config, ["a21oi_1"]) == ["a21oi_1 A2-Y-negative_unate"]
    replay["a21oi_1"]["A2-Y-negative_unate"] = grid
    assert library.missing_groups(replay, config, ["a21oi_1"]) == []
    assert library.missing_groups(replay, config, ["a21oi_1", "inv_1"]) == ["inv_1 A-Y-negative_unate"]


def test_characterise_refuses_a_sample_without_a_group_before_simulating(tmp_path, monkeypatch, capsys):
    _library(tmp_path / "sourceslew_hd_sample_tt_025C_1v80.lib")
    monkeypatch.setattr(Characteriser, "run", lambda self: pytest.fail("a simulation was started"))
    status = cli.main(["characterise", "--replay", str(tmp_path), "--corners", "tt_025C_1v80", "--cells", "a21oi_1",
                       "--build", str(tmp_path / "build"), "--sample-out", str(tmp_path / "out")])
    assert status == 2
    assert "lacks a21oi_1 A1-Y-negative_unate, a21oi_1 A2-Y-negative_unate" in capsys.readouterr().err


@pytest.mark.parametrize("values, step, kept", [
    ([1, 2, 3, 4, 5], 2, [1, 3, 5]),
    ([1, 2, 3, 4], 2, [1, 3, 4]),
    ([1, 2, 3, 4, 5, 6, 7], 3, [1, 4, 7]),
    ([1, 2], 2, [1, 2]),
])
def test_sub_grid_keeps_every_step_and_the_last(values, step, kept):
    assert library.sub_grid(values, step) == kept


def test_a_sample_cell_is_written_on_its_sub_grid(tmp_path, monkeypatch):
    config = configuration.load()
    kit = Kit(**config.kit)
    result = replayed_a21oi_1(tmp_path, monkeypatch)

    whole, _ = library.build(result, kit, config, ["a21oi_1"], ["test"], "test")
    coarse, _ = library.build(result, kit, config, ["a21oi_1"], ["test"], "test", {"a21oi_1": 2})
    # B1's three side states are written again beside its default, on the same sub-grid
    assert [timing.when for timing in coarse.cells[0].pins[-1].timing] == [None, None, None, "!A1&!A2", "!A1&A2",
                                                                           "A1&!A2"]
    for full, sub in zip(whole.cells[0].pins[-1].timing, coarse.cells[0].pins[-1].timing, strict=True):
        assert sub.cell_rise.index_1 == [5e-12, 7.7356e-10]
        assert sub.cell_rise.index_2 == [5e-16, 3.5045e-14]
        for name in library.TABLES:
            assert getattr(sub, name).values.tolist() == getattr(full, name).values[[0, 2]][:, [0, 2]].tolist()
    assert coarse.cells[0].pins[-1].max_capacitance == whole.cells[0].pins[-1].max_capacitance
