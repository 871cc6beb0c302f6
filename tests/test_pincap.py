import io
import re
from types import SimpleNamespace

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import library
from sourceslew.characterise.deck import exact, quantise
from sourceslew.characterise.flow import CharacteriseError, Characteriser, PinCapacitance
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.measure import PointResult
from sourceslew.liberty.model import Pin
from sourceslew.liberty.reader import read_library
from sourceslew.studies import pincap
from sourceslew.studies.pincap import compare

BOUND = 3.0


def _compare(written_rise, second_rise, written_fall=2e-15, second_fall=2e-15):
    written = {"A": Pin("A", "input", max(written_rise, written_fall), written_rise, written_fall)}
    second = {"A": PinCapacitance(second_rise, second_fall, "none", "none")}
    return {item.edge: item for item in compare("tt_025C_1v80", "inv_1", written, second, BOUND)}


@pytest.mark.parametrize("written", [2.0599e-15, 1.9401e-15])
def test_just_inside_the_bound_in_both_orders(written):
    item = _compare(written, 2e-15)["rise"]
    assert item.error_pct < BOUND and item.ok(BOUND)


@pytest.mark.parametrize("written", [2.0601e-15, 1.9399e-15])
def test_just_past_the_bound_in_both_orders(written):
    item = _compare(written, 2e-15)["rise"]
    assert item.error_pct > BOUND and not item.ok(BOUND)


def test_each_edge_is_judged_on_its_own():
    items = _compare(2e-15, 2e-15, written_fall=2.2e-15, second_fall=2e-15)
    assert items["rise"].ok(BOUND)
    assert not items["fall"].ok(BOUND)


def test_swapped_edges_are_caught():
    written = {"A": Pin("A", "input", 2.4e-15, 1.8e-15, 2.4e-15)}
    second = {"A": PinCapacitance(2.4e-15, 1.8e-15, "none", "none")}
    items = compare("tt_025C_1v80", "inv_1", written, second, BOUND)
    assert not any(item.ok(BOUND) for item in items)


def test_a_pin_missing_from_the_library_fails():
    second = {"A": PinCapacitance(2e-15, 2e-15, "none", "none")}
    with pytest.raises(CharacteriseError, match="pin A is missing"):
        compare("tt_025C_1v80", "inv_1", {}, second, BOUND)


def test_a_written_three_state_output_without_its_figure_fails():
    written = {"Z": Pin("Z", "output", 3e-15, 3e-15, None, function="A", three_state="TE_B")}
    second = {"Z": PinCapacitance(3e-15, 3e-15, "A0TE_B1", "A0TE_B1")}
    with pytest.raises(CharacteriseError, match="pin Z has no fall_capacitance"):
        compare("tt_025C_1v80", "ebufn_2", written, second, BOUND)


def test_a_written_pin_that_the_second_route_did_not_measure_fails():
    written = {"A": Pin("A", "input", 2e-15, 2e-15, 2e-15),
               "Z": Pin("Z", "output", 3e-15, 3e-15, 3e-15, function="A", three_state="TE_B")}
    second = {"A": PinCapacitance(2e-15, 2e-15, "TE_B0", "TE_B0")}
    with pytest.raises(CharacteriseError, match="the second route measured no Z"):
        compare("tt_025C_1v80", "ebufn_2", written, second, BOUND)


def test_a_missing_figure_fails():
    written = {"A": Pin("A", "input", 2e-15, None, 2e-15)}
    second = {"A": PinCapacitance(2e-15, 2e-15, "none", "none")}
    with pytest.raises(CharacteriseError, match="no rise_capacitance"):
        compare("tt_025C_1v80", "inv_1", written, second, BOUND)


# rise and fall figures of nor3_4 in F: A rise larger, B fall larger, C a tie
NOR3_4 = {"A": (4.6e-15, 4.2e-15), "B": (4.1e-15, 4.5e-15), "C": (4.3e-15, 4.3e-15)}
NOR3_4_STATES = {"A": "B0C0", "B": "A0C0", "C": "A0B0"}


def measured(tmp_path, cell, figures, route):
    """pin_capacitance of a cell from charges that give each pin its (rise, fall) figure."""
    config = configuration.load()
    corner = config.corner("tt_025C_1v80")
    run = Characteriser(config, Kit(**config.kit), corner, [cell], 1, tmp_path, io.StringIO())
    run.plan.max_transition = 1.5e-9
    units = run.plan.capacitance_units(cell, 1e-10, 5e-16, route)
    points = []
    for number, (_, item) in enumerate(units):
        pin, edge, _, _, levels = item
        swing = levels[pin][1] - levels[pin][0]
        charge = figures[pin][0 if edge == "rise" else 1] * swing * (-1 if route == "source" else 1)
        values = {"charge": charge}
        for output in config.cell(cell).outputs:
            values.update({f"start{output.lower()}": corner.vdd, f"end{output.lower()}": 0.0})
        points.append((PointResult(number, values), item))
    return [item for _, item in units], run.pin_capacitance(cell, points, route)


