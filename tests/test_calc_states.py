"""Conditional timing groups and constants in the calculator, on cells whose tables hold one value each,
checked against the rules that OpenSTA 3.1.0 gave on the same cells (the design review, R18 and R34)."""

import re
from pathlib import Path

import pytest

from sourceslew.liberty.model import Cell, Header, Library, Pin, Table, TimingGroup
from sourceslew.liberty.reader import read_library
from sourceslew.timing import calc
from sourceslew.timing.calc import CalcError
from sourceslew.timing.design import EDGES, PASSES, Clock, Constraints, Instance, Netlist, Port

NS, PF = 1e-9, 1e-12
STATES = Path(__file__).resolve().parent / "cases" / "calc" / "states" / "states.lib"


def flat(value):
    return Table([0.01 * NS, 1.0 * NS], [0.0005 * PF, 0.1 * PF], [[value * NS] * 2] * 2)


def group(related, delay, slew, when=None, sense="negative_unate"):
    return TimingGroup(related, sense, cell_rise=flat(delay), cell_fall=flat(delay), rise_transition=flat(slew),
                       fall_transition=flat(slew), when=when)


def four(order=None):
    """A cell with a21oi_1's function whose B1 groups are the design review's (R34)."""
    b1 = [group("B1", 0.50, 0.06), group("B1", 0.20, 0.02, "!A1&!A2"), group("B1", 0.40, 0.04, "!A1&A2"),
          group("B1", 0.45, 0.05, "A1&!A2")]
    if order is not None:
        b1 = [b1[number] for number in order]
    timing = [group("A1", 0.10, 0.07), group("A2", 0.10, 0.01)] + b1
    return Cell("four", 1.0, [Pin("A1", "input", 0.002 * PF), Pin("A2", "input", 0.002 * PF),
                              Pin("B1", "input", 0.002 * PF),
                              Pin("Y", "output", function="!((A1&A2)|B1)", timing=timing)])


def gate(groups):
    """A cell whose output is A&(B|C), with the groups of A given; those of B and C are slower than
    any of A, so the earliest arrival at the output comes through A."""
    return Cell("gate", 1.0, [Pin("A", "input", 0.002 * PF), Pin("B", "input", 0.002 * PF),
                              Pin("C", "input", 0.002 * PF),
                              Pin("Y", "output", function="A&(B|C)",
                                  timing=groups + [group("B", 2.0, 0.03, sense="positive_unate"),
                                                   group("C", 2.0, 0.03, sense="positive_unate")])])


def library(*cells):
    return [("states.lib", Library(Header("test", "tt", 1.0, 1.8, 25.0, {}, 1.0, 1.5 * NS), list(cells)))]


def each(value):
    return {(edge, delay_pass): value for edge in EDGES for delay_pass in PASSES}


def run(cells, instance, inputs, cases=None, outputs=("y",), delays=None):
    ports = [Port(name, "input", line) for line, name in enumerate(inputs, start=2)]
    ports += [Port(name, "output", line) for line, name in enumerate(outputs, start=10)]
    nets = {port.name for port in ports} | {net for net in instance[2].values() if isinstance(net, str)}
    netlist = Netlist("top", "top.v", ports, [Instance(*instance, 20)], nets)
    constraints = Constraints("top.sdc", NS, PF, {"virtual": Clock("virtual", 10 * NS, [], (0.0, 5 * NS))},
                              input_delays={name: each(value * NS) for name, value in (delays or {}).items()},
                              input_transitions={name: each(0.05 * NS) for name in inputs},
                              port_loads={name: each(0.005 * PF) for name in outputs},
                              input_clocks={name: ("virtual", "rise") for name in delays or {}}, cases=dict(cases or {}))
    return calc.calculate(library(*cells), netlist, constraints)


def arrivals(calculation, port="y"):
    """(latest, earliest) arrival at a port over both edges, in ns."""
    found = [item for item in calculation.endpoints if item.port == port]
    return (round(max(item.late.arrival for item in found) / NS, 9),
            round(min(item.early.arrival for item in found) / NS, 9))


