import io
import math
import re
from types import SimpleNamespace

import pytest

from sourceslew import config as configuration
from sourceslew.characterise.deck import quantise
from sourceslew.characterise.flow import Characteriser, CharacteriseError, Sample
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.measure import PointResult
from sourceslew.characterise.plan import Planner
from sourceslew.characterise.prerun import PrerunError, SeriesLoad, bisection_unit, output_limits, replay_bisection
from sourceslew.characterise.store import point_key
from sourceslew.liberty.model import Table, TimingGroup
from sourceslew.liberty.reader import read_library
from sourceslew.liberty.writer import write_library
from sourceslew.studies import limits
from sourceslew.studies.limits import Check


@pytest.mark.parametrize("simulated", [1.0099e-9, 0.9901e-9])
def test_max_capacitance_just_inside_in_both_orders(simulated):
    assert Check("tt_025C_1v80", "max_capacitance", 1e-9, simulated, 1.0, "").ok


@pytest.mark.parametrize("simulated", [1.0101e-9, 0.9899e-9])
def test_max_capacitance_just_past_in_both_orders(simulated):
    assert not Check("tt_025C_1v80", "max_capacitance", 1e-9, simulated, 1.0, "").ok


def test_factor_of_two_is_caught():
    assert not Check("tt_025C_1v80", "default_max_transition", 3.87e-10, 7.74e-10, 10.0, "").ok
    assert not Check("tt_025C_1v80", "default_max_transition", 7.74e-10, 3.87e-10, 10.0, "").ok


def test_swapped_edge_is_caught():
    # the fanout's falling output settles at 166 ps and its rising one at 387 ps at tt_025C_1v80
    assert not Check("tt_025C_1v80", "default_max_transition", 1.66e-10, 3.56e-10, 10.0, "").ok


def test_bisection_step_does_not_grow_with_the_window():
    candidate = ({"A": (0.0, 1.8)}, "A", 1e-9, "X", "rise", (0.36, 1.44))
    unit = bisection_unit("clkbuf_8", candidate, 7.8e-10, 0.5e-15, 2000e-15, 14, 20e-12, 8, 160, 10e-15,
                          outputs=["X"])
    lines = unit.lines
    assert len(unit.names) == 14
    steps = [line.strip() for line in lines if line.strip().startswith("let step")]
    windows = [line.strip() for line in lines if line.strip().startswith("let window")]
    assert steps == ["let step = 1.1125e-11"]   # (1 ns + 0.78 ns) / 160
    assert any("load" in line for line in windows)


def series_load(key, output, load, light=1e-11, heavy=7.7e-10, delay=2e-11, slow_delay=1e-11):
    return SeriesLoad(key, output, load, [(load, heavy)], heavy, light, delay, 8.3e-12, 1.29e-9, 1.5e-10, slow_delay)


@pytest.mark.parametrize("flipped", [False, True])
def test_largest_load_of_an_output_is_the_least_over_its_series(flipped):
    found = [series_load("A-SUM-rise-B0CIN0", "SUM", 9.1e-14, light=2.1e-11, delay=1.7e-10, slow_delay=1.9e-10),
             series_load("A-SUM-fall-B1CIN0", "SUM", 8.7e-14, light=2.6e-11),
             series_load("A-COUT-rise-B0CIN1", "COUT", 1.31e-13, light=1.9e-11),
             series_load("B-COUT-fall-A1CIN0", "COUT", 1.42e-13, light=2.2e-11)]
    if flipped:
        found.reverse()
    limits = output_limits(found, 5)
    assert (limits["SUM"].max_load, limits["COUT"].max_load) == (8.7e-14, 1.31e-13)
    assert (limits["SUM"].light_transition, limits["COUT"].light_transition) == (2.6e-11, 2.2e-11)
    assert limits["SUM"].bisection == [(8.7e-14, 7.7e-10)]
    assert limits["SUM"].series == {"A-SUM-rise-B0CIN0": (2.1e-11, 7.7e-10, 9.1e-14),
                                    "A-SUM-fall-B1CIN0": (2.6e-11, 7.7e-10, 8.7e-14)}
    # the light-load delays at the fastest and at the slowest input
    assert limits["SUM"].delays == {"A-SUM-rise-B0CIN0": (1.7e-10, 1.9e-10), "A-SUM-fall-B1CIN0": (2e-11, 1e-11)}
    assert limits["SUM"].edges["A-SUM-fall-B1CIN0"] == (8.3e-12, 2.6e-11, 1.29e-9, 1.5e-10)


