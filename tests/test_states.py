"""Liberty functions, sensitising states, timing groups and the choice of the worst state."""

import io

import pytest

from sourceslew import config as configuration
from sourceslew.characterise.arcs import groups
from sourceslew.characterise.flow import CharacteriseError, Characteriser, Sample, state_spread, worst_state
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.store import point_key
from sourceslew.liberty.function import Function, FunctionError, sensitising_states, vectors


def truth(function, inputs):
    return [function.evaluate(vector) for vector in vectors(inputs)]


@pytest.mark.parametrize("text, inputs, reference", [
    ("!A", ["A"], lambda a: 1 - a),
    ("A'", ["A"], lambda a: 1 - a),
    ("A''", ["A"], lambda a: a),
    ("A&B", ["A", "B"], lambda a, b: a & b),
    ("A*B", ["A", "B"], lambda a, b: a & b),
    ("A B", ["A", "B"], lambda a, b: a & b),
    ("A|B", ["A", "B"], lambda a, b: a | b),
    ("A+B", ["A", "B"], lambda a, b: a | b),
    ("A^B", ["A", "B"], lambda a, b: a ^ b),
    ("!A|B", ["A", "B"], lambda a, b: (1 - a) | b),
    ("!(A|B)", ["A", "B"], lambda a, b: 1 - (a | b)),
    ("(A+B)'", ["A", "B"], lambda a, b: 1 - (a | b)),
    ("A|B&C", ["A", "B", "C"], lambda a, b, c: a | (b & c)),
    ("A&B|C", ["A", "B", "C"], lambda a, b, c: (a & b) | c),
    ("A|B^C", ["A", "B", "C"], lambda a, b, c: a | (b ^ c)),
    ("A B+C", ["A", "B", "C"], lambda a, b, c: (a & b) | c),
    ("A&(B|C)", ["A", "B", "C"], lambda a, b, c: a & (b | c)),
    ("!((A1&A2)|B1)", ["A1", "A2", "B1"], lambda a1, a2, b1: 1 - ((a1 & a2) | b1)),
])
def test_function_operators(text, inputs, reference):
    function = Function(text)
    assert function.inputs == sorted(inputs)
    assert truth(function, inputs) == [reference(*vector.values()) for vector in vectors(inputs)]


# Liberty inverts first, then XOR, then AND, then OR (the order OpenSTA parses too)
@pytest.mark.parametrize("text, reference", [
    pytest.param("A^B&C", lambda a, b, c: (a ^ b) & c, id="A^B&C"),
    pytest.param("A&B^C", lambda a, b, c: a & (b ^ c), id="A&B^C"),
    pytest.param("A B^C", lambda a, b, c: a & (b ^ c), id="A B^C"),
])
def test_xor_binds_before_and(text, reference):
    inputs = ["A", "B", "C"]
    assert truth(Function(text), inputs) == [reference(*vector.values()) for vector in vectors(inputs)]


@pytest.mark.parametrize("text", ["", "   ", "A&", "&A", "(A|B", "A|B)", "A $ B", "A & 2", "()", "!"])
def test_garbled_function_raises(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_unknown_pin_raises():
    function = Function("A&C")
    with pytest.raises(FunctionError, match="no value for C"):
        function.evaluate({"A": 1, "B": 1})
    with pytest.raises(FunctionError):
        sensitising_states(function, "A", ["A", "B"])


def test_inv_1_states():
    assert sensitising_states(Function("!A"), "A", ["A"]) == {"negative_unate": [{}]}


def test_a21oi_1_states():
    function = Function("!((A1&A2)|B1)")
    inputs = ["A1", "A2", "B1"]
    assert sensitising_states(function, "B1", inputs) == {
        "negative_unate": [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]}
    assert sensitising_states(function, "A1", inputs) == {"negative_unate": [{"A2": 1, "B1": 0}]}
    assert sensitising_states(function, "A2", inputs) == {"negative_unate": [{"A1": 1, "B1": 0}]}


def test_mux_select_has_both_senses():
    function = Function("S&A1 | !S&A0")
    inputs = ["A0", "A1", "S"]
    assert sensitising_states(function, "S", inputs) == {
        "negative_unate": [{"A0": 1, "A1": 0}], "positive_unate": [{"A0": 0, "A1": 1}]}
    assert sensitising_states(function, "A0", inputs) == {"positive_unate": [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]}


def test_groups_of_configured_cells():
    config = configuration.load()

    [inverter] = groups(config.cell("inv_1"))
    assert (inverter.key, inverter.states) == ("A-Y-negative_unate", [()])
    assert [item.key for item in inverter.series(output_edge="fall")] == ["A-Y-rise-none"]
    assert [item.key for item in inverter.series(output_edge="rise")] == ["A-Y-fall-none"]

    found = {group.key: group for group in groups(config.cell("a21oi_1"))}
    assert sorted(found) == ["A1-Y-negative_unate", "A2-Y-negative_unate", "B1-Y-negative_unate"]
    assert found["A1-Y-negative_unate"].states == [(("A2", 1), ("B1", 0))]
    assert found["A2-Y-negative_unate"].states == [(("A1", 1), ("B1", 0))]
    assert found["B1-Y-negative_unate"].states == [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)),
                                                   (("A1", 1), ("A2", 0))]
    series = found["B1-Y-negative_unate"].series(output_edge="rise")
    assert [item.key for item in series] == ["B1-Y-fall-A10A20", "B1-Y-fall-A10A21", "B1-Y-fall-A11A20"]
    assert series[1].levels(1.8) == {"B1": (1.8, 0.0), "A1": (0.0, 0.0), "A2": (1.8, 1.8)}


