"""Where each command writes: a new file, one of its own defaults, or over what its own subcommand
wrote; never over an input, a committed file of another writer or a library that holds more cells."""

import filecmp
import json
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from sourceslew import cli
from sourceslew import config as configuration
from sourceslew.characterise import flow, library
from sourceslew.characterise.arcs import groups
from sourceslew.characterise.grid import NO_LOAD, Miss, Plan
from sourceslew.liberty.reader import read_library

ROOT = Path(__file__).resolve().parent.parent
TT, SS = "tt_025C_1v80", "ss_n40C_1v20"
CALC = ROOT / "tests" / "cases" / "calc"
STATS = {"fanout_rise_ps": 0.0, "fanout_fall_ps": 0.0, "points_run": 0, "points_reused": 0, "prerun_points": 0,
         "dc_points": 0, "repeat_points": 0, "other_reused": 0, "transient_seconds": 0.0, "ngspice_seconds": 0.0, "wall_seconds": 0.0,
         "model_loads": 0, "load_seconds": 0.0, "peak_rss_mb": 0.0, "peak_circuit": ""}


@pytest.fixture(autouse=True)
def repository(tmp_path, monkeypatch):
    """A copy of the repository's committed files that the commands read or might write, as the
    current folder, so that a default folder is never the repository's own."""
    root = tmp_path / "repository"
    for name in ("config", "signoff", "lib", "reports", "tests/cases/mapping", "tests/cases/dcalc"):
        shutil.copytree(ROOT / name, root / name)
    shutil.copyfile(ROOT / "README.md", root / "README.md")
    monkeypatch.chdir(root)
    return root


def unchanged(root):
    """Every committed file of the copy still equals the repository's."""
    for name in ("lib", "reports", "README.md", "config", "signoff"):
        if (ROOT / name).is_file():
            assert filecmp.cmp(ROOT / name, root / name, shallow=False), name
            continue
        compared = filecmp.dircmp(ROOT / name, root / name)
        assert not (compared.left_only or compared.right_only or compared.diff_files), name
        for folder in compared.common_dirs:
            inner = filecmp.dircmp(ROOT / name / folder, root / name / folder)
            assert not (inner.left_only or inner.right_only or inner.diff_files), f"{name}/{folder}"
    return True


def made_up(missed=()):
    """A Characteriser that simulates nothing: every group on a 2 by 2 grid, and every group of the
    cells in missed with a centre that missed its bound when refinement stopped at the caps."""

    class Run:
        def __init__(self, config, kit, corner, cells, *arguments):
            shipped, thresholds, derate = kit.thresholds(corner)
            results, limits, capacitance = {}, {}, {}
            for cell in cells:
                cell_config = config.cell(cell)
                pins = {pin: flow.PinCapacitance(1.5e-15, 1.4e-15, "", "") for pin in cell_config.inputs}
                pins.update({pin: flow.PinCapacitance(3e-15, 2.9e-15, "", "") for pin in cell_config.three_state})
                capacitance[cell] = pins
                limits[cell] = {output: SimpleNamespace(max_load=4e-14) for output in cell_config.outputs}
                results[cell] = [self.group(group, cell in missed) for group in groups(cell_config)]
            self.result = flow.CornerResult(corner, shipped, thresholds, derate, 7.7e-10, limits, capacitance,
                                            results, 24, dict(STATS))

        @staticmethod
        def group(group, miss):
            index_1 = (5e-12, 1e-10)
            index_2 = (NO_LOAD,) if group.one_dimensional else (1e-15, 1e-14)
            names = ("cell_rise", "cell_fall") if group.one_dimensional else library.TABLES
            tables = {name: {(x, y): 2e-11 + x / 4 + 1e3 * max(y, 0.0) for x in index_1 for y in index_2}
                      for name in names}
            result = flow.GroupResult(group, Plan(index_1, index_2), tables, passes=1)
            if group.conditional:
                result.conditional = {state: tables for state in group.states}
            if miss:
                result.misses = [Miss("cell_rise", (0, 0), (5e-11, 5e-15), 4.1e-11, 4.6e-11, 8e-13)]
                result.capped = "max_passes"
            return result

        def run(self):
            return self.result

    return Run


