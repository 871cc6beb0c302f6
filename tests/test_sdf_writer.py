"""The SDF writer on committed cases: its header, each IOPATH's early and late delay, the entries per
input edge, the six transitions of ebufn_2, the digits and the names."""

import re
from decimal import Decimal
from pathlib import Path
from types import SimpleNamespace

import pytest

from sourceslew.liberty.rescale import rescale
from sourceslew.studies import dcalc
from sourceslew.studies.sdf import read_sdf
from sourceslew.timing import sdf

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "lib" / "sourceslew_hd_tt_025C_1v80.lib"
OWN = ROOT / "tests" / "cases" / "sdf"
CHAIN = ROOT / "tests" / "cases" / "dcalc" / "tt_025C_1v80" / "chain_first"
EBUFN = ROOT / "tests" / "cases" / "calc" / "ebufn_inv"
NS = Decimal("1e-9")


def timed(netlist, sdc, liberty=TT):
    calculation, _, _ = dcalc.timed(liberty, netlist, Path(netlist).stem, sdc)
    return calculation


def written(calculation, unit="1ns"):
    text = sdf.write(calculation, "sourceslew", "0.1")
    return text, read_sdf(text, "test.sdf", calculation.netlist.module, unit)


def stages(calculation, instance, source, sink, mode, group=None):
    """{(input edge, output edge): [(Stage, live)]} of one pin pair in one pass."""
    found = {}
    for stage in calculation.stages[mode]:
        arc = stage.arc
        if (arc.instance.name, arc.source.pin, arc.sink.pin) == (instance, source, sink) and \
                (group is None or arc.group.timing_sense == group):
            found.setdefault((stage.from_edge, stage.to_edge), []).append(stage)
    return found


def ns(seconds):
    return Decimal(repr(seconds)) / NS


def within(written_value, seconds):
    return abs(written_value - ns(seconds)) <= Decimal("0.0000005")


@pytest.fixture(scope="module")
def mux():
    return timed(OWN / "mux2i_s.v", OWN / "mux2i_s.sdc")


@pytest.fixture(scope="module")
def adder():
    return timed(OWN / "fa_sum.v", OWN / "fa_sum.sdc")


# header and digits


def test_the_header_names_the_design_the_program_and_the_first_library_s_unit(mux):
    text, _ = written(mux)
    assert text.splitlines()[:7] == ["(DELAYFILE", ' (SDFVERSION "3.0")', ' (DESIGN "mux2i_s")', ' (PROGRAM "sourceslew")',
                                     ' (VERSION "0.1")', " (DIVIDER /)", " (TIMESCALE 1ns)"]
    assert "INTERCONNECT" not in text
    assert re.findall(r"\(INSTANCE (\S+)\)", text) == ["u1", "u2"]


def test_a_library_in_ps_gives_a_timescale_of_1ps_and_three_decimals(tmp_path):
    copy = rescale(TT, tmp_path / "tt_ps_ff.lib", "1ps", (1, "ff"))
    calculation = timed(OWN / "mux2i_s.v", OWN / "mux2i_s.ps_ff.sdc", copy)
    text, parsed = written(calculation, "1ps")
    assert " (TIMESCALE 1ps)" in text.splitlines()
    assert parsed.places == 3
    value = parsed.cells["u2"].iopaths[0].values["01"]["max"]
    late = stages(calculation, "u2", "A", "Y", "late")[("fall", "rise")][0].delay
    assert abs(value - Decimal(repr(late)) / Decimal("1e-12")) <= Decimal("0.0005")


@pytest.mark.parametrize("unit, places", [("1ns", 6), ("100ps", 5), ("10ps", 4), ("1ps", 3)])
def test_the_decimals_keep_every_value_within_half_a_femtosecond(unit, places):
    from sourceslew.liberty import units

    assert sdf.decimals(units.time_scale(unit)) == places


@pytest.mark.parametrize("seconds, text", [
    (1.234565e-10, "0.123456"),       # half a digit rounds to the even digit
    (1.234575e-10, "0.123458"),
    (1.2345650001e-10, "0.123457"),   # just past half a digit rounds up
    (1.2345649999e-10, "0.123456"),   # just short of it rounds down
    (-4e-16, "0.000000"),             # a negative value that rounds to zero is written without its sign
    (-4.3824e-12, "-0.004382"),
])
def test_a_value_is_rounded_to_the_nearest_written_digit(seconds, text):
    assert sdf.number_text(seconds, NS, 6) == text