@pytest.mark.parametrize("route", ["source", "probe"])
def test_nor3_4_keeps_each_edge_of_its_one_state(tmp_path, route):
    points, found = measured(tmp_path, "nor3_4", NOR3_4, route)
    assert sorted((pin, edge, side) for pin, edge, side, _, _ in points) == sorted(
        (pin, edge, side) for pin, side in NOR3_4_STATES.items() for edge in ("rise", "fall"))
    assert {pin: (value.rise, value.fall) for pin, value in found.items()} == NOR3_4
    assert {pin: value.capacitance for pin, value in found.items()} == {"A": 4.6e-15, "B": 4.5e-15, "C": 4.3e-15}
    assert all(value.rise_state == value.fall_state == NOR3_4_STATES[pin] for pin, value in found.items())


def test_clkbuf_8_tie_of_rise_and_fall(tmp_path):
    _, found = measured(tmp_path, "clkbuf_8", {"A": (2.3e-15, 2.3e-15)}, "source")
    assert found == {"A": PinCapacitance(2.3e-15, 2.3e-15, "none", "none")}
    assert found["A"].capacitance == 2.3e-15


def test_written_capacitance_is_the_larger_edge():
    config = configuration.load()
    second = {pin: PinCapacitance(rise, fall, NOR3_4_STATES[pin], NOR3_4_STATES[pin])
              for pin, (rise, fall) in NOR3_4.items()}
    result = SimpleNamespace(capacitance={"nor3_4": second},
                             limits={"nor3_4": {"Y": SimpleNamespace(max_load=1e-13)}})
    cell = library._cell(result, Kit(**config.kit), config.cell("nor3_4"), [])
    pins = {pin.name: pin for pin in cell.pins if pin.direction == "input"}
    assert {pin: (item.capacitance, item.rise_capacitance, item.fall_capacitance) for pin, item in pins.items()} == {
        "A": (4.6e-15, 4.6e-15, 4.2e-15), "B": (4.5e-15, 4.1e-15, 4.5e-15), "C": (4.3e-15, 4.3e-15, 4.3e-15)}


def nor3_4_written():
    return {pin: Pin(pin, "input", max(rise, fall), rise, fall) for pin, (rise, fall) in NOR3_4.items()}


def test_nor3_4_each_edge_against_its_own_figure():
    second = {pin: PinCapacitance(rise, fall, "", "") for pin, (rise, fall) in NOR3_4.items()}
    items = compare("tt_025C_1v80", "nor3_4", nor3_4_written(), second, BOUND)
    assert [(item.pin, item.edge) for item in items] == [(pin, edge) for pin in "ABC" for edge in ("rise", "fall")]
    assert all(item.ok(BOUND) and item.error_pct == 0.0 for item in items)


def test_nor3_4_swapped_edges_miss_except_the_tie():
    second = {pin: PinCapacitance(fall, rise, "", "") for pin, (rise, fall) in NOR3_4.items()}
    items = compare("tt_025C_1v80", "nor3_4", nor3_4_written(), second, BOUND)
    assert {(item.pin, item.edge) for item in items if not item.ok(BOUND)} == {
        ("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")}


@pytest.mark.parametrize("rise, fall, missed", [
    (2.3e-15, 2.3e-15, set()),
    (2.3e-15, 2.4e-15, {"fall"}),
    (2.4e-15, 2.3e-15, {"rise"}),
])
def test_clkbuf_8_tie_against_the_second_route(rise, fall, missed):
    written = {"A": Pin("A", "input", 2.3e-15, 2.3e-15, 2.3e-15)}
    second = {"A": PinCapacitance(rise, fall, "none", "none")}
    items = compare("tt_025C_1v80", "clkbuf_8", written, second, BOUND)
    assert {item.edge for item in items if not item.ok(BOUND)} == missed


# the study over the committed sample, its simulation replaced

