import re
import shutil
from pathlib import Path

import pytest

from sourceslew import cli
from sourceslew.config import repository
from sourceslew.studies import dcalc

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dcalc_study"
REPORT = (CASES / "tied.dcalc.txt").read_text()
PS = 1e-12


def tied_pairs():
    from sourceslew.timing import calc
    from sourceslew.timing.netlist import read_verilog

    netlist = read_verilog(CASES / "tied.v", "tied")
    libraries = calc.read_libraries([ROOT / "lib" / "sourceslew_hd_tt_025C_1v80.lib"],
                                    {instance.cell for instance in netlist.instances})
    return dcalc.timed_pairs(netlist, libraries)


PAIRS = tied_pairs()


def section(text, marker):
    """The lines of one marker's section, the marker included."""
    lines = text.splitlines(keepends=True)
    start = lines.index(marker + "\n")
    end = next(index for index in range(start + 1, len(lines)) if lines[index].startswith("@"))
    return "".join(lines[start:end])


# report_dcalc


def test_a_real_report_is_read_in_seconds():
    stages, arrivals = dcalc.parse_report(REPORT, PAIRS)
    assert len(stages) == 12
    assert {(key.instance, key.from_pin, key.to_pin) for key in stages} == {("u1", "A", "Y"), ("u2", "A", "SUM")}
    # under B and CIN tied low OpenSTA searches only the positive_unate group of A to SUM
    live = {(key.from_edge, key.to_edge) for key, value in stages.items() if key.instance == "u2" and value.live}
    assert live == {("rise", "rise"), ("fall", "fall")}
    assert sum(not value.live for value in stages.values()) == 4
    value = stages[dcalc.Key("u1", "A", "Y", "fall", "rise", "max")]
    assert value.delay == pytest.approx(0.063781e-9, rel=1e-12)
    assert value.slew == pytest.approx(0.056416e-9, rel=1e-12)
    assert arrivals["y", "rise", "max"] == pytest.approx(0.255310e-9, rel=1e-12)
    assert set(arrivals) == {("y", edge, delay) for edge in ("rise", "fall") for delay in ("max", "min")}


def test_the_pairs_come_from_the_netlist_with_its_open_pins_left_out():
    assert {pair: tied for pair, (_, tied) in PAIRS.items()} == {
        ("u1", "A", "Y"): False, ("u2", "A", "SUM"): False, ("u2", "B", "SUM"): True, ("u2", "CIN", "SUM"): True}
    assert [(group.timing_sense, group.when) for group in PAIRS["u2", "A", "SUM"][0]] == [
        ("positive_unate", None), ("positive_unate", "!B&!CIN"), ("positive_unate", "B&CIN"),
        ("negative_unate", None), ("negative_unate", "!B&CIN"), ("negative_unate", "B&!CIN")]


def test_a_report_in_picoseconds_gives_the_same_seconds():
    stages, arrivals = dcalc.parse_report(REPORT.replace(" time 1ns", " time 1ps"), PAIRS)
    assert stages[dcalc.Key("u1", "A", "Y", "fall", "rise", "max")].delay == pytest.approx(0.063781e-12, rel=1e-12)
    assert arrivals["y", "rise", "max"] == pytest.approx(0.255310e-12, rel=1e-12)


MAX = section(REPORT, "@dcalc u1 A Y max")
FALL_ARC = MAX[MAX.index("A v -> Y ^"):]
NEGATIVE = "@group u2 A SUM negative_unate combinational 1 positive_unate \n"
ARRIVAL = section(REPORT, "@arrival y rise max")


@pytest.mark.parametrize("old, new, message", [
    ("Table value = 0.035840\n", "Table value = 0.035840 ns\n", "unparsed line 'Table value = 0.035840 ns'"),
    (FALL_ARC, "", r"u1 A->Y \(max\): no fall to rise"),
    (section(REPORT, "@dcalc u1 A Y min"), "", r"u1 A Y: no report_dcalc \(min\)"),
    (MAX, MAX + MAX, "@dcalc u1 A Y max twice"),
    (FALL_ARC, FALL_ARC + FALL_ARC, "fall to rise twice"),
    ("@group u2 B SUM", "Warning: tied.v line 8, module sky130_fd_sc_hd__fa_3 not found.\n@group u2 B SUM",
     "OpenSTA: Warning: tied.v line 8"),
    ("@end\n", "", "before the end marker"),
    (" time 1ns\n", "", "no time unit"),
    ("Delay = 0.063781\n", "", "no Delay for fall to rise"),
    (NEGATIVE, "", "the groups reported are not those listed"),
    (NEGATIVE, NEGATIVE.replace("negative_unate combinational", "non_unate combinational"),
     "the groups reported are not those listed"),
    (NEGATIVE, NEGATIVE.replace(" 1 positive_unate", " maybe positive_unate"), "unparsed marker"),
    (NEGATIVE, NEGATIVE + "Table value = 0.035840\n", "unparsed line 'Table value = 0.035840'"),
    (NEGATIVE, NEGATIVE.replace(" \n", " B\n"), "0 groups of the library match the negative_unate combinational "
                                               "group with cond 'B'"),
    ("@group u1 A Y negative_unate combinational 0 negative_unate \n", "", "u1 A Y: no group listed"),
    (ARRIVAL, ARRIVAL.replace("Endpoint: y (output port)", "Endpoint: u2/SUM (internal pin)"),
     "@arrival y rise max: no path to y"),
    (ARRIVAL, ARRIVAL + ARRIVAL, "@arrival y rise max twice"),
])
def test_a_garbled_or_incomplete_report_fails(old, new, message):
    assert old in REPORT
    with pytest.raises(dcalc.DcalcError, match=message):
        dcalc.parse_report(REPORT.replace(old, new, 1), PAIRS)