@pytest.mark.parametrize("name, text", [("u1", "u1"), ("_119_", "_119_"), ("u[3]", r"u\[3\]"),
                                        ("u$x.q/r", r"u\$x\.q\/r")])
def test_a_name_is_escaped_where_sdf_would_read_it_otherwise(name, text):
    assert sdf.escaped(name) == text


# values


def test_a_single_group_arc_carries_its_early_delay_as_min_and_its_late_delay_as_max(mux):
    _, parsed = written(mux)
    [entry] = parsed.cells["u2"].iopaths
    assert (entry.from_pin, entry.to_pin, entry.edge) == ("A", "Y", None)
    for (source, sink), slot in ((("fall", "rise"), "01"), (("rise", "fall"), "10")):
        [late] = stages(mux, "u2", "A", "Y", "late")[source, sink]
        [early] = stages(mux, "u2", "A", "Y", "early")[source, sink]
        assert late.delay != early.delay
        assert within(entry.values[slot]["max"], late.delay)
        assert within(entry.values[slot]["min"], early.delay)


def test_two_senses_of_mux2i_1_s_are_written_per_input_edge(mux):
    _, parsed = written(mux)
    entries = {(entry.from_pin, entry.edge): entry for entry in parsed.cells["u1"].iopaths}
    assert set(entries) == {("A0", None), ("A1", None), ("S", "rise"), ("S", "fall")}
    late = stages(mux, "u1", "S", "Y", "late")
    early = stages(mux, "u1", "S", "Y", "early")
    for edge in ("rise", "fall"):
        for sink, slot in (("rise", "01"), ("fall", "10")):
            [one] = late[edge, sink]
            assert within(entries["S", edge].values[slot]["max"], one.delay)
            [one] = early[edge, sink]
            assert within(entries["S", edge].values[slot]["min"], one.delay)
    # the two edges give Y different delays, which one merged entry could not carry
    assert entries["S", "rise"].values["10"] != entries["S", "fall"].values["10"]


def test_fa_2_a_to_sum_is_written_per_input_edge_over_its_conditional_groups(adder):
    _, parsed = written(adder)
    entries = {(entry.from_pin, entry.to_pin, entry.edge): entry for entry in parsed.cells["u1"].iopaths}
    assert {key for key in entries if key[1] == "SUM"} == {(pin, "SUM", edge) for pin in ("A", "B", "CIN")
                                                            for edge in ("rise", "fall")}
    assert {key for key in entries if key[1] == "COUT"} == {(pin, "COUT", None) for pin in ("A", "B", "CIN")}
    for mode, which, pick in (("late", "max", max), ("early", "min", min)):
        found = stages(adder, "u1", "A", "SUM", mode)
        for (source, sink), group in found.items():
            delays = [stage.delay for stage in group]
            assert len(group) == 3 and min(delays) != max(delays)
            slot = "01" if sink == "rise" else "10"
            assert within(entries["A", "SUM", source].values[slot][which], pick(delays))


def test_a_plain_pair_of_conditional_groups_takes_the_least_early_and_the_greatest_late(adder):
    _, parsed = written(adder)
    [entry] = [entry for entry in parsed.cells["u1"].iopaths if (entry.from_pin, entry.to_pin) == ("A", "COUT")]
    for mode, which, pick in (("late", "max", max), ("early", "min", min)):
        for (source, sink), group in stages(adder, "u1", "A", "COUT", mode).items():
            delays = [stage.delay for stage in group]
            assert len(group) == 3 and min(delays) != max(delays)
            assert within(entry.values["01" if sink == "rise" else "10"][which], pick(delays))


def test_ebufn_2_writes_six_transitions_into_z():
    calculation = timed(EBUFN.with_suffix(".v"), EBUFN.with_suffix(".sdc"))
    text, parsed = written(calculation)
    lines = [line.strip() for line in text.splitlines() if "IOPATH" in line and "Z" in line]
    assert re.fullmatch(r"\(IOPATH A Z \(\S+::\S+\) \(\S+::\S+\) \(\) \(\) \(\) \(\)\)", lines[0])
    assert re.fullmatch(r"\(IOPATH TE_B Z \(\) \(\) \(\S+::\S+\) \(\S+::\S+\) \(\S+::\S+\) \(\S+::\S+\)\)", lines[1])
    entries = {entry.from_pin: entry for entry in parsed.cells["u1"].iopaths}
    assert set(entries["A"].values) == {"01", "10"}
    assert set(entries["TE_B"].values) == {"0Z", "Z1", "1Z", "Z0"}
    late = {}
    for stage in calculation.stages["late"]:
        if stage.arc.source.pin == "TE_B":
            late[stage.arc.group.timing_type, stage.from_edge, stage.to_edge] = stage.delay
    expected = {"0Z": ("three_state_disable", "rise", "rise"), "1Z": ("three_state_disable", "rise", "fall"),
                "Z1": ("three_state_enable", "fall", "rise"), "Z0": ("three_state_enable", "fall", "fall")}
    assert len(set(late.values())) == 4
    for slot, key in expected.items():
        assert within(entries["TE_B"].values[slot]["max"], late[key])


