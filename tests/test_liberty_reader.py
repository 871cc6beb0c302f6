"""The Liberty reader: the group parser, its errors, units and table orientation."""

import builtins
import os
from pathlib import Path

import numpy as np
import pytest

from sourceslew.liberty import reader, units
from sourceslew.liberty.reader import LibertyError, ScalarTable, parse_file, parse_text, read_header, read_library

CASES = Path(__file__).resolve().parent / "cases" / "liberty"


def timing_of(library, cell_name):
    cell = next(c for c in library.cells if c.name == cell_name)
    return next(p for p in cell.pins if p.name == "Y").timing[0]


@pytest.mark.parametrize("name, line, found", [
    ("missing_semicolon.lib", 5, "pin"),
    ("missing_brace.lib", 8, "}"),
    ("stray_text.lib", 6, "this"),
])
def test_garbled_file_names_the_line(name, line, found):
    with pytest.raises(LibertyError) as error:
        read_library(CASES / name)
    assert error.value.line == line
    assert error.value.text == found
    assert f"{name}:{line}:" in str(error.value)


@pytest.mark.parametrize("text, line", [
    ('library (x) {\n  a : "open ;\n}\n', 2),         # unterminated string
    ("library (x) {\n  a : 1 ;\n}\n}\n", 4),          # one brace too many
    ("library (x) {\n  a (1, 2 ;\n}\n", 2),           # unclosed argument list
    ("library (x) {\n  /* open comment\n}\n", 2),
])
def test_syntax_errors(text, line):
    with pytest.raises(LibertyError) as error:
        parse_text(text, "inline.lib")
    assert error.value.line == line and error.value.file == "inline.lib"


@pytest.mark.parametrize("name, missing", [
    ("no_time_unit.lib", "time_unit"),
    ("no_capacitive_load_unit.lib", "capacitive_load_unit"),
])
def test_missing_unit_is_refused(name, missing):
    with pytest.raises(LibertyError, match=f"no {missing}"):
        read_library(CASES / name)


def test_unknown_time_unit_is_refused(tmp_path):
    path = tmp_path / "us.lib"
    path.write_text((CASES / "units_10ps_ff.lib").read_text().replace('"10ps"', '"1us"'))
    with pytest.raises(LibertyError, match="time_unit"):
        read_library(path)


# 150 units of each admitted time_unit, as default_max_transition reads them
TIME_UNITS = {"1ps": 1.5e-10, "10ps": 1.5e-9, "100ps": 1.5e-8, "1ns": 1.5e-7}


@pytest.mark.parametrize("unit, seconds", TIME_UNITS.items())
def test_every_admitted_time_unit_has_its_own_scale(tmp_path, unit, seconds):
    path = tmp_path / f"{unit}.lib"
    path.write_text((CASES / "units_10ps_ff.lib").read_text().replace('"10ps"', f'"{unit}"'))
    assert read_library(path).header.default_max_transition == seconds


def test_every_admitted_time_unit_is_tested():
    assert set(TIME_UNITS) == set(units.TIME_UNITS)


@pytest.mark.parametrize("variable", ["input_net_transition", "total_output_net_capacitance"])
def test_a_template_that_repeats_a_variable_is_refused(tmp_path, variable):
    text = (CASES / "units_10ps_ff.lib").read_text()
    old = ("    variable_1 : input_net_transition ;\n"
           "    variable_2 : total_output_net_capacitance ;\n")
    assert old in text
    path = tmp_path / "repeated.lib"
    path.write_text(text.replace(old, f"    variable_1 : {variable} ;\n    variable_2 : {variable} ;\n", 1))
    with pytest.raises(LibertyError, match="template 'tran_load' repeats a variable") as error:
        read_library(path)
    assert (error.value.line, error.value.text) == (59, "tran_load")


@pytest.mark.parametrize("name, line, found", [
    ("voltage_unit_1kv.lib", 3, "1kV"),
    ("voltage_unit_number.lib", 4, "1"),
])
def test_unknown_voltage_unit_is_refused(name, line, found):
    path = CASES / name
    with pytest.raises(LibertyError, match="voltage_unit") as error:
        read_library(path)
    assert (error.value.file, error.value.line, error.value.text) == (str(path), line, found)
    assert f"{path}:{line}:" in str(error.value)


def test_cell_without_area_is_refused():
    path = CASES / "no_area.lib"
    with pytest.raises(LibertyError, match="cell has no area") as error:
        read_library(path)
    assert (error.value.file, error.value.line, error.value.text) == (str(path), 7, "x")
    assert f"{path}:7:" in str(error.value)


