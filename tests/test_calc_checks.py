"""Required times, slacks and the unconstrained inputs and endpoints of the calculator's report, on the
required case's netlist with constraints written here."""

import json
from pathlib import Path

import pytest

from sourceslew.liberty.reader import read_library
from sourceslew.timing import calc
from sourceslew.timing.netlist import read_verilog
from sourceslew.timing.sdc import read_sdc

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "calc"
TT = ROOT / "lib" / "sourceslew_hd_tt_025C_1v80.lib"
NS, PF = 1e-9, 1e-12
HD = "sky130_fd_sc_hd__"

# y1 = !a, y2 = a & b, y3 = !c, y4 = !a, y5 = !b
LOADS = "set_load 0.01 [get_ports {y1 y2 y3 y4 y5}]\n"
INPUTS = "set_input_transition 0.04 [get_ports {a b c}]\n"


@pytest.fixture(scope="module")
def libraries():
    return [(str(TT), read_library(TT, cells=[HD + "inv_1", HD + "nand2_1", HD + "ebufn_2"]))]


def timed(libraries, tmp_path, text, netlist="opensta/required.v"):
    path = tmp_path / "case.sdc"
    path.write_text(text)
    design = read_verilog(CASES / netlist)
    return calc.calculate(libraries, design, read_sdc(path, design, NS, PF))


def ends(calculation):
    return {(endpoint.port, endpoint.edge): endpoint for endpoint in calculation.endpoints}


def approx(value):
    return pytest.approx(value, rel=1e-12, abs=0)


# capture edges


@pytest.mark.parametrize("waveform, launch, capture, late, early", [
    ("0 5", "", "", 10, 0),
    ("0 5", "-clock_fall", "", 10, 0),
    ("0 5", "-clock_fall", "-clock_fall", 15, 5),
    ("0 5", "", "-clock_fall", 5, None),
    ("2 5", "", "", 12, 2),
    ("0 9.999", "", "-clock_fall", 9.999, None),
])
def test_the_capture_edge_follows_the_launch(libraries, tmp_path, waveform, launch, capture, late, early):
    calculation = timed(libraries, tmp_path, f"create_clock -name virtual -period 10 -waveform {{{waveform}}}\n"
                                             f"set_input_delay 1 -clock virtual {launch} [get_ports a]\n"
                                             f"set_output_delay -max 2 -clock virtual {capture} [get_ports y1]\n"
                                             f"set_output_delay -min 0.5 -clock virtual {capture} [get_ports y1]\n"
                        + INPUTS + LOADS)
    endpoint = ends(calculation)["y1", "rise"]
    check = endpoint.late_check
    assert check.capture == approx(late * NS)
    assert check.required == approx((late - 2) * NS)
    assert check.slack == approx(check.required - endpoint.late.arrival)
    check = endpoint.early_check
    if early is None:
        assert check.required is None and "report_checks times that hold check from the next period" in check.reason
    else:
        assert check.required == approx((early - 0.5) * NS)
        assert check.slack == approx(endpoint.early.arrival - check.required)


@pytest.mark.parametrize("waveform, given", [("0 10", False), ("0 9.999", True), ("-0.001 5", False)])
def test_a_waveform_edge_at_the_period_gives_no_required_time(libraries, tmp_path, waveform, given):
    calculation = timed(libraries, tmp_path, f"create_clock -name virtual -period 10 -waveform {{{waveform}}}\n"
                                             "set_input_delay 1 -clock virtual [get_ports a]\n"
                                             "set_output_delay 2 -clock virtual [get_ports y1]\n" + INPUTS + LOADS)
    check = ends(calculation)["y1", "fall"].late_check
    assert (check.required is not None) == given
    if not given:
        assert check.reason == "clock virtual has a waveform edge outside its first period"


def test_a_clock_of_period_zero_gives_no_required_time(libraries, tmp_path):
    calculation = timed(libraries, tmp_path, "create_clock -name virtual -period 0\n"
                                             "set_input_delay 0 -clock virtual [get_ports a]\n"
                                             "set_output_delay 0 -clock virtual [get_ports y1]\n" + INPUTS + LOADS)
    assert ends(calculation)["y1", "rise"].late_check.reason == "clock virtual has a period of zero"