def fake_run_units(figures, batches):
    """A run_units that simulates nothing: every capacitance point of a pin and edge gives the charge
    of figures[(corner, cell, pin, edge)] through the probe, and every output switches. The held
    circuit of a cell counts as the cell."""
    def run_units(self, stage, wanted):
        results = {}
        for circuit, _, units in wanted:
            batches.append((self.corner.name, circuit.name, units))
            cell = circuit.name.removesuffix("_held")
            for unit in units:
                _, pin, edge, _ = unit.label.split()
                swing = self.corner.vdd if edge == "rise" else -self.corner.vdd
                values = {"charge": figures[(self.corner.name, cell, pin, edge)] * swing}
                for output in self.config.cell(cell).outputs:
                    values.update({f"start{output.lower()}": self.corner.vdd, f"end{output.lower()}": 0.0})
                results[unit] = [PointResult(None, values)]
        return results
    return run_units


def written_figures(libraries):
    """{(corner, cell, pin, edge): written figure} of every input pin and three-state output in the
    libraries."""
    found = {}
    for corner, path in libraries.items():
        for cell in read_library(path).cells:
            for pin in cell.pins:
                if pin.direction == "input" or pin.three_state is not None:
                    for edge in ("rise", "fall"):
                        found[(corner, cell.name.split("__")[-1], pin.name, edge)] = getattr(
                            pin, f"{edge}_capacitance")
    return found


REPORT_LINE = re.compile(r"^  (\S+) (\S+) (rise|fall): written [0-9.]+ fF, second route [0-9.]+ fF \((\S+)\), "
                         r"[0-9.]+% (ok|MISS)$")


def study_with_one_miss(tmp_path, monkeypatch, capsys, libraries, chosen):
    """The study over the libraries with the chosen (corner, cell, pin, edge) 5% below its written
    figure by the second route and every other figure as written: (written figures, batches run,
    missed, report lines)."""
    config = configuration.load()
    written = written_figures(libraries)
    second = dict(written)
    second[chosen] = written[chosen] / 1.05
    batches = []
    monkeypatch.setattr(Characteriser, "run_units", fake_run_units(second, batches))

    report = tmp_path / "pincap.txt"
    folder = next(iter(libraries.values())).parent
    missed = pincap.run(config, Kit(**config.kit), list(libraries), folder, 1, tmp_path / "build", report,
                        "pin capacitance study")

    corner, cell, pin, edge = chosen
    figure, found = written[chosen], quantise(written[chosen] / 1.05, 7)
    assert [(item.corner, item.cell, item.pin, item.edge, item.written, item.second) for item in missed] == [
        (corner, cell, pin, edge, figure, found)]
    assert missed[0].error_pct == pytest.approx(5.0, abs=1e-4)

    text = report.read_text()
    assert capsys.readouterr().out == text
    lines = text.splitlines()
    assert lines[0] == "pin capacitance study"
    assert [line for line in lines if not line.startswith("  ")][1:] == [
        *(f"{name}: {path}" for name, path in libraries.items()), "bound 3.0% of the second route; 1 missed"]
    assert (f"  {cell} {pin} {edge}: written {figure * 1e15:.4f} fF, second route {found * 1e15:.4f} fF "
            f"({missed[0].state}), 5.00% MISS") in lines
    return written, batches, missed, lines


def test_the_study_over_the_sample_reports_every_pin_and_returns_its_miss(tmp_path, monkeypatch, capsys,
                                                                          sample_libraries):
    chosen = next(key for key in written_figures(sample_libraries) if key[3] == "fall")
    written, batches, missed, lines = study_with_one_miss(tmp_path, monkeypatch, capsys, sample_libraries, chosen)
    assert {(name, circuit.removesuffix("_held")) for name, circuit, _ in batches} == {key[:2] for key in written}
    rows = [REPORT_LINE.match(line) for line in lines if line.startswith("  ")]
    assert all(rows)
    assert sorted((row[1], row[2], row[3], row[5]) for row in rows) == sorted(
        (*key[1:], "MISS" if key == chosen else "ok") for key in written)


