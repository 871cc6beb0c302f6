"""The Liberty writer: round trip through the reader in ns and pF and in ps and fF, and OpenSTA and Yosys reading
its output."""

import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sourceslew import cli
from sourceslew.liberty.model import Cell, Header, Library, Pin, Table, TimingGroup
from sourceslew.liberty.reader import parse_file, read_library
from sourceslew.liberty.rescale import rescale
from sourceslew.liberty import writer
from sourceslew.liberty.writer import THRESHOLDS, format_library, write_library

ROOT = Path(__file__).resolve().parent.parent
READ_LIBERTY_TCL = ROOT / "sourceslew" / "tcl" / "read_liberty.tcl"


def quantise(value):
    """As the characteriser does: 5 significant digits in SI units."""
    return float(f"{value:.4e}")


TRANSITIONS = [quantise(v) for v in (5e-12, 1.2345e-11, 9.87654321e-11)]
LOADS = [quantise(v) for v in (5e-16, 1.3e-15, 7.777777e-15, 3.1e-14)]
# twelve different delays with more digits than the file keeps, one of them negative
DELAYS = np.array([
    [-2.53178912e-12, 1.01234567e-11, 1.52345678e-11, 2.71828183e-11],
    [1.41421356e-11, 2.23606798e-11, 3.14159265e-11, 4.66920161e-11],
    [6.02214076e-11, 8.31446262e-11, 1.60217663e-10, 6.62607015e-10],
])


def synthetic_library():
    thresholds = dict(zip(THRESHOLDS, (50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0)))
    header = Header(
        name="sourceslew_test__tt_025C_1v80", corner="tt_025C_1v80", process=1.0, voltage=1.8,
        temperature=25.0, thresholds=thresholds, slew_derate_from_library=1.0,
        default_max_transition=quantise(1.5e-9),
        comments=["command: sourceslew build --corner tt_025C_1v80", "commit: 0123abc", "simulated points: 96"],
    )

    def table(scale):
        return Table(TRANSITIONS, LOADS, DELAYS * scale)

    inverter = Cell("sky130_fd_sc_hd__inv_1", 3.7536, [
        Pin("A", "input", capacitance=quantise(2.3456e-15), rise_capacitance=quantise(2.41e-15),
            fall_capacitance=quantise(2.29e-15)),
        Pin("Y", "output", function="!A", max_capacitance=quantise(1.5e-13), timing=[
            TimingGroup("A", "negative_unate", "combinational", table(1.0), table(1.1), table(0.7), table(0.8)),
        ]),
    ])
    ramp = np.array([1.23456789e-11, 2.3456789e-11, -3.456789e-12])
    buffer = Cell("sky130_fd_sc_hd__ebufn_1", 10.0096, [
        Pin("Z", "output", capacitance=quantise(2.8e-15), rise_capacitance=quantise(2.8e-15),
            fall_capacitance=quantise(2.6e-15), function="A", three_state="TE_B",
            max_capacitance=quantise(1.0e-13), timing=[
            TimingGroup("A", "positive_unate", "combinational", table(1.2), table(1.3), table(0.9), table(1.0)),
            TimingGroup("TE_B", "positive_unate", "three_state_disable", Table(TRANSITIONS, None, ramp),
                        Table(TRANSITIONS, None, ramp * 1.5), scalar_transition=True),
        ]),
        Pin("A", "input", capacitance=quantise(1.8e-15)),
        Pin("TE_B", "input", capacitance=quantise(4.0e-15)),
    ])
    return Library(header, [inverter, buffer])


def same_index(read, written):
    assert [f"{v:.4e}" for v in read] == [f"{v:.4e}" for v in written]
    assert list(read) == list(written), "an index does not read back to the simulated float"


def same_values(read, written):
    """Equal to 7 significant digits: within half a unit of the 7th digit of the written value."""
    read, written = np.asarray(read), np.asarray(written)
    assert read.shape == written.shape
    assert np.all(np.sign(read) == np.sign(written))
    assert np.allclose(read, written, rtol=5.000001e-7, atol=0)


def same_table(read, written):
    if written is None:
        assert read is None
        return
    same_index(read.index_1, written.index_1)
    if written.index_2 is None:
        assert read.index_2 is None
    else:
        same_index(read.index_2, written.index_2)
    same_values(read.values, written.values)


