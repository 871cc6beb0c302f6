"""The SDF read-back study: its SDF parser on a hand-written SDF and on garbled ones, its reading of
OpenSTA's output, its bounds, a merged IOPATH on mux2i_1 S, the writer's planted faults and its
refusals."""

import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from sourceslew import cli
from sourceslew.studies import dcalc
from sourceslew.studies import sdf as study
from sourceslew.timing import sdf
from sourceslew.timing.netlist import read_verilog

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "lib" / "sourceslew_hd_tt_025C_1v80.lib"
OWN = ROOT / "tests" / "cases" / "sdf"
HAND = OWN / "hand"
TEXT = (HAND / "two_stage.sdf").read_text()
NS = Decimal("1e-9")

# the arrivals at y of the hand-written SDF, added by hand: the start (a at 0.1 ns, b at 0 in the SDC)
# and the sum of the written values along the path
HAND_SUMS = {
    ("rise", "max"): ("0.1", "0.065"),   # a rises, u1 Y falls 0.015 later, u2 Y rises 0.050 after that
    ("fall", "max"): ("0.1", "0.066"),   # a falls, u1 Y rises 0.030 later, u2 Y falls 0.036 after that
    ("rise", "min"): ("0", "0.001"),     # b falls, u2 Y rises 0.001 later
    ("fall", "min"): ("0", "0.003"),     # b rises, u2 Y falls 0.003 later
}


def hand_calculation():
    return dcalc.timed(TT, HAND / "two_stage.v", "two_stage", HAND / "two_stage.sdc")


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    """OpenSTA's output of sdf.tcl on the hand-written SDF, with the case's calculation."""
    folder = tmp_path_factory.mktemp("hand")
    rows = [("two_stage", HAND / "two_stage.v", "two_stage", HAND / "two_stage.sdc", HAND / "two_stage.sdf")]
    text = study.run_opensta(TT, rows, folder, 6)
    calculation, netlist, libraries = hand_calculation()
    return text, calculation, netlist, libraries


def parsed(text=TEXT, design="two_stage", unit="1ns"):
    return study.read_sdf(text, "two_stage.sdf", design, unit)


# the hand-written SDF


def test_the_hand_written_sdf_is_read_value_by_value():
    found = parsed()
    assert found.header == {"SDFVERSION": "3.0", "DESIGN": "two_stage", "PROGRAM": "written by hand", "VERSION": "1",
                            "DIVIDER": "/", "TIMESCALE": "1ns"}
    assert found.places == 6
    assert [(cell.instance, cell.cell) for cell in found.cells.values()] == [
        ("u1", "sky130_fd_sc_hd__inv_1"), ("u2", "sky130_fd_sc_hd__nand2_1")]
    [a, b] = found.cells["u2"].iopaths
    assert (a.from_pin, a.to_pin, a.edge, b.from_pin) == ("A", "Y", None, "B")
    assert a.values == {"01": {"min": Decimal("0.040000"), "max": Decimal("0.050000")},
                        "10": {"min": Decimal("0.025000"), "max": Decimal("0.036000")}}


def test_opensta_reports_the_arrivals_added_by_hand(hand_run):
    text, calculation, _, _ = hand_run
    written, problems = study.written_values(parsed(), study.arc_slots(calculation))
    assert not problems
    head, cases = study.sections(text)
    assert dcalc.time_scale(head) == NS
    for (edge, delay_pass), (start, values) in HAND_SUMS.items():
        path = study.parse_path(cases["two_stage"][f"arrival y {edge} {delay_pass}"], "test", "y")
        total, missing = study.written_sum(path, written, study.arc_slots(calculation), delay_pass)
        assert missing is None
        # OpenSTA prints the start of 0.1 ns as its single-precision value, 0.099999994
        assert abs(path.start - Decimal(start)) <= study.single_step(path.start, NS)
        assert total - path.start == Decimal(values)
        expected = Decimal(start) + Decimal(values)
        assert abs(path.arrival - expected) <= study.arrival_bound(6, len(path.steps()), path.arrival, NS)
    assert study.parse_annotation(cases["two_stage"]["annotated"], "test") == (3, 3, [])
    assert not study.warnings(cases["two_stage"])