SLOW = ("slow", Sample(3.1e-11, 4.0e-11))
FAST = ("fast", Sample(2.9e-11, 6.0e-11))


@pytest.mark.parametrize("candidates", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_state_takes_the_larger_delay(candidates):
    key, sample = worst_state(candidates)
    assert key == "slow"
    assert (sample.delay, sample.transition) == (3.1e-11, 4.0e-11)


def test_worst_state_tie_goes_to_the_first():
    first = ("first", Sample(3.0e-11, 4.0e-11))
    second = ("second", Sample(3.0e-11, 5.0e-11))
    assert worst_state([first, second]) == first
    assert worst_state([second, first]) == second


@pytest.mark.parametrize("delays, winner", [
    ((-2.0e-12, -1.0e-12), 1),
    ((-1.0e-12, -2.0e-12), 0),
    ((-1.0e-12, 1.0e-15), 1),
    ((1.0e-15, -1.0e-12), 0),
])
def test_worst_state_with_negative_delays(delays, winner):
    candidates = [(f"state{index}", Sample(delay, 1.0e-11 * (index + 1))) for index, delay in enumerate(delays)]
    assert worst_state(candidates) == candidates[winner]


@pytest.mark.parametrize("candidates", [[], iter(())])
def test_worst_state_without_candidates_raises(candidates):
    with pytest.raises(CharacteriseError):
        worst_state(candidates)


# spread of the side states, as the report gives it
WIDE = ((5e-12, 5e-16), [5.25e-11, 2.54e-11, 3.30e-11])       # fastest 51.6% below the slowest
NARROW = ((7.7e-10, 3.5e-14), [4.0e-10, 3.9e-10, 3.8e-10])    # 5% below


@pytest.mark.parametrize("order", [[WIDE, NARROW], [NARROW, WIDE]])
@pytest.mark.parametrize("reverse", [False, True])
def test_state_spread_takes_the_widest_point(order, reverse):
    delays = {point: list(reversed(values)) if reverse else values for point, values in order}
    spread = state_spread(delays)
    assert spread.point == (5e-12, 5e-16)
    assert (spread.fastest, spread.slowest) == (2.54e-11, 5.25e-11)
    assert spread.share == pytest.approx(1 - 2.54 / 5.25)


def test_state_spread_skips_points_with_no_positive_delay():
    spread = state_spread({(1e-9, 1e-15): [-2e-12, -1e-12], (5e-12, 5e-16): [2e-12, 1e-12]})
    assert spread.point == (5e-12, 5e-16) and spread.share == pytest.approx(0.5)
    assert state_spread({(1e-9, 1e-15): [-2e-12, 0.0]}) is None
    assert state_spread({}) is None


@pytest.mark.parametrize("cell, pin, state", [
    ("nand2_1", "A", {"B": 1}),
    ("nand2_1", "B", {"A": 1}),
    ("nor3_4", "A", {"B": 0, "C": 0}),
    ("nor3_4", "B", {"A": 0, "C": 0}),
    ("nor3_4", "C", {"A": 0, "B": 0}),
])
def test_one_sensitising_state_an_arc(cell, pin, state):
    config = configuration.load().cell(cell)
    assert sensitising_states(config.outputs["Y"], pin, config.inputs) == {"negative_unate": [state]}


def test_groups_of_the_new_cells():
    config = configuration.load()
    found = {(cell, group.key): group.states for cell in ("nand2_1", "nor3_4") for group in groups(config.cell(cell))}
    assert found == {
        ("nand2_1", "A-Y-negative_unate"): [(("B", 1),)],
        ("nand2_1", "B-Y-negative_unate"): [(("A", 1),)],
        ("nor3_4", "A-Y-negative_unate"): [(("B", 0), ("C", 0))],
        ("nor3_4", "B-Y-negative_unate"): [(("A", 0), ("C", 0))],
        ("nor3_4", "C-Y-negative_unate"): [(("A", 0), ("B", 0))],
    }

    assert sensitising_states(config.cell("clkbuf_8").outputs["X"], "A", ["A"]) == {"positive_unate": [{}]}
    [buffer] = groups(config.cell("clkbuf_8"))
    assert (buffer.key, buffer.sense, buffer.states) == ("A-X-positive_unate", "positive_unate", [()])
    assert [item.key for item in buffer.series(output_edge="rise")] == ["A-X-rise-none"]
    assert [item.key for item in buffer.series(output_edge="fall")] == ["A-X-fall-none"]


POINT = (1e-11, 1e-15)


def characteriser(tmp_path, cell, delays):
    """A characteriser of one cell at tt_025C_1v80 holding a (delay, transition) of each series at POINT."""
    config = configuration.load()
    found = Characteriser(config, Kit(**config.kit), config.corner("tt_025C_1v80"), [cell], 1, tmp_path,
                          io.StringIO())
    found.samples = {point_key(key, "delay", *POINT): Sample(*value) for key, value in delays.items()}
    return found


@pytest.mark.parametrize("cell, pin, to_fall, to_rise", [
    ("nand2_1", "B", "B-Y-rise-A1", "B-Y-fall-A1"),
    ("nor3_4", "C", "C-Y-rise-A0B0", "C-Y-fall-A0B0"),
    ("clkbuf_8", "A", "A-X-fall-none", "A-X-rise-none"),
])
def test_single_state_fills_the_tables_of_its_output_edge(tmp_path, cell, pin, to_fall, to_rise):
    run = characteriser(tmp_path, cell, {to_fall: (3.1e-11, 4.0e-11), to_rise: (2.2e-11, 5.0e-11)})
    [group] = [group for group in run.groups[cell] if group.pin == pin]
    tables, states = run.group_tables(group, [POINT])
    assert (tables["cell_fall"][POINT], tables["fall_transition"][POINT]) == (3.1e-11, 4.0e-11)
    assert (tables["cell_rise"][POINT], tables["rise_transition"][POINT]) == (2.2e-11, 5.0e-11)
    assert states == {"cell_fall": {POINT: to_fall}, "fall_transition": {POINT: to_fall},
                      "cell_rise": {POINT: to_rise}, "rise_transition": {POINT: to_rise}}
    assert run.group_spread(group, [POINT]) == {}


NOR = ("A-Y-fall-B0C0", "B-Y-fall-A0C0")
NAND = ("A-Y-rise-B1", "B-Y-rise-A1")


@pytest.mark.parametrize("keys", [NOR, NAND])
def test_largest_transition_of_two_in_both_orders(keys):
    larger = (keys[0], Sample(4.1e-11, 6.0e-11))
    smaller = (keys[1], Sample(4.2e-11, 3.0e-11))
    assert worst_state([larger, smaller], "transition") == larger
    assert worst_state([smaller, larger], "transition") == larger
    tie = (keys[1], Sample(4.2e-11, 6.0e-11))
    assert worst_state([larger, tie], "transition") == larger
    assert worst_state([tie, larger], "transition") == tie


@pytest.mark.parametrize("keys", [NOR, NAND])
def test_worst_state_of_two_with_new_pin_names(keys):
    larger = (keys[0], Sample(4.2e-11, 3.0e-11))
    smaller = (keys[1], Sample(4.1e-11, 6.0e-11))
    assert worst_state([larger, smaller]) == larger
    assert worst_state([smaller, larger]) == larger
    first = (keys[0], Sample(4.2e-11, 3.0e-11))
    second = (keys[1], Sample(4.2e-11, 6.0e-11))
    assert worst_state([first, second]) == first
    assert worst_state([second, first]) == second