def test_round_trip(tmp_path):
    library = synthetic_library()
    path = write_library(library, tmp_path / "synthetic.lib")
    back = read_library(path)

    header, written = back.header, library.header
    for name in ("name", "corner", "process", "voltage", "temperature", "thresholds",
                 "slew_derate_from_library", "default_max_transition", "comments"):
        assert getattr(header, name) == getattr(written, name), name
    assert [c.name for c in back.cells] == [c.name for c in library.cells]
    for cell, original in zip(back.cells, library.cells):
        assert cell.area == original.area
        assert cell.pg_pins == original.pg_pins
        assert [p.name for p in cell.pins] == [p.name for p in original.pins]  # caller's order kept
        for pin, pin_original in zip(cell.pins, original.pins):
            for name in ("direction", "capacitance", "rise_capacitance", "fall_capacitance", "function",
                         "three_state", "max_capacitance", "related_power_pin", "related_ground_pin"):
                assert getattr(pin, name) == getattr(pin_original, name), (pin.name, name)
            assert len(pin.timing) == len(pin_original.timing)
            for timing, timing_original in zip(pin.timing, pin_original.timing):
                for name in ("related_pin", "timing_sense", "timing_type", "scalar_transition"):
                    assert getattr(timing, name) == getattr(timing_original, name)
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    same_table(getattr(timing, name), getattr(timing_original, name))
    assert back.cells[0].pins[1].timing[0].cell_rise.values[0, 0] < 0


def test_voltage_map_at_a_low_supply(tmp_path):
    library = synthetic_library()
    library.header = replace(library.header, name="sourceslew_test__ss_n40C_1v28", corner="ss_n40C_1v28",
                             voltage=1.28, temperature=-40.0)
    path = write_library(library, tmp_path / "ss_n40C_1v28.lib")
    group = parse_file(path).libraries()[0]

    rails = {}
    for attribute in group.attributes("voltage_map"):
        name, voltage = attribute.value
        assert name not in rails, f"voltage_map names {name} twice"
        rails[name] = float(voltage)
    assert rails == {"VPWR": 1.28, "VPB": 1.28, "VGND": 0.0, "VNB": 0.0}
    assert read_library(path).header.voltage == 1.28

    supply = {"primary_power": 1.28, "nwell": 1.28, "primary_ground": 0.0, "pwell": 0.0}
    for cell in group.groups("cell"):
        pg_pins = cell.groups("pg_pin")
        assert sorted(pg.name for pg in pg_pins) == ["VGND", "VNB", "VPB", "VPWR"]
        for pg in pg_pins:
            assert pg.value("voltage_name") == pg.name
            assert rails[pg.value("voltage_name")] == supply[pg.value("pg_type")], (cell.name, pg.name)


@pytest.mark.parametrize("name, value", [("capacitance", None), ("rise_capacitance", None),
                                         ("fall_capacitance", None), ("fall_capacitance", 0.0),
                                         ("rise_capacitance", float("nan"))])
def test_a_three_state_output_without_its_capacitance_is_not_written(tmp_path, name, value):
    library = synthetic_library()
    [z] = [pin for pin in library.cells[1].pins if pin.name == "Z"]
    setattr(z, name, value)
    with pytest.raises(ValueError, match=f"cell sky130_fd_sc_hd__ebufn_1 pin Z is three-state and has no {name} "):
        write_library(library, tmp_path / "no_z.lib")
    assert not (tmp_path / "no_z.lib").exists()


def test_an_output_that_is_not_three_state_needs_no_capacitance():
    library = synthetic_library()
    y = library.cells[0].pins[1]
    assert y.three_state is None and y.capacitance is None
    assert 'pin ("Y")' in format_library(library)


@pytest.mark.parametrize("area", [None, 0.0, -1.0, float("nan")])
def test_cell_without_area_is_not_written(tmp_path, area):
    library = synthetic_library()
    library.cells[0] = replace(library.cells[0], area=area)
    with pytest.raises(ValueError, match=f"cell {library.cells[0].name} has no area"):
        write_library(library, tmp_path / "no_area.lib")
    assert not (tmp_path / "no_area.lib").exists()


