"""The side-state study: each default group of a written library against its conditional groups."""

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sourceslew import cli
from sourceslew import config as configuration
from sourceslew.characterise.arcs import groups
from sourceslew.liberty.function import FunctionError, sdf_cond_state, sdf_cond_text, when_state, when_text
from sourceslew.liberty.model import Cell, Header, Library, Pin, Table, TimingGroup
from sourceslew.liberty.reader import read_library
from sourceslew.liberty.writer import write_library
from sourceslew.studies.states import check_library

THRESHOLDS = {f"{kind}_pct_{edge}": value
              for kind, value in (("input_threshold", 50.0), ("output_threshold", 50.0),
                                  ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))
              for edge in ("rise", "fall")}
INDEX_1 = [5e-12, 1e-10, 7.7356e-10]
INDEX_2 = [5e-16, 5e-15, 3.5045e-14]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SAMPLE = Path(__file__).resolve().parent.parent / "lib" / "sample"

# the side states of a21oi_1 B1 to Y in the order that the function gives them
B1_STATES = [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]


def values(scale):
    """A table of seven-digit values, as the writer keeps them."""
    return np.array([[float(f"{scale * (1 + row + 0.1 * column):.6e}") for column in range(3)] for row in range(3)])


def group(pin, tables, when=None, sdf_cond=None):
    return TimingGroup(pin, "negative_unate", when=when, sdf_cond=sdf_cond,
                       **{name: Table(INDEX_1, INDEX_2, tables[name]) for name in TABLES})


def a21oi_1(states, default=None, twins=None):
    """a21oi_1 with B1 to Y written as a default and a conditional group for each state.

    states gives each state's delay scale; every table of the default is the largest state's unless
    default gives its tables. twins, when given, replaces the conditional groups.
    """
    own = [{name: values(scale * (1 + 0.2 * number)) for number, name in enumerate(TABLES)} for scale in states]
    if default is None:
        default = {name: np.max([tables[name] for tables in own], axis=0) for name in TABLES}
    if twins is None:
        twins = [group("B1", tables, when_text(state), sdf_cond_text(state)) for state, tables in zip(B1_STATES, own)]
    plain = {name: values(3e-11) for name in TABLES}
    timing = [group("A1", plain), group("A2", plain), group("B1", default), *twins]
    pins = [Pin(name, "input", 2e-15, 2e-15, 2e-15) for name in ("A1", "A2", "B1")]
    pins.append(Pin("Y", "output", function="!((A1&A2)|B1)", max_capacitance=INDEX_2[-1], timing=timing))
    return Cell("sky130_fd_sc_hd__a21oi_1", 4.3792, pins)


def write(folder, cell, corner="tt_025C_1v80", sample=False):
    name = f"sourceslew_hd_{'sample_' if sample else ''}{corner}"
    header = Header(name, corner, 1.0, 1.8, 25.0, THRESHOLDS, 1.0, INDEX_1[-1], ["test library"])
    path = Path(folder) / f"{name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_library(Library(header, [cell]), path)
    return path


def problems(path):
    return check_library(path).problems


def timing_lines(path):
    return [number for number, text in enumerate(path.read_text().splitlines(), 1) if text.strip() == "timing () {"]


# the when and sdf_cond of a state

def test_when_and_sdf_cond_of_a_state():
    state = (("A1", 1), ("A2", 0))
    assert when_text(state) == "A1&!A2"
    assert sdf_cond_text(state) == "A1 == 1'b1 && A2 == 1'b0"
    assert when_state("A1&!A2", {"A1", "A2", "B1", "Y"}, ["A1", "A2"]) == state
    assert when_state("!A2 A1", {"A1", "A2", "B1", "Y"}, ["A1", "A2"]) == state
    assert sdf_cond_state("A1 == 1'b1 && A2 == 1'b0") == state
    assert sdf_cond_state("A2==1'b0&&A1==1'b1") == state


@pytest.mark.parametrize("text, message", [
    ("A1&!A3", "names A3, which the cell lacks"),
    ("A1", "leaves out the side input A2"),
    ("A1&!A2&B1", "names B1, which is no side input"),
    ("A1|!A2", "holds in 3 assignments"),
    ("A1&!A1&A2", "holds in 0 assignments"),
    ("A1&&A2", "unexpected '&'"),
])
def test_a_when_that_names_no_one_state_is_refused(text, message):
    with pytest.raises(FunctionError, match=re.escape(message)):
        when_state(text, {"A1", "A2", "B1", "Y"}, ["A1", "A2"])