def test_a_pair_the_netlist_does_not_hold_fails():
    pairs = {pair: value for pair, value in PAIRS.items() if pair != ("u2", "CIN", "SUM")}
    with pytest.raises(dcalc.DcalcError, match="u2 CIN SUM: reported, but no timing group"):
        dcalc.parse_report(REPORT, pairs)


def test_no_path_found_is_no_arrival():
    text = REPORT.replace(ARRIVAL, "@arrival y rise max\nNo paths found.\n\n", 1)
    _, arrivals = dcalc.parse_report(text, PAIRS)
    assert arrivals["y", "rise", "max"] is None


ARCS = {(source, sink): ("0", "0") for source in ("rise", "fall") for sink in ("rise", "fall")}


@pytest.mark.parametrize("disabled, sim, conditional, live", [
    (False, "positive_unate", False, {("rise", "rise"), ("fall", "fall"), ("rise", "fall"), ("fall", "rise")}),
    (True, "non_unate", False, set()),
    (True, "none", False, set()),
    (True, "positive_unate", False, {("rise", "rise"), ("fall", "fall")}),
    (True, "negative_unate", False, {("rise", "fall"), ("fall", "rise")}),
])
def test_a_disabled_group_keeps_only_what_its_sense_explains(disabled, sim, conditional, live):
    assert dcalc.live_edges("here", ARCS, disabled, sim, conditional) == live


def test_a_partly_disabled_group_beside_a_when_cannot_be_told_apart():
    with pytest.raises(dcalc.DcalcError, match="here: OpenSTA disables a group that its positive_unate sense"):
        dcalc.live_edges("here", ARCS, True, "positive_unate", True)


# comparison


def compared(ours, theirs):
    key = dcalc.Key("u1", "A", "Y", "rise", "fall", "max")
    return dcalc.Comparison("ns_pf", "tt_025C_1v80", "chain", key, "delay", ours, theirs)


