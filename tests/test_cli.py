"""Options refused before the first simulation, each with a one-line error and no run folder."""

import pytest

from sourceslew import cli
from sourceslew import config as configuration
from sourceslew.liberty.function import Function


def characterise(tmp_path, *options):
    build = tmp_path / "build"
    arguments = ["characterise", "--corners", "tt_025C_1v80", "--cells", "inv_1", "--build", str(build),
                 "--out", str(tmp_path / "lib"), "--sample-out", str(tmp_path / "sample"), *options]
    return cli.main(arguments), build


def refused(capsys, build, text):
    error = capsys.readouterr().err.strip().splitlines()
    assert error and error[-1].startswith("sourceslew") and text in error[-1], error
    assert "Traceback" not in "\n".join(error)
    assert not (build / "run").exists()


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
    arguments = ["characterise", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "lib"),
                 "--sample-out", str(tmp_path / "sample"), option, value]
    assert cli.main(arguments) == 2
    refused(capsys, tmp_path / "build", text)


def test_a_configured_cell_without_deck_template_is_refused(tmp_path, capsys, monkeypatch):
    config = configuration.load()
    config.cells["nand2_1"] = configuration.CellConfig("nand2_1", ["A", "B"], {"Y": Function("!(A&B)")})
    monkeypatch.setattr(configuration, "load", lambda: config)
    status, build = characterise(tmp_path, "--cells", "inv_1,nand2_1")
    assert status == 2
    refused(capsys, build, "cell nand2_1 has no deck template")


def test_a_replay_folder_without_the_corner_is_refused(tmp_path, capsys):
    status, build = characterise(tmp_path, "--replay", str(tmp_path / "nothing"))
    assert status == 2
    refused(capsys, build, "--replay:")


@pytest.mark.parametrize("study", ["pincap", "limits"])
def test_a_study_without_its_library_is_refused(tmp_path, capsys, study):
    build = tmp_path / "build"
    status = cli.main(["study", study, "--lib-dir", str(tmp_path), "--build", str(build)])
    assert status == 2
    refused(capsys, build, "--lib-dir:")