@pytest.mark.parametrize("text", ["A1 == 1'b2", "A1 = 1'b1", "A1 == 1'b1 && A1 == 1'b0", "A1 == 1'b1 &&"])
def test_a_garbled_sdf_cond_is_refused(text):
    with pytest.raises(FunctionError):
        sdf_cond_state(text)


# the default against its states

def test_a_default_equal_to_its_largest_state_passes(tmp_path):
    outcome = check_library(write(tmp_path, a21oi_1([2e-11, 3e-11, 5e-11])))
    assert outcome.problems == []
    assert (outcome.defaults, outcome.conditional, outcome.entries) == (1, 3, 36)


@pytest.mark.parametrize("step, passes", [(1e-16, False), (4e-17, True), (-1e-16, False), (-4e-17, True)])
def test_a_default_one_written_digit_below_its_largest_state(tmp_path, step, passes):
    """The entry of 0.186 ns is written to seven digits, so 1e-16 s is one written digit and 4e-17 s
    rounds away, below the largest state or above it."""
    own = {name: values(5e-11 * (1 + 0.2 * number)) for number, name in enumerate(TABLES)}
    default = dict(own)
    default["cell_fall"] = own["cell_fall"].copy()
    default["cell_fall"][2, 1] -= step
    path = write(tmp_path, a21oi_1([2e-11, 3e-11, 5e-11], default))
    found = problems(path)
    assert (found == []) is passes
    if not passes:
        [line] = found
        number = timing_lines(path)[2]
        assert line.startswith(f"{path}:{number}: sky130_fd_sc_hd__a21oi_1 B1-Y-negative_unate: cell_fall at "
                               "773.56 ps, 5 fF is ")
        assert "when A1&!A2" in line and "(1 of 9 entries differ)" in line


@pytest.mark.parametrize("order", [(2e-11, 3e-11), (3e-11, 2e-11)], ids=["second larger", "first larger"])
def test_two_states_unequal_in_both_orders(tmp_path, order):
    """mux2i_1 A0 to Y: the default must be the larger state, whichever of the two it is."""
    states = [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]
    own = [{name: values(scale) for name in TABLES} for scale in order]
    twins = [TimingGroup("A0", "negative_unate", when=when_text(state), sdf_cond=sdf_cond_text(state),
                         **{name: Table(INDEX_1, INDEX_2, tables[name]) for name in TABLES})
             for state, tables in zip(states, own)]

    def mux(default):
        plain = {name: Table(INDEX_1, INDEX_2, values(3e-11)) for name in TABLES}
        timing = [TimingGroup("A0", "negative_unate", **{name: Table(INDEX_1, INDEX_2, default) for name in TABLES}),
                  *twins, TimingGroup("A1", "negative_unate", **plain),
                  TimingGroup("A1", "negative_unate", when="!A0&S", sdf_cond="A0 == 1'b0 && S == 1'b1", **plain),
                  TimingGroup("A1", "negative_unate", when="A0&S", sdf_cond="A0 == 1'b1 && S == 1'b1", **plain),
                  TimingGroup("S", "positive_unate", **plain), TimingGroup("S", "negative_unate", **plain)]
        pins = [Pin(name, "input", 2e-15, 2e-15, 2e-15) for name in ("A0", "A1", "S")]
        pins.append(Pin("Y", "output", function="!((A0&!S)|(A1&S))", max_capacitance=INDEX_2[-1], timing=timing))
        return Cell("sky130_fd_sc_hd__mux2i_1", 10.0, pins)

    assert problems(write(tmp_path / "larger", mux(values(max(order))))) == []
    found = problems(write(tmp_path / "smaller", mux(values(min(order)))))
    assert len(found) == 4
    larger = when_text(states[order.index(max(order))])
    assert all("A0-Y-negative_unate: " in line and f"when {larger}, gives" in line for line in found)