@pytest.mark.parametrize("old, new, message", [
    ("\n)\n", "\n", "a group that is never closed"),
    ("(0.020000::0.030000)", "(0.020000:0.030000)", "is not a (min::max) triple"),
    ("(0.020000::0.030000)", "(0.02::0.030000)", "0.02 is not written with 6 decimals"),
    ("(0.020000::0.030000)", "(0.02x000::0.030000)", "'0.02x000' is not a number"),
    ('(CELLTYPE "sky130_fd_sc_hd__inv_1")', "(CELLTYPE sky130_fd_sc_hd__inv_1)", "is not a quoted string"),
    ("(IOPATH B Y", "(INTERCONNECT B Y", "unparsed entry in ABSOLUTE"),
    ('(IOPATH B Y (0.001000::0.002000) (0.003000::0.004000))',
     '(IOPATH B Y (0.001000::0.002000) (0.003000::0.004000) ())', "an IOPATH with 3 delays, not 2 or 6"),
    ('(IOPATH B Y (0.001000::0.002000) (0.003000::0.004000))', "(IOPATH B Y () ())", "an IOPATH with no value"),
    ("(IOPATH A Y (0.020000", "(IOPATH (anyedge A) Y (0.020000", "unparsed IOPATH input"),
    (' (VERSION "1")\n', "", "no VERSION in its place in the header"),
    ("(DIVIDER /)", "(DIVIDER .)", "DIVIDER ., not /"),
    ('"3.0"', '"2.1"', "SDFVERSION '2.1', not 3.0"),
    ("\n)\n", "\n)\n(DELAYFILE)\n", "not one DELAYFILE group"),
    ("(INSTANCE u1)", "(INSTANCE u1) (INSTANCE u9)", "a CELL is not CELLTYPE, INSTANCE and one DELAY"),
    ("(DELAY\n   (ABSOLUTE", "(DELAY\n   (INCREMENT", "a DELAY is not one ABSOLUTE group"),
])
def test_a_garbled_sdf_fails(old, new, message):
    assert old in TEXT
    with pytest.raises(study.SdfError, match=re.escape(message)):
        parsed(TEXT.replace(old, new, 1))


def test_an_sdf_of_another_design_fails():
    with pytest.raises(study.SdfError, match="the SDF is of design two_stage, not chain_first"):
        parsed(design="chain_first")
    other = read_verilog(ROOT / "tests" / "cases" / "dcalc" / "tt_025C_1v80" / "chain_first.v", "chain_first")
    with pytest.raises(study.SdfError, match="CELL of instance u2 is a sky130_fd_sc_hd__nand2_1, the netlist's a "
                                             "sky130_fd_sc_hd__a21oi_1"):
        study.check_instances(parsed(), other, "two_stage.sdf")


@pytest.mark.parametrize("written, library", [("1ns", "1ps"), ("1ps", "1ns"), ("10ps", "1ps")])
def test_a_timescale_that_disagrees_with_the_library_fails(written, library):
    text = TEXT.replace("(TIMESCALE 1ns)", f"(TIMESCALE {written})")
    with pytest.raises(study.SdfError, match=f"TIMESCALE {written} disagrees with the library's time_unit {library}"):
        parsed(text, unit=library)


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:text.index(" (CELL\n  (CELLTYPE \"sky130_fd_sc_hd__nand2_1\")")] + ")\n",
     "instance u2 of the netlist has no CELL"),
    (lambda text: text.replace("(INSTANCE u2)", "(INSTANCE u3)"),
     "CELL of instance u3, which the netlist does not hold"),
])
def test_every_instance_needs_its_cell_and_every_cell_an_instance(change, message):
    netlist = read_verilog(HAND / "two_stage.v", "two_stage")
    with pytest.raises(study.SdfError, match=message):
        study.check_instances(parsed(change(TEXT)), netlist, "two_stage.sdf")
    study.check_instances(parsed(), netlist, "two_stage.sdf")


def test_a_second_cell_of_one_instance_fails():
    cell = TEXT[TEXT.index(" (CELL\n"):TEXT.index(" (CELL\n  (CELLTYPE \"sky130_fd_sc_hd__nand2_1\")")]
    with pytest.raises(study.SdfError, match="a second CELL of instance u1"):
        parsed(TEXT.replace(cell, cell + cell))


# the written values against the calculator's arcs