# launches


@pytest.mark.parametrize("capture, given", [("", True), ("-clock_fall", False)])
def test_launches_on_both_edges_must_share_a_capture_edge(libraries, tmp_path, capture, given):
    # a is launched at 0 and b at 5: a rising capture edge is 10 for both, a falling one 5 and 15
    calculation = timed(libraries, tmp_path, "create_clock -name virtual -period 10\n"
                                             "set_input_delay 1 -clock virtual [get_ports a]\n"
                                             "set_input_delay 1 -clock virtual -clock_fall [get_ports b]\n"
                                             f"set_output_delay -max 2 -clock virtual {capture} [get_ports y2]\n"
                        + INPUTS + LOADS)
    check = ends(calculation)["y2", "rise"].late_check
    assert (check.required is not None) == given
    if not given:
        assert check.reason == "paths launched on both edges of clock virtual are captured a period apart"


def test_an_input_edge_without_input_delay_withholds_only_what_it_reaches(libraries, tmp_path):
    # y2 falls from a or b falling; b has a rise input delay only
    calculation = timed(libraries, tmp_path, "create_clock -name virtual -period 10\n"
                                             "set_input_delay 1 -clock virtual [get_ports a]\n"
                                             "set_input_delay -rise 1 -clock virtual [get_ports b]\n"
                                             "set_output_delay 2 -clock virtual [get_ports {y1 y2}]\n"
                        + INPUTS + LOADS)
    found = ends(calculation)
    assert found["y2", "rise"].late_check.required == approx(8 * NS)
    for mode in ("late", "early"):
        check = getattr(found["y2", "fall"], f"{mode}_check")
        assert (check.clock, check.required, check.reason) == (
            "virtual", None, "reached from an input edge without set_input_delay")
    assert found["y1", "fall"].early_check.required == approx(-2 * NS)
    assert calculation.zero_arrival == [("b", "fall", "max"), ("b", "fall", "min"), ("c", "rise", "max"),
                                        ("c", "rise", "min"), ("c", "fall", "max"), ("c", "fall", "min")]


def test_a_launch_by_another_clock_gives_no_required_time(libraries, tmp_path):
    calculation = timed(libraries, tmp_path, "create_clock -name virtual -period 10\n"
                                             "create_clock -name other -period 10\n"
                                             "set_input_delay 1 -clock virtual [get_ports a]\n"
                                             "set_input_delay 1 -clock other [get_ports b]\n"
                                             "set_output_delay 2 -clock virtual [get_ports {y2 y5}]\n"
                        + INPUTS + LOADS)
    found = ends(calculation)
    assert found["y2", "rise"].late_check.reason == "launched by clock other, not by virtual"
    assert found["y5", "rise"].early_check.reason == "launched by clock other, not by virtual"


def test_the_slack_is_marked_by_its_sign(libraries, tmp_path):
    # a arrives at 0.5 ns: y1 rises at 0.6029 ns and falls at 0.5530 ns, and 0.56 ns is required
    calculation = timed(libraries, tmp_path, "create_clock -name virtual -period 10\n"
                                             "set_input_delay 0.5 -clock virtual [get_ports a]\n"
                                             "set_output_delay 9.44 -clock virtual [get_ports y1]\n"
                        + INPUTS + LOADS)
    rise, fall = ends(calculation)["y1", "rise"].late_check, ends(calculation)["y1", "fall"].late_check
    assert rise.required == fall.required == approx(0.56 * NS)
    assert rise.slack < 0 < fall.slack
    text = calc.report(calculation)
    assert (text.count("slack (VIOLATED)"), text.count("slack (MET)")) == (1, 3)
    assert f"{rise.slack / NS:.4f}   slack (VIOLATED)" in text and f"{fall.slack / NS:.4f}   slack (MET)" in text


# what the report says first


