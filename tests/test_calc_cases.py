"""The calculator against OpenSTA on the committed ebufn_2 case, and the sourceslew calc command."""

import gc
import json
import re
from pathlib import Path

import pytest

from sourceslew import cli
from sourceslew.liberty import reader
from sourceslew.liberty.reader import read_library
from sourceslew.timing import calc
from sourceslew.timing.design import EDGES, PASSES, Clock, Constraints, Instance, Netlist, Port

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "calc"
TT = ROOT / "lib" / "sourceslew_hd_tt_025C_1v80.lib"
NS, PF = 1e-9, 1e-12
EBUFN, INV = "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_1"

# a row of report_checks -fields {slew cap input_pins}: cap (on drivers), slew, delay, time, edge, pin
ROW = re.compile(r"^\s*(?:(\S+)\s+)?(\S+)\s+(\S+)\s+(\S+) ([v^]) (\S+) \([^)]*\)$")


def opensta_paths():
    """{(delay, from, to): [(pin, edge, cap, slew, delay, time)]} of ebufn_inv.sta, in seconds and farads."""
    text = (CASES / "ebufn_inv.sta").read_text()
    assert "@end" in text and "Warning" not in text and "Error" not in text
    assert re.search(r"^ time 1ns$", text, re.M) and re.search(r"^ capacitance 1pF$", text, re.M)
    paths = {}
    for section in re.split(r"^@", text, flags=re.M)[1:]:
        title, _, body = section.partition("\n")
        words = title.split()
        if words[0] != "path":
            continue
        rows = []
        for line in body.splitlines():
            match = ROW.match(line)
            if match:
                cap, slew, delay, time, edge, pin = match.groups()
                rows.append((pin, {"^": "rise", "v": "fall"}[edge], None if cap is None else float(cap) * PF,
                             float(slew) * NS, float(delay) * NS, float(time) * NS))
        assert rows, title
        paths[tuple(words[1:])] = rows
    assert len(paths) == 12
    return paths


def each(value):
    return {(edge, delay_pass): value for edge in EDGES for delay_pass in PASSES}


def ebufn_inv():
    """ebufn_inv.v and ebufn_inv.sdc as design objects."""
    netlist = Netlist("ebufn_inv", str(CASES / "ebufn_inv.v"),
                      [Port("a", "input", 2), Port("te_b", "input", 3), Port("y", "output", 4)],
                      [Instance("u1", EBUFN, {"A": "a", "TE_B": "te_b", "Z": "z"}, 6),
                       Instance("u2", INV, {"A": "z", "Y": "y"}, 7)],
                      {"a", "te_b", "y", "z"})
    constraints = Constraints(str(CASES / "ebufn_inv.sdc"), NS, PF,
                              clocks={"virtual": Clock("virtual", 10 * NS, [], (0.0, 5 * NS))},
                              input_delays={"a": each(0.01 * NS), "te_b": each(0.0)},
                              output_delays={"y": each(0.0)},
                              input_transitions={"a": each(0.08 * NS), "te_b": each(0.05 * NS)},
                              port_loads={"y": each(0.005 * PF)},
                              input_clocks={"a": ("virtual", "rise"), "te_b": ("virtual", "rise")},
                              output_clocks={"y": ("virtual", "rise")})
    return netlist, constraints


def rows_of(calculation, path, delay_pass):
    rows = []
    for point in path.points:
        cap = None
        if point.vertex.kind == "input" or point.stage is not None:
            cap = calculation.loads[calculation.graph.nets[point.vertex], point.edge, delay_pass]
        delay = point.stage.delay if point.stage is not None else 0.0
        rows.append((point.vertex.name, point.edge, cap, point.slew, delay, point.time))
    return rows


def assert_rows(found, expected):
    assert [row[:2] for row in found] == [row[:2] for row in expected]
    for ours, theirs in zip(found, expected):
        # OpenSTA prints six decimals of ns and pF
        assert (ours[2] is None) == (theirs[2] is None), ours
        if ours[2] is not None:
            assert ours[2] == pytest.approx(theirs[2], rel=0, abs=0.6e-6 * PF), ours
        for index in (3, 4, 5):
            assert ours[index] == pytest.approx(theirs[index], rel=0, abs=0.6e-6 * NS), ours


@pytest.fixture(scope="module")
def timed():
    netlist, constraints = ebufn_inv()
    libraries = [(str(TT), read_library(TT, cells=[EBUFN, INV]))]
    return calc.calculate(libraries, netlist, constraints, every_path=6)