@pytest.mark.parametrize("taken", [0, 2])
def test_three_states_with_the_middle_one_largest(tmp_path, taken):
    scales = [2e-11, 5e-11, 3e-11]
    own = {name: values(scales[taken] * (1 + 0.2 * number)) for number, name in enumerate(TABLES)}
    assert problems(write(tmp_path / "largest", a21oi_1(scales))) == []
    found = problems(write(tmp_path / "other", a21oi_1(scales, own)))
    assert len(found) == 4 and all("when !A1&A2, gives" in line for line in found)


@pytest.mark.parametrize("old, new, message", [
    ('when : "!A1&A2"', 'when : "!A1&A3"', "names A3, which the cell lacks"),
    ('when : "!A1&A2"', 'when : "A2"', "leaves out the side input A1"),
    ('when : "!A1&A2"', 'when : "!A1&&A2"', "unexpected '&'"),
    ('when : "!A1&A2"', 'when : "A1&A2"', "does not switch the output"),
    ('when : "!A1&A2"', 'when : "A1&!A2"', "no conditional group when !A1&A2"),
    ("A1 == 1'b0 && A2 == 1'b1", "A1 == 1'b1 && A2 == 1'b1", "is not the state of its when"),
    ("A1 == 1'b0 && A2 == 1'b1", "A1 = 1'b0 && A2 = 1'b1", "is not PIN == 1'b0 or 1'b1"),
])
def test_a_garbled_conditional_group_fails_with_cell_group_and_line(tmp_path, old, new, message):
    path = write(tmp_path, a21oi_1([2e-11, 3e-11, 5e-11]))
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    found = problems(path)
    assert any(message in line for line in found), found
    [line] = [line for line in found if message in line]
    # the middle conditional group, or the default where a state lacks its group
    number = timing_lines(path)[2 if "no conditional group" in message else 4]
    assert re.match(rf"{re.escape(str(path))}:{number}: sky130_fd_sc_hd__a21oi_1 B1-Y-negative_unate", line)


def test_a_default_without_its_conditional_groups_fails(tmp_path):
    path = write(tmp_path, a21oi_1([2e-11, 3e-11, 5e-11], twins=[]))
    [line] = problems(path)
    assert line == (f"{path}:{timing_lines(path)[2]}: sky130_fd_sc_hd__a21oi_1 B1-Y-negative_unate: no conditional "
                    "group when !A1&!A2, !A1&A2, A1&!A2, where the function gives 3 side states")


def test_a_conditional_group_of_a_group_with_one_state_fails(tmp_path):
    cell = a21oi_1([2e-11, 3e-11, 5e-11])
    [y] = [pin for pin in cell.pins if pin.name == "Y"]
    y.timing.append(TimingGroup("A1", "negative_unate", when="A2&!B1", sdf_cond="A2 == 1'b1 && B1 == 1'b0",
                                **{name: getattr(y.timing[0], name) for name in TABLES}))
    [line] = problems(write(tmp_path, cell))
    assert "A1-Y-negative_unate when A2&!B1: a conditional group of a group with 1 side state" in line


def test_a_conditional_group_without_sdf_cond_fails(tmp_path):
    path = write(tmp_path, a21oi_1([2e-11, 3e-11, 5e-11]))
    text = path.read_text()
    path.write_text(text.replace('        sdf_cond : "A1 == 1\'b0 && A2 == 1\'b1" ;\n', "", 1))
    [line] = problems(path)
    assert line == f"{path}:{timing_lines(path)[4]}: sky130_fd_sc_hd__a21oi_1 B1-Y-negative_unate when !A1&A2: no sdf_cond"


def test_a_conditional_group_of_a_three_state_group_fails(tmp_path):
    """ebufn_2's enable group has two states, but each output edge comes from one of them."""
    [cell] = read_library(SAMPLE / "sourceslew_hd_sample_tt_025C_1v80.lib", cells=["sky130_fd_sc_hd__ebufn_2"]).cells
    [z] = [pin for pin in cell.pins if pin.name == "Z"]
    [enable] = [timing for timing in z.timing if timing.timing_type == "three_state_enable"]
    assert check_library(write(tmp_path / "plain", cell)).problems == []
    z.timing.append(replace(enable, when="A", sdf_cond="A == 1'b1"))
    [line] = problems(write(tmp_path / "twin", cell))
    assert ("TE_B-Z-three_state_enable when A: a conditional group of a group with 2 side states and timing_type "
            "three_state_enable, which has none") in line