def test_largest_load_tie_goes_to_the_first_series():
    first = series_load("S-Y-rise-A01A10", "Y", 5.5e-14)
    second = series_load("S-Y-fall-A01A10", "Y", 5.5e-14)
    second.steps = [(5.5e-14, 7.6e-10)]
    assert output_limits([first, second], 5)["Y"].bisection == [(5.5e-14, 7.7e-10)]
    assert output_limits([second, first], 5)["Y"].bisection == [(5.5e-14, 7.6e-10)]


def test_each_series_has_its_own_bisection_and_both_outputs_carry_its_load():
    config = configuration.load()
    planner = Planner(config, Kit(**config.kit), config.corner("tt_025C_1v80"), ["fa_2"])
    planner.max_transition = 7.7356e-10
    layout = planner.limits_units("fa_2")
    assert len(layout) == 36
    for key, (output, bisection, lights, ramps) in layout.items():
        assert bisection.label == f"largest load of {key}"
        assert len(bisection.names) == config.prerun["bisection_steps"]
        assert [unit.names for unit in lights] == [(("slew", "delay"),)] * 2
        assert ramps[0] < ramps[1]
        body = [line.strip() for line in bisection.lines]
        assert "alter clcout = load" in body and "alter clsum = load" in body
        for light in lights:
            assert "alter clcout = 5e-16" in light.lines and "alter clsum = 5e-16" in light.lines


def test_the_bisection_brackets_the_configured_loads():
    config = configuration.load()
    planner = Planner(config, Kit(**config.kit), config.corner("tt_025C_1v80"), ["a21oi_1"])
    planner.max_transition = 7.7356e-10
    low, high = config.prerun["bisection_min_load_ff"], config.prerun["bisection_max_load_ff"]
    assert (low, high) == (0.5, 2000.0)
    for _, bisection, _, _ in planner.limits_units("a21oi_1").values():
        assert bisection.lines[:2] == ("let lo = 5e-16", "let hi = 2e-12")


def test_a_failed_bisection_point_raises_a_prerun_error():
    results = {0: SimpleNamespace(ok=False, errors=["measure slew_0 failed"], values={})}
    with pytest.raises(PrerunError, match="bisection point 0 failed: measure slew_0 failed"):
        replay_bisection(results, [[0]], 7.7e-10, 5e-16, 2e-12)


# the pre-run, its simulation replaced

# inv_1 into its fanout, settled (measured between the slew thresholds)
FANOUT_SLEWS = {"rise": 3.1e-10, "fall": 1.4e-10}


def bisected(unit, target, heavy):
    """A bisection's points as its script gives them from the bracket in its own lines, with an output
    transition that grows in proportion to the load and reaches the target at `heavy`."""
    low, high = (float(re.fullmatch(rf"let {name} = (\S+)", line).group(1))
                 for name, line in zip(("lo", "hi"), unit.lines[:2]))
    points = []
    for _ in unit.names:
        load = math.sqrt(low * high)
        slew = target * load / heavy
        points.append(PointResult(None, {"slew": slew, "load": load}))
        if slew > target:
            high = load
        else:
            low = load
    return points


def prerun_units(heavy):
    def run_units(self, stage, batches):
        results = {}
        for _, _, units in batches:
            for unit in units:
                kind = unit.label.split()[0]
                if kind == "fanout":
                    slew = FANOUT_SLEWS[unit.label.split()[1]]
                    results[unit] = [PointResult(None, {"slew": slew}) for _ in unit.names]
                elif kind == "largest":
                    results[unit] = bisected(unit, self.max_transition * self.plan.derate, heavy)
                elif kind == "light":
                    results[unit] = [PointResult(None, {"slew": 2e-11, "delay": 1.5e-11})]
                else:
                    edge = unit.label.split()[2]
                    swing = self.corner.vdd if edge == "rise" else -self.corner.vdd
                    results[unit] = [PointResult(None, {"charge": -INV_1_A[edge] * swing, "starty": self.corner.vdd,
                                                        "endy": 0.0})]
        return results
    return run_units