@pytest.mark.parametrize("edge", EDGES)
def test_endpoint_paths_agree_with_opensta(timed, edge):
    expected = opensta_paths()
    found = next(item for item in timed.endpoints if (item.port, item.edge) == ("y", edge))
    assert_rows(rows_of(timed, found.late, "max"), expected["max", "any", edge])
    assert_rows(rows_of(timed, found.early, "min"), expected["min", "any", edge])
    # the early paths take the disable arc, the late ones A to Z
    assert (found.late.disable, found.early.disable) == (False, True)
    assert found.early.stages[0].arc.group.timing_type == "three_state_disable"


def test_each_te_b_edge_reaches_z_as_opensta_maps_it(timed):
    expected = opensta_paths()
    from_te_b = [path for path in timed.paths if path.start.vertex.name == "te_b"]
    assert len(from_te_b) == 4
    for path in from_te_b:
        assert_rows(rows_of(timed, path, "max"), expected["max", path.start.edge, path.end.edge])
        stage = path.stages[0]
        table = {"three_state_disable": "rise", "three_state_enable": "fall"}[stage.arc.group.timing_type]
        assert stage.from_edge == table
        assert path.disable == (stage.arc.group.timing_type == "three_state_disable")


def test_the_report_marks_disable_stages(timed):
    text = calc.report(timed)
    marked = [line for line in text.splitlines() if re.search(r" disable\b", line) and "u1/Z" in line]
    early = [endpoint.early for endpoint in timed.endpoints]
    assert len(marked) == len(early) == 2
    assert text.count("Passes a three_state_disable arc") == 2
    assert f"{TT}" in text and "time_unit 1ns" in text and "capacitive_load_unit (1, pf)" in text
    assert "are in 1ns and 1pf" in text


def test_json_holds_the_paths_in_seconds(timed):
    out = json.loads(json.dumps(calc.to_json(timed)))
    assert out["units"] == {"time": "s", "capacitance": "F"}
    assert out["sdc_units"] == {"time": "1ns", "capacitance": "1pf"}
    assert out["libraries"] == [str(TT)]
    assert [(item["pin"], item["edge"]) for item in out["endpoints"]] == [("y", "rise"), ("y", "fall")]
    early = out["endpoints"][0]["early"]
    assert (early["startpoint"], early["start_edge"], early["disable"]) == ("te_b", "rise", True)
    stage = early["stages"][0]
    assert (stage["instance"], stage["from_pin"], stage["to_pin"], stage["to_edge"]) == ("u1", "TE_B", "Z", "fall")
    assert (stage["timing_type"], stage["output_slew"]) == ("three_state_disable", 0.0)
    opensta = opensta_paths()["min", "any", "rise"][-1][-1]
    assert early["arrival"] == pytest.approx(opensta, rel=0, abs=0.6e-6 * NS)
    assert out["summary"]["lookups"] == len(out["out_of_grid"]) > 0


# the command


def run(capsys, *options):
    status = cli.main(["calc", *options])
    captured = capsys.readouterr()
    return status, captured.out, captured.err.strip().splitlines()


def case(name="ebufn_inv", liberty=TT):
    return ["--liberty", str(liberty), "--verilog", str(CASES / f"{name}.v"), "--sdc", str(CASES / f"{name}.sdc")]


@pytest.mark.parametrize("option", ["--liberty", "--verilog", "--sdc"])
def test_a_missing_input_or_a_folder_is_one_line_naming_the_option(tmp_path, capsys, option):
    options = case()
    at = options.index(option) + 1
    for given, cause in ((tmp_path / "missing", "is missing"), (tmp_path, "is a folder, not a file"),
                         (Path("/dev/null"), "is not a regular file")):
        options[at] = str(given)
        status, out, error = run(capsys, *options)
        assert (status, out, error) == (2, "", [f"sourceslew: {option}: {given} {cause}"])


def test_an_unreadable_input_is_one_line(tmp_path, capsys, monkeypatch):
    # the tests run as root, who reads any file, so the permission is refused through os.access
    readable = cli.os.access
    monkeypatch.setattr(cli.os, "access", lambda path, mode: mode != cli.os.R_OK and readable(path, mode))
    status, _, error = run(capsys, *case())
    assert (status, error) == (2, [f"sourceslew: --liberty: cannot read {TT}"])


@pytest.mark.parametrize("count, text", [("two", "not a whole number"), ("0", "at least one path"),
                                         ("-1", "at least one path")])