def test_tree_keeps_files_lines_and_unknown_statements():
    document = parse_file(CASES / "units_10ps_ff.lib")
    library = document.libraries()[0]
    assert document.comments[0].strip().startswith("Hand-written")
    define = library.attribute("define")
    assert define.complex and define.value == ["my_attribute", "cell", "string"] and define.line == 24
    unknown = library.group("unknown_group", "whatever")
    assert unknown.line == 25 and unknown.file.endswith("units_10ps_ff.lib")
    assert unknown.value("unknown_attribute") == "kept but continued"
    values = library.group("cell", "plain").group("pin", "Y").group("timing").group("cell_rise").attribute("values")
    assert values.value == ["1, 2", "3, 4", "5, 6"] and values.line == 60


def test_units_10ps_and_ff_scale():
    library = read_library(CASES / "units_10ps_ff.lib")
    header = library.header
    assert (header.corner, header.voltage, header.temperature) == ("typical", 1.8, 25.0)
    assert header.default_max_transition == 1.5e-9                      # 150 x 10ps
    plain = library.cells[0]
    assert plain.pins[0].capacitance == 1.5e-15                        # 0.75 x 2fF
    assert plain.pins[1].max_capacitance == 1e-13                      # 50 x 2fF
    table = timing_of(library, "plain").cell_rise
    assert table.index_1 == [1e-11, 2e-11, 3e-11]                      # the template's, in 10ps
    assert table.index_2 == [2e-15, 4e-15]
    assert np.array_equal(table.values, [[1e-11, 2e-11], [3e-11, 4e-11], [5e-11, 6e-11]])


def test_own_index_overrides_template():
    table = timing_of(read_library(CASES / "units_10ps_ff.lib"), "plain").cell_fall
    assert table.index_1 == [5e-12, 5e-11, 5e-10]
    assert table.index_2 == [5e-16, 8e-15]
    assert table.values[0, 0] == -1.5e-11


def test_template_with_load_first_gives_transposed_table():
    timing = timing_of(read_library(CASES / "units_10ps_ff.lib"), "transposed")
    table = timing.cell_rise
    assert table.index_1 == [1e-11, 1e-10, 1e-09]                      # input_net_transition
    assert table.index_2 == [1e-15, 2e-15]                             # total_output_net_capacitance
    assert np.array_equal(table.values, [[1.1e-10, 2.1e-10], [1.2e-10, 2.2e-10], [1.3e-10, 2.3e-10]])


def test_one_dimensional_and_scalar_tables():
    timing = timing_of(read_library(CASES / "units_10ps_ff.lib"), "transposed")
    assert timing.rise_transition.index_2 is None
    assert np.array_equal(timing.rise_transition.values, [7e-11, 8e-11])
    assert isinstance(timing.fall_transition, ScalarTable) and timing.fall_transition.value == 5e-12
    assert not timing.scalar_transition


@pytest.mark.parametrize("old, new, line, found", [
    ('values ("-1.5, 2", "3, 4", "5, 6") ;', 'values ("-1.5, 2", "3, 4x", "5, 6") ;', 67, "4x"),
    ('index_1 ("0.5, 5, 50") ;', 'index_1 ("0.5, inf, 50") ;', 65, "inf"),
])
def test_a_table_number_that_is_not_one_is_refused(tmp_path, old, new, line, found):
    path = tmp_path / "garbled.lib"
    text = (CASES / "units_10ps_ff.lib").read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match="is not a number") as error:
        read_library(path)
    assert (error.value.line, error.value.text) == (line, found)


def test_an_empty_index_is_refused(tmp_path):
    path = tmp_path / "empty.lib"
    text = (CASES / "units_10ps_ff.lib").read_text()
    old = 'index_1 ("0.5, 5, 50") ;'
    assert text.count(old) == 1
    path.write_text(text.replace(old, 'index_1 ("") ;').replace('values ("-1.5, 2", "3, 4", "5, 6") ;', 'values ("") ;'))
    with pytest.raises(LibertyError, match="has an index_1 of no value") as error:
        read_library(path)
    assert error.value.line == 65


def test_only_named_cells():
    library = read_library(CASES / "units_10ps_ff.lib", cells=["transposed"])
    assert [c.name for c in library.cells] == ["transposed"]
    with pytest.raises(LibertyError, match="no cell absent"):
        read_library(CASES / "units_10ps_ff.lib", cells=["absent"])


def test_only_the_cells_held_with_held_only():
    library = read_library(CASES / "units_10ps_ff.lib", cells=["absent", "transposed"], held_only=True)
    assert [c.name for c in library.cells] == ["transposed"]


# a skipped cell whose braces hide in a comment, strings, an escaped quote and a line comment
SKIPPED = """library (x) {
  time_unit : "1ns" ;
  cell (hidden) {
    /* a } in a comment */
    note : "a } and a { in a string" ;
    quoted : "an escaped \\" } quote" ;
    // a line comment }
    values ("1, 2, \\
             3, 4") ;
    path : a/b\\c ;
    unit : 1\u00b5s ;
    pin (A) { direction : input ; }
  }
  cell (kept) {
    area : 2 ;
  }
  after : 1 ;
}
"""


