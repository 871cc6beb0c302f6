"""The delay calculator on designs built in memory: lookup, loads, propagation, paths and refusals."""

from pathlib import Path

import pytest

from sourceslew.liberty.lookup import LOAD, TRANSITION, bilinear, lists_value, outside, table_lists
from sourceslew.liberty.model import Cell, Header, Library, Pin, Table, TimingGroup
from sourceslew.liberty.reader import read_library
from sourceslew.timing import calc
from sourceslew.timing.calc import CalcError
from sourceslew.timing.design import EDGES, PASSES, Clock, Constraints, Instance, Netlist, Port

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "lib" / "sourceslew_hd_tt_025C_1v80.lib"
NS, PF = 1e-9, 1e-12
HD = "sky130_fd_sc_hd__"

INDEX_1 = [0.01, 0.05, 0.2]                 # ns
INDEX_2 = [0.001, 0.004, 0.01, 0.02]        # pF
CELL_RISE = [[0.020, 0.030, 0.050, 0.080],
             [0.025, 0.037, 0.061, 0.097],
             [0.040, 0.055, 0.090, 0.140]]
CELL_FALL = [[0.018, 0.026, 0.044, 0.071],
             [0.024, 0.033, 0.052, 0.083],
             [0.035, 0.047, 0.074, 0.118]]
RISE_TRANSITION = [[0.012, 0.031, 0.068, 0.130],
                   [0.019, 0.036, 0.072, 0.135],
                   [0.041, 0.055, 0.087, 0.149]]
FALL_TRANSITION = [[0.010, 0.022, 0.047, 0.090],
                   [0.016, 0.027, 0.051, 0.094],
                   [0.033, 0.042, 0.063, 0.105]]


def approx(expected, rel=1e-12):
    # pytest's default absolute tolerance of 1e-12 would pass any two times or loads in seconds and farads
    return pytest.approx(expected, rel=rel, abs=0)


def table(rows, scale=1.0):
    return Table([x * NS for x in INDEX_1], [y * PF for y in INDEX_2],
                 [[scale * value * NS for value in row] for row in rows])


def group(related, sense, scale=1.0, **changes):
    tables = dict(cell_rise=table(CELL_RISE, scale), cell_fall=table(CELL_FALL, scale),
                  rise_transition=table(RISE_TRANSITION, scale), fall_transition=table(FALL_TRANSITION, scale))
    return TimingGroup(related, sense, **{**tables, **changes})


def one_input(name, sense, function, **changes):
    return Cell(name, 1.0, [Pin("A", "input", 0.002 * PF),
                            Pin("Y", "output", function=function, timing=[group("A", sense, **changes)])])


def two_input(name, a_scale=1.0, b_scale=1.0):
    return Cell(name, 1.0, [Pin("A", "input", 0.002 * PF), Pin("B", "input", 0.002 * PF),
                            Pin("Y", "output", function="A&B", timing=[group("A", "positive_unate", a_scale),
                                                                      group("B", "positive_unate", b_scale)])])


def library(*cells):
    header = Header("test", "tt", 1.0, 1.8, 25.0, {}, 1.0, 1.5 * NS)
    return Library(header, list(cells))


BUF = one_input("buf", "positive_unate", "A")
INV = one_input("inv", "negative_unate", "!A")
SYNTHETIC = [("synthetic.lib", library(BUF, INV, two_input("and2"), two_input("and2_slow_a", a_scale=1.5),
                                        two_input("and2_slow_b", b_scale=1.5)))]


def each(value):
    return {(edge, delay_pass): value for edge in EDGES for delay_pass in PASSES}


def design(instances, inputs=("a",), outputs=("y",), aliases=None):
    ports = [Port(name, "input", line) for line, name in enumerate(inputs, start=2)]
    ports += [Port(name, "output", line) for line, name in enumerate(outputs, start=2 + len(inputs))]
    placed = [Instance(name, cell, pins, line) for line, (name, cell, pins) in enumerate(instances, start=10)]
    nets = {port.name for port in ports} | {net for _, _, pins in instances for net in pins.values()
                                            if isinstance(net, str)}
    return Netlist("top", "top.v", ports, placed, nets, aliases or {})