def b1_paths(calculation):
    return {(item.late.start.vertex.name, item.early.start.vertex.name) for item in calculation.endpoints}


FREE = ("a1", "a2", "b1")
PINS = {"A1": "a1", "A2": "a2", "B1": "b1", "Y": "y"}


# no constants: every group of the pin pair in both passes


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
def test_without_constants_the_default_is_late_and_the_fastest_state_early(order):
    # A1 and A2 arrive at 0.35 ns, between B1's fastest state and its default
    calculation = run([four(order)], ("u1", "four", PINS), FREE, delays={"a1": 0.25, "a2": 0.25})
    found = {item.edge: item for item in calculation.endpoints}
    for edge in EDGES:
        late, early = found[edge].late.stages[0], found[edge].early.stages[0]
        assert late.arc.name == early.arc.name == "B1->Y"
        assert (late.delay / NS, late.arc.group.when) == (pytest.approx(0.50, abs=1e-12), None)
        assert (early.delay / NS, early.arc.group.when) == (pytest.approx(0.20, abs=1e-12), "!A1&!A2")
    assert all(stage.live for mode in ("late", "early") for stage in calculation.stages[mode])


@pytest.mark.parametrize("first, second", [((0.7, "B&C"), (0.9, "!B&C")), ((0.9, "!B&C"), (0.7, "B&C"))])
def test_of_two_conditional_groups_the_faster_is_early_in_either_order(first, second):
    groups = [group("A", 1.0, 0.05, sense="positive_unate")]
    groups += [group("A", delay, 0.05, when, "positive_unate") for delay, when in (first, second)]
    calculation = run([gate(groups)], ("u1", "gate", {"A": "a", "B": "b", "C": "c", "Y": "y"}), ("a", "b", "c"))
    for item in calculation.endpoints:
        stage = item.early.stages[0]
        assert (item.early.start.vertex.name, stage.arc.group.when) == ("a", "B&C")
        assert item.early.arrival / NS == pytest.approx(0.7, abs=1e-12)


@pytest.mark.parametrize("delays, fastest", [((0.9, 0.6, 0.8), "!B&C"), ((0.6, 0.9, 0.8), "B&!C"),
                                             ((0.9, 0.8, 0.6), "B&C")])
def test_of_three_conditional_groups_the_fastest_wherever_it_stands_is_early(delays, fastest):
    groups = [group("A", 1.0, 0.05, sense="positive_unate")]
    groups += [group("A", delay, 0.05, when, "positive_unate") for delay, when in zip(delays, ("B&!C", "!B&C", "B&C"))]
    calculation = run([gate(groups)], ("u1", "gate", {"A": "a", "B": "b", "C": "c", "Y": "y"}), ("a", "b", "c"))
    for item in calculation.endpoints:
        assert item.early.stages[0].arc.group.when == fastest
        assert item.early.arrival / NS == pytest.approx(0.6, abs=1e-12)
        assert item.late.stages[0].arc.name == "B->Y" or item.late.stages[0].arc.name == "C->Y"


# constants


def test_a_constant_that_makes_one_when_true_drops_the_default_and_the_others():
    calculation = run([four()], ("u1", "four", {"A1": 0, "A2": 1, "B1": "b1", "Y": "y"}), ("b1",))
    assert arrivals(calculation) == (0.40, 0.40)
    live = {stage.arc.group.when for mode in ("late", "early") for stage in calculation.stages[mode] if stage.live}
    assert live == {"!A1&A2"}


def test_a_constant_that_makes_some_whens_false_and_none_true_keeps_the_default():
    # R34: A1 tied high makes !A1&!A2 and !A1&A2 false and leaves A1&!A2 open
    calculation = run([four()], ("u1", "four", {"A1": 1, "A2": "a2", "B1": "b1", "Y": "y"}), ("a2", "b1"))
    through_b1 = [item for item in calculation.endpoints if item.late.start.vertex.name == "b1"]
    assert {round(item.late.stages[0].delay / NS, 9) for item in through_b1} == {0.50}
    early = [stage for stage in calculation.stages["early"] if stage.arc.name == "B1->Y" and stage.live]
    assert {stage.arc.group.when for stage in early} == {None, "A1&!A2"}
    assert min(stage.delay for stage in early) / NS == pytest.approx(0.45, abs=1e-12)