@pytest.fixture(scope="module")
def mux():
    calculation, netlist, libraries = dcalc.timed(TT, OWN / "mux2i_s.v", "mux2i_s", OWN / "mux2i_s.sdc")
    return calculation, netlist, libraries


def mux_text(calculation):
    return sdf.write(calculation, "sourceslew", "0.1")


def merged(text, source="S", sink="Y"):
    """The SDF with the two entries of one pin pair merged into one for both input edges, each slot the
    early pass's smallest and the late pass's largest of the two."""
    lines = text.splitlines()
    found = [line for line in lines if re.search(rf"\(IOPATH \((pos|neg)edge {source}\) {sink} ", line)]
    values = [re.findall(r"\((-?[\d.]+)::(-?[\d.]+)\)", line) for line in found]
    slots = [f"({min(rise[0], fall[0], key=Decimal)}::{max(rise[1], fall[1], key=Decimal)})"
             for rise, fall in zip(*values)]
    entry = f"    (IOPATH {source} {sink} {' '.join(slots)})"
    return "\n".join(line for line in lines if line not in found[1:]).replace(found[0], entry) + "\n"


def test_an_entry_for_both_edges_stands_for_each_edge_the_calculator_times(mux):
    calculation = mux[0]
    slots = study.arc_slots(calculation)
    written, problems = study.written_values(parsed(merged(mux_text(calculation)), "mux2i_s"), slots)
    assert not problems
    assert {key[3] for key in written if key[:3] == ("u1", "S", "Y")} == {"rise", "fall"}
    assert written["u1", "S", "Y", "rise", "01", "max"] == written["u1", "S", "Y", "fall", "01", "max"]
    # A0 reaches Y falling only from a rising A0, so its entry stands for that edge alone
    assert {key[3] for key in written if key[:3] == ("u1", "A0", "Y") and key[4] == "10"} == {"rise"}


def test_an_entry_written_twice_or_for_no_arc_is_a_problem(mux):
    calculation = mux[0]
    text = mux_text(calculation).replace(
        "    (IOPATH A0 Y", "    (IOPATH (posedge A0) Y (0.100000::0.200000) (0.100000::0.200000))\n    (IOPATH A0 Y")
    lines = text.splitlines()
    edged = 1 + next(number for number, line in enumerate(lines) if "(posedge A0)" in line)
    plain = 1 + next(number for number, line in enumerate(lines) if "(IOPATH A0 Y" in line)
    _, problems = study.written_values(parsed(text, "mux2i_s"), study.arc_slots(calculation))
    # A0 is negative_unate, so a rising A0 reaches no 01 transition, and its 10 comes in both entries
    assert problems == [f"line {edged}: u1 A0->Y 01 from rise: written for no arc of the calculator",
                        f"line {plain}: u1 A0->Y rise->10 min: written twice",
                        f"line {plain}: u1 A0->Y rise->10 max: written twice"]


# OpenSTA's output


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("@end\n", ""), "OpenSTA stopped before the end marker"),
    (lambda text: text + "more\n", "unparsed line after the end marker"),
    (lambda text: "Warning: somewhere\n" + text, "OpenSTA: Warning: somewhere"),
    (lambda text: "stray\n" + text, "unparsed line 'stray' before the first marker"),
    (lambda text: text.replace("@case two_stage", "@case two_stage\n@case two_stage"), "case two_stage twice"),
    (lambda text: text.replace("@annotated", "@annotated\n@annotated"), "@annotated twice in case two_stage"),
    (lambda text: text.replace("@read_sdf", "@read_sdf now"), "unknown marker @read_sdf now"),
    (lambda text: text[text.index("@case"):], "no report_units section first"),
])
def test_a_garbled_run_of_opensta_stops_the_study(hand_run, change, message):
    with pytest.raises(study.SdfError, match=re.escape(message)):
        study.sections(change(hand_run[0]))


def test_a_warning_inside_a_case_is_kept_with_its_section(hand_run):
    text = hand_run[0].replace("@annotated\n", "Warning: two_stage.sdf line 9, something.\n@annotated\n")
    _, cases = study.sections(text)
    assert study.warnings(cases["two_stage"]) == ["read_sdf: Warning: two_stage.sdf line 9, something."]


