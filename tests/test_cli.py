"""Options refused before the first simulation, each with a one-line error and no run folder."""

import argparse
import importlib.metadata
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sourceslew import cli
from sourceslew import config as configuration
from sourceslew.characterise.deck import template_path


def characterise(tmp_path, *options):
    build = tmp_path / "build"
    arguments = ["characterise", "--corners", "tt_025C_1v80", "--cells", "inv_1", "--workers", "1",
                 "--build", str(build), "--out", str(tmp_path / "lib"), "--sample-out", str(tmp_path / "sample"),
                 *options]
    return cli.main(arguments), build


def refused(capsys, build, text):
    error = capsys.readouterr().err.strip().splitlines()
    assert error and error[-1].startswith("sourceslew") and text in error[-1], error
    assert "Traceback" not in "\n".join(error)
    assert not (build / "run").exists()
    return error


@pytest.mark.parametrize("workers, text", [("0", "at least one"), ("-1", "at least one"), ("two", "whole number")])
def test_workers_below_one_are_refused(tmp_path, capsys, workers, text):
    with pytest.raises(SystemExit) as status:
        characterise(tmp_path, "--workers", workers)
    assert status.value.code == 2
    refused(capsys, tmp_path / "build", text)


@pytest.mark.parametrize("option", ["--report", "--sample-out", "--out", "--build"])
def test_a_folder_that_cannot_be_written_is_refused(tmp_path, capsys, option):
    blocker = tmp_path / "file"
    blocker.write_text("a file where a folder is wanted\n")
    target = blocker / "inside" / ("report.txt" if option == "--report" else "folder")
    # the sample folder is written only where a sample cell is characterised
    cells = ["--cells", "a21oi_1"] if option == "--sample-out" else []
    status, build = characterise(tmp_path, option, str(target), *cells)
    assert status == 2
    refused(capsys, target if option == "--build" else build, f"{option}: cannot write in")


def test_a_report_that_is_a_folder_is_refused(tmp_path, capsys):
    status, build = characterise(tmp_path, "--report", str(tmp_path))
    assert status == 2
    refused(capsys, build, "is a folder, not a file")


@pytest.mark.parametrize("option, value, text", [
    ("--corners", "tt_025C_1v80,ss_n40C_1v99", "corner 'ss_n40C_1v99' is not in the limits file"),
    ("--corners", ",", "--corners names no corner"),
    ("--cells", "inv_1,inv_9", "cell 'inv_9' is not in the library configuration"),
])
def test_unknown_corner_or_cell_is_refused_before_any_corner_runs(tmp_path, capsys, option, value, text):
    arguments = ["characterise", "--workers", "1", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "lib"),
                 "--sample-out", str(tmp_path / "sample"), option, value]
    assert cli.main(arguments) == 2
    refused(capsys, tmp_path / "build", text)


def test_a_configured_cell_without_deck_template_is_refused(tmp_path, capsys, monkeypatch, nokit_config):
    monkeypatch.setattr(configuration, "load", lambda *arguments: nokit_config)
    status, build = characterise(tmp_path, "--cells", "inv_1,nokit_1")
    assert status == 2
    refused(capsys, build, "cell nokit_1 has no deck template")


@pytest.mark.parametrize("cells", [["--cells", "nokit_1"], ["--cells", "inv_1,nokit_1"], []])
def test_a_configured_cell_that_the_kit_lacks_is_refused(tmp_path, capsys, monkeypatch, nokit_config, cells):
    # a template stands in for the missing one, so that the kit is asked for the cell
    inv_1 = template_path("inv_1")
    monkeypatch.setattr(cli, "template_path", lambda cell: inv_1)
    monkeypatch.setattr(configuration, "load", lambda *arguments: nokit_config)
    nokit_config.build["cells"] = [*nokit_config.build["cells"], "nokit_1"]
    build = tmp_path / "build"
    arguments = ["characterise", "--corners", "tt_025C_1v80", "--workers", "1", "--build", str(build),
                 "--out", str(tmp_path / "lib"), "--sample-out", str(tmp_path / "sample"), *cells]
    assert cli.main(arguments) == 2
    error = refused(capsys, build, "cell sky130_fd_sc_hd__nokit_1 has no .subckt in")
    assert len(error) == 1


def test_an_unknown_cell_is_refused_by_the_installed_command(tmp_path):
    build = tmp_path / "build"
    command = [Path(sys.executable).with_name("sourceslew"), "characterise", "--corners", "tt_025C_1v80",
               "--cells", "nokit_1", "--workers", "1", "--build", build, "--out", tmp_path / "lib",
               "--sample-out", tmp_path / "sample"]
    run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert run.returncode == 2
    assert run.stderr.splitlines() == ["sourceslew: cell 'nokit_1' is not in the library configuration"]
    assert run.stdout == ""
    assert not build.exists()


