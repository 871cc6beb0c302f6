"""The library configuration: found from the current folder, and refused with one line that names the
file and the entry or setting at fault."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sourceslew import cli
from sourceslew import config as configuration

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCE = (ROOT / "config" / "library.toml").read_text()


def changed(tmp_path, old, new):
    assert old in SOURCE
    path = tmp_path / "library.toml"
    path.write_text(SOURCE.replace(old, new))
    return path


def no_simulation(*arguments):
    raise AssertionError("a simulation was started")


def one_line(capsys, text):
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("sourceslew: ") and text in error[0], error
    return error[0]


@pytest.mark.parametrize("case, text", [
    ("no_outputs", "[[cell]] entry 9 (nokit_1) needs outputs"),
    ("no_keys", "[[cell]] entry 9 has no name"),
    ("no_name", "[[cell]] entry 9 has no name"),
    ("bad_function", "[[cell]] entry 9 (nokit_1) Y: "),
    ("repeated", "[[cell]] entry 9 repeats the name inv_1"),
    ("three_state_not_table", "[[cell]] entry 9 (nokit_1): three_state must be a table"),
    ("three_state_not_output", "[[cell]] entry 9 (nokit_1): three_state names X, which is not an output"),
    ("three_state_not_input", "[[cell]] entry 9 (nokit_1) three_state Y: condition names pins that are not inputs: "
                              "['OE']"),
    ("three_state_not_string", "[[cell]] entry 9 (nokit_1) three_state Y: the condition must be a string, not 1"),
    ("three_state_garbled", "[[cell]] entry 9 (nokit_1) three_state Y: missing ) in function '!(EN'"),
    ("three_state_drives", "[[cell]] entry 9 (nokit_1) three_state Y: ['A'] both enable and drive the output"),
])
@pytest.mark.parametrize("command", ["characterise", "guard"])
def test_a_bad_cell_entry_is_one_line_naming_the_file_and_entry(tmp_path, capsys, monkeypatch, case, text, command):
    path = tmp_path / "library.toml"
    path.write_text(SOURCE + "\n" + (CASES / "config" / f"{case}.toml").read_text())
    # every output in tmp_path, so that a configuration let through runs nothing in the repository
    options = {"characterise": ["--cells", "inv_1", "--corners", "tt_025C_1v80", "--build", str(tmp_path / "build"),
                                "--out", str(tmp_path / "lib"), "--sample-out", str(tmp_path / "sample")],
               "guard": ["--lib-dir", str(tmp_path / "lib")]}[command]
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    assert cli.main([command, *options, "--config", str(path)]) == 2
    assert one_line(capsys, text).startswith(f"sourceslew: {path}: ")


@pytest.mark.parametrize("old, new, text", [
    ('pdk = "sky130A"\nlibrary = "sky130_fd_sc_hd"\nmodels = "libs.tech/combined/sky130.lib.spice"\n', "",
     "[kit] in {path} must give pdk, library, models; missing or empty: pdk, library, models"),
    ('library = "sky130_fd_sc_hd"\n', "", "missing or empty: library"),
    ('pdk = "sky130A"\n', 'pdk = ""\n', "missing or empty: pdk"),
    ('pdk = "sky130A"\n', 'pdk = "sky130A"\nprocess = "nokit"\n', "[kit] in {path} has unknown keys: process"),
    ("[kit]\n", "[kits]\n", "section [kit] missing from {path}"),
])
def test_a_kit_that_is_not_named_in_full_is_refused(tmp_path, old, new, text):
    path = changed(tmp_path, old, new)
    with pytest.raises(configuration.ConfigError, match=re.escape(text.format(path=path))):
        configuration.load(path)


@pytest.mark.parametrize("old, new, text", [
    ("base_points = 6\n", "base_points = 0\n", "[grid] base_points in {path} must be a whole number of 2 or more, "
                                               "not 0"),
    ("base_points = 6\n", "base_points = 1\n", "[grid] base_points"),
    ("base_points = 6\n", "base_points = 6.5\n", "[grid] base_points"),
    ("base_points = 6\n", "", "[grid] base_points in {path} must be a whole number of 2 or more, not None"),
    ("max_points_series = 800\n", "max_points_series = 0\n", "[grid] max_points_series"),
    ("significant_digits = 5\n", "significant_digits = 0\n", "[grid] significant_digits"),
    ("fanout = 16\n", "fanout = 0\n", "[prerun] fanout"),
    ("bisection_steps = 14\n", "bisection_steps = 0\n", "[prerun] bisection_steps"),
    ("settle_iterations = 4\n", "settle_iterations = 0\n", "[prerun] settle_iterations"),
    ("cores = 2\n", "cores = 0\n", "[budget] cores"),
    ("rail_pct = 10.0\n", "rail_pct = 0\n", "[dc] rail_pct in {path} must be a positive number"),
    ("disable_error_pct = 25.0\n", "disable_error_pct = 0\n", "[studies] disable_error_pct in {path} must be a "
                                                             "positive number"),
    ("disable_error_pct = 25.0\n", "", "[studies] disable_error_pct"),
    ("chgtol = 1e-14\n", "chgtol = 0\n", "[transient] chgtol in {path} must be a positive number"),
    ("trtol = 7\n", "", "[transient] trtol"),
    ("max_passes = 24\n", "max_passes = -1\n", "[grid] max_passes in {path} must be a whole number of 0 or more"),
    ('cells = ["inv_1", "a21oi_1"', 'cells = ["inv_1", "inv_1"', "[build] cells in {path} names inv_1 twice"),
    ('"ss_n40C_1v28", "ss_n40C_1v20"]', '"ss_n40C_1v28", "ss_n40C_1v28"]', "[build] corners in {path} names "
                                                                       "ss_n40C_1v28 twice"),
    ('corners = ["tt_025C_1v80", "ss_n40C_1v28", "ss_n40C_1v20"]\n', "corners = []\n", "[build] corners"),
])
def test_a_count_of_zero_or_a_missing_setting_is_refused(tmp_path, old, new, text):
    path = changed(tmp_path, old, new)
    with pytest.raises(configuration.ConfigError, match=re.escape(text.format(path=path))):
        configuration.load(path)


def test_no_pass_of_refinement_is_allowed(tmp_path):
    assert configuration.load(changed(tmp_path, "max_passes = 24\n", "max_passes = 0\n")).grid["max_passes"] == 0


def test_a_limits_file_that_is_not_toml_is_named(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = 1\n")
    with pytest.raises(configuration.ConfigError, match=f"^{re.escape(str(limits))} is not TOML: "):
        configuration.load(ROOT / "config" / "library.toml", limits)


def repository_copy(tmp_path, extra=""):
    """The configuration, limits and pending list of the repository in a folder of their own, with
    a subfolder to run in."""
    root = tmp_path / "copy"
    (root / "config").mkdir(parents=True)
    (root / "config" / "library.toml").write_text(SOURCE + extra)
    shutil.copytree(ROOT / "signoff", root / "signoff")
    (root / "doc" / "part").mkdir(parents=True)
    return root


def test_the_repository_is_found_from_a_subfolder(tmp_path, monkeypatch):
    root = repository_copy(tmp_path, "\n" + (CASES / "nokit_1.toml").read_text())
    monkeypatch.chdir(root / "doc" / "part")
    assert configuration.repository() == Path("../..")
    assert "nokit_1" in configuration.load().cells
    monkeypatch.chdir(root)
    assert configuration.repository() == Path(".")


def test_no_repository_above_the_current_folder_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["guard"]) == 2
    one_line(capsys, f"no config/library.toml in {tmp_path} or a folder above it")


def test_the_installed_command_reads_the_repository_it_runs_in(tmp_path):
    root = repository_copy(tmp_path, "\n" + (CASES / "nokit_1.toml").read_text())
    command = Path(sys.executable).with_name("sourceslew")
    here = root / "doc" / "part"

    # nokit_1 is configured in the copy only, and the copy has no deck template for it
    run = subprocess.run([command, "characterise", "--cells", "nokit_1"], cwd=here, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 2
    assert run.stderr.splitlines() == [f"sourceslew: cell nokit_1 has no deck template: "
                                       f"{cli.template_path('inv_1').parent / 'nokit_1.sp'} is missing"]

    # the default folders are those of the repository, not of the current folder
    run = subprocess.run([command, "guard"], cwd=here, capture_output=True, text=True, timeout=120)
    assert run.stdout.startswith("../../signoff/pending:\n")
    assert "guard: library ../../lib/sourceslew_hd_tt_025C_1v80.lib of a built corner is missing" in run.stderr
    assert not (here / "lib").exists() and not (here / "build").exists()