def constraints(delays=None, transitions=None, port_loads=None, net_loads=None):
    return Constraints("top.sdc", NS, PF, {"virtual": Clock("virtual", 10 * NS, [], (0.0, 5 * NS))},
                       {port: each(value * NS) for port, value in (delays or {}).items()}, {},
                       {port: each(value * NS) for port, value in (transitions or {}).items()},
                       {port: each(value * PF) for port, value in (port_loads or {}).items()},
                       {net: each(value * PF) for net, value in (net_loads or {}).items()},
                       {port: ("virtual", "rise") for port in delays or {}})


def endpoint(calculation, port, edge):
    return next(item for item in calculation.endpoints if (item.port, item.edge) == (port, edge))


def single(cell, slew, load):
    """a -> u1 (cell) -> y with the input slew and the load on y given, in ns and pF."""
    netlist = design([("u1", cell, {"A": "a", "Y": "y"})])
    return calc.calculate(SYNTHETIC, netlist, constraints(transitions={"a": slew}, port_loads={"y": load}))


@pytest.fixture(scope="module")
def committed():
    cells = [HD + name for name in ("nand2_1", "a21oi_1", "fa_2", "inv_1")]
    return [(str(TT), read_library(TT, cells=cells))]


# lookup


def test_last_interval_off_the_grid_in_both_axes():
    stage = endpoint(single("buf", 0.15, 0.016), "y", "rise").late.stages[0]
    along_slew = (0.15 - 0.05) / (0.2 - 0.05)
    along_load = (0.016 - 0.01) / (0.02 - 0.01)

    def hand(rows):
        low = rows[1][2] + (rows[1][3] - rows[1][2]) * along_load
        high = rows[2][2] + (rows[2][3] - rows[2][2]) * along_load
        return low + (high - low) * along_slew

    assert stage.delay == approx(hand(CELL_RISE) * NS)
    assert stage.slew == approx(hand(RISE_TRANSITION) * NS)
    assert stage.delay == approx(0.107533333 * NS, rel=1e-8)
    assert stage.records == []


def test_a_stage_against_the_table_entries_by_hand():
    # inv at 0.02 ns and 0.002 pF: a quarter along index_1's first interval, a third along index_2's
    stage = endpoint(single("inv", 0.02, 0.002), "y", "fall").late.stages[0]
    delay = 0.75 * (2 / 3 * 0.018 + 1 / 3 * 0.026) + 0.25 * (2 / 3 * 0.024 + 1 / 3 * 0.033)
    slew = 0.75 * (2 / 3 * 0.010 + 1 / 3 * 0.022) + 0.25 * (2 / 3 * 0.016 + 1 / 3 * 0.027)
    assert (stage.from_edge, stage.to_edge) == ("rise", "fall")
    assert stage.delay == approx(delay * NS)
    assert stage.slew == approx(slew * NS)
    assert stage.delay == approx(0.02225 * NS, rel=1e-9)
    assert stage.input_slew == approx(0.02 * NS) and stage.load == approx(0.002 * PF)