def test_a_bad_path_count_is_one_line(capsys, count, text):
    status, _, error = run(capsys, *case(), "--every-path", count)
    assert status == 2 and len(error) == 1 and text in error[0]


# these read the case files through the Verilog and SDC readers


def test_the_command_writes_the_report_and_json(tmp_path, capsys):
    status, out, _ = run(capsys, *case(), "--json", str(tmp_path / "calc.json"), "--every-path", "6")
    assert status == 0
    assert "Every path, late values: 6 paths, limit 6" in out
    written = json.loads((tmp_path / "calc.json").read_text())
    arrivals = {(item["edge"], mode): item[mode]["arrival"] for item in written["endpoints"]
                for mode in ("late", "early")}
    expected = opensta_paths()
    for edge in EDGES:
        for mode, delay in (("late", "max"), ("early", "min")):
            assert arrivals[edge, mode] == pytest.approx(expected[delay, "any", edge][-1][5], rel=0, abs=0.6e-6 * NS)


@pytest.mark.parametrize("options, text", [
    (case("loop"), r"loop.v:6: combinational loop through u1/B, u1/Y, u2/A, u2/Y, u1/B \(u1 at line 6, u2 at line 7\)$"),
    (case() + ["--every-path", "5"], r"6 start-to-end paths, more than the limit of 5$"),
])
def test_a_refusal_is_one_line(capsys, options, text):
    status, _, error = run(capsys, *options)
    assert status == 2 and len(error) == 1 and re.search(text, error[0]), error


def test_the_command_names_the_when_of_each_conditional_stage(tmp_path, capsys):
    opensta = CASES / "opensta"
    status, out, error = run(capsys, "--liberty", str(CASES / "states" / "states.lib"), "--verilog",
                             str(opensta / "states.v"), "--sdc", str(opensta / "states.sdc"), "--json",
                             str(tmp_path / "calc.json"))
    assert status == 0, error
    rows = [line for line in out.splitlines() if "u2/Y (sky130_fd_sc_hd__a21oi_1)" in line]
    assert any(line.split("(sky130_fd_sc_hd__a21oi_1)")[1].split()[:2] == ["when", "!A1&!A2"] for line in rows)
    assert any(line.split("(sky130_fd_sc_hd__a21oi_1)")[1].strip() == "" for line in rows)
    written = json.loads((tmp_path / "calc.json").read_text())
    rise = next(item for item in written["endpoints"] if item["edge"] == "rise")
    whens = {side: [stage["when"] for stage in rise[side]["stages"] if stage["instance"] == "u2"]
             for side in ("late", "early")}
    assert whens == {"late": [None], "early": ["!A1&!A2"]}


@pytest.mark.parametrize("first", [True, False])
def test_a_library_without_time_unit_is_refused_first_or_later(tmp_path, capsys, first):
    bare = tmp_path / "no_time_unit.lib"
    bare.write_text(TT.read_text().replace('time_unit : "1ns" ;\n', "", 1))
    order = [bare, TT] if first else [TT, bare]
    options = case()
    options[1:2] = [str(path) for path in order]
    status, _, error = run(capsys, *options)
    assert status == 2 and len(error) == 1
    assert f"{bare}:" in error[0] and "time_unit" in error[0]


def test_each_library_is_read_once_for_the_cells_it_holds(tmp_path, monkeypatch):
    # a cell that the netlist does not use is never typed, so its missing area is not refused
    extra = tmp_path / "extra.lib"
    text = TT.read_text()
    at = text.index('  cell ("sky130_fd_sc_hd__inv_1")')
    extra.write_text(text[:at] + '  cell ("spare") {\n  }\n' + text[at:])
    parsed = []
    parse = reader._parse_lines
    monkeypatch.setattr(reader, "_parse_lines",
                        lambda lines, name, keep: parsed.append(name) or parse(lines, name, keep))
    read = calc.read_libraries([extra, TT], {INV, "absent"})
    assert parsed == [str(extra), str(TT)]
    assert [[cell.name for cell in library.cells] for _, library in read] == [[INV], [INV]]


def test_the_collector_runs_again_after_a_run_and_after_a_refusal(capsys):
    assert gc.isenabled()
    status, out, _ = run(capsys, *case())
    assert status == 0 and out and gc.isenabled()
    status, _, error = run(capsys, *case("loop"))
    assert status == 2 and "combinational loop" in error[0] and gc.isenabled()
