import re
from pathlib import Path

import pytest

from sourceslew import cli
from sourceslew.liberty.model import Cell, Header, Library, Pin, Table, TimingGroup
from sourceslew.liberty.reader import read_library
from sourceslew.liberty.writer import THRESHOLDS, write_library
from sourceslew.studies import mapping

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mapping"
DESIGN, CONSTRAINTS = CASES / "addsel.v", CASES / "addsel.sdc"
SAMPLE = ROOT / "lib" / "sample" / "sourceslew_hd_sample_tt_025C_1v80.lib"

REPORT = """ time 1ns
 capacitance 1pF
@report max
Startpoint: a[1] (input port clocked by virtual)
Endpoint: y[7] (output port clocked by virtual)
Path Group: virtual
Path Type: max

   0.0700    1.1655 ^ _246_/Y (sky130_fd_sc_hd__nand2_1)
             1.1655   data arrival time
@report min
Startpoint: s (input port clocked by virtual)
Endpoint: y[1] (output port clocked by virtual)
Path Group: virtual
Path Type: min

             0.0626   data arrival time
@end
"""


def test_report_read_in_seconds():
    worst, best = mapping.parse_report(REPORT)
    assert (worst.delay, worst.startpoint, worst.endpoint) == ("max", "a[1]", "y[7]")
    assert worst.arrival == pytest.approx(1.1655e-9, rel=1e-12)
    assert (best.delay, best.startpoint, best.endpoint) == ("min", "s", "y[1]")
    assert best.arrival == pytest.approx(0.0626e-9, rel=1e-12)


def test_report_in_picoseconds():
    worst, _ = mapping.parse_report(REPORT.replace("time 1ns", "time 1ps"))
    assert worst.arrival == pytest.approx(1.1655e-12, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (("@report min\n", "Warning 1211: mapped.v line 3, module sky130_fd_sc_hd__x not found.\n@report min\n"),
     "Warning 1211"),
    (("@end\n", ""), "before the end"),
    (("@report min", "@report mid"), "no min path"),
    (("             0.0626   data arrival time\n", "No paths found.\n"), "min report holds no whole path"),
    (("Path Type: max", "Path Type: min"), "max report holds no whole path"),
    ((" time 1ns\n", ""), "no time unit"),
    ((" time 1ns", " time 3ns"), "time_unit"),
])
def test_a_garbled_or_incomplete_report_fails(change, message):
    with pytest.raises(ValueError, match=message):
        mapping.parse_report(REPORT.replace(*change))


WARNING = "Warning 1211: mapped.v line 3, module sky130_fd_sc_hd__x not found."


@pytest.mark.parametrize("count, message", [
    (1, f"OpenSTA: {WARNING}"),
    (2, f"OpenSTA: {WARNING} (and 1 more)"),
])
def test_a_warning_is_reported_with_the_count_of_the_others(count, message):
    with pytest.raises(mapping.MappingError) as caught:
        mapping.parse_report(REPORT.replace("@report min\n", f"{WARNING}\n" * count + "@report min\n"))
    assert str(caught.value) == message


def test_an_input_the_function_ignores_needs_no_arc():
    assert mapping.dependencies(Pin("Y", "output", function="A | (A & B)")) == {"A"}
    assert mapping.dependencies(Pin("Y", "output", function="!((A1&A2)|B1)")) == {"A1", "A2", "B1"}
    assert mapping.dependencies(Pin("Z", "output", function="A", three_state="TE_B")) == {"A", "TE_B"}


def table():
    return Table([5e-12, 5e-11], [5e-16, 5e-15], [[1e-11, 2e-11], [3e-11, 4e-11]])


def nand(arcs=("A", "B")):
    timing = [TimingGroup(pin, "negative_unate", "combinational", table(), table(), table(), table())
              for pin in arcs]
    return Cell("sky130_fd_sc_hd__nand2_1", 3.75, [Pin("A", "input", 2e-15), Pin("B", "input", 2e-15),
                                                   Pin("Y", "output", function="!(A&B)", timing=timing)])


def ebufn(arcs=(("A", "combinational"), ("TE_B", "three_state_enable"), ("TE_B", "three_state_disable"))):
    timing = [TimingGroup(pin, "positive_unate" if kind != "three_state_enable" else "negative_unate", kind,
                          table(), table(), table(), table()) for pin, kind in arcs]
    return Cell("sky130_fd_sc_hd__ebufn_2", 11.26, [
        Pin("A", "input", 1.3e-15), Pin("TE_B", "input", 3.3e-15),
        Pin("Z", "output", 3.2e-15, function="A", three_state="TE_B", timing=timing)])


def library(*cells):
    header = Header("test", "tt_025C_1v80", 1.0, 1.8, 25.0, dict.fromkeys(THRESHOLDS, 50.0), 1.0, 1.5e-9)
    return Library(header, list(cells))