@pytest.mark.parametrize("old, new, message", [
    ("cell arcs", "cell arc", "unparsed report_annotated_delay table"),
    ("Unannotated Arcs", "Annotated Arcs", "unparsed report_annotated_delay table"),
    ("Delay type", "Check type", "does not open with its table"),
])
def test_a_garbled_annotation_table_fails(hand_run, old, new, message):
    _, cases = study.sections(hand_run[0])
    lines = [line.replace(old, new) for line in cases["two_stage"]["annotated"]]
    with pytest.raises(study.SdfError, match=message):
        study.parse_annotation(lines, "test")


def test_an_unannotated_arc_is_listed_by_its_pins():
    lines = study.ANNOTATION_HEAD + ["cell arcs                            42          41           1",
                                     study.ANNOTATION_HEAD[2],
                                     "                                     42          41           1", "",
                                     "Unannotated Arcs", " delay              u6/B -> u6/Y "]
    assert study.parse_annotation(lines, "test") == (42, 41, [("u6/B", "u6/Y")])


@pytest.mark.parametrize("old, new, message", [
    ("u2/Y (sky130_fd_sc_hd__nand2_1)", "u2/Y sky130_fd_sc_hd__nand2_1", "unparsed line"),
    ("data arrival time", "data arival time", "unparsed line"),
    ("input external delay", "input delay", "unparsed line"),
    ("Endpoint: y", "Endpoint: x", "no path to y"),
    ("slack (MET)", "slack (OK)", "unparsed line"),
])
def test_a_garbled_path_fails(hand_run, old, new, message):
    _, cases = study.sections(hand_run[0])
    lines = [line.replace(old, new) for line in cases["two_stage"]["arrival y rise max"]]
    with pytest.raises(study.SdfError, match=re.escape(message)):
        study.parse_path(lines, "test", "y")


def test_no_path_found_is_no_path():
    assert study.parse_path(["No paths found.", ""], "test", "y") is None


# bounds


def test_the_single_precision_step_follows_the_arrival():
    # 7.8 ns lies between 2**-27 and 2**-26 s, where a float's step is 2**-50 s, 0.888 fs
    assert study.single_step(Decimal("7.8"), NS) == Decimal(2.0 ** -50) / NS
    assert study.single_step(Decimal("7800"), Decimal("1e-12")) == Decimal(2.0 ** -50) / Decimal("1e-12")
    assert study.single_step(Decimal("0"), NS) == 0
    bound = study.arrival_bound(6, 2, Decimal("7.8"), NS)
    assert bound == Decimal("0.000001") + 8 * Decimal(2.0 ** -50) / NS + Decimal("0.000000001")


def judged(calculation, netlist, libraries, text, section, unit="1ns", scale=NS):
    folder = Path(os.environ.get("TMPDIR", "/tmp"))
    case = study.Case(netlist.module, None, netlist.module, {})
    item = study.Written(case, calculation, netlist, dcalc.timed_pairs(netlist, libraries), text,
                         folder / f"{netlist.module}.sdf")
    tally = study.Tally()
    return study.judge_case(item, section, unit, scale, "ns_pf tt_025C_1v80", tally), tally


def moved(section, marker, amount):
    """The case's sections with the arrival of one report moved by amount (ns)."""
    lines = list(section[marker])
    number = next(number for number, line in enumerate(lines) if re.fullmatch(r" +[\d.]+   data arrival time", line))
    found = re.fullmatch(r"( +)([\d.]+)(   data arrival time)", lines[number])
    lines[number] = f"{found.group(1)}{Decimal(found.group(2)) + amount:.9f}{found.group(3)}"
    return {**section, marker: lines}