@pytest.mark.parametrize("slew, load, variable, value, end, intervals, delay", [
    (0.002, 0.004, TRANSITION, 0.002 * NS, 0.01 * NS, 0.2, 0.030 + (0.037 - 0.030) * -0.2),
    (0.425, 0.004, TRANSITION, 0.425 * NS, 0.2 * NS, 1.5, 0.037 + (0.055 - 0.037) * 2.5),
    (0.05, 0.0001, LOAD, 0.0001 * PF, 0.001 * PF, 0.3, 0.025 + (0.037 - 0.025) * -0.3),
    (0.05, 0.045, LOAD, 0.045 * PF, 0.02 * PF, 2.5, 0.061 + (0.097 - 0.061) * 3.5),
])
def test_extrapolation_past_each_end_is_recorded(slew, load, variable, value, end, intervals, delay):
    calculation = single("buf", slew, load)
    stage = endpoint(calculation, "y", "rise").late.stages[0]
    assert stage.delay == approx(delay * NS, rel=1e-9)
    found = [(record.table, record.variable) for record in stage.records]
    assert found == [("cell_rise", variable), ("rise_transition", variable)]
    for record in stage.records:
        assert (record.instance, record.arc) == ("u1", "A->Y")
        assert record.value == approx(value)
        assert record.end == approx(end)
        assert record.distance == approx(abs(value - end), rel=1e-9)
        assert record.intervals == approx(intervals, rel=1e-9)
    # both edges of both passes look up at the same point: four tables, each recorded once
    assert len(calculation.records) == 4
    summary = calc.to_json(calculation)["summary"]["by_variable"][variable]
    assert sum(summary.values()) == 4 and summary[{0.2: "within_1", 0.3: "within_1", 1.5: "within_2",
                                                   2.5: "within_5"}[intervals]] == 4


def test_the_calculator_interpolates_exactly_as_bilinear():
    grid = table(CELL_RISE)
    lists = table_lists(grid)
    # the index values, and points between and past them in uneven steps
    slews = [x * NS for x in INDEX_1] + [(0.0013 + 0.0071 * step) * NS for step in range(40)]
    loads = [y * PF for y in INDEX_2] + [(0.0001 + 0.00067 * step) * PF for step in range(40)]
    for slew in slews:
        for load in loads:
            value, records = lists_value(lists, slew, load)
            assert value == bilinear(grid.index_1, grid.index_2, grid.values.tolist(), slew, load)
            expected = [outside(TRANSITION, grid.index_1, slew), outside(LOAD, grid.index_2, load)]
            assert records == [record for record in expected if record is not None]


# loads


@pytest.mark.parametrize("driver, receiver", [((3.0, 1.0), (0.4, 0.7)), ((1.0, 3.0), (0.7, 0.4))])
def test_load_counts_every_pin_the_driver_included_by_edge(driver, receiver):
    drive = Cell("drv", 1.0, [Pin("A", "input", 0.002 * PF),
                              Pin("Y", "output", None, driver[0] * 1e-3 * PF, driver[1] * 1e-3 * PF, function="A",
                                  timing=[group("A", "positive_unate")])])
    load = Cell("rcv", 1.0, [Pin("A", "input", None, receiver[0] * 1e-3 * PF, receiver[1] * 1e-3 * PF),
                             Pin("Y", "output", function="A", timing=[group("A", "positive_unate")])])
    plain = Cell("plain", 1.0, [Pin("A", "input", 0.5e-3 * PF),
                                Pin("Y", "output", function="A", timing=[group("A", "positive_unate")])])
    libraries = [("loads.lib", library(drive, load, plain))]
    netlist = design([("u1", "drv", {"A": "a", "Y": "n"}), ("u2", "rcv", {"A": "n", "Y": "y"}),
                      ("u3", "plain", {"A": "n", "Y": "z"})], outputs=("y", "z", "n"))
    sdc = constraints(port_loads={"n": 0.002}, net_loads={"n": 0.001})
    sdc.net_loads["n"][("rise", "min")] = 0.0005 * PF
    calculation = calc.calculate(libraries, netlist, sdc)
    for edge, index in (("rise", 0), ("fall", 1)):
        pins = (driver[index] + receiver[index] + 0.5) * 1e-3
        assert calculation.loads["n", edge, "max"] == approx((pins + 0.003) * PF)
        wire = 0.0005 if edge == "rise" else 0.001
        assert calculation.loads["n", edge, "min"] == approx((pins + 0.002 + wire) * PF)
        stage = endpoint(calculation, "n", edge).late.stages[0]
        assert stage.load == calculation.loads["n", edge, "max"]
        assert endpoint(calculation, "n", edge).early.stages[0].load == calculation.loads["n", edge, "min"]