def test_an_empty_sdc_names_every_input_and_endpoint(libraries, tmp_path):
    calculation = timed(libraries, tmp_path, "")
    lines = calc.report(calculation).splitlines()
    assert lines[:5] == ["Inputs at a slew of zero (no set_input_transition): a, b, c",
                         "Inputs at an arrival of zero (no set_input_delay): a, b, c",
                         "Unconstrained endpoints (no set_output_delay): y1, y2, y3, y4, y5",
                         "Endpoints without a required time: none", ""]
    assert "Path is unconstrained (no set_output_delay)" in lines
    out = json.loads(json.dumps(calc.to_json(calculation)))
    assert len(out["inputs_at_zero_slew"]) == len(out["inputs_at_zero_arrival"]) == 12
    assert len(out["unconstrained_endpoints"]) == 20
    assert out["unconstrained_endpoints"][:2] == [{"port": "y1", "edge": "rise", "pass": "max"},
                                                  {"port": "y1", "edge": "rise", "pass": "min"}]
    assert out["no_required_time"] == []
    late = out["endpoints"][0]["late"]
    assert (late["clock"], late["required"], late["slack"], late["no_required_time"]) == (
        None, None, None, "no set_output_delay")


def test_the_first_lines_name_the_edges_and_passes_left_out(libraries, tmp_path):
    calculation = timed(libraries, tmp_path, "create_clock -name virtual -period 10\n"
                                             "set_input_delay 1 -clock virtual [get_ports {a c}]\n"
                                             "set_input_delay -max 1 -clock virtual -clock_fall [get_ports b]\n"
                                             "set_input_transition 0.04 [get_ports a]\n"
                                             "set_input_transition -rise -max 0.04 [get_ports b]\n"
                                             "set_input_transition -fall 0.04 [get_ports c]\n"
                                             "set_output_delay 2 -clock virtual [get_ports {y1 y3 y4 y5}]\n"
                                             "set_output_delay -max 2 -clock virtual [get_ports y2]\n" + LOADS)
    lines = calc.report(calculation).splitlines()
    assert lines[:6] == ["Inputs at a slew of zero (no set_input_transition): b (rise min, fall max, fall min), "
                         "c (rise)",
                         "Inputs at an arrival of zero (no set_input_delay): b (min)",
                         "Unconstrained endpoints (no set_output_delay): y2 (min)",
                         "Endpoints without a required time:",
                         "  y5 (min): reached from an input edge without set_input_delay", ""]
    assert lines.count("No required time: reached from an input edge without set_input_delay") == 2
    out = calc.to_json(calculation)
    assert out["inputs_at_zero_arrival"] == [{"port": "b", "edge": edge, "pass": "min"} for edge in ("rise", "fall")]
    assert out["no_required_time"] == [{"port": "y5", "edge": edge, "pass": "min",
                                        "reason": "reached from an input edge without set_input_delay"}
                                       for edge in ("rise", "fall")]
    y2 = ends(calculation)["y2", "fall"].late_check
    assert (y2.clock, y2.required) == ("virtual", 8 * NS)


def test_the_out_of_grid_list_names_the_timing_type(libraries, tmp_path):
    # te_b without set_input_transition: the enable and disable groups of TE_B look up below index_1 alike
    calculation = timed(libraries, tmp_path, "create_clock -name virtual -period 10\n"
                                             "set_input_delay 0 -clock virtual [get_ports {a te_b}]\n"
                                             "set_input_transition 0.08 [get_ports a]\n"
                                             "set_load 0.005 [get_ports y]\n", netlist="ebufn_inv.v")
    text = calc.report(calculation)
    listed = text[text.index("Out-of-grid lookups ("):].splitlines()
    assert listed[0] == ("Out-of-grid lookups (instance, arc, timing type, table, variable, value, index end, "
                         "distance, intervals):")
    te_b = [line for line in listed if line.startswith("  u1 TE_B->Z ")]
    kinds = [line.split()[2] for line in te_b]
    assert len(te_b) == len(set(te_b)) > 2
    assert {"three_state_enable", "three_state_disable"} <= set(kinds)
    assert {record["timing_type"] for record in calc.to_json(calculation)["out_of_grid"]
            if record["arc"] == "TE_B->Z"} == {"three_state_enable", "three_state_disable"}
