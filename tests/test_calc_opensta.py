"""The calculator against OpenSTA on the committed cases: every endpoint's late and early arrival and every
stage's delay, slews and load, within half of OpenSTA's last printed digit (0.5 fs, 0.5 aF for a load, six
decimals of ns and pF) plus 1e-6 of the value for OpenSTA's single-precision arithmetic. The two add: a
value that OpenSTA rounds at the half of its last digit (two_input at ss_n40C_1v20, 322.0575 ps printed
as 0.322058 ns) misses by both at once."""

import importlib.util
import json
from pathlib import Path

import pytest

from sourceslew.liberty import units
from sourceslew.liberty.reader import read_header, read_library

FOLDER = Path(__file__).resolve().parent / "cases" / "calc" / "opensta"

TIME = 0.5e-15
LOAD = 0.5e-18
RELATIVE = 1e-6


def load_script():
    spec = importlib.util.spec_from_file_location("make_expected", FOLDER / "make_expected.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


expected = load_script()

PAIRS = expected.pairs()
UNITS = [case for case in expected.CASES if "tt_025C_1v80_ps_ff" in expected.CASES[case].libraries]


@pytest.fixture(scope="module")
def timing():
    """The calculator's modules, imported here so that the other tests run while they are missing."""
    from sourceslew.timing import calc, netlist, sdc
    return calc, netlist, sdc


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("libraries")
    return {name: expected.liberty_file(name, folder) for name in expected.LIBRARIES}


def library_units(path):
    """Seconds per time unit and farads per capacitance unit of a Liberty file, which the SDC is written in."""
    header = read_header(path)
    multiple, unit = header.attribute("capacitive_load_unit").value
    return float(units.time_scale(header.value("time_unit"))), float(units.capacitance_scale(multiple, unit))


def run(timing, libraries, case, library):
    calc, netlist_reader, sdc_reader = timing
    path = libraries[library]
    entry = expected.CASES[case]
    netlist = netlist_reader.read_verilog(FOLDER / entry.netlist, top=entry.top)
    time_unit, capacitance_unit = library_units(path)
    constraints = sdc_reader.read_sdc(expected.sdc_path(case, library), netlist, time_unit, capacitance_unit)
    return calc.to_json(calc.calculate([(str(path), read_library(path))], netlist, constraints))


def pin(stage, name):
    """A stage's pin as the cell's pin name, whether the calculator writes A or u1/A."""
    value = stage[name]
    prefix = f"{stage['instance']}/"
    return value[len(prefix):] if value.startswith(prefix) else value


def differences(result, reference):
    """Every way the calculator's JSON misses OpenSTA's, one line each."""
    misses = []

    def near(where, ours, theirs, absolute):
        if abs(ours - theirs) > absolute + RELATIVE * abs(theirs):
            misses.append(f"{where}: {ours!r} against OpenSTA's {theirs!r}")

    for name in ("time", "capacitance"):
        if result["sdc_units"][name].lower() != reference["units"][name].lower():
            misses.append(f"units {name}: {result['sdc_units'][name]} against OpenSTA's {reference['units'][name]}")
    ours = {(item["pin"], item["edge"]): item for item in result["endpoints"]}
    theirs = {(item["pin"], item["edge"]): item for item in reference["endpoints"]}
    if set(ours) != set(theirs):
        misses.append(f"endpoints {sorted(ours)} against OpenSTA's {sorted(theirs)}")
    for key in sorted(set(ours) & set(theirs)):
        for side in ("late", "early"):
            where = f"{key[0]} {key[1]} {side}"
            path, other = ours[key][side], theirs[key][side]
            near(f"{where} arrival", path["arrival"], other["arrival"], TIME)
            for name in ("startpoint", "start_edge", "disable", "clock", "clock_edge"):
                if path[name] != other[name]:
                    misses.append(f"{where} {name}: {path[name]!r} against OpenSTA's {other[name]!r}")
            for name in ("capture", "output_delay", "required", "slack"):
                if (path[name] is None) != (other[name] is None):
                    misses.append(f"{where} {name}: {path[name]!r} against OpenSTA's {other[name]!r}")
                elif path[name] is not None:
                    near(f"{where} {name}", path[name], other[name], TIME)
            shape = [(stage["instance"], pin(stage, "from_pin"), pin(stage, "to_pin"), stage["from_edge"],
                      stage["to_edge"], stage["timing_type"], stage["timing_sense"], stage["when"])
                     for stage in path["stages"]]
            shape_other = [(stage["instance"], stage["from_pin"], stage["to_pin"], stage["from_edge"],
                            stage["to_edge"], stage["timing_type"], stage["timing_sense"], stage["when"])
                           for stage in other["stages"]]
            if shape != shape_other:
                misses.append(f"{where} stages {shape} against OpenSTA's {shape_other}")
                continue
            for stage, stage_other in zip(path["stages"], other["stages"]):
                at = f"{where} {stage_other['instance']} {stage_other['from_pin']}->{stage_other['to_pin']}"
                for name in ("input_slew", "delay", "output_slew", "arrival"):
                    near(f"{at} {name}", stage[name], stage_other[name], TIME)
                near(f"{at} load", stage["load"], stage_other["load"], LOAD)
    return misses


@pytest.mark.parametrize("case, library", PAIRS)
def test_the_calculator_agrees_with_opensta(timing, libraries, case, library):
    reference = json.loads((FOLDER / expected.case_path(case, library)).read_text())
    misses = differences(run(timing, libraries, case, library), reference)
    assert not misses, f"{len(misses)} misses, first:\n" + "\n".join(misses[:20])


@pytest.mark.parametrize("case", UNITS)
def test_ps_and_ff_give_identical_seconds(timing, libraries, case):
    plain = run(timing, libraries, case, "tt_025C_1v80")
    scaled = run(timing, libraries, case, "tt_025C_1v80_ps_ff")
    assert plain["units"] == scaled["units"] == {"time": "s", "capacitance": "F"}
    assert [plain["sdc_units"][name] for name in ("time", "capacitance")] == ["1ns", "1pf"]
    assert [scaled["sdc_units"][name] for name in ("time", "capacitance")] == ["1ps", "1ff"]
    for name in ("endpoints", "out_of_grid", "summary", "inputs_at_zero_slew", "unconstrained_endpoints"):
        assert plain[name] == scaled[name], name


def test_the_comparison_catches_a_stage_off_by_a_femtosecond():
    reference = json.loads((FOLDER / expected.case_path("chain", "tt_025C_1v80")).read_text())
    result = json.loads(json.dumps(reference))
    result["sdc_units"] = {"time": "1ns", "capacitance": "1pf"}
    assert differences(result, reference) == []
    stage = result["endpoints"][0]["late"]["stages"][1]
    stage["delay"] += 1e-15
    stage["from_pin"] = f"{stage['instance']}/{stage['from_pin']}"
    assert [miss.split(":")[0] for miss in differences(result, reference)] == ["y rise late u2 A->Y delay"]
    result["endpoints"][0]["early"]["stages"][0]["load"] += 1e-18
    result["endpoints"][1]["late"]["disable"] = True
    assert [miss.split(":")[0] for miss in differences(result, reference)] == [
        "y fall late disable", "y rise late u2 A->Y delay", "y rise early u1 A->Y load"]
    result["endpoints"].pop()
    assert differences(result, reference)[0].startswith("endpoints [('y', 'rise')] against OpenSTA's")


def test_the_comparison_catches_a_required_time_off_by_ten_femtoseconds():
    # 8 ns carries 8 fs of single-precision tolerance beside the half digit
    reference = json.loads((FOLDER / expected.case_path("required", "tt_025C_1v80")).read_text())
    result = json.loads(json.dumps(reference))
    result["sdc_units"] = {"time": "1ns", "capacitance": "1pf"}
    assert differences(result, reference) == []
    ends = {(item["pin"], item["edge"]): item for item in result["endpoints"]}
    ends["y1", "rise"]["late"]["required"] += 1e-14
    ends["y3", "fall"]["early"]["slack"] -= 1e-14
    ends["y4", "rise"]["early"]["required"] = 0.0
    ends["y2", "fall"]["late"]["clock_edge"] = "fall"
    assert [miss.split(":")[0] for miss in differences(result, reference)] == [
        "y1 rise late required", "y2 fall late clock_edge", "y3 fall early slack", "y4 rise early required"]


def test_every_case_gives_opensta_a_required_time_to_compare():
    """Only the required case leaves endpoints unconstrained; its y1 gives the 2 ns output delay on the
    10 ns clock as 8 ns late and -2 ns early, and y4 violates."""
    for case, library in PAIRS:
        reference = json.loads((FOLDER / expected.case_path(case, library)).read_text())
        open_ends = {(item["pin"], side) for item in reference["endpoints"] for side in ("late", "early")
                     if item[side]["required"] is None}
        assert open_ends == ({("y4", "early"), ("y5", "late"), ("y5", "early")} if case == "required" else set())
        if case == "required":
            ends = {(item["pin"], item["edge"]): item for item in reference["endpoints"]}
            assert ends["y1", "rise"]["late"]["required"] == pytest.approx(8e-9, rel=1e-6)
            assert ends["y1", "rise"]["early"]["required"] == pytest.approx(-2e-9, rel=1e-6)
            assert ends["y4", "fall"]["late"]["slack"] < 0


def test_the_early_arrival_through_b1_takes_the_fastest_state_and_the_late_the_default():
    """A hand calculation at y rising in the states case, from the four table entries around the
    point. u2's B1 rises at 28.268 ps into Y's load of inv_1 A's fall_capacitance (2.056417 fF) and
    3 fF, which lie in index_1's interval from 0.013705 to 0.037565 ns and index_2's from 0.0045697 to
    0.0064027 pF of a21oi_1's B1 cell_fall, and !A1&!A2 holds 0.4 of the default's tables."""
    reference = json.loads((FOLDER / expected.case_path("states", "states_tt_025C_1v80")).read_text())
    rise = next(item for item in reference["endpoints"] if item["edge"] == "rise")
    late, early = (next(stage for stage in rise[side]["stages"] if stage["instance"] == "u2") for side in
                   ("late", "early"))
    assert (late["from_pin"], late["when"], early["from_pin"], early["when"]) == ("B1", None, "B1", "!A1&!A2")
    assert (late["from_edge"], late["to_edge"]) == (early["from_edge"], early["to_edge"]) == ("rise", "fall")
    assert late["input_slew"] == early["input_slew"] == pytest.approx(28.268e-12, abs=0.5e-15)
    load = 0.002056417 + 0.003
    assert late["load"] == early["load"] == pytest.approx(load * 1e-12, abs=0.5e-18)
    # the default's cell_fall at the corners of the interval, in ns
    corners = [[0.02692413, 0.03290427], [0.03588611, 0.04190575]]
    along_slew = (0.028268 - 0.013705) / (0.037565 - 0.013705)
    along_load = (load - 0.0045697) / (0.0064027 - 0.0045697)
    low = corners[0][0] + (corners[0][1] - corners[0][0]) * along_load
    high = corners[1][0] + (corners[1][1] - corners[1][0]) * along_load
    default = low + (high - low) * along_slew
    assert default == pytest.approx(0.033988, abs=0.5e-6)
    # the printed slew's half digit moves the lookup by 0.2 fs, OpenSTA's printed delay by 0.5 fs
    assert late["delay"] == pytest.approx(default * 1e-9, abs=1e-15)
    assert early["delay"] == pytest.approx(0.4 * default * 1e-9, abs=1e-15)
    for side, stage in (("late", late), ("early", early)):
        stages = rise[side]["stages"]
        before = stages[stages.index(stage) - 1]["arrival"]
        assert stage["arrival"] == pytest.approx(before + stage["delay"], abs=1e-15)