def test_a_tied_pin_gets_no_iopath_and_every_instance_its_cell():
    calculation = timed(CHAIN.with_suffix(".v"), CHAIN.with_suffix(".sdc"))
    _, parsed = written(calculation)
    assert list(parsed.cells) == [f"u{number}" for number in range(1, 10)]
    # u2 is a21oi_1 with A2 tied high and B1 tied low, u6 mux2i_1 with A1 and S tied low
    assert [(entry.from_pin, entry.to_pin) for entry in parsed.cells["u2"].iopaths] == [("A1", "Y")]
    assert [(entry.from_pin, entry.to_pin) for entry in parsed.cells["u6"].iopaths] == [("A0", "Y")]


# the choice over the groups of a pin pair


def fake(late, early):
    """A calculation of one pin pair of an inverter, its stages given as (delay, live) for each pass."""
    instance = SimpleNamespace(name="u1")
    arcs = [SimpleNamespace(instance=instance, source=SimpleNamespace(pin="A"), sink=SimpleNamespace(pin="Y"),
                            group=SimpleNamespace(timing_type="combinational"))]

    def made(values):
        return [SimpleNamespace(arc=arcs[0], from_edge="rise", to_edge="fall", delay=delay, live=live)
                for delay, live in values]

    return SimpleNamespace(stages={"late": made(late), "early": made(early)})


@pytest.mark.parametrize("late, early, largest, least", [
    ([(2.0, True), (3.0, True)], [(1.0, True), (0.5, True)], 3.0, 0.5),
    ([(3.0, True), (2.0, True)], [(0.5, True), (1.0, True)], 3.0, 0.5),
    # a group that the constants drop gives no value while another is live
    ([(2.0, True), (5.0, False)], [(1.0, True), (0.1, False)], 2.0, 1.0),
    ([(5.0, False), (2.0, True)], [(0.1, False), (1.0, True)], 2.0, 1.0),
    # with none live, every group counts, so that OpenSTA still annotates the arc
    ([(2.0, False), (5.0, False)], [(1.0, False), (0.1, False)], 5.0, 0.1),
])
def test_each_pass_picks_over_the_live_groups_in_either_order(late, early, largest, least):
    found = sdf.pair_delays(fake(late, early))
    assert found == {("u1", "A", "Y"): {("rise", "10"): {"max": largest, "min": least}}}


def test_a_non_unate_pair_gets_an_entry_for_each_input_edge():
    instance = SimpleNamespace(name="u1", cell="xor")
    group = SimpleNamespace(related_pin="A", timing_type="combinational")
    arc = SimpleNamespace(instance=instance, source=SimpleNamespace(pin="A"), sink=SimpleNamespace(pin="Y"), group=group)
    edges = [("rise", "rise"), ("rise", "fall"), ("fall", "rise"), ("fall", "fall")]

    def made(offset):
        return [SimpleNamespace(arc=arc, from_edge=source, to_edge=sink, delay=offset + number, live=True)
                for number, (source, sink) in enumerate(edges)]

    output = SimpleNamespace(name="Y", direction="output", timing=[group], three_state=None)
    model = SimpleNamespace(name="xor", pins=[SimpleNamespace(name="A", direction="input"), output])
    calculation = SimpleNamespace(stages={"late": made(10.0), "early": made(0.0)},
                                  netlist=SimpleNamespace(instances=[instance]),
                                  graph=SimpleNamespace(cells={"u1": ("lib", model)}))
    [cell] = sdf.cells(calculation)
    assert [(entry.edge, entry.values) for entry in cell.entries] == [
        ("rise", {"01": {"max": 10.0, "min": 0.0}, "10": {"max": 11.0, "min": 1.0}}),
        ("fall", {"01": {"max": 12.0, "min": 2.0}, "10": {"max": 13.0, "min": 3.0}})]