def test_text_form():
    text = format_library(synthetic_library())
    lines = text.splitlines()
    assert lines[0] == "/*"
    assert lines[1:4] == ["  command: sourceslew build --corner tt_025C_1v80", "  commit: 0123abc",
                          "  simulated points: 96"]
    assert lines[4] == "*/"
    assert "do not edit" in lines[5].lower()
    assert "wire_load" not in text
    # indices print without float noise, in ns and pF
    assert 'index_1 ("0.005, 0.012345, 0.098765")' in text
    assert 'index_2 ("0.0005, 0.0013, 0.0077778, 0.031")' in text
    assert "-0.002531789" in text                     # 7 significant digits, sign kept
    assert "capacitive_load_unit (1, pf)" in text
    order = [text.index(f"\n  {word}") for word in (
        "technology", "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
        "leakage_power_unit", "capacitive_load_unit", "input_threshold_pct_rise", "slew_derate_from_library",
        "operating_conditions", "default_operating_conditions", "nom_process", "voltage_map",
        "default_max_transition", "lu_table_template (delay_3_4)", "lu_table_template (disable_3)",
        'cell ("sky130_fd_sc_hd__inv_1")')]
    assert order == sorted(order)
    disable = text[text.index('related_pin : "TE_B"'):]
    assert re.search(r'rise_transition \("scalar"\) \{\s*values \("0"\) ;\s*\}', disable)
    assert re.search(r'cell_rise \("disable_3"\) \{\s*index_1 \("[^"]*"\) ;\s*values \("[^"]*"\) ;', disable)


def template_text(text, name):
    start = text.index(f"lu_table_template ({name})")
    return text[start:text.index("}", start)]


def test_a_template_for_each_table_size(tmp_path):
    model = synthetic_library()
    inverter = model.cells[0].pins[1].timing[0]
    inverter.cell_rise = Table(TRANSITIONS[:2], LOADS, DELAYS[:2])
    inverter.rise_transition = Table(TRANSITIONS[:2], LOADS, DELAYS[:2] * 0.7)
    text = format_library(model)
    assert re.findall(r"lu_table_template \((\w+)\)", text) == ["delay_2_4", "delay_3_4", "disable_3"]
    assert 'index_1 ("1, 2") ;' in template_text(text, "delay_2_4")
    assert 'index_2 ("1, 2, 3, 4") ;' in template_text(text, "delay_2_4")
    assert 'index_1 ("1, 2, 3") ;' in template_text(text, "delay_3_4")
    assert "index_2" not in template_text(text, "disable_3")
    assert "variable_2" not in template_text(text, "disable_3")
    # each table names the template of its own size and keeps its own index
    assert re.findall(r'(cell_\w+|\w+_transition) \("(delay_\d+_\d+)"\)', text)[:4] == [
        ("cell_rise", "delay_2_4"), ("cell_fall", "delay_3_4"), ("rise_transition", "delay_2_4"),
        ("fall_transition", "delay_3_4")]
    path = tmp_path / "templates.lib"
    path.write_text(text)
    read = read_library(path)
    assert list(read.cells[0].pins[1].timing[0].cell_rise.index_1) == TRANSITIONS[:2]
    assert list(read.cells[0].pins[1].timing[0].cell_fall.index_1) == TRANSITIONS


def test_a_template_for_a_size_that_only_cell_fall_has(tmp_path):
    model = synthetic_library()
    inverter = model.cells[0].pins[1].timing[0]
    for name in ("cell_rise", "rise_transition", "fall_transition"):
        setattr(inverter, name, Table(TRANSITIONS[:2], LOADS[:2], DELAYS[:2, :2]))
    inverter.cell_fall = Table(TRANSITIONS, LOADS[:3], DELAYS[:, :3])
    assert writer.templates(model)["delay_3_3"] == (3, 3)
    text = format_library(model)
    assert re.findall(r"lu_table_template \((\w+)\)", text) == ["delay_2_2", "delay_3_3", "delay_3_4", "disable_3"]
    path = tmp_path / "cell_fall.lib"
    path.write_text(text)
    same_table(read_library(path).cells[0].pins[1].timing[0].cell_fall, inverter.cell_fall)


def test_a_table_that_matches_no_template_is_refused():
    out = writer._Out()
    table = Table(TRANSITIONS, LOADS, DELAYS)
    with pytest.raises(ValueError, match="matches no lu_table_template"):
        writer._write_table(out, "cell_rise", table, {"delay_3_3": (3, 3), "disable_3": (3, None)})
    table.values = DELAYS[:, :3]
    with pytest.raises(ValueError, match="matches no lu_table_template"):
        writer._write_table(out, "cell_rise", table, {"delay_3_4": (3, 4)})
    writer._write_table(out, "cell_rise", Table(TRANSITIONS, LOADS, DELAYS), {"delay_3_4": (3, 4)})
    assert out.lines[0] == 'cell_rise ("delay_3_4") {'


def run(command, **kwargs):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    return subprocess.run(command, capture_output=True, text=True, timeout=300, **kwargs)