# propagation


@pytest.mark.parametrize("late, early", [("a", "b"), ("b", "a")])
def test_worst_and_best_path_follow_the_later_input(committed, late, early):
    netlist = design([("u1", HD + "nand2_1", {"A": "a", "B": "b", "Y": "y"})], inputs=("a", "b"))
    sdc = constraints(delays={late: 0.3, early: 0.1}, transitions={"a": 0.05, "b": 0.05}, port_loads={"y": 0.005})
    calculation = calc.calculate(committed, netlist, sdc)
    for edge in EDGES:
        paths = endpoint(calculation, "y", edge)
        assert paths.late.start.vertex.name == late
        assert paths.early.start.vertex.name == early
        assert paths.late.arrival > 0.3 * NS > 0.1 * NS < paths.early.arrival < 0.3 * NS
        assert paths.late.stages[0].arc.name == f"{late.upper()}->Y"


def test_negative_unate_maps_rise_to_fall():
    # y's rise and fall loads are two index_2 entries, so each edge's load is seen in its table's column
    netlist = design([("u1", "inv", {"A": "a", "Y": "y"})])
    sdc = constraints(transitions={"a": 0.05}, port_loads={"y": 0.004})
    sdc.port_loads["y"].update({("fall", "max"): 0.01 * PF, ("fall", "min"): 0.01 * PF})
    calculation = calc.calculate(SYNTHETIC, netlist, sdc)
    for output, source, delay in (("fall", "rise", CELL_FALL[1][2]), ("rise", "fall", CELL_RISE[1][1])):
        path = endpoint(calculation, "y", output).late
        assert path.start.edge == source
        assert path.stages[0].delay == approx(delay * NS)


@pytest.mark.parametrize("cell, fast, slow", [("and2_slow_b", "A", "B"), ("and2_slow_a", "B", "A")])
def test_slews_merge_apart_from_arrivals(cell, fast, slow):
    # the pin with the faster tables arrives later, so each pass keeps its arrival from one arc and its
    # slew from the other, with the late arc first in the fanin in one case and second in the other
    netlist = design([("u1", cell, {"A": "a", "B": "b", "Y": "y"})], inputs=("a", "b"))
    sdc = constraints(delays={fast.lower(): 0.5}, transitions={"a": 0.05, "b": 0.05}, port_loads={"y": 0.004})
    calculation = calc.calculate(SYNTHETIC, netlist, sdc)
    output = next(vertex for vertex in calculation.graph.vertices if vertex.name == "u1/Y")
    for mode, arrival_from, slew_from in (("late", fast, slow), ("early", slow, fast)):
        stages = {stage.arc.source.pin: stage for stage in calculation.stages[mode] if stage.to_edge == "rise"}
        assert stages[slow].slew == approx(1.5 * stages[fast].slew)
        kept = calculation.arrivals[mode][output, "rise"]
        assert kept.stage is stages[arrival_from]
        assert kept.time == calculation.arrivals[mode][kept.source].time + stages[arrival_from].delay
        assert kept.slew == stages[slew_from].slew


def test_every_path_just_past_the_limit(committed):
    netlist = design([("u1", HD + "nand2_1", {"A": "a", "B": "b", "Y": "y"})], inputs=("a", "b"))
    sdc = constraints(delays={"a": 0.3}, transitions={"a": 0.05, "b": 0.05}, port_loads={"y": 0.005})
    calculation = calc.calculate(committed, netlist, sdc, every_path=4)
    assert len(calculation.paths) == 4
    found = {(path.start.vertex.name, path.start.edge, path.end.edge) for path in calculation.paths}
    assert found == {(name, edge, other) for name in "ab" for edge, other in (("rise", "fall"), ("fall", "rise"))}
    stage = {(stage.arc.name, stage.from_edge): stage.delay for stage in calculation.stages["late"]}
    for path in calculation.paths:
        start = 0.3 * NS if path.start.vertex.name == "a" else 0.0
        assert path.arrival == approx(start + stage[f"{path.start.vertex.name.upper()}->Y", path.start.edge])
    with pytest.raises(CalcError, match=r"4 start-to-end paths, more than the limit of 3$"):
        calc.calculate(committed, netlist, sdc, every_path=3)