def test_an_arrival_past_its_bound_of_the_written_sum_is_a_miss(hand_run):
    text, calculation, netlist, libraries = hand_run
    _, cases = study.sections(text)
    section = cases["two_stage"]
    misses, tally = judged(calculation, netlist, libraries, TEXT, section)
    # the hand-written values are not the calculator's, so every value and arrival against it misses
    assert any(line.startswith("MISS ns_pf tt_025C_1v80 two_stage u1 A->Y fall->01 max: written 0.030000")
               for line in misses)
    assert not [line for line in misses if "the start and the" in line]
    assert tally.annotated == tally.arcs == 3
    path = study.parse_path(section["arrival y rise max"], "test", "y")
    written, _ = study.written_values(parsed(), study.arc_slots(calculation))
    total, _ = study.written_sum(path, written, study.arc_slots(calculation), "max")
    bound = study.arrival_bound(6, 2, path.arrival, NS)
    offset = path.arrival - total
    within, _ = judged(calculation, netlist, libraries, TEXT,
                       moved(section, "arrival y rise max", bound - offset - Decimal("0.000000001")))
    assert not [line for line in within if "the start and the" in line]
    past, _ = judged(calculation, netlist, libraries, TEXT,
                     moved(section, "arrival y rise max", bound - offset + Decimal("0.000000001")))
    assert [line for line in past if "the start and the" in line] == [
        "MISS ns_pf tt_025C_1v80 two_stage arrival y rise max: OpenSTA's "
        f"{total + bound + Decimal('0.000000001'):.9f} against {total}, the start and the 2 written values along "
        "its path"]


@pytest.mark.parametrize("case, source, sink, edge, moved_by", [
    # S rises at 0.5 ns: one entry gives Y's fall the slower delay of S falling, so y rises 41.065 ps later
    ("mux2i_s", "S", "Y", "rise", "0.041065"),
    # A rises at 0.5 ns: one entry gives SUM's rise the slower delay of A falling, so y falls 230.866 ps later
    ("fa_sum", "A", "SUM", "fall", "0.230866"),
])
def test_the_calculator_s_own_sdf_passes_and_a_merged_iopath_moves_the_arrival(tmp_path, case, source, sink, edge,
                                                                              moved_by):
    calculation, netlist, libraries = dcalc.timed(TT, OWN / f"{case}.v", case, OWN / f"{case}.sdc")
    text = mux_text(calculation)
    results = {}
    for name, body in (("plain", text), ("merged", merged(text, source, sink))):
        (tmp_path / f"{name}.sdf").write_text(body)
        (tmp_path / name).mkdir()
        rows = [(case, OWN / f"{case}.v", case, OWN / f"{case}.sdc", tmp_path / f"{name}.sdf")]
        _, cases = study.sections(study.run_opensta(TT, rows, tmp_path / name, 6))
        results[name] = cases[case]
    misses, tally = judged(calculation, netlist, libraries, text, results["plain"])
    assert misses == [] and tally.annotated == tally.arcs
    misses, _ = judged(calculation, netlist, libraries, merged(text, source, sink), results["merged"])
    assert any(line.startswith(f"MISS ns_pf tt_025C_1v80 {case} u1 {source}->{sink} rise->") for line in misses)
    late = {endpoint.edge: endpoint.late.arrival for endpoint in calculation.endpoints if endpoint.port == "y"}
    plain = study.parse_path(results["plain"][f"arrival y {edge} max"], "test", "y")
    wrong = study.parse_path(results["merged"][f"arrival y {edge} max"], "test", "y")
    assert abs(plain.arrival - study.in_units(late[edge], NS)) < Decimal("0.000002")
    assert abs(wrong.arrival - plain.arrival - Decimal(moved_by)) < Decimal("0.000001")
    assert [line for line in misses if f"arrival y {edge} max: OpenSTA's" in line and "the calculator's" in line]


# the writer's planted faults