def test_netlist_checks():
    whole = library(nand())
    assert mapping.check_netlist({"u1": ("sky130_fd_sc_hd__nand2_1", {"A", "B", "Y"})}, whole) == []
    assert mapping.check_netlist({}, whole) == ["the design mapped to no cell"]
    unmapped = mapping.check_netlist({"u1": ("$_AND_", {"A", "B", "Y"})}, whole)
    assert unmapped == ["instance u1 is a $_AND_, which the library does not hold"]
    untimed = mapping.check_netlist({"u1": ("sky130_fd_sc_hd__nand2_1", {"A", "B", "Y"}),
                                     "u2": ("sky130_fd_sc_hd__nand2_1", {"A", "B", "Y"})}, library(nand(["A"])))
    assert untimed == ["sky130_fd_sc_hd__nand2_1 B has no arc to Y (2 instances, first u1)"]


@pytest.mark.parametrize("arcs, problems", [
    ((("A", "combinational"), ("TE_B", "three_state_enable"), ("TE_B", "three_state_disable")), []),
    ((("A", "combinational"),), ["sky130_fd_sc_hd__ebufn_2 TE_B has no arc to Z (1 instances, first u1)"]),
    ((("TE_B", "three_state_enable"), ("TE_B", "three_state_disable")),
     ["sky130_fd_sc_hd__ebufn_2 A has no arc to Z (1 instances, first u1)"]),
    ((("A", "combinational"), ("TE_B", "three_state_enable")),
     ["sky130_fd_sc_hd__ebufn_2 TE_B has no arc to Z (three_state_disable) (1 instances, first u1)"]),
    ((("A", "combinational"), ("TE_B", "three_state_disable")),
     ["sky130_fd_sc_hd__ebufn_2 TE_B has no arc to Z (three_state_enable) (1 instances, first u1)"]),
])
def test_z_of_a_mapped_three_state_cell_depends_on_a_and_te_b(arcs, problems):
    instances = {"u1": ("sky130_fd_sc_hd__ebufn_2", {"A", "TE_B", "Z"})}
    assert mapping.check_netlist(instances, library(nand(), ebufn(arcs))) == problems


def study(tmp_path, library_path, design=DESIGN, top="addsel"):
    return mapping.study_library(library_path, design, top, CONSTRAINTS, tmp_path / "run")


def test_the_committed_sample_maps_and_is_timed(tmp_path):
    outcome = study(tmp_path, SAMPLE)
    assert outcome.ok, outcome.problems
    assert set(outcome.cells) <= {cell.name for cell in read_library(SAMPLE).cells}
    worst, best = outcome.paths
    assert worst.delay == "max" and best.delay == "min" and worst.arrival > best.arrival > 0
    assert re.match(r"  calculator against OpenSTA: \d+ stages and \d+ endpoint arrivals, 0 missed",
                    outcome.calculator[0])


def test_the_kit_s_own_library_maps_and_is_timed_from_pdk_root(tmp_path):
    from sourceslew.characterise.kit import Kit
    from sourceslew.config import load

    kit_library = Kit(**load(ROOT / "config" / "library.toml").kit).liberty_path("tt_025C_1v80")
    outcome = study(tmp_path, kit_library)
    assert outcome.ok, outcome.problems
    assert outcome.library_cells > 400 and len(outcome.cells) > 3
    assert re.match(r"  calculator against OpenSTA: \d+ stages and 36 endpoint arrivals, 0 missed",
                    outcome.calculator[0]), outcome.calculator
    assert re.fullmatch(r"  wall time: the calculator \d+\.\d\d s to read, bind and time the mapped netlist, "
                        r"OpenSTA \d+\.\d\d s to read, link and report its worst and best path", outcome.calculator[1])
    assert outcome.library == kit_library and ROOT not in kit_library.parents


@pytest.mark.parametrize("corners, text", [
    ("nokit_1v80", "Liberty missing from kit 'sky130A': "),
    ("tt_025C_1v80,tt_025C_1v80", "--kit-corners names tt_025C_1v80 twice"),
])
def test_a_kit_corner_that_is_not_shipped_or_named_twice_is_one_line(tmp_path, capsys, corners, text):
    status = cli.main(["study", "mapping", "--kit-corners", corners, "--corners", "tt_025C_1v80",
                       "--build", str(tmp_path / "build"), "--report", str(tmp_path / "mapping.txt")])
    error = capsys.readouterr().err.splitlines()
    assert status == 2 and len(error) == 1 and text in error[0], error
    assert not (tmp_path / "build").exists() and not (tmp_path / "mapping.txt").exists()