def tree(node):
    if isinstance(node, reader.Group):
        return (node.type, node.args, node.line, node.skipped, [tree(child) for child in node.children])
    return (node.name, node.value, node.line)


@pytest.mark.parametrize("source", ["text", "file"])
def test_a_skipped_cell_leaves_the_rest_as_a_full_parse_reads_it(tmp_path, source):
    path = tmp_path / "skipped.lib"
    path.write_text(SKIPPED, encoding="utf-8")

    def parse(keep_cell):
        if source == "text":
            return parse_text(SKIPPED, str(path), keep_cell=keep_cell)
        return parse_file(path, keep_cell=keep_cell)

    full = parse(None).libraries()[0]
    part = parse(lambda name: name == "kept").libraries()[0]
    assert full.group("cell", "hidden").value("quoted") == 'an escaped " } quote'
    assert part.group("cell", "hidden").skipped and not part.group("cell", "hidden").children
    assert [tree(child) for child in part.children if child.name != "hidden"] == \
        [tree(child) for child in full.children if child.name != "hidden"]
    assert part.group("cell", "kept").line == 14 and part.attribute("after").line == 17


# text placed in the skipped cell of SKIPPED, the error and its line
BAD = [
    ('note : "open ;\n', "unterminated string", 4),
    ("/* open\n", "unterminated comment at end of file", 4),
    ("a : \u00a0 ;\n", "unexpected character", 4),
    ("a : \x1c ;\n", "unexpected character", 4),
]


@pytest.mark.parametrize("source", ["text", "file"])
@pytest.mark.parametrize("text, message, line", BAD)
def test_an_error_in_a_skipped_cell_is_that_of_a_full_parse(tmp_path, source, text, message, line):
    broken = SKIPPED.replace("    /* a } in a comment */\n", "    " + text)
    path = tmp_path / "broken.lib"
    path.write_text(broken, encoding="utf-8")
    errors = []
    for keep_cell in (None, lambda name: name == "kept"):
        with pytest.raises(LibertyError) as error:
            if source == "text":
                parse_text(broken, str(path), keep_cell=keep_cell)
            else:
                parse_file(path, keep_cell=keep_cell)
        errors.append(str(error.value))
        assert error.value.message == message and error.value.line == line
    assert errors[0] == errors[1]


@pytest.mark.parametrize("source", ["text", "file"])
def test_a_skipped_cell_open_at_the_end_is_refused(tmp_path, source):
    cut = SKIPPED[:SKIPPED.index("  }\n  cell (kept)")]
    path = tmp_path / "cut.lib"
    path.write_text(cut, encoding="utf-8")
    with pytest.raises(LibertyError, match="group cell \\(hidden\\) opened at line 3 is not closed"):
        parse_file(path, keep_cell=lambda name: False) if source == "file" else \
            parse_text(cut, str(path), keep_cell=lambda name: False)
    ended = cut + "  a : 1 ; \\"
    path.write_text(ended, encoding="utf-8")
    with pytest.raises(LibertyError, match="unexpected character") as error:
        parse_file(path, keep_cell=lambda name: False) if source == "file" else \
            parse_text(ended, str(path), keep_cell=lambda name: False)
    assert error.value.line == 13


@pytest.mark.parametrize("source", ["text", "file"])
def test_an_unterminated_continued_string_is_quoted_to_the_end_of_its_line(tmp_path, source):
    text = 'library (x) {\n  values ("0.1, \\\n\n  0.2") ;\n}\n'
    path = tmp_path / "open.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match="unterminated string") as error:
        parse_file(path) if source == "file" else parse_text(text, str(path))
    assert (error.value.line, error.value.text) == (2, '"0.1, \\')


def kit_file():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_read_header_stops_at_the_first_cell(monkeypatch):
    path = kit_file()
    opened = []

    class Counting:
        def __init__(self, *args, **kwargs):
            self.stream = builtins.open(*args, **kwargs)
            self.read = 0
            opened.append(self)

        def __iter__(self):
            for line in self.stream:
                self.read += len(line)
                yield line

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            self.stream.close()

    monkeypatch.setattr(reader, "open", Counting, raising=False)
    library = read_header(path)
    assert library.type == "library" and library.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert library.value("time_unit") == "1ns"
    assert library.attribute("capacitive_load_unit").value == ["1.0000000000", "pf"]
    assert library.group("operating_conditions", "tt_025C_1v80").value("voltage") == "1.8000000000"
    assert not library.groups("cell")
    assert len(opened) == 1 and 0 < opened[0].read < 100_000 < path.stat().st_size