def patched(tmp_path, fault):
    copy = tmp_path / "copy"
    for name in ("sourceslew", "config", "signoff"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    if fault is not None:
        if shutil.which("patch") is None:
            pytest.fail("patch is not on PATH, so the fault cannot be planted")
        applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


@pytest.mark.parametrize("fault, shows", [
    (None, None),
    ("sdf_halved", "MISS ns_pf tt_025C_1v80 chain_first u1 A->Y fall->01 max: written 0.024070 against the "
                   "calculator's 0.048140816"),
    ("sdf_min_max_swapped", "MISS ns_pf tt_025C_1v80 chain_first u7 A->COUT fall->10 max: written 0.292575 against "
                            "the calculator's 0.295646922"),
    ("sdf_neighbour", "MISS ns_pf tt_025C_1v80 chain_first u1 A->Y fall->01 max: written 0.181435 against the "
                      "calculator's 0.048140816"),
])
def test_each_writer_fault_makes_the_study_miss_and_the_clean_copy_passes(tmp_path, fault, shows):
    copy = patched(tmp_path, fault)
    cases = tmp_path / "cases" / "tt_025C_1v80"
    cases.mkdir(parents=True)
    for path in (ROOT / "tests" / "cases" / "dcalc" / "tt_025C_1v80").glob("chain_first.*"):
        shutil.copyfile(path, cases / path.name)
    report = tmp_path / "sdf.txt"
    command = [sys.executable, "-m", "sourceslew.cli", "study", "sdf", "--corners", "tt_025C_1v80",
               "--lib-dir", str(ROOT / "lib"), "--cases", str(tmp_path / "cases"), "--sdf-cases", str(OWN),
               "--design", str(ROOT / "tests" / "cases" / "mapping" / "addsel.v"),
               "--sdc", str(ROOT / "tests" / "cases" / "mapping" / "addsel.sdc"), "--build", str(tmp_path / "build"),
               "--report", str(report)]
    done = subprocess.run(command, cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True)
    lines = report.read_text().splitlines()
    if fault is None:
        assert done.returncode == 0, [line for line in lines if line.startswith(("MISS", "stopped"))][:5]
        assert re.match(r"8 case runs, \d+ values", lines[-1]) and ", 0 missed;" in lines[-1]
        return
    assert done.returncode == 1, done.stderr
    assert shows in lines
    # OpenSTA reads the faulty values and sums them, so no arrival misses its written sum
    assert not [line for line in lines if "the start and the" in line]


def test_every_sdf_fault_patch_says_it_is_a_deliberate_test_bug():
    for name in ("sdf_halved", "sdf_min_max_swapped", "sdf_neighbour"):
        assert (ROOT / "tests" / "faults" / f"{name}.patch").read_text().startswith("Deliberate test bug.")


# refusals


@pytest.fixture
def repository(tmp_path, monkeypatch):
    root = tmp_path / "repository"
    for name in ("config", "signoff", "lib", "tests/cases/mapping", "tests/cases/dcalc", "tests/cases/sdf"):
        shutil.copytree(ROOT / name, root / name)
    monkeypatch.chdir(root)
    return root


@pytest.mark.parametrize("options, text", [
    (["--lib-dir", "nowhere"], "--lib-dir: nowhere/sourceslew_hd_tt_025C_1v80.lib is missing"),
    (["--cases", "nowhere"], "--cases: nowhere/tt_025C_1v80 is missing"),
    (["--sdf-cases", "nowhere"], "--sdf-cases: nowhere is missing"),
    (["--design", "nowhere.v"], "--design: nowhere.v is missing"),
    (["--sdc", "nowhere.sdc"], "--sdc: nowhere.sdc is missing"),
    (["--corners", "nocorner"], "nocorner"),
])
def test_a_missing_input_is_one_line_and_writes_nothing(repository, capsys, options, text):
    assert cli.main(["study", "sdf", "--corners", "tt_025C_1v80", *options]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("sourceslew: ") and text in error[0], error
    assert not (repository / "build").exists()


def test_a_missing_opensta_is_one_line(repository, capsys, monkeypatch):
    monkeypatch.setenv("PATH", "")
    assert cli.main(["study", "sdf", "--corners", "tt_025C_1v80"]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "is not on PATH" in error[0], error
    assert not (repository / "build").exists()


def test_a_case_the_calculator_refuses_stops_the_study(tmp_path):
    own = tmp_path / "own"
    shutil.copytree(OWN, own)
    (own / "mux2i_s.sdc").write_text((own / "mux2i_s.sdc").read_text() + "set_foo 1\n")
    cases = tmp_path / "cases" / "tt_025C_1v80"
    cases.mkdir(parents=True)
    for path in (ROOT / "tests" / "cases" / "dcalc" / "tt_025C_1v80").glob("chain_first.*"):
        shutil.copyfile(path, cases / path.name)
    report = tmp_path / "sdf.txt"
    assert study.run(["tt_025C_1v80"], ROOT / "lib", tmp_path / "cases", own,
                     ROOT / "tests" / "cases" / "mapping" / "addsel.v", "addsel",
                     ROOT / "tests" / "cases" / "mapping" / "addsel.sdc", tmp_path / "build", report, "title")
    assert report.read_text().splitlines()[-1].startswith("stopped: ns_pf tt_025C_1v80 mux2i_s: ")