def test_a_replay_folder_without_the_corner_is_refused(tmp_path, capsys):
    status, build = characterise(tmp_path, "--replay", str(tmp_path / "nothing"))
    assert status == 2
    refused(capsys, build, "--replay:")


@pytest.mark.parametrize("study", ["pincap", "limits", "disable"])
def test_a_study_without_its_library_is_refused(tmp_path, capsys, study):
    build = tmp_path / "build"
    status = cli.main(["study", study, "--lib-dir", str(tmp_path), "--build", str(build)])
    assert status == 2
    refused(capsys, build, "--lib-dir:")


@pytest.mark.parametrize("old, new, text", [
    ("edge_divisor = 40\n", "", "[transient] edge_divisor"),
    ("edge_divisor = 40\n", "edge_divisor = 0\n", "[transient] edge_divisor"),
    ("min_points_devices = 6\n", "min_points_devices = -6\n", "[build] min_points_devices"),
    ("settle_delays = 2\n", "settle_delays = -1\n", "[transient] settle_delays"),
    ("settle_delays = 2\n", "", "[transient] settle_delays"),
])
def test_a_missing_or_bad_step_setting_is_refused(tmp_path, old, new, text):
    from sourceslew import config as configuration

    source = configuration.CONFIG.read_text()
    assert old in source
    path = tmp_path / "library.toml"
    path.write_text(source.replace(old, new))
    with pytest.raises(configuration.ConfigError, match=re.escape(text)):
        configuration.load(path)


def test_a_configuration_that_is_not_toml_is_named(tmp_path, capsys):
    bad = tmp_path / "library.toml"
    bad.write_text("[kit\npdk = 1\n")
    assert cli.main(["characterise", "--config", str(bad), "--cells", "inv_1"]) == 2
    assert f"sourceslew: {bad} is not TOML" in capsys.readouterr().err


def test_a_garbled_store_stops_the_run_with_its_file_and_line(tmp_path, capsys):
    store = tmp_path / "char" / "tt_025C_1v80" / "inv_1" / "worker0.jsonl"
    store.parent.mkdir(parents=True)
    store.write_text('garbage\n{"key": "x", "label": "y", "values": []}\n')
    status = cli.main(["characterise", "--cells", "inv_1", "--corners", "tt_025C_1v80", "--build", str(tmp_path),
                       "--out", str(tmp_path / "lib"), "--sample-out", str(tmp_path / "sample")])
    assert status == 2
    assert f"{store} line 1 is not a stored row: garbage" in capsys.readouterr().err


def test_ngspice_missing_from_the_path_is_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = cli.main(["characterise", "--cells", "inv_1", "--corners", "tt_025C_1v80", "--build", str(tmp_path),
                       "--out", str(tmp_path / "lib"), "--sample-out", str(tmp_path / "sample")])
    assert status == 2
    assert capsys.readouterr().err.strip().splitlines()[-1] == "sourceslew: ngspice is not on PATH"


@pytest.mark.parametrize("ratio, text", [("1", "more than the fixed step"), ("0.5", "more than the fixed step")])
def test_a_trial_ratio_of_one_or_less_is_refused(capsys, ratio, text):
    assert cli.main(["trial", "--ratio", ratio]) == 2
    assert text in capsys.readouterr().err


def no_simulation(*arguments):
    raise AssertionError("a simulation was started")


@pytest.mark.parametrize("option, value, text", [
    ("--cells", "", "--cells names no cell"),
    ("--cells", ",", "--cells names no cell"),
    ("--corners", "", "--corners names no corner"),
    ("--corners", " , ", "--corners names no corner"),
    ("--cells", "inv_1,inv_1", "--cells names inv_1 twice"),
    ("--cells", "inv_1,sky130_fd_sc_hd__inv_1", "--cells names inv_1 twice"),
    ("--corners", "tt_025C_1v80,tt_025C_1v80", "--corners names tt_025C_1v80 twice"),
])
def test_an_empty_or_repeated_name_list_is_refused(tmp_path, capsys, monkeypatch, option, value, text):
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    status, build = characterise(tmp_path, option, value)
    assert status == 2
    assert len(refused(capsys, build, text)) == 1


def test_a_replay_of_a_cell_that_the_sample_does_not_hold_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    status, build = characterise(tmp_path, "--replay", "lib/sample", "--cells", "nor3_4")
    assert status == 2
    refused(capsys, build, "--replay: lib/sample/sourceslew_hd_sample_tt_025C_1v80.lib holds no nor3_4 "
                           "(it holds a21oi_1, clkbuf_8, ebufn_2, inv_1, nand2_1)")