def test_no_constant_keeps_every_group():
    calculation = run([four()], ("u1", "four", {"A1": "a1", "A2": "a2", "B1": "b1", "Y": "y"}), FREE)
    groups = {(stage.arc.name, stage.arc.group.when) for stage in calculation.stages["early"] if stage.live}
    assert groups == {("A1->Y", None), ("A2->Y", None), ("B1->Y", None), ("B1->Y", "!A1&!A2"),
                      ("B1->Y", "!A1&A2"), ("B1->Y", "A1&!A2")}


@pytest.mark.parametrize("tie", ["netlist", "port", "pin"])
def test_a_pin_tied_by_set_case_analysis_gives_what_the_netlist_tie_gives(tie):
    pins = dict(PINS, A1=1) if tie == "netlist" else PINS
    cases = {"netlist": {}, "port": {("port", "a1"): 1}, "pin": {("pin", "u1/A1"): 1}}[tie]
    inputs = ("a2", "b1") if tie == "netlist" else FREE
    calculation = run([four()], ("u1", "four", pins), inputs, cases)
    assert not any(item.late.start.vertex.name == "a1" for item in calculation.endpoints)
    late = max(item.late.arrival for item in calculation.endpoints if item.late.start.vertex.name == "b1")
    early = [stage.delay for stage in calculation.stages["early"] if stage.arc.name == "B1->Y" and stage.live]
    assert (round(late / NS, 9), round(min(early) / NS, 9)) == (0.50, 0.45)


@pytest.mark.parametrize("pin, value, mode, tied, cased", [("A1", 1, "late", 0.06, 0.07),
                                                             ("A2", 0, "early", 0.02, 0.01)])
def test_a_case_keeps_the_slew_of_its_pin_s_group_and_a_tie_does_not(pin, value, mode, tied, cased):
    # OpenSTA leaves the group of a pin tied in the netlist out of the output's slew, and keeps the
    # group of a pin under set_case_analysis, whose arrivals it drops all the same
    port = pin.lower()
    found = []
    for pins, inputs, cases in ((dict(PINS, **{pin: value}), tuple(name for name in FREE if name != port), {}),
                                (PINS, FREE, {("port", port): value})):
        calculation = run([four()], ("u1", "four", pins), inputs, cases)
        vertex = next(vertex for vertex in calculation.graph.vertices if vertex.name == "u1/Y")
        found.append(round(calculation.arrivals[mode][vertex, "rise"].slew / NS, 9))
        assert not any(stage.live for stage in calculation.stages[mode] if stage.arc.name == f"{pin}->Y")
    assert found == [tied, cased]


def test_dropped_groups_still_give_their_slews():
    # only !A1&A2 carries arrivals, yet the late slew is the default's and the early one !A1&!A2's
    calculation = run([four()], ("u1", "four", dict(PINS, A1=0, A2=1)), ("b1",))
    vertex = next(vertex for vertex in calculation.graph.vertices if vertex.name == "u1/Y")
    for mode, slew in (("late", 0.06), ("early", 0.02)):
        for edge in EDGES:
            kept = calculation.arrivals[mode][vertex, edge]
            assert kept.stage.arc.group.when == "!A1&A2"
            assert kept.slew / NS == pytest.approx(slew, abs=1e-12)


def test_a_case_on_an_input_pin_leaves_the_other_pins_of_its_net_switching():
    pins = {"A1": "a1", "A2": "a1", "B1": "b1", "Y": "y"}
    calculation = run([four()], ("u1", "four", pins), ("a1", "b1"), {("pin", "u1/A1"): 1})
    values = {vertex.name: value for vertex, value in calculation.graph.values.items()}
    assert values == {"u1/A1": 1}
    starts = {path.start.vertex.name for item in calculation.endpoints for path in (item.late, item.early)}
    assert starts == {"a1", "b1"}
    live = {stage.arc.name for stage in calculation.stages["late"] if stage.live}
    assert live == {"A2->Y", "B1->Y"}