def test_the_pre_run_takes_max_transition_and_the_largest_load_from_its_points(tmp_path, monkeypatch):
    config = configuration.load()
    characteriser = Characteriser(config, Kit(**config.kit), config.corner("tt_025C_1v80"), ["inv_1"], 1, tmp_path,
                                  io.StringIO())
    monkeypatch.setattr(Characteriser, "run_units", prerun_units(40e-15))
    try:
        characteriser.prerun()
    finally:
        characteriser.close()

    derate = characteriser.plan.derate
    settled = {edge: slew / derate for edge, slew in FANOUT_SLEWS.items()}
    for edge, value in settled.items():
        assert characteriser.stats[f"fanout_{edge}_ps"] == pytest.approx(value * 1e12, rel=1e-12, abs=0)
    assert characteriser.max_transition == quantise(config.prerun["max_transition_factor"] * settled["rise"])
    # the replay agrees with the points only on the bracket that the script ran
    limit = characteriser.limits["inv_1"]["Y"]
    assert limit.max_load == pytest.approx(40e-15, rel=1e-3, abs=0) and limit.max_load <= 40e-15
    assert characteriser.capacitance["inv_1"]["A"].rise == INV_1_A["rise"]


# the study over the committed sample, its simulation replaced

# inv_1's pin capacitance by the second route, in F
INV_1_A = {"rise": 2.3456e-15, "fall": 2.2e-15}


def inv_1_units(self, stage, batches):
    """Every capacitance point of inv_1 gives the charge of INV_1_A through the probe."""
    results = {}
    for circuit, _, units in batches:
        assert circuit.name == "inv_1"
        for unit in units:
            edge = unit.label.split()[2]
            swing = self.corner.vdd if edge == "rise" else -self.corner.vdd
            results[unit] = [PointResult(None, {"charge": INV_1_A[edge] * swing, "starty": self.corner.vdd,
                                                "endy": 0.0})]
    return results


def timing_points(scales, asked):
    """A simulate that runs nothing. The last series asked for an output is the slowest: at max_transition
    its output transition is the input's times scales.get((corner, cell, output), 1), elsewhere the
    input's own. Every series before it gives 0.8 of the input. Each request is recorded with the load
    capacitor and the output edge of its point."""
    def simulate(self, stage, requests):
        for cell, wanted in requests.items():
            for number, (series, transition, load) in enumerate(wanted):
                point = self.plan.timing_point(cell, series, transition, load)
                asked.append((self.corner.name, cell, series.output, transition, load, series.key, point.load,
                              series.output_edge))
                scale = 0.8
                if number == len(wanted) - 1:
                    top = transition == self.max_transition
                    scale = scales.get((self.corner.name, cell, series.output), 1.0) if top else 1.0
                self.samples[point_key(series.key, "delay", transition, load)] = Sample(1e-10, transition * scale)
        return {}
    return simulate


def test_the_study_over_the_sample_checks_every_output_and_the_fanout(tmp_path, monkeypatch, capsys,
                                                                        sample_libraries):
    config = configuration.load()
    written = {corner: read_library(path) for corner, path in sample_libraries.items()}
    outputs = {(corner, cell.name.split("__")[-1], pin.name): pin.max_capacitance
               for corner, library in written.items() for cell in library.cells
               for pin in cell.pins if pin.direction == "output"}
    chosen = next(iter(outputs))
    asked = []
    monkeypatch.setattr(Characteriser, "run_units", inv_1_units)
    monkeypatch.setattr(Characteriser, "simulate", timing_points({chosen: 1.02}, asked))

    report = tmp_path / "limits.txt"
    folder = next(iter(sample_libraries.values())).parent
    missed = limits.run(config, Kit(**config.kit), list(sample_libraries), folder, 1, tmp_path / "build", report,
                        "limits study")

    # each output at the library's max_transition and its own max_capacitance, and inv_1 at half of
    # max_transition into the fanout's pins lumped
    tops = {corner: library.header.default_max_transition for corner, library in written.items()}
    fanout = config.prerun["fanout"]
    load = quantise(fanout * INV_1_A["rise"])
    wanted = {(corner, cell, output, tops[corner], capacitance)
              for (corner, cell, output), capacitance in outputs.items()}
    factor = config.prerun["max_transition_factor"]
    wanted |= {(corner, "inv_1", "Y", quantise(top / factor), load) for corner, top in tops.items()}
    assert {item[:5] for item in asked} == wanted
    # a three-state output's capacitor is index_2 less its own capacitance, a test of its own below
    assert all(item[6] == item[4] for item in asked if item[1] != "ebufn_2")

    corner, cell, output = chosen
    top = tops[corner]
    slowest = [item[5] for item in asked if item[:4] == (corner, cell, output, top)][-1]
    assert missed == [Check(corner, f"{cell} {output} max_capacitance", top, top * 1.02, 1.0,
                            f"{outputs[chosen] * 1e15:.5g} fF gives {top * 1.02 * 1e12:.5g} ps ({slowest})")]

    text = report.read_text()
    assert capsys.readouterr().out == text
    lines = text.splitlines()
    assert lines[0] == "limits study" and lines[-1] == f"{len(outputs) + len(tops)} checks, 1 missed"
    checks = [line for line in lines if line.startswith("  ")]
    assert sum(line.endswith(" MISS") for line in checks) == 1
    for corner, top in tops.items():
        half = quantise(top / factor) * 1e12
        pattern = (rf"  {corner} default_max_transition: inv_1 into {fanout} x 2\.346 fF lumped, input {half:.5g} ps, "
                   rf"output {half:.5g} ps \(A-Y-(rise|fall)-none\); 0\.00% against {half:.5g} ps, bound 10\.0% ok")
        assert sum(bool(re.fullmatch(pattern, line)) for line in checks) == 1


