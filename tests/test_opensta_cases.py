"""OpenSTA's reference for the calculator: the report parser refuses what it does not know, and the
committed JSON is what the script makes again."""

import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

FOLDER = Path(__file__).resolve().parent / "cases" / "calc" / "opensta"


def load_script():
    spec = importlib.util.spec_from_file_location("make_expected", FOLDER / "make_expected.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


expected = load_script()


@pytest.fixture(scope="module")
def ebufn_run(tmp_path_factory):
    """OpenSTA's text for the ebufn case on the ps and fF copy of the typical library, with what parse needs."""
    folder = tmp_path_factory.mktemp("opensta")
    case = expected.CASES["ebufn"]
    liberty = expected.liberty_file("tt_025C_1v80_ps_ff", folder)
    outputs, instances = expected.case_netlist(FOLDER / case.netlist)
    arcs = expected.expected_arcs(instances, expected.read_library(liberty))
    sdc = expected.sdc_path("ebufn", "tt_025C_1v80_ps_ff")
    text = expected.run_opensta(liberty, FOLDER / case.netlist, case.top, sdc)
    return text, outputs, arcs, instances


def parse(run, text=None):
    original, outputs, arcs, instances = run
    return expected.parse(original if text is None else text, outputs, arcs, instances)


def section(text, marker):
    """The text with one @ section removed."""
    lines = text.splitlines(keepends=True)
    start = lines.index(marker + "\n")
    end = next(number for number in range(start + 1, len(lines)) if lines[number].startswith("@"))
    return "".join(lines[:start] + lines[end:])


def test_the_report_parses_in_its_own_units(ebufn_run):
    content = parse(ebufn_run)
    assert content["units"]["time"] == "1ps" and content["units"]["capacitance"] == "1fF"
    assert [(item["pin"], item["edge"]) for item in content["endpoints"]] == [("y", "rise"), ("y", "fall")]
    late = content["endpoints"][0]["late"]
    assert late["stages"][0]["instance"] == "driver" and late["stages"][-1]["to_pin"] == "Y"
    assert 1e-12 < late["arrival"] < 1e-8
    # Z's own rise capacitance, the inverter's and the net's 10 fF
    loads = {stage["to_edge"]: stage["load"] for item in content["endpoints"] for stage in item["late"]["stages"]
             if stage["to_pin"] == "Z"}
    assert loads["rise"] == pytest.approx(3.175267e-15 + 2.056206e-15 + 1e-14, rel=1e-6)
    kinds = {(arc["transition"], arc["timing_type"]) for entry in content["dcalc"] for arc in entry["arcs"]}
    assert ("^ -> 0Z", "three_state_disable") in kinds and ("v -> Z0", "three_state_enable") in kinds


@pytest.mark.parametrize("find, garbled", [
    ("^ driver/Z (sky130_fd_sc_hd__ebufn_2)", "^ driver/Z (sky130_fd_sc_hd__ebufn_2) garbled"),
    ("data arrival time", "data arival time"),
    ("Path Type: max", "Path Typ: max"),
    ("Table value = ", "Table valeu = "),
    (" capacitance 1fF", " capacitance 1 fF"),
    ("output external delay", "output externel delay"),
    ("slack (MET)", "slack (MET"),
])
def test_a_garbled_line_fails(ebufn_run, find, garbled):
    text = ebufn_run[0]
    assert find in text
    with pytest.raises(expected.ParseError, match="unparsed line|no data arrival time|no Path Type"):
        parse(ebufn_run, text.replace(find, garbled, 1))


def test_the_required_time_and_slack_are_read_in_seconds(ebufn_run):
    late = parse(ebufn_run)["endpoints"][0]["late"]
    assert (late["path_group"], late["clock"], late["clock_edge"]) == ("virtual", "virtual", "rise")
    assert (late["capture"], late["output_delay"], late["required"]) == (1e-8, 0.0, 1e-8)
    assert late["slack"] == pytest.approx(1e-8 - late["arrival"], rel=0, abs=1e-15)


def closing_lines(text):
    """The rows after the first data arrival time of the first path, up to the next section."""
    start = text.index("data arrival time", text.index("@path"))
    return text[start:text.index("@", start)]


@pytest.mark.parametrize("find, change, message", [
    ("slack (MET)", "slack (VIOLATED)", "marked VIOLATED"),
    ("slack (MET)", None, "no slack after the data arrival time"),
    ("output external delay", None, "no output delay after the data arrival time"),
    ("clock virtual (rise edge)", "clock other (rise edge)", "capture clock other do not agree"),
    ("data required time", "data required time", "is not 10000.000000 less"),
])
def test_a_wrong_or_missing_closing_row_fails(ebufn_run, find, change, message):
    text = ebufn_run[0]
    closing = closing_lines(text)
    line = next(line for line in closing.splitlines() if line.endswith(find))
    if change is None:
        edited = closing.replace(line + "\n", "")
    elif find == "data required time":
        edited = closing.replace(line, line.replace("10000.000000", "9999.000000"))
    else:
        edited = closing.replace(line, line.replace(find, change))
    with pytest.raises(expected.ParseError, match=re.escape(message)):
        parse(ebufn_run, text.replace(closing, edited, 1))


def test_an_unconstrained_path_is_read_without_a_required_time(ebufn_run):
    text = ebufn_run[0]
    closing = closing_lines(text)
    arrival = closing.splitlines()[0]
    unconstrained = text.replace(closing, arrival + "\n" + "-" * 79 + "\n(Path is unconstrained)\n\n", 1)
    unconstrained = unconstrained.replace("Path Group: virtual", "Path Group: unconstrained", 1)
    with pytest.raises(expected.ParseError, match="an unconstrained path with a required time or a clocked endpoint"):
        parse(ebufn_run, unconstrained)
    late = parse(ebufn_run, unconstrained.replace("(output port clocked by virtual)", "(output port)", 1))
    path = late["endpoints"][0]["late"]
    assert (path["path_group"], path["clock"], path["required"], path["slack"]) == ("unconstrained", None, None, None)


def test_a_garbled_number_fails(ebufn_run):
    text = ebufn_run[0]
    line = next(line for line in text.splitlines() if line.endswith("v driver/Z (sky130_fd_sc_hd__ebufn_2)"))
    numbers = line.split()
    with pytest.raises(expected.ParseError, match="unparsed line"):
        parse(ebufn_run, text.replace(line, line.replace(numbers[1], numbers[1].replace(".", ".x"), 1), 1))


@pytest.mark.parametrize("line", ["Warning: ebufn.v line 7, module sky130_fd_sc_hd__nokit_1 not found",
                                  "Error: unknown command", "  Warning: a late warning"])
def test_a_warning_or_error_line_fails(ebufn_run, line):
    text = ebufn_run[0]
    at = text.index("@dcalc")
    with pytest.raises(expected.ParseError, match="^OpenSTA: " + line.strip()[:7]):
        parse(ebufn_run, text[:at] + line + "\n" + text[at:])


@pytest.mark.parametrize("marker, message", [
    ("@path y fall min", "no path to y fall \\(min\\)"),
    ("@path y rise max", "no path to y rise \\(max\\)"),
    ("@dcalc driver TE_B Z min", "no report_dcalc of driver TE_B -> Z \\(min\\)"),
    ("@units", "no report_units section first"),
])
def test_a_missing_section_or_endpoint_fails(ebufn_run, marker, message):
    with pytest.raises(expected.ParseError, match=message):
        parse(ebufn_run, section(ebufn_run[0], marker))


def test_an_endpoint_not_reported_fails(ebufn_run):
    text, outputs, arcs, instances = ebufn_run
    with pytest.raises(expected.ParseError, match="no path to z rise"):
        expected.parse(text, [*outputs, "z"], arcs, instances)


def test_a_report_cut_short_fails(ebufn_run):
    text = ebufn_run[0]
    with pytest.raises(expected.ParseError, match="stopped before the end"):
        parse(ebufn_run, text[:text.index("@end")])


def test_no_path_found_fails(ebufn_run):
    text = ebufn_run[0]
    start = text.index("@path y fall min\n") + len("@path y fall min\n")
    end = text.index("@", start)
    with pytest.raises(expected.ParseError, match="OpenSTA found no path"):
        parse(ebufn_run, text[:start] + "No paths found.\n" + text[end:])


def test_a_scaled_sdc_with_a_number_not_scaled_fails(tmp_path):
    plain, scaled = FOLDER / "load.sdc", FOLDER / "load.ps_ff.sdc"
    expected.check_scaled_sdc(plain, scaled)
    wrong = tmp_path / "load.ps_ff.sdc"
    wrong.write_text(scaled.read_text().replace("set_load 9.9066 ", "set_load 9.9067 "))
    with pytest.raises(expected.ParseError, match="is not 'set_load 0.0099066"):
        expected.check_scaled_sdc(plain, wrong)
    wrong.write_text(scaled.read_text().replace("-rise 20 ", "-fall 20 "))
    with pytest.raises(expected.ParseError, match="in ps and fF"):
        expected.check_scaled_sdc(plain, wrong)


def committed():
    return sorted(FOLDER.glob("*.json"))


def test_every_case_and_library_is_committed_from_the_installed_opensta():
    names = {expected.case_path(case, library) for case, library in expected.pairs()}
    assert {path.name for path in committed()} == names
    version = expected.opensta_version()
    for path in committed():
        content = json.loads(path.read_text())
        assert next(iter(content)) == "made_by"
        assert content["made_by"].startswith(f"tests/cases/calc/opensta/make_expected.py with OpenSTA {version} ("), \
            (path.name, content["made_by"])


def test_the_committed_json_is_made_again_equal(tmp_path):
    result = subprocess.run([sys.executable, str(FOLDER / "make_expected.py"), "--case", "ebufn", "--library",
                             "tt_025C_1v80_ps_ff", "--case", "two_input", "--library", "ss_n40C_1v20",
                             "--out", str(tmp_path)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    made = sorted(path.name for path in tmp_path.glob("*.json"))
    assert made == ["ebufn.ss_n40C_1v20.json", "ebufn.tt_025C_1v80_ps_ff.json", "two_input.ss_n40C_1v20.json",
                    "two_input.tt_025C_1v80_ps_ff.json"]
    for name in made:
        assert (tmp_path / name).read_text() == (FOLDER / name).read_text(), name


def tolerance(value, load=False):
    """Half of OpenSTA's last printed digit plus 1e-6 of the value, as tests/test_calc_opensta.py adds them."""
    return (0.5e-18 if load else 0.5e-15) + 1e-6 * abs(value)


def test_ps_and_ff_give_the_seconds_and_farads_of_ns_and_pf():
    """OpenSTA's own units are read from report_units: the rescaled library's numbers equal the original's."""
    compared = 0
    for case in expected.CASES:
        if "tt_025C_1v80_ps_ff" not in expected.CASES[case].libraries:
            continue
        plain = json.loads((FOLDER / expected.case_path(case, "tt_025C_1v80")).read_text())
        scaled = json.loads((FOLDER / expected.case_path(case, "tt_025C_1v80_ps_ff")).read_text())
        assert (plain["units"]["time"], scaled["units"]["time"]) == ("1ns", "1ps")
        assert (plain["units"]["capacitance"], scaled["units"]["capacitance"]) == ("1pF", "1fF")
        for ours, theirs in zip(plain["endpoints"], scaled["endpoints"], strict=True):
            for side in ("late", "early"):
                path, other = ours[side], theirs[side]
                assert path["arrival"] == pytest.approx(other["arrival"], abs=tolerance(path["arrival"]))
                for stage, stage_other in zip(path["stages"], other["stages"], strict=True):
                    for name in ("input_slew", "delay", "output_slew", "arrival"):
                        assert stage[name] == pytest.approx(stage_other[name], abs=tolerance(stage[name]))
                    assert stage["load"] == pytest.approx(stage_other["load"], abs=tolerance(stage["load"], True))
                    compared += 1
    assert compared > 50