# refusals


def test_a_loop_is_refused_with_its_pins():
    netlist = design([("u1", "and2", {"A": "a", "B": "n2", "Y": "n1"}), ("u2", "inv", {"A": "n1", "Y": "n2"}),
                      ("u3", "buf", {"A": "n1", "Y": "y"})])
    with pytest.raises(CalcError, match=r"^top.v:10: combinational loop through u1/B, u1/Y, u2/A, u2/Y, u1/B "
                                        r"\(u1 at line 10, u2 at line 11\)$"):
        calc.calculate(SYNTHETIC, netlist, constraints())


LOOPS = [("u1", "and2", {"A": "a", "B": "n2", "Y": "n1"}), ("u2", "inv", {"A": "n1", "Y": "n2"}),
         ("u3", "and2", {"A": "a", "B": "n4", "Y": "n3"}), ("u4", "inv", {"A": "n3", "Y": "n4"})]


@pytest.mark.parametrize("instances, line", [
    (LOOPS + [("u5", "buf", {"A": "n1", "Y": "y"})], 10),
    (LOOPS + [("u5", "buf", {"A": "n3", "Y": "y"})], 10),
    ([("u5", "buf", {"A": "n1", "Y": "y"})] + LOOPS, 11),
    ([("u5", "buf", {"A": "n3", "Y": "y"})] + LOOPS, 11),
])
def test_of_two_loops_the_first_by_line_is_named(instances, line):
    """Whichever loop drives the output, and wherever the instances after a loop stand."""
    with pytest.raises(CalcError, match=rf"^top.v:{line}: combinational loop through u1/B, u1/Y, u2/A, u2/Y, u1/B "
                                        rf"\(u1 at line {line}, u2 at line {line + 1}\)$"):
        calc.calculate(SYNTHETIC, design(instances), constraints())


@pytest.mark.parametrize("changes, text", [
    ({"timing_type": "setup_rising"}, r"only combinational, three_state_enable, three_state_disable groups"),
])
def test_an_untimed_group_is_refused_with_library_and_cell(changes, text):
    cell = two_input("and2w")
    cell.pins[2].timing[0] = group("A", "positive_unate", **changes)
    libraries = [("first.lib", library(BUF)), ("second.lib", library(cell))]
    netlist = design([("u1", "and2w", {"A": "a", "B": "b", "Y": "y"})], inputs=("a", "b"))
    with pytest.raises(CalcError, match=r"^second.lib: cell and2w, timing group A->Y .*: " + text):
        calc.calculate(libraries, netlist, constraints())


@pytest.mark.parametrize("instance, text", [
    (("u1", "nor9", {"A": "a", "Y": "y"}), r"top.v:10: instance u1: cell nor9 is in none of the libraries read"),
    (("u1", "buf", {"A": "a", "Q": "y"}), r"top.v:10: instance u1: cell buf of synthetic.lib has no pin Q"),
    (("u1", "buf", {"A": "a", "Y": "n"}), r"top.v:3: output port y is driven by nothing"),
])
def test_binding_refuses_what_it_cannot_find(instance, text):
    with pytest.raises(CalcError, match="^" + text):
        calc.calculate(SYNTHETIC, design([instance]), constraints())


def test_the_first_library_holding_a_cell_gives_it():
    slow = one_input("buf", "positive_unate", "A", cell_rise=table(CELL_RISE, 2.0))
    netlist = design([("u1", "buf", {"A": "a", "Y": "y"})])
    sdc = constraints(transitions={"a": 0.05}, port_loads={"y": 0.004})
    for libraries, scale in ((SYNTHETIC + [("slow.lib", library(slow))], 1.0),
                             ([("slow.lib", library(slow))] + SYNTHETIC, 2.0)):
        stage = endpoint(calc.calculate(libraries, netlist, sdc), "y", "rise").late.stages[0]
        assert stage.delay == approx(scale * CELL_RISE[1][1] * NS)