def ebufn_2_z(model):
    [cell] = [cell for cell in model.cells if cell.name.endswith("__ebufn_2")]
    [pin] = [pin for pin in cell.pins if pin.name == "Z"]
    return pin


@pytest.mark.parametrize("swapped", [False, True])
def test_z_of_ebufn_2_is_loaded_with_index_2_less_its_own_capacitance(tmp_path, monkeypatch, capsys,
                                                                       three_state_libraries, swapped):
    config = configuration.load()
    written = {}
    for corner, path in three_state_libraries.items():
        model = read_library(path)
        pin = ebufn_2_z(model)
        assert pin.rise_capacitance != pin.fall_capacitance
        if swapped:
            pin.rise_capacitance, pin.fall_capacitance = pin.fall_capacitance, pin.rise_capacitance
            write_library(model, path)
        written[corner] = pin
    asked = []
    monkeypatch.setattr(Characteriser, "run_units", inv_1_units)
    monkeypatch.setattr(Characteriser, "simulate", timing_points({}, asked))
    folder = next(iter(three_state_libraries.values())).parent
    missed = limits.run(config, Kit(**config.kit), list(three_state_libraries), folder, 1, tmp_path / "build",
                        tmp_path / "limits.txt", "limits study")
    assert missed == []

    # every series of Z but the disable ones, each on the external load of its output edge
    groups = Planner(config, Kit(**config.kit), config.corner("tt_025C_1v80"), ["ebufn_2"]).groups["ebufn_2"]
    keys = {series.key for group in groups if not group.one_dimensional for series in group.series()}
    assert keys == {"A-Z-rise-TE_B0", "A-Z-fall-TE_B0", "TE_B-Z-fall-A1-enable", "TE_B-Z-fall-A0-enable"}
    points = [item for item in asked if item[1] == "ebufn_2"]
    assert not any(item[5].endswith("-disable") for item in points)
    for corner, pin in written.items():
        mine = [item for item in points if item[0] == corner]
        assert {item[5] for item in mine} == keys
        for _, _, output, transition, load, key, external, edge in mine:
            assert (output, load) == ("Z", pin.max_capacitance)
            assert external == quantise(pin.max_capacitance - getattr(pin, f"{edge}_capacitance")), key
        assert {item[7] for item in mine} == {"rise", "fall"}

    lines = capsys.readouterr().out.splitlines()
    for corner, pin in written.items():
        [line] = [line for line in lines if line.startswith(f"  {corner} ebufn_2 Z max_capacitance: ")]
        assert f"{pin.max_capacitance * 1e15:.5g} fF ({pin.capacitance * 1e15:.5g} fF of it Z's own) gives " in line


def test_a_three_state_output_without_its_capacitance_fails_the_study(tmp_path, monkeypatch, three_state_libraries,
                                                                      drop_z_attribute):
    config = configuration.load()
    corner, path = next(iter(three_state_libraries.items()))
    drop_z_attribute(path, "fall_capacitance")
    asked = []
    monkeypatch.setattr(Characteriser, "run_units", inv_1_units)
    monkeypatch.setattr(Characteriser, "simulate", timing_points({}, asked))
    with pytest.raises(CharacteriseError, match="ebufn_2 Z is three-state and has no rise_capacitance or no "
                                                "fall_capacitance"):
        limits.run(config, Kit(**config.kit), [corner], path.parent, 1, tmp_path / "build", None, "limits study")
    assert not any(item[1] == "ebufn_2" for item in asked)