def opensta_reads(path):
    result = run(["sta", "-no_init", "-no_splash", "-exit", str(READ_LIBERTY_TCL)],
                 env={**os.environ, "SOURCESLEW_LIBERTY": str(path)})
    output = result.stdout + result.stderr
    bad = [line for line in output.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    assert result.returncode == 0 and not bad, f"OpenSTA on {path}:\n{output}"


def yosys_reads(path):
    result = run(["yosys", "-p", f"read_liberty -lib {path}"])
    output = result.stdout + result.stderr
    bad = [line for line in output.splitlines() if re.match(r"\s*(ERROR|Warning)\b", line)]
    assert result.returncode == 0 and not bad, f"Yosys on {path}:\n{output}"


def test_opensta_reads_written_library(tmp_path):
    path = write_library(synthetic_library(), tmp_path / "synthetic.lib")
    opensta_reads(path)


def test_opensta_reads_delays_at_the_written_indices(tmp_path):
    """OpenSTA's delay at (index_1[1], index_2[1]) is the value written there: no transposition."""
    path = write_library(synthetic_library(), tmp_path / "synthetic.lib")
    (tmp_path / "top.v").write_text("module top (a, y); input a; output y;\n"
                                    "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    script = tmp_path / "delay.tcl"
    script.write_text(f"""read_liberty {path}
read_verilog {tmp_path / 'top.v'}
link_design top
create_clock -name c -period 10
set_input_delay 0 -clock c [get_ports a]
set_output_delay 0 -clock c [get_ports y]
set_input_transition {TRANSITIONS[1] * 1e9} [get_ports a]
set_load {LOADS[1] * 1e12} [get_ports y]
report_checks -path_delay min -digits 6
exit
""")
    result = run(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    rise = re.search(r"^\s*([-0-9.]+)\s+[-0-9.]+ \^ u1/Y", result.stdout, re.MULTILINE)
    assert rise, result.stdout + result.stderr
    assert float(rise.group(1)) == pytest.approx(DELAYS[1, 1] * 1e9, abs=1e-6)


def conditional_library():
    """The synthetic library with a cell whose B1 to Y group has a conditional group for each of two
    side states, the default holding the larger."""
    library = synthetic_library()
    slow, fast = Table(TRANSITIONS, LOADS, DELAYS * 1.2), Table(TRANSITIONS, LOADS, DELAYS)
    timing = [TimingGroup("B1", "negative_unate", "combinational", slow, slow, slow, slow),
              TimingGroup("B1", "negative_unate", "combinational", slow, slow, slow, slow, when="A&!C",
                          sdf_cond="A == 1'b1 && C == 1'b0"),
              TimingGroup("B1", "negative_unate", "combinational", fast, fast, fast, fast, when="!A&C",
                          sdf_cond="A == 1'b0 && C == 1'b1")]
    pins = [Pin(name, "input", capacitance=quantise(2e-15)) for name in ("A", "B1", "C")]
    pins.append(Pin("Y", "output", function="!(B1&(A^C))", max_capacitance=quantise(1.5e-13), timing=timing))
    library.cells.append(Cell("sky130_fd_sc_hd__cond_1", 5.0, pins))
    return library


def test_conditional_groups_read_back_and_opensta_and_yosys_read_them(tmp_path):
    path = write_library(conditional_library(), tmp_path / "conditional.lib")
    text = path.read_text()
    assert 'timing_type : combinational ;\n        when : "A&!C" ;\n        sdf_cond : "A == 1\'b1 && C == 1\'b0" ;' in text
    [y] = [pin for pin in read_library(path).cells[2].pins if pin.name == "Y"]
    assert [(timing.when, timing.sdf_cond) for timing in y.timing] == [
        (None, None), ("A&!C", "A == 1'b1 && C == 1'b0"), ("!A&C", "A == 1'b0 && C == 1'b1")]
    same_table(y.timing[2].cell_fall, Table(TRANSITIONS, LOADS, DELAYS))
    assert [timing.line for timing in y.timing] == [number for number, line in enumerate(text.splitlines(), 1)
                                                    if line.strip() == "timing () {"][-3:]
    assert format_library(read_library(path)) == text
    opensta_reads(path)
    yosys_reads(path)


def test_opensta_check_catches_a_warning(tmp_path):
    """The check itself: a table without an index anywhere makes OpenSTA warn."""
    text = format_library(synthetic_library())
    text = text.replace('index_1 ("1, 2, 3") ;', "", 1).replace('index_1 ("0.005, 0.012345, 0.098765") ;', "", 1)
    path = tmp_path / "broken.lib"
    path.write_text(text)
    with pytest.raises(AssertionError, match="Warning"):
        opensta_reads(path)


def test_yosys_reads_written_library(tmp_path):
    path = write_library(synthetic_library(), tmp_path / "synthetic.lib")
    yosys_reads(path)


def test_kit_cells_rewritten(tmp_path):
    """Two kit cells read and written again (2-D disable arcs with scalar transitions) stay readable."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    library = read_library(kit, cells=["sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_1"])

    # the kit gives Z a capacitance alone, which the writer refuses; the test copies it to both edges
    with pytest.raises(ValueError, match="sky130_fd_sc_hd__ebufn_2 pin Z is three-state and has no rise_capacitance"):
        format_library(library)
    [z] = [pin for pin in library.cells[0].pins if pin.name == "Z"]
    z.rise_capacitance = z.fall_capacitance = z.capacitance
    path = write_library(library, tmp_path / "kit.lib")
    opensta_reads(path)
    back = read_library(path)
    disable = [t for p in back.cells[0].pins for t in p.timing if t.timing_type == "three_state_disable"]
    assert disable and disable[0].scalar_transition and disable[0].rise_transition is None
    compared = 0
    for cell, original in zip(back.cells, library.cells, strict=True):
        for pin, pin_original in zip(cell.pins, original.pins, strict=True):
            for timing, timing_original in zip(pin.timing, pin_original.timing, strict=True):
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    same_table(getattr(timing, name), getattr(timing_original, name))
                    compared += getattr(timing_original, name) is not None
    # four tables of each of A->Z, TE_B->Z enable and A->Y, and the two delays of TE_B->Z disable
    assert compared == 14


def committed_libraries():
    result = subprocess.run(["git", "ls-files", "--", ":(glob)lib/*.lib", ":(glob)lib/sample/*.lib"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [ROOT / name for name in result.stdout.split()]


@pytest.mark.libs
def test_committed_libraries():
    paths = committed_libraries()
    assert paths, "no committed lib/*.lib or lib/sample/*.lib file"
    for path in paths:
        assert path.is_file(), f"{path} is committed but missing"
        read_library(path)
        opensta_reads(path)
        yosys_reads(path)


def same_numbers(read, original):
    """Every time and capacitance of two read libraries equal as floats, table by table."""
    assert read.header.default_max_transition == original.header.default_max_transition
    assert [cell.name for cell in read.cells] == [cell.name for cell in original.cells]
    for cell, cell_original in zip(read.cells, original.cells):
        for pin, pin_original in zip(cell.pins, cell_original.pins, strict=True):
            for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
                assert getattr(pin, name) == getattr(pin_original, name), (cell.name, pin.name, name)
            for timing, timing_original in zip(pin.timing, pin_original.timing, strict=True):
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    table, table_original = getattr(timing, name), getattr(timing_original, name)
                    where = (cell.name, pin.name, timing.related_pin, timing.timing_type, name)
                    if table_original is None:
                        assert table is None, where
                        continue
                    assert list(table.index_1) == list(table_original.index_1), where
                    if table_original.index_2 is None:
                        assert table.index_2 is None, where
                    else:
                        assert list(table.index_2) == list(table_original.index_2), where
                    assert np.array_equal(table.values, table_original.values), where
                    assert getattr(table, "value", None) == getattr(table_original, "value", None), where


def test_ps_and_ff_read_back_to_the_seconds_and_farads_of_ns_and_pf(tmp_path):
    library = synthetic_library()
    plain = read_library(write_library(library, tmp_path / "ns_pf.lib"))
    path = write_library(library, tmp_path / "ps_ff.lib", "1ps", (1, "ff"))
    same_numbers(read_library(path), plain)

    text = path.read_text()
    assert 'time_unit : "1ps" ;' in text and "capacitive_load_unit (1, ff) ;" in text
    assert '"1ns"' not in text and "(1, pf)" not in text
    assert 'index_1 ("5, 12.345, 98.765")' in text
    assert 'index_2 ("0.5, 1.3, 7.7778, 31")' in text
    assert "-2.531789" in text
    assert "capacitance : 2.3456 ;" in text and "max_capacitance : 150 ;" in text
    assert "default_max_transition : 1500 ;" in text
    opensta_reads(path)


@pytest.mark.parametrize("time_unit, load_unit", [("1ps", (1, "pf")), ("1ns", (1, "ff"))])
def test_each_unit_on_its_own(tmp_path, time_unit, load_unit):
    library = synthetic_library()
    plain = read_library(write_library(library, tmp_path / "ns_pf.lib"))
    path = write_library(library, tmp_path / "mixed.lib", time_unit, load_unit)
    same_numbers(read_library(path), plain)
    text = path.read_text()
    assert f'time_unit : "{time_unit}" ;' in text and f"capacitive_load_unit (1, {load_unit[1]}) ;" in text


def test_a_committed_library_rescaled_reads_back_to_its_numbers(tmp_path):
    source = ROOT / "lib" / "sourceslew_hd_tt_025C_1v80.lib"
    path = rescale(source, tmp_path / "ps_ff.lib")
    same_numbers(read_library(path), read_library(source))
    text = path.read_text()
    assert 'time_unit : "1ps" ;' in text and "capacitive_load_unit (1, ff) ;" in text
    assert "rescaled: time_unit 1ps, capacitive_load_unit (1, ff), from sourceslew_hd_tt_025C_1v80.lib" in text
    opensta_reads(path)


def test_the_default_units_write_the_committed_libraries_unchanged():
    for path in committed_libraries():
        assert format_library(read_library(path)) == path.read_text(), path


@pytest.mark.parametrize("time_unit, load_unit, text", [
    ("1us", (1, "pf"), "time_unit '1us' cannot be written"),
    ("10ps", (1, "pf"), "time_unit '10ps' cannot be written"),
    ("1ns", (10, "ff"), "capacitive_load_unit (10, 'ff') cannot be written"),
    ("1ns", (1, "nf"), "capacitive_load_unit (1, 'nf') cannot be written"),
    ("1ns", "1ff", "capacitive_load_unit '1ff' cannot be written"),
])
def test_a_unit_the_writer_does_not_offer_is_refused(tmp_path, time_unit, load_unit, text):
    with pytest.raises(ValueError, match=re.escape(text)):
        write_library(synthetic_library(), tmp_path / "bad.lib", time_unit, load_unit)
    assert not (tmp_path / "bad.lib").exists()


@pytest.mark.parametrize("options, text", [
    (["--time-unit", "2ps"], "--time-unit: time_unit '2ps' cannot be written, only 1ns or 1ps"),
    (["--capacitance-unit", "10ff"], "--capacitance-unit: capacitive_load_unit (10, 'ff') cannot be written"),
    (["--capacitance-unit", "1nf"], "--capacitance-unit: capacitance unit '1nf' is neither 1ff nor 1pf"),
])
def test_rescale_refuses_a_bad_unit_with_one_line(tmp_path, capsys, options, text):
    out = tmp_path / "out.lib"
    status = cli.main(["rescale", "--in", str(ROOT / "lib" / "sourceslew_hd_tt_025C_1v80.lib"), "--out", str(out),
                       *options])
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(error) == 1 and error[0].startswith(f"sourceslew: {text}"), error
    assert not out.exists()


def test_rescale_refuses_an_output_that_is_a_folder_with_one_line(tmp_path, capsys):
    source = tmp_path / "source.lib"
    shutil.copyfile(ROOT / "lib" / "sourceslew_hd_tt_025C_1v80.lib", source)
    folder = tmp_path / "out"
    folder.mkdir()
    status = cli.main(["rescale", "--in", str(source), "--out", str(folder)])
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(error) == 1 and error[0].startswith(f"sourceslew: --out: {folder} ") and "folder" in error[0], error
    assert list(folder.iterdir()) == []


def test_rescale_command_writes_ps_and_ff(tmp_path, capsys):
    source = ROOT / "lib" / "sourceslew_hd_ss_n40C_1v20.lib"
    out = tmp_path / "ps_ff.lib"
    status = cli.main(["rescale", "--in", str(source), "--out", str(out), "--time-unit", "1ps",
                       "--capacitance-unit", "1ff"])
    assert status == 0, capsys.readouterr().err
    same_numbers(read_library(out), read_library(source))


def test_a_value_half_way_between_digits_rounds_alike_in_every_unit():
    plain, scaled = writer._Out(), writer._Out("1ps", (1, "ff"))
    assert plain.time(-5.1851835e-12, 7) == "-0.005185184"
    assert scaled.time(-5.1851835e-12, 7) == "-5.185184"
    assert plain.capacitance(2.0565e-15, 4) == "0.002056"
    assert scaled.capacitance(2.0565e-15, 4) == "2.056"