def no_simulation(*arguments):
    raise AssertionError("a simulation was started")


def characterise(*options):
    return cli.main(["characterise", "--workers", "1", *options])


def one_line(capsys, text):
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("sourceslew: ") and text in error[0], error
    return error[0]


def cells_of(path):
    return [cell.name.split("__")[-1] for cell in read_library(path).cells]


# libraries of characterise (R35)


def test_a_subset_run_over_the_committed_libraries_is_refused_before_simulation(repository, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    assert characterise("--cells", "inv_1", "--corners", SS) == 2
    one_line(capsys, f"--out: lib/sourceslew_hd_{SS}.lib holds a21oi_1, clkbuf_8, ebufn_2, fa_2, mux2i_1, nand2_1, "
                     "nor3_4, which this run is not asked for; name another folder with --out")
    assert not (repository / "build").exists()
    assert unchanged(repository)


def test_a_subset_run_into_the_committed_sample_is_refused(repository, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    assert characterise("--cells", "inv_1", "--corners", SS, "--out", "scratch", "--sample-out", "lib/sample") == 2
    one_line(capsys, f"--sample-out: lib/sample/sourceslew_hd_sample_{SS}.lib holds a21oi_1, clkbuf_8, ebufn_2, "
                     "nand2_1, which this run is not asked for")
    assert not (repository / "scratch").exists()
    assert unchanged(repository)


def test_out_moves_the_sample_with_the_libraries(repository, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", made_up())
    assert characterise("--cells", "inv_1", "--corners", SS, "--out", "scratch") == 0
    assert cells_of(repository / "scratch" / f"sourceslew_hd_{SS}.lib") == ["inv_1"]
    assert cells_of(repository / "scratch" / "sample" / f"sourceslew_hd_sample_{SS}.lib") == ["inv_1"]
    assert unchanged(repository)


def test_one_cell_of_a_two_cell_run_misses(tmp_path, capsys, monkeypatch):
    options = ["--cells", "inv_1,nand2_1", "--corners", TT, "--build", str(tmp_path / "build"),
               "--out", str(tmp_path / "lib"), "--report", str(tmp_path / "report.txt")]
    monkeypatch.setattr(cli, "Characteriser", made_up())
    assert characterise(*options) == 0
    written = tmp_path / "lib" / f"sourceslew_hd_{TT}.lib"
    sample = tmp_path / "lib" / "sample" / f"sourceslew_hd_sample_{TT}.lib"
    assert cells_of(written) == cells_of(sample) == ["inv_1", "nand2_1"]
    capsys.readouterr()

    monkeypatch.setattr(cli, "Characteriser", made_up(missed={"nand2_1"}))
    assert characterise(*options) == 0

    assert cells_of(written) == cells_of(sample) == ["inv_1"]
    assert not list(tmp_path.glob("lib/**/*.failed"))
    report = (tmp_path / "report.txt").read_text()
    assert f"  left out: sourceslew:liberty:sky130_fd_sc_hd__nand2_1/{TT}/present  left out whole: " in report
    assert (f"  left out: arc:sky130_fd_sc_hd__nand2_1/A/Y/negative_unate/{TT}  A to Y negative_unate: cell_rise "
            "misses its cell centre at 50 ps, 5 fF by 5 ps (12.20%) after refinement stopped at max_passes") in report
    assert f"wrote {written} (1 cells)" in capsys.readouterr().err


def test_a_corner_that_misses_whole_has_its_file_removed_and_listed(tmp_path, capsys, monkeypatch):
    options = ["--cells", "inv_1,nand2_1", "--corners", TT, "--build", str(tmp_path / "build"),
               "--out", str(tmp_path / "lib"), "--report", str(tmp_path / "report.txt")]
    monkeypatch.setattr(cli, "Characteriser", made_up())
    assert characterise(*options) == 0
    capsys.readouterr()

    monkeypatch.setattr(cli, "Characteriser", made_up(missed={"inv_1", "nand2_1"}))
    assert characterise(*options) == 0

    written = tmp_path / "lib" / f"sourceslew_hd_{TT}.lib"
    sample = tmp_path / "lib" / "sample" / f"sourceslew_hd_sample_{TT}.lib"
    assert not written.exists() and not sample.exists()
    report = (tmp_path / "report.txt").read_text()
    assert f"  no library: {written.name}, every cell of it missed" in report
    assert f"  no library: {sample.name}, every cell of it missed" in report
    assert f"sourceslew: removed {written}, because every cell of it missed" in capsys.readouterr().err


def test_a_corner_that_misses_whole_writes_no_empty_library(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", made_up(missed={"nor3_4"}))
    assert characterise("--cells", "nor3_4", "--corners", TT, "--build", str(tmp_path / "build"),
                        "--out", str(tmp_path / "lib")) == 0
    assert not (tmp_path / "lib").exists()
    assert f"sourceslew: wrote no {tmp_path / 'lib' / f'sourceslew_hd_{TT}.lib'}" in capsys.readouterr().err


def rescaled(path):
    cli.main(["rescale", "--in", str(ROOT / "lib" / path.name), "--out", str(path)])


def other_corner(path):
    shutil.copyfile(ROOT / "lib" / f"sourceslew_hd_{SS}.lib", path)


def garbled(path):
    text = (ROOT / "lib" / path.name).read_text()
    path.write_text(text[:len(text) // 2])


def notes(path):
    path.write_text("notes kept beside the libraries\n")


@pytest.mark.parametrize("make, text", [
    (rescaled, "was not written by sourceslew characterise (its first comment names sourceslew rescale)"),
    (other_corner, f"holds library sourceslew_hd_{SS}, not sourceslew_hd_{TT}"),
    (garbled, "cannot be read"),
    (notes, "was not written by sourceslew characterise (its first line names no sourceslew command)"),
])
def test_a_library_file_that_another_writer_left_is_refused(tmp_path, capsys, monkeypatch, make, text):
    target = tmp_path / "lib" / f"sourceslew_hd_{TT}.lib"
    target.parent.mkdir()
    make(target)
    before = target.read_bytes()
    capsys.readouterr()
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    assert characterise("--cells", "inv_1", "--corners", TT, "--build", str(tmp_path / "build"),
                        "--out", str(tmp_path / "lib")) == 2
    one_line(capsys, f"--out: {target} {text}" if make is not garbled else text)
    assert target.read_bytes() == before


def test_make_lib_on_another_worker_count_rewrites_its_report_and_libraries(repository, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", made_up())
    status = cli.main(["characterise", "--workers", "8", "--report", "reports/characterise.txt"])
    assert status == 0, capsys.readouterr().err
    first = (repository / "reports" / "characterise.txt").read_text().splitlines()[0]
    assert first.startswith("Characterisation report, written by `sourceslew characterise --workers 8 --report "
                            "reports/characterise.txt`")
    config = configuration.load()
    for corner in config.build["corners"]:
        path = repository / "lib" / f"{library.library_name(corner)}.lib"
        assert cells_of(path) == config.build["cells"]
        assert "made by: sourceslew characterise --workers 8" in path.read_text()
        sample = repository / "lib" / "sample" / f"{library.library_name(corner, sample=True)}.lib"
        assert cells_of(sample) == config.build["sample_cells"]


def calc_report(path):
    assert cli.main(["calc", "--liberty", str(ROOT / "lib" / f"sourceslew_hd_{TT}.lib"), "--verilog",
                     str(CALC / "ebufn_inv.v"), "--sdc", str(CALC / "ebufn_inv.sdc"), "--report", str(path)]) == 0


@pytest.mark.parametrize("make, text", [
    (lambda path: shutil.copyfile(ROOT / "README.md", path), "names no sourceslew command"),
    (calc_report, "names sourceslew calc"),
])
def test_a_report_over_a_file_that_characterise_did_not_write_is_refused(repository, capsys, monkeypatch, make,
                                                                         text):
    target = repository / "notes.md"
    make(target)
    before = target.read_bytes()
    capsys.readouterr()
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    assert characterise("--cells", "inv_1", "--corners", TT, "--out", "scratch", "--report", "notes.md") == 2
    one_line(capsys, f"--report: notes.md was not written by sourceslew characterise (its first line {text})")
    assert target.read_bytes() == before
    assert not (repository / "scratch").exists() and not (repository / "build").exists()


def test_the_readme_is_never_a_report(repository, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    assert characterise("--cells", "inv_1", "--corners", TT, "--out", "scratch", "--report", "README.md") == 2
    one_line(capsys, "--report: README.md was not written by sourceslew characterise")
    assert unchanged(repository)


def test_a_replay_into_the_sample_that_it_reads_is_refused(repository, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    assert characterise("--replay", "lib/sample", "--corners", TT) == 2
    one_line(capsys, f"--sample-out: lib/sample/sourceslew_hd_sample_{TT}.lib is the file that --replay reads")
    assert unchanged(repository)


def test_the_ci_replay_rewrites_its_own_sample(repository, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", made_up())
    options = ["--replay", "lib/sample", "--sample-out", "build/lib/sample", "--build", "build/sample",
               "--corners", TT, "--report", "build/sample/report.txt"]
    assert characterise(*options) == 0
    assert characterise("--workers", "2", *options) == 0, capsys.readouterr().err
    sample = repository / "build" / "lib" / "sample" / f"sourceslew_hd_sample_{TT}.lib"
    assert cells_of(sample) == configuration.load().build["sample_cells"]
    assert unchanged(repository)


def test_a_run_refused_for_a_missing_ngspice_creates_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    fresh = tmp_path / "fresh"
    assert characterise("--cells", "a21oi_1", "--corners", TT, "--build", str(fresh / "build"),
                        "--out", str(fresh / "lib"), "--sample-out", str(fresh / "sample"),
                        "--report", str(fresh / "report.txt")) == 2
    one_line(capsys, "ngspice is not on PATH")
    assert not fresh.exists()


def test_a_run_refused_for_its_report_creates_no_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", no_simulation)
    fresh = tmp_path / "fresh"
    (tmp_path / "report.txt").write_text("a report of another tool\n")
    assert characterise("--cells", "a21oi_1", "--corners", TT, "--build", str(fresh / "build"),
                        "--out", str(fresh / "lib"), "--sample-out", str(fresh / "sample"),
                        "--report", str(tmp_path / "report.txt")) == 2
    one_line(capsys, "--report:")
    assert not fresh.exists()


# rescale


def test_rescale_refuses_its_own_input(tmp_path, capsys):
    source = tmp_path / "copy.lib"
    shutil.copyfile(ROOT / "lib" / f"sourceslew_hd_{SS}.lib", source)
    assert cli.main(["rescale", "--in", str(source), "--out", str(tmp_path / "." / "copy.lib")]) == 2
    one_line(capsys, f"--out: {tmp_path / '.' / 'copy.lib'} is the file that --in reads")
    assert filecmp.cmp(source, ROOT / "lib" / f"sourceslew_hd_{SS}.lib", shallow=False)


@pytest.mark.parametrize("target", [f"lib/sourceslew_hd_{TT}.lib", "lib/sample/new.lib", "lib/new.lib"])
def test_rescale_refuses_a_file_under_lib(repository, capsys, target):
    assert cli.main(["rescale", "--in", f"lib/sourceslew_hd_{SS}.lib", "--out", target]) == 2
    one_line(capsys, f"--out: {target} lies under lib/")
    assert unchanged(repository)


def test_rescale_reruns_to_its_own_path_and_names_its_copy(tmp_path, capsys):
    source = ROOT / "lib" / f"sourceslew_hd_{TT}.lib"
    out = tmp_path / "ps_ff.lib"
    for _ in range(2):
        assert cli.main(["rescale", "--in", str(source), "--out", str(out)]) == 0, capsys.readouterr().err
    assert read_library(out).header.name == f"sourceslew_hd_{TT}_ps_ff"
    assert cli.main(["rescale", "--in", str(source), "--out", str(out), "--time-unit", "1ns",
                     "--capacitance-unit", "1pf"]) == 0
    assert read_library(out).header.name == f"sourceslew_hd_{TT}_ns_pf"
    assert read_library(source).header.name == f"sourceslew_hd_{TT}"


def test_opensta_reads_a_rescaled_copy_beside_its_source(tmp_path, capsys):
    source = ROOT / "lib" / f"sourceslew_hd_{TT}.lib"
    copy = tmp_path / "ps_ff.lib"
    assert cli.main(["rescale", "--in", str(source), "--out", str(copy)]) == 0
    script = tmp_path / "both.tcl"
    script.write_text(f"read_liberty {source}\nread_liberty {copy}\n"
                      f"puts \"found [llength [get_libs sourceslew_hd_{TT}]]\"\nexit\n")
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=300)
    assert "found 1" in result.stdout.splitlines(), result.stdout + result.stderr


def test_rescale_over_a_library_of_characterise_is_refused(tmp_path, capsys):
    target = tmp_path / "tt.lib"
    shutil.copyfile(ROOT / "lib" / f"sourceslew_hd_{TT}.lib", target)
    assert cli.main(["rescale", "--in", str(ROOT / "lib" / f"sourceslew_hd_{SS}.lib"), "--out", str(target)]) == 2
    one_line(capsys, f"--out: {target} was not written by sourceslew rescale (its first comment names sourceslew "
                     "characterise)")
    assert filecmp.cmp(target, ROOT / "lib" / f"sourceslew_hd_{TT}.lib", shallow=False)


# calc


def calc(liberty, *options):
    return cli.main(["calc", "--liberty", str(liberty), "--verilog", str(CALC / "ebufn_inv.v"),
                     "--sdc", str(CALC / "ebufn_inv.sdc"), *options])


@pytest.mark.parametrize("option", ["--report", "--json", "--sdf"])
def test_calc_refuses_to_write_over_the_library_it_reads(tmp_path, capsys, option):
    liberty = tmp_path / "tt.lib"
    shutil.copyfile(ROOT / "lib" / f"sourceslew_hd_{TT}.lib", liberty)
    assert calc(liberty, option, str(liberty)) == 2
    one_line(capsys, f"{option}: {liberty} is the file that --liberty reads")
    assert filecmp.cmp(liberty, ROOT / "lib" / f"sourceslew_hd_{TT}.lib", shallow=False)


def test_calc_reruns_its_report_and_json_to_their_own_paths(repository, tmp_path, capsys):
    report, written = tmp_path / "calc.txt", tmp_path / "calc.json"
    for _ in range(2):
        assert calc(ROOT / "lib" / f"sourceslew_hd_{TT}.lib", "--report", str(report), "--json", str(written)) == 0, \
            capsys.readouterr().err
    assert report.read_text().startswith("Timing report, written by `sourceslew calc --liberty ")
    assert json.loads(written.read_text())["endpoints"]
    record = json.loads((repository / "build" / "written.json").read_text())
    assert record == {str(written.resolve()): "calc"}


def test_calc_reruns_its_sdf_to_its_own_path_and_records_it(repository, tmp_path, capsys):
    written = tmp_path / "calc.sdf"
    for _ in range(2):
        assert calc(ROOT / "lib" / f"sourceslew_hd_{TT}.lib", "--report", str(tmp_path / "calc.txt"), "--sdf",
                    str(written)) == 0, capsys.readouterr().err
    assert written.read_text().startswith('(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "ebufn_inv")\n')
    record = json.loads((repository / "build" / "written.json").read_text())
    assert record == {str(written.resolve()): "calc"}


@pytest.mark.parametrize("other", ["--report", "--json"])
def test_calc_sdf_on_the_path_of_another_output_is_refused(repository, tmp_path, capsys, other):
    target = tmp_path / "calc.out"
    assert calc(ROOT / "lib" / f"sourceslew_hd_{TT}.lib", other, str(target), "--sdf", str(target)) == 2
    one_line(capsys, f"--sdf: {target} is the {other} file as well")
    assert not target.exists() and not (repository / "build").exists()


def test_calc_sdf_over_a_file_that_it_did_not_record_is_refused(repository, tmp_path, capsys):
    target = tmp_path / "two_stage.sdf"
    shutil.copyfile(ROOT / "tests" / "cases" / "sdf" / "hand" / "two_stage.sdf", target)
    assert calc(ROOT / "lib" / f"sourceslew_hd_{TT}.lib", "--sdf", str(target)) == 2
    one_line(capsys, f"--sdf: {target} was not written by sourceslew calc (the record of written files names no "
                     "sourceslew command)")
    assert filecmp.cmp(target, ROOT / "tests" / "cases" / "sdf" / "hand" / "two_stage.sdf", shallow=False)


def test_calc_json_over_a_file_that_it_did_not_record_is_refused(repository, tmp_path, capsys):
    target = tmp_path / "chain.json"
    shutil.copyfile(CALC / "opensta" / f"chain.{TT}.json", target)
    assert calc(ROOT / "lib" / f"sourceslew_hd_{TT}.lib", "--json", str(target)) == 2
    one_line(capsys, f"--json: {target} was not written by sourceslew calc (the record of written files names no "
                     "sourceslew command)")
    assert filecmp.cmp(target, CALC / "opensta" / f"chain.{TT}.json", shallow=False)


def test_calc_json_recorded_for_another_subcommand_is_refused(repository, tmp_path, capsys):
    target = tmp_path / "calc.json"
    (repository / "build").mkdir()
    (repository / "build" / "written.json").write_text(json.dumps({str(target.resolve()): "trial"}))
    target.write_text("{}\n")
    assert calc(ROOT / "lib" / f"sourceslew_hd_{TT}.lib", "--json", str(target)) == 2
    one_line(capsys, "(the record of written files names sourceslew trial)")


@pytest.mark.parametrize("text", ["{", "[]", '{"a": 1}'])
def test_a_garbled_record_is_refused(repository, tmp_path, capsys, text):
    (repository / "build").mkdir()
    (repository / "build" / "written.json").write_text(text)
    assert calc(ROOT / "lib" / f"sourceslew_hd_{TT}.lib", "--json", str(tmp_path / "new.json")) == 2
    one_line(capsys, "build/written.json is not a record of written files")
    assert not (tmp_path / "new.json").exists()


def test_calc_report_over_another_commands_report_is_refused(repository, capsys):
    assert calc(ROOT / "lib" / f"sourceslew_hd_{TT}.lib", "--report", "reports/characterise.txt") == 2
    one_line(capsys, "--report: reports/characterise.txt was not written by sourceslew calc (its first line names "
                     "sourceslew characterise)")
    assert unchanged(repository)


# the studies, the trial and reference


def finishing(lines_of):
    """A study's run that writes its title as its report."""
    from sourceslew.studies import finish

    def run(*arguments, **options):
        title, report = lines_of(arguments)
        finish([title], report)
        return []

    return run


STUDY_RUNS = {
    "pincap": ("sourceslew.studies.pincap", lambda arguments: (arguments[7], arguments[6])),
    "limits": ("sourceslew.studies.limits", lambda arguments: (arguments[7], arguments[6])),
    "disable": ("sourceslew.studies.disable", lambda arguments: (arguments[7], arguments[6])),
    "zload": ("sourceslew.studies.zload", lambda arguments: (arguments[7], arguments[6])),
    "otherload": ("sourceslew.studies.otherload", lambda arguments: (arguments[7], arguments[6])),
    "mapping": ("sourceslew.studies.mapping", lambda arguments: (arguments[6], arguments[5])),
    "dcalc": ("sourceslew.studies.dcalc", lambda arguments: (arguments[5], arguments[4])),
}


@pytest.mark.parametrize("name", list(STUDY_RUNS))
def test_a_study_reruns_its_report_to_its_own_path_and_no_other(tmp_path, capsys, monkeypatch, name):
    module, lines_of = STUDY_RUNS[name]
    monkeypatch.setattr(f"{module}.run", finishing(lines_of))
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / "report.json").write_text("{}\n")
    extra = {"zload": ["--signoff", str(signoff)]}.get(name, [])
    report = tmp_path / "study.txt"

    def study(path):
        return cli.main(["study", name, "--corners", TT, "--build", str(tmp_path / "build"), "--report", str(path),
                         *extra])

    assert study(report) == 0 and study(report) == 0, capsys.readouterr().err
    assert f"written by `sourceslew study {name}` at commit " in report.read_text().splitlines()[0]
    capsys.readouterr()

    other = tmp_path / "other.txt"
    other.write_text(report.read_text().replace(f"study {name}", "study nothing"))
    before = other.read_text()
    assert study(other) == 2
    one_line(capsys, f"--report: {other} was not written by sourceslew study {name} (its first line names "
                     "sourceslew study nothing)")
    assert other.read_text() == before


def test_a_study_writes_its_default_report_whatever_an_older_one_says(repository, capsys, monkeypatch):
    monkeypatch.setattr("sourceslew.studies.pincap.run", finishing(lambda arguments: (arguments[7], arguments[6])))
    report = repository / "build" / "studies" / "pincap.txt"
    report.parent.mkdir(parents=True)
    report.write_text("pin capacitance study, commit 375cb426f395\n")
    assert cli.main(["study", "pincap", "--corners", TT]) == 0, capsys.readouterr().err
    assert "written by `sourceslew study pincap`" in report.read_text()


def test_the_trial_reruns_its_report_to_its_own_path(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sourceslew.characterise.trial.run", lambda *arguments: (["trial lines"], True))
    report = tmp_path / "steps.txt"
    for _ in range(2):
        assert cli.main(["trial", "--corners", TT, "--build", str(tmp_path / "build"), "--report", str(report)]) == 0
    assert report.read_text().startswith("Step control trial, written by `sourceslew trial --corners")
    capsys.readouterr()
    notes = tmp_path / "notes.txt"
    notes.write_text("Characterisation report, written by `sourceslew characterise`\n")
    assert cli.main(["trial", "--corners", TT, "--build", str(tmp_path / "build"), "--report", str(notes)]) == 2
    one_line(capsys, f"--report: {notes} was not written by sourceslew trial")


def test_study_mapping_without_yosys_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = cli.main(["study", "mapping", "--corners", TT, "--build", str(tmp_path / "build"),
                       "--report", str(tmp_path / "mapping.txt")])
    assert status == 2
    one_line(capsys, "yosys is not on PATH")
    assert not (tmp_path / "build").exists() and not (tmp_path / "mapping.txt").exists()


def test_dcalc_cases_are_not_written_over_a_file_of_another_writer(tmp_path):
    from sourceslew.studies.dcalc_cases import CasesError, write_cases

    corner = tmp_path / "cases" / TT
    corner.mkdir(parents=True)
    (corner / "inv_1.sdc").write_text("# constraints of another writer\n")
    with pytest.raises(CasesError, match=r"inv_1\.sdc was not written by `sourceslew study dcalc --write-cases`"):
        write_cases(configuration.load(), ROOT / "lib", tmp_path / "cases")
    assert [path.name for path in corner.iterdir()] == ["inv_1.sdc"]
    assert not (tmp_path / "cases" / SS).exists()


def test_dcalc_cases_are_not_written_when_the_report_is_refused(tmp_path, capsys):
    notes = tmp_path / "notes.txt"
    notes.write_text("notes\n")
    assert cli.main(["study", "dcalc", "--write-cases", "--cases", str(tmp_path / "cases"), "--build",
                     str(tmp_path / "build"), "--report", str(notes)]) == 2
    one_line(capsys, f"--report: {notes} was not written by sourceslew study dcalc")
    assert not (tmp_path / "cases").exists() and not (tmp_path / "build").exists()