def test_each_series_takes_its_edges_from_its_own_table_entries(tmp_path, sample_libraries):
    config = configuration.load()
    corner = "tt_025C_1v80"
    written = read_library(sample_libraries[corner])
    [cell] = [cell for cell in written.cells if cell.name.endswith("__ebufn_2")]
    pin = ebufn_2_z(written)
    characteriser = Characteriser(config, Kit(**config.kit), config.corner(corner), ["ebufn_2"], 1, tmp_path,
                                  io.StringIO())
    characteriser.plan.max_transition = written.header.default_max_transition
    limits.pin_load(characteriser, "ebufn_2", pin)
    found = limits.table_limits(characteriser, "ebufn_2", cell, pin, 1e-13, 1e-11)

    tables = {(timing.related_pin, timing.timing_type): timing for timing in pin.timing}
    checked = 0
    for key, (pin_name, kind, edge, input_edge, capacitance) in {
            "A-Z-fall-TE_B0": ("A", "combinational", "fall", "fall", pin.fall_capacitance),
            "A-Z-rise-TE_B0": ("A", "combinational", "rise", "rise", pin.rise_capacitance),
            "TE_B-Z-fall-A1-enable": ("TE_B", "three_state_enable", "rise", "fall", pin.rise_capacitance),
            "TE_B-Z-fall-A0-enable": ("TE_B", "three_state_enable", "fall", "fall", pin.fall_capacitance)}.items():
        timing = tables[(pin_name, kind)]
        delay, slew = getattr(timing, f"cell_{edge}"), getattr(timing, f"{edge}_transition")
        # the entries differ, so a swapped edge, table or end of an axis shows
        assert len({slew.values[0][0], slew.values[-1][0], slew.values[-1][-1]}) == 3
        assert found.series[key] == (slew.values[0][0], slew.values[-1][-1],
                                     quantise(slew.index_2[-1] - capacitance))
        assert found.delays[key] == (delay.values[0][0], delay.values[-1][0])
        ramp = characteriser.plan.ramp
        assert found.edges[key] == (ramp(slew.index_1[0], input_edge), slew.values[0][0],
                                    ramp(slew.index_1[-1], input_edge), slew.values[-1][0])
        checked += 1
    assert checked == 4 and set(found.series) == set(found.delays) == set(found.edges) == {
        "A-Z-fall-TE_B0", "A-Z-rise-TE_B0", "TE_B-Z-fall-A1-enable", "TE_B-Z-fall-A0-enable"}


def test_a_conditional_group_is_not_taken_for_its_default(tmp_path, sample_libraries):
    """a21oi_1 B1 to Y with a faster conditional group written ahead of the default: the series take
    their entries from the default alone."""
    config = configuration.load()
    corner = "tt_025C_1v80"
    written = read_library(sample_libraries[corner])
    [cell] = [cell for cell in written.cells if cell.name.endswith("__a21oi_1")]
    [pin] = [pin for pin in cell.pins if pin.name == "Y"]
    characteriser = Characteriser(config, Kit(**config.kit), config.corner(corner), ["a21oi_1"], 1, tmp_path,
                                  io.StringIO())
    characteriser.plan.max_transition = written.header.default_max_transition
    before = limits.table_limits(characteriser, "a21oi_1", cell, pin, 1e-13, 1e-11)

    [default] = [timing for timing in pin.timing if timing.related_pin == "B1" and timing.when is None]
    halved = {name: Table(table.index_1, table.index_2, table.values * 0.5)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
              for table in [getattr(default, name)]}
    pin.timing.insert(0, TimingGroup("B1", "negative_unate", when="A1&!A2", sdf_cond="A1 == 1'b1 && A2 == 1'b0",
                                     **halved))
    after = limits.table_limits(characteriser, "a21oi_1", cell, pin, 1e-13, 1e-11)
    assert (after.series, after.delays, after.edges) == (before.series, before.delays, before.edges)
    assert any(key.startswith("B1-") for key in after.series)