@pytest.fixture(scope="module")
def mapped_sample(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    return study(folder, SAMPLE), folder / "run"


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("factor, missed", [(1.013, True), (1.007, False), (0.987, True), (0.993, False)])
def test_the_calculator_s_arrivals_are_held_to_opensta_s_paths(mapped_sample, which, factor, missed):
    # a worst and a best path well above 50 ps, so the bound is 1% of OpenSTA's arrival; the factors
    # stay 0.3% off it on either side, because OpenSTA prints the arrival to 0.1 ps (-digits 4 in ns)
    outcome, folder = mapped_sample
    paths = [mapping.TimedPath(path.delay, path.startpoint, path.endpoint, path.arrival) for path in outcome.paths]
    assert min(path.arrival for path in paths) > 50e-12
    paths[which].arrival *= factor
    _, problems = mapping.calculator_half(SAMPLE, folder / "mapped.v", "addsel", CONSTRAINTS, folder, paths)
    assert bool(problems) is missed, problems


def test_a_library_holding_a_three_state_cell_maps_and_is_timed(tmp_path, three_state_libraries):
    path = three_state_libraries["tt_025C_1v80"]
    cells = {cell.name for cell in read_library(path).cells}
    assert "sky130_fd_sc_hd__ebufn_2" in cells
    outcome = study(tmp_path, path)
    assert outcome.ok, outcome.problems
    assert outcome.library_cells == len(cells) and set(outcome.cells) <= cells
    worst, best = outcome.paths
    assert worst.arrival > best.arrival > 0


def test_a_three_state_instance_links_and_is_timed_with_no_warning(tmp_path, three_state_libraries):
    # Yosys and ABC leave ebufn_2 unused, so OpenSTA is given a netlist that holds one
    worst, best = mapping.time_netlist(three_state_libraries["tt_025C_1v80"], CASES / "tristate.v", "tristate",
                                       CASES / "tristate.sdc", tmp_path)
    assert worst.startpoint in ("a", "en_n") and (worst.endpoint, best.endpoint) == ("y", "y")
    assert worst.arrival > best.arrival > 0


def without_b1(folder):
    model = read_library(SAMPLE)
    cell = next(cell for cell in model.cells if cell.name == "sky130_fd_sc_hd__a21oi_1")
    output = next(pin for pin in cell.pins if pin.name == "Y")
    output.timing = [timing for timing in output.timing if timing.related_pin != "B1"]
    return write_library(model, folder / "no_b1.lib")


def test_a_mapped_cell_with_an_arc_removed_fails(tmp_path):
    outcome = study(tmp_path, without_b1(tmp_path))
    assert outcome.cells.get("sky130_fd_sc_hd__a21oi_1"), "the design no longer maps onto a21oi_1"
    assert len(outcome.problems) == 1 and "a21oi_1 B1 has no arc to Y" in outcome.problems[0]


def test_a_design_that_maps_to_no_cell_fails(tmp_path):
    outcome = study(tmp_path, SAMPLE, CASES / "wires.v", "wires")
    assert outcome.problems == ["the design mapped to no cell"]


def test_a_library_that_abc_cannot_read_fails(tmp_path):
    # one template without an index for every table, as the writer wrote before it wrote one a size
    text = re.sub(r"lu_table_template \(delay_\d+_\d+\) \{[^}]*\}\n", "", SAMPLE.read_text())
    text = re.sub(r'"delay_\d+_\d+"', '"delay_template"', text)
    text = text.replace("  cell (", "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition ;\n"
                        "    variable_2 : total_output_net_capacitance ;\n  }\n  cell (", 1)
    path = tmp_path / "one_template.lib"
    path.write_text(text)
    assert read_library(path).cells
    outcome = study(tmp_path, path)
    assert len(outcome.problems) == 1 and outcome.problems[0].startswith("Yosys failed")


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.map_design(SAMPLE, DESIGN, "addsel", tmp_path / "run")


def test_a_missing_sample_library_stops_the_study_on_one_line(tmp_path, capsys):
    status = cli.main(["study", "mapping", "--sample-dir", str(tmp_path), "--corners", "tt_025C_1v80",
                       "--build", str(tmp_path / "build"), "--report", str(tmp_path / "mapping.txt")])
    assert status == 2
    assert capsys.readouterr().err == f"sourceslew: {tmp_path}/sourceslew_hd_sample_tt_025C_1v80.lib is missing\n"


def test_the_study_reports_each_library_and_fails_on_a_miss(tmp_path, capsys):
    broken = without_b1(tmp_path)
    report = tmp_path / "mapping.txt"
    missed = mapping.run([SAMPLE, broken], DESIGN, "addsel", CONSTRAINTS, tmp_path / "build", report, "mapping study")
    lines = report.read_text().splitlines()
    assert [outcome.library for outcome in missed] == [broken]
    assert lines[0] == "mapping study" and lines[-1] == "2 libraries, 1 missed"
    assert sum(line.startswith("  worst path ") for line in lines) == 1
    [miss] = [line for line in lines if line.startswith("  MISS ")]
    assert miss.startswith("  MISS sky130_fd_sc_hd__a21oi_1 B1 has no arc to Y (")


def test_a_stage_off_report_dcalc_fails_the_calculator_half(mapped_sample, monkeypatch):
    outcome, folder = mapped_sample
    real = mapping.dcalc.collect

    def off(*arguments):
        stages, twice, records, pairs, arrivals = real(*arguments)
        key = min(stages)
        stages[key] = mapping.dcalc.Values(stages[key].delay * 1.02 + 1e-12, stages[key].slew)
        return stages, twice, records, pairs, arrivals

    monkeypatch.setattr(mapping.dcalc, "collect", off)
    lines, problems = mapping.calculator_half(SAMPLE, folder / "mapped.v", "addsel", CONSTRAINTS, folder,
                                              outcome.paths)
    assert len(problems) == 1 and "delay" in problems[0] and "1 missed" in lines[0], problems