def test_a_case_on_an_output_pin_makes_its_net_constant():
    inverter = Cell("inv", 1.0, [Pin("A", "input", 0.002 * PF),
                                 Pin("Y", "output", function="!A", timing=[group("A", 0.1, 0.03)])])
    calculation = run([inverter], ("u1", "inv", {"A": "a", "Y": "y"}), ("a",), {("pin", "u1/Y"): 1})
    assert calculation.endpoints == []
    assert {vertex.name for vertex in calculation.graph.values} == {"u1/Y", "y"}


def test_a_three_state_output_held_disabled_is_refused():
    libraries = [(str(STATES), read_library(Path(__file__).resolve().parent.parent / "lib"
                                            / "sourceslew_hd_tt_025C_1v80.lib",
                                            cells=["sky130_fd_sc_hd__ebufn_2"]))]
    ports = [Port("a", "input", 2), Port("y", "output", 3)]
    netlist = Netlist("top", "top.v", ports, [Instance("u1", "sky130_fd_sc_hd__ebufn_2",
                                                        {"A": "a", "TE_B": 1, "Z": "y"}, 5)], {"a", "y"})
    with pytest.raises(CalcError, match=r"^instance u1 \(sky130_fd_sc_hd__ebufn_2\) with TE_B=1: no timing group "
                                        r"into Z is live under the constants"):
        calc.calculate(libraries, netlist, Constraints("top.sdc", NS, PF))


def test_a_case_on_a_pin_the_netlist_ties_is_refused():
    with pytest.raises(CalcError, match=r"^top.sdc: set_case_analysis on u1/A1, which the netlist ties to 1'b1$"):
        run([four()], ("u1", "four", dict(PINS, A1=1)), ("a2", "b1"), {("pin", "u1/A1"): 0})


# when refused


@pytest.mark.parametrize("when, text", [
    ("A1&&!A2", r"the when does not parse \(unexpected '&'"),
    ("A1&!Q", r"the when names Q, which the cell lacks"),
])
def test_a_garbled_or_missing_when_is_refused_with_library_cell_group_and_line(tmp_path, when, text):
    source = STATES.read_text()
    garbled = source.replace('when : "A1&!A2" ;', f'when : "{when}" ;', 1)
    assert garbled != source
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    # the line of the timing group that holds the when
    line = garbled[:garbled.rindex("timing ()", 0, garbled.index(f'when : "{when}"'))].count("\n") + 1
    cell = "sky130_fd_sc_hd__a21oi_1"
    libraries = [(str(path), read_library(path, cells=[cell]))]
    netlist = Netlist("top", "top.v", [Port("b", "input", 2), Port("y", "output", 3)],
                      [Instance("u1", cell, {"A1": 1, "A2": 0, "B1": "b", "Y": "y"}, 5)], {"b", "y"})
    with pytest.raises(CalcError) as caught:
        calc.calculate(libraries, netlist, Constraints("top.sdc", NS, PF))
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: cell {cell}, timing group B1->Y (combinational, when '{when}'): ")
    assert re.search(text, message), message


def test_every_path_passes_over_a_pin_held_by_a_case():
    pins = {"A1": "a1", "A2": "a1", "B1": "b1", "Y": "y"}
    ports = [Port("a1", "input", 2), Port("b1", "input", 3), Port("y", "output", 4)]
    netlist = Netlist("top", "top.v", ports, [Instance("u1", "four", pins, 20)], {"a1", "b1", "y"})
    constraints = Constraints("top.sdc", NS, PF, cases={("pin", "u1/A1"): 1})
    calculation = calc.calculate(library(four()), netlist, constraints, every_path=8)
    found = {(path.start.vertex.name, path.points[1].vertex.name, path.stages[0].arc.group.when)
             for path in calculation.paths}
    assert found == {("a1", "u1/A2", None), ("b1", "u1/B1", None), ("b1", "u1/B1", "A1&!A2")}
    assert len(calculation.paths) == 6