def test_a_state_written_twice_fails(tmp_path):
    cell = a21oi_1([2e-11, 3e-11, 5e-11])
    [y] = [pin for pin in cell.pins if pin.name == "Y"]
    y.timing.append(y.timing[-1])
    path = write(tmp_path, cell)
    [line] = problems(path)
    assert f"when A1&!A2: the side state of the group at line {timing_lines(path)[5]} again" in line


def test_a_conditional_group_on_other_index_values_fails(tmp_path):
    cell = a21oi_1([2e-11, 3e-11, 5e-11])
    [y] = [pin for pin in cell.pins if pin.name == "Y"]
    y.timing[3].rise_transition = Table(INDEX_1, [5e-16, 6e-15, 3.5045e-14], y.timing[3].rise_transition.values)
    [line] = problems(write(tmp_path, cell))
    assert "rise_transition when !A1&!A2 is missing or not on the default's index values" in line


# the command

def test_study_states_passes_and_fails_on_the_libraries_it_reads(tmp_path, capsys):
    good, bad = tmp_path / "good", tmp_path / "bad"
    write(good, a21oi_1([2e-11, 3e-11, 5e-11]))
    write(bad, a21oi_1([2e-11, 3e-11, 5e-11], twins=[]), sample=True)
    report = tmp_path / "states.txt"
    common = ["study", "states", "--corners", "tt_025C_1v80", "--report", str(report)]
    assert cli.main(common + ["--lib-dir", str(good)]) == 0
    assert "1 libraries, 0 missed" in report.read_text()
    assert cli.main(common + ["--lib-dir", str(good), "--sample-dir", str(bad)]) == 1
    text = report.read_text()
    assert text.startswith("side-state study, written by `sourceslew study states`")
    assert "  MISS " in text and text.endswith("2 libraries, 1 missed\n")
    capsys.readouterr()


@pytest.mark.parametrize("garble, message", [
    (None, "--lib-dir: {folder}/sourceslew_hd_tt_025C_1v80.lib is missing"),
    ("values (", "{folder}/sourceslew_hd_tt_025C_1v80.lib:"),
])
def test_study_states_refuses_a_missing_or_garbled_library_with_one_line(tmp_path, capsys, garble, message):
    folder = tmp_path / "lib"
    folder.mkdir()
    if garble is not None:
        path = write(folder, a21oi_1([2e-11, 3e-11, 5e-11]))
        path.write_text(path.read_text().replace(garble, "values ((", 1))
    report = tmp_path / "states.txt"
    status = cli.main(["study", "states", "--corners", "tt_025C_1v80", "--lib-dir", str(folder),
                       "--report", str(report)])
    err = capsys.readouterr().err
    assert status == 2 and len(err.strip().splitlines()) == 1
    assert message.format(folder=folder) in err
    assert not report.exists()


def test_the_groups_written_with_conditional_groups():
    """a21oi_1 B1 with three states, mux2i_1 A0 and A1 and every group of fa_2 with two each. ebufn_2's
    enable and disable groups have two states, but each output edge comes from one of them."""
    config = configuration.load()
    found = {(cell, group.key): len(group.states) for cell in config.build["cells"]
             for group in groups(config.cell(cell)) if group.conditional}
    fa_2 = [f"{pin}-COUT-positive_unate" for pin in ("A", "B", "CIN")]
    fa_2 += [f"{pin}-SUM-{sense}" for pin in ("A", "B", "CIN") for sense in ("positive_unate", "negative_unate")]
    assert found == {("a21oi_1", "B1-Y-negative_unate"): 3, ("mux2i_1", "A0-Y-negative_unate"): 2,
                     ("mux2i_1", "A1-Y-negative_unate"): 2, **{("fa_2", key): 2 for key in fa_2}}
    assert sum(found.values()) == 25
    enable = [group for group in groups(config.cell("ebufn_2")) if group.timing_type != "combinational"]
    assert [len(group.states) for group in enable] == [2, 2]
    for group in enable:
        assert all(len(group.series(output_edge=edge)) == 1 for edge in ("rise", "fall"))