@pytest.mark.parametrize("option, name, cells", [
    ("--out", "sourceslew_hd_tt_025C_1v80.lib", "inv_1"),
    ("--out", "sourceslew_hd_tt_025C_1v80.lib.failed", "inv_1"),
    ("--sample-out", "sourceslew_hd_sample_tt_025C_1v80.lib", "a21oi_1"),
])
def test_an_output_file_that_is_a_folder_is_refused(tmp_path, capsys, monkeypatch, option, name, cells):
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    folder = tmp_path / ("lib" if option == "--out" else "sample")
    (folder / name).mkdir(parents=True)
    status, build = characterise(tmp_path, "--cells", cells)
    assert status == 2
    refused(capsys, build, f"{option}: {folder / name} is a folder, not a file")


class FailedRun:
    """A characterisation in which every arc failed, made up without ngspice."""

    def __init__(self, config, kit, corner, cells, *arguments):
        from sourceslew.characterise import flow
        from sourceslew.characterise.arcs import groups
        from sourceslew.characterise.grid import Plan

        shipped, thresholds, derate = kit.thresholds(corner)
        plan = Plan((5e-12, 1e-10), (5e-16, 1e-14))
        failed = {cell: [flow.GroupResult(group, plan, failures=["made up"]) for group in groups(config.cell(cell))]
                  for cell in cells}
        stats = {"fanout_rise_ps": 0.0, "fanout_fall_ps": 0.0, "points_run": 0, "points_reused": 0,
                 "prerun_points": 0, "dc_points": 0, "repeat_points": 0, "other_reused": 0, "transient_seconds": 0.0,
                 "ngspice_seconds": 0.0, "wall_seconds": 0.0, "model_loads": 0, "load_seconds": 0.0, "peak_rss_mb": 0.0,
                 "peak_circuit": ""}
        self.result = flow.CornerResult(corner, shipped, thresholds, derate, 7.7356e-10, {cell: {} for cell in cells},
                                        {}, failed, 0, stats)

    def run(self):
        return self.result


@pytest.mark.parametrize("replay", [False, True])
def test_a_library_that_left_a_cell_out_never_replaces_one_that_holds_it(tmp_path, capsys, monkeypatch, replay):
    monkeypatch.setattr(cli, "Characteriser", FailedRun)
    committed = Path("lib/sample" if replay else "lib")
    name = f"sourceslew_hd_{'sample_' if replay else ''}tt_025C_1v80.lib"
    target = tmp_path / ("sample" if replay else "lib") / name
    target.parent.mkdir()
    shutil.copy(committed / name, target)
    before = target.read_text()
    options = ["--replay", str(committed), "--cells", "a21oi_1"] if replay else ["--cells", "a21oi_1,inv_1"]

    status, build = characterise(tmp_path, *options)

    assert status == 1
    assert target.read_text() == before
    failed = target.with_name(name + ".failed")
    assert "cell (" not in failed.read_text()
    error = capsys.readouterr().err
    assert f"sourceslew: kept {target}, which holds sky130_fd_sc_hd__a21oi_1" in error
    assert f"wrote {failed} (0 cells)" in error


def test_a_library_that_left_a_cell_out_is_written_where_none_held_it(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", FailedRun)
    target = tmp_path / "lib" / "sourceslew_hd_tt_025C_1v80.lib"
    target.parent.mkdir()
    target.with_name(target.name + ".failed").write_text("left by an earlier run\n")

    status, build = characterise(tmp_path)

    assert status == 0
    assert "cell (" not in target.read_text()
    assert not target.with_name(target.name + ".failed").exists()
    assert f"wrote {target} (0 cells)" in capsys.readouterr().err


def test_version_is_the_package_version(capsys):
    with pytest.raises(SystemExit) as status:
        cli.main(["--version"])
    assert status.value.code == 0
    assert capsys.readouterr().out == f"sourceslew {importlib.metadata.version('sourceslew')}\n"


def test_every_option_names_its_default():
    def options(parser, path):
        for action in parser._actions:
            if isinstance(action, argparse._SubParsersAction):
                for name, child in action.choices.items():
                    yield from options(child, [*path, name])
            elif not isinstance(action, (argparse._HelpAction, argparse._VersionAction)):
                yield " ".join([*path, action.dest]), action.help or ""

    found = dict(options(cli.command_line(), []))
    assert {"study pincap report", "guard pending", "reference signoff", "characterise config"} <= set(found)
    assert [option for option, text in found.items() if "default" not in text] == []