@pytest.mark.parametrize("theirs, offset, missed", [
    (200 * PS, 2.02 * PS, True),
    (200 * PS, 1.98 * PS, False),
    (20 * PS, 0.51 * PS, True),
    (20 * PS, 0.49 * PS, False),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_bound_is_one_percent_or_half_a_picosecond(theirs, offset, missed, sign):
    assert compared(theirs + sign * offset, theirs).missed is missed


def test_the_worst_stage_is_the_largest_share_of_its_bound_in_either_order():
    slow = compared(200 * PS + 1.5 * PS, 200 * PS)          # 0.75 of its bound
    fast = compared(20 * PS + 0.45 * PS, 20 * PS)           # 0.9 of its bound, though the smaller error
    assert dcalc.worst([slow, fast]) is fast
    assert dcalc.worst([fast, slow]) is fast
    other = dcalc.Comparison("ns_pf", "tt_025C_1v80", "aaa", slow.key, "slew", slow.ours, slow.theirs)
    assert dcalc.worst([slow, other]) is other


def test_a_stage_on_one_side_only_is_a_miss():
    key = dcalc.Key("u1", "A", "Y", "rise", "rise", "max")
    values = dcalc.Values(30 * PS, 20 * PS)
    for ours, theirs, holder in (({key: values}, {}, "the calculator"), ({}, {key: values}, "OpenSTA")):
        comparisons, alone = dcalc.compare(ours, theirs, "ns_pf", "tt_025C_1v80", "chain")
        assert comparisons == []
        assert dcalc.alone_lines(alone, "ns_pf", "tt_025C_1v80", "chain", "OpenSTA") == [
            f"MISS ns_pf tt_025C_1v80 chain u1 A->Y rise->rise max: timed by {holder} alone "
            "(delay 30.0000 ps, slew 20.0000 ps)"]


def test_the_ps_and_ff_copy_must_give_the_seconds_of_the_original(monkeypatch):
    key = dcalc.Key("u1", "A", "Y", "rise", "fall", "max")
    plain = {"chain": dcalc.Timed({key: dcalc.Values(100 * PS, 200 * PS)}, [], {}, 0)}
    # the copy agrees with OpenSTA's run on the copy and misses the original's slew by 1.2%
    copy = {key: dcalc.Values(100 * PS, 202.4 * PS)}
    monkeypatch.setattr(dcalc, "study_case", lambda *arguments: dcalc.Timed(copy, [], copy, 0))
    lines, tally, _, _ = dcalc.study_variant("tt_025C_1v80", "ps_ff", "copy.lib", [Path("chain.v")], None, plain)
    assert tally.missed == 1
    assert lines[1].startswith("MISS ps_ff tt_025C_1v80 chain u1 A->Y rise->fall max: slew 202.4000 ps against "
                               "ns_pf's 200.0000 ps")
    copy[key] = dcalc.Values(100 * PS, 201.8 * PS)
    lines, tally, _, _ = dcalc.study_variant("tt_025C_1v80", "ps_ff", "copy.lib", [Path("chain.v")], None, plain)
    assert tally.missed == 0 and len(lines) == 1


# runs


def test_the_study_agrees_on_the_typical_corner_in_both_variants(tmp_path, capsys):
    report = tmp_path / "dcalc.txt"
    assert dcalc.run(["tt_025C_1v80"], ROOT / "lib", CASES, tmp_path, report, "dcalc agreement study") is False
    lines = report.read_text().splitlines()
    assert [line.split()[:2] for line in lines[2:4]] == [["tt_025C_1v80", "ns_pf"], ["tt_025C_1v80", "ps_ff"]]
    assert "against ns_pf 184 stages, 0 missed" in lines[3]
    assert re.fullmatch(r"2 cases, 368 stages, 32 endpoint arrivals, 0 missed; worst \d+\.\d+% \(\d+\.\d+ ps\) at (ns_pf|ps_ff) tt_025C_1v80 "
                        r"\w+ \w+ \w+->\w+ (when \S+ )?\w+->\w+ (max|min); \d+ out-of-grid lookups", lines[-1]), lines[-1]
    assert not any(line.startswith("MISS") for line in lines)


def test_a_case_the_calculator_refuses_stops_the_study(tmp_path):
    folder = tmp_path / "cases" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    # TE_B tied high holds Z disabled, where OpenSTA would start a path of its own
    (folder / "tied.v").write_text("module tied (a, y);\n  input a;\n  output y;\n\n"
                                   "  sky130_fd_sc_hd__ebufn_2 u1 (.A(a), .TE_B(1'b1), .Z(y));\nendmodule\n")
    for suffix in (".sdc", ".ps_ff.sdc"):
        shutil.copy(CASES / "tied.sdc", folder / f"tied{suffix}")
    report = tmp_path / "dcalc.txt"
    assert dcalc.run(["tt_025C_1v80"], ROOT / "lib", tmp_path / "cases", tmp_path, report, "study") is True
    assert report.read_text().splitlines()[-1].startswith("stopped: ns_pf tt_025C_1v80 tied: instance u1")


# command line


def study(tmp_path, *options):
    return cli.main(["study", "dcalc", "--corners", "tt_025C_1v80", "--build", str(tmp_path / "build"),
                     "--report", str(tmp_path / "dcalc.txt"), *options])


@pytest.mark.parametrize("options, text", [
    (["--lib-dir", "nowhere"], "--lib-dir: nowhere/sourceslew_hd_tt_025C_1v80.lib is missing"),
    (["--cases", "nowhere"], "--cases: nowhere/tt_025C_1v80 is missing"),
])
def test_a_missing_library_or_case_folder_is_one_line(tmp_path, capsys, options, text):
    assert study(tmp_path, *options) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert error == [f"sourceslew: {text}"]


def test_a_missing_opensta_is_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert study(tmp_path, "--cases", str(CASES)) == 2
    assert capsys.readouterr().err.strip().splitlines() == ["sourceslew: sta (OpenSTA) is not on PATH"]


def test_write_cases_hands_the_generator_the_configuration_and_folders(tmp_path, monkeypatch):
    from sourceslew.studies import dcalc_cases

    calls = []
    monkeypatch.setattr(dcalc_cases, "write_cases",
                        lambda config, lib_dir, folder: calls.append((config.build["corners"], lib_dir, folder)))
    # the stand-in writes nothing, so the study then finds no case folder
    assert study(tmp_path, "--write-cases", "--cases", str(tmp_path / "cases")) == 2
    assert calls == [(["tt_025C_1v80", "ss_n40C_1v28", "ss_n40C_1v20"], str(repository() / "lib"),
                      str(tmp_path / "cases"))]