@pytest.mark.parametrize("cell, pins, live, dead", [
    # B tied low holds Y high, so nothing of u1 carries an arrival and y has none
    ("nand2_1", {"A": "a", "B": "tie", "Y": "y"}, set(), {("A->Y", "negative_unate", None)}),
    # with B and CIN low SUM follows A, so the negative_unate groups are dropped (R7); of the
    # positive_unate groups the when of !B&!CIN is true, which drops the default and the false B&CIN (R18)
    ("fa_2", {"A": "a", "B": 0, "CIN": "tie", "SUM": "y"}, {("A->SUM", "positive_unate", "!B&!CIN")},
     {("A->SUM", "positive_unate", None), ("A->SUM", "positive_unate", "B&CIN"), ("A->SUM", "negative_unate", None),
      ("A->SUM", "negative_unate", "!B&CIN"), ("A->SUM", "negative_unate", "B&!CIN")}),
])
def test_a_constant_that_makes_a_sense_impossible_drops_its_group(committed, cell, pins, live, dead):
    netlist = design([("u1", HD + cell, pins)], aliases={"tie": 0})
    calculation = calc.calculate(committed, netlist, constraints(transitions={"a": 0.05}))
    for mode in ("late", "early"):
        found = {(stage.arc.name, stage.arc.sense, stage.arc.group.when, stage.live) for stage in calculation.stages[mode]}
        assert found == {(*key, True) for key in live} | {(*key, False) for key in dead}
    assert bool(calculation.endpoints) == bool(live)
    for item in calculation.endpoints:
        assert all(stage.arc.sense == "positive_unate" for stage in item.late.stages + item.early.stages)


def test_a_constant_that_drops_no_group_is_timed(committed):
    netlist = design([("u1", HD + "a21oi_1", {"A1": "a", "A2": 1, "B1": "b", "Y": "y"})], inputs=("a", "b"))
    calculation = calc.calculate(committed, netlist, constraints(transitions={"a": 0.05, "b": 0.05}))
    arcs = {stage.arc.name for stage in calculation.stages["late"]}
    assert arcs == {"A1->Y", "B1->Y"}
    assert {endpoint.edge for endpoint in calculation.endpoints} == {"rise", "fall"}


def test_a_pin_tied_through_assign_starts_no_path(committed):
    netlist = design([("u1", HD + "nand2_1", {"A": "a", "B": "b", "Y": "n"}),
                      ("u2", HD + "nand2_1", {"A": "n", "B": "high", "Y": "y"})], inputs=("a", "b"),
                     aliases={"high": 1})
    calculation = calc.calculate(committed, netlist, constraints(transitions={"a": 0.05, "b": 0.05}))
    assert {stage.arc.name for stage in calculation.stages["late"] if stage.arc.instance.name == "u2"} == {"A->Y"}
    assert not any(vertex.name == "u2/B" for vertex, _ in calculation.arrivals["late"])
    assert len(calculation.endpoints) == 2


def test_a_wide_cell_with_a_tied_input_is_refused_not_timed_as_untied():
    # fourteen inputs: the tied one leaves thirteen free, one more than are enumerated
    names = [f"I{number}" for number in range(14)]
    function = "&".join(names)
    wide = Cell("and14", 1.0, [*(Pin(name, "input", 0.002 * PF) for name in names),
                               Pin("Y", "output", function=function,
                                   timing=[group(name, "positive_unate") for name in names])])
    pins = {name: "a" for name in names[1:]}
    netlist = design([("u1", "and14", {**pins, "I0": 1, "Y": "y"})])
    with pytest.raises(CalcError, match="13 free inputs beside its tied ones, more than the 12"):
        calc.calculate([("wide.lib", library(wide))], netlist, constraints())