def test_second_route_reads_the_probe_with_every_output_at_2_ff(tmp_path, monkeypatch):
    config = configuration.load()
    corner = config.corner("tt_025C_1v80")
    cells = ["inv_1", "fa_2"]
    figures = {(corner.name, cell, pin, edge): 2e-15
               for cell in cells for pin in config.cell(cell).inputs for edge in ("rise", "fall")}
    batches = []
    monkeypatch.setattr(Characteriser, "run_units", fake_run_units(figures, batches))
    found = pincap.second_route(config, Kit(**config.kit), corner, cells, 7.7356e-10, 1, tmp_path)
    assert {cell: set(pins) for cell, pins in found.items()} == {"inv_1": {"A"}, "fa_2": {"A", "B", "CIN"}}

    assert [cell for _, cell, _ in batches] == cells
    for _, cell, units in batches:
        loads = [f"alter cl{output.lower()} = 2e-15" for output in config.cell(cell).outputs]
        for unit in units:
            pin = unit.label.split()[1]
            assert [line for line in unit.lines if line.startswith("alter cl")] == loads
            assert any(line.startswith(f"meas tran charge_@0@ integ i(v{pin.lower()}p) ") for line in unit.lines)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_study_judges_z_of_ebufn_2_on_each_edge(tmp_path, monkeypatch, capsys, three_state_libraries, edge):
    corner = list(three_state_libraries)[-1]
    chosen = (corner, "ebufn_2", "Z", edge)
    written, batches, missed, lines = study_with_one_miss(tmp_path, monkeypatch, capsys, three_state_libraries,
                                                          chosen)
    assert {(name, "ebufn_2", "Z", edge) for name in three_state_libraries for edge in ("rise", "fall")} <= set(written)
    assert {(name, circuit) for name, circuit, _ in batches} >= {
        (name, circuit) for name in three_state_libraries for circuit in ("ebufn_2", "ebufn_2_held")}
    assert missed[0].state in ("A0TE_B1", "A1TE_B1")
    rows = [REPORT_LINE.match(line) for line in lines if line.startswith("  ")]
    assert all(rows)
    assert sum(row.group(1, 2, 3) == ("ebufn_2", "Z", other) for row in rows for other in ("rise", "fall")) == 2 * len(
        three_state_libraries)


def test_a_written_three_state_output_without_its_figures_fails_the_study(tmp_path, monkeypatch,
                                                                          three_state_libraries, drop_z_attribute):
    config = configuration.load()
    written = written_figures(three_state_libraries)
    corner, path = next(iter(three_state_libraries.items()))
    drop_z_attribute(path, "rise_capacitance")
    monkeypatch.setattr(Characteriser, "run_units", fake_run_units(written, []))
    with pytest.raises(CharacteriseError, match=f"ebufn_2 at {corner}: pin Z has no rise_capacitance"):
        pincap.run(config, Kit(**config.kit), [corner], path.parent, 1, tmp_path / "build", None,
                   "pin capacitance study")


def test_z_is_ramped_by_its_source_over_the_second_ramp_and_read_at_its_probe(tmp_path, monkeypatch):
    config = configuration.load()
    corner = config.corner("tt_025C_1v80")
    settings = config.capacitance
    figures = {(corner.name, "ebufn_2", pin, edge): value
               for pin, value in (("A", 1.3e-15), ("TE_B", 3.3e-15), ("Z", 3.1e-15)) for edge in ("rise", "fall")}
    figures[(corner.name, "ebufn_2", "Z", "fall")] = 2.9e-15
    batches = []
    monkeypatch.setattr(Characteriser, "run_units", fake_run_units(figures, batches))
    found = pincap.second_route(config, Kit(**config.kit), corner, ["ebufn_2"], 7.7356e-10, 1, tmp_path)
    assert (found["ebufn_2"]["Z"].rise, found["ebufn_2"]["Z"].fall) == (3.1e-15, 2.9e-15)
    assert set(found["ebufn_2"]) == {"A", "TE_B", "Z"}

    plan = Characteriser(config, Kit(**config.kit), corner, ["ebufn_2"], 1, tmp_path, io.StringIO()).plan
    hold = quantise(config.transient["hold_ps"] * 1e-12)
    [held] = [units for _, circuit, units in batches if circuit == "ebufn_2_held"]
    assert sorted(unit.label for unit in held) == [f"capacitance Z {edge} A{level}TE_B1"
                                                    for edge in ("fall", "rise") for level in (0, 1)]
    for unit in held:
        edge = unit.label.split()[2]
        start, end = (0, corner.vdd) if edge == "rise" else (corner.vdd, 0)
        ramp = plan.ramp(settings["ramp_ps"] * 1e-12 * settings["check_ramp_ratio"], edge)
        assert ramp == plan.ramp(4e-10, edge)
        [source] = [line for line in unit.lines if line.startswith("alter @vz[pwl]")]
        assert source == (f"alter @vz[pwl] = [ {exact(0)} {exact(start)} {exact(hold)} {exact(start)} "
                          f"{exact(hold + ramp)} {exact(end)} ]")
        assert any(line.startswith("meas tran charge_@0@ integ i(vzp) ") for line in unit.lines)
        assert not any("i(vz)" in line or line.startswith("alter cl") for line in unit.lines)
