import pytest

from sourceslew import pending


def _rows(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.parse(path)


def test_rows_are_read_with_their_reasons(tmp_path):
    rows = _rows(tmp_path, "# comment\n\nrelease:cell/nand2_1  not characterised yet\n")
    assert [(row.key, row.reason) for row in rows] == [("release:cell/nand2_1", "not characterised yet")]


@pytest.mark.parametrize("text", ["release:cell/nand2_1\n", "release:cell/nand2_1   \n"])
def test_a_row_without_reason_fails(tmp_path, text):
    with pytest.raises(pending.PendingError, match="no reason"):
        _rows(tmp_path, text)


def test_a_garbled_key_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="key"):
        _rows(tmp_path, "whatever  some reason\n")


def test_a_repeated_key_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="twice"):
        _rows(tmp_path, "release:sdf_writer  a\nrelease:sdf_writer  b\n")


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.parse(tmp_path / "pending")


@pytest.mark.parametrize("key", ["sourceslew:arcs:sky130_fd_sc_hd__a21oi_1/tt_025C_1v80/delay/A1-Y/fall",
                                 "sourceslew:arcs", "sourceslew:reference:tt_025C_1v80",
                                 "miss:dcalc_agreement_chain_4", "miss:sdf_readback_mux2i",
                                 "miss:path_spice_ebufn_2", "miss:pincap_inv_1", "miss:study/otherload"])
def test_accuracy_rows_are_refused(tmp_path, key):
    rows = _rows(tmp_path, f"{key}  not met\n")
    assert [row.key for row in pending.accuracy_rows(rows)] == [key]


def test_only_the_ebufn_2_tool_row_may_hold_arcs_open(tmp_path):
    key = "sourceslew:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/rise"
    assert not pending.accuracy_rows(_rows(tmp_path, f"{key}  tool: Z capacitance counted twice\n"))
    assert pending.accuracy_rows(_rows(tmp_path, f"{key}  Z capacitance counted twice\n"))
    other = "sourceslew:arcs:sky130_fd_sc_hd__a21oi_1/tt_025C_1v80/delay/A1-Y/fall"
    assert pending.accuracy_rows(_rows(tmp_path, f"{other}  tool: anything\n"))


def test_release_and_omission_rows_are_not_accuracy_rows(tmp_path):
    rows = _rows(tmp_path, "release:study/dcalc_agreement  not built\n"
                           "arc:sky130_fd_sc_hd__inv_1/A/Y/negative_unate/tt_025C_1v80  2.15%\n"
                           "sourceslew:liberty:ss_n40C_1v28/present  not built\n")
    assert pending.accuracy_rows(rows) == []


WANTED = {"sky130_fd_sc_hd__a21oi_1": ["A1/Y/negative_unate", "B1/Y/negative_unate"],
          "sky130_fd_sc_hd__inv_1": ["A/Y/negative_unate"]}
CORNERS = ["tt_025C_1v80", "ss_n40C_1v28"]
WHOLE = {"tt_025C_1v80": {"sky130_fd_sc_hd__a21oi_1": {"A1/Y/negative_unate", "B1/Y/negative_unate"},
                          "sky130_fd_sc_hd__inv_1": {"A/Y/negative_unate"}}}
CORNER_ROW = "sourceslew:liberty:ss_n40C_1v28/present  not built\n"
INV_ROW = "sourceslew:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  left out whole\n"
INV_ARC = "arc:sky130_fd_sc_hd__inv_1/A/Y/negative_unate/tt_025C_1v80  cell_fall 2.15%\n"


def problems(tmp_path, text, present):
    return pending.omission_problems(_rows(tmp_path, "release:x  y\n" + text), present, WANTED, CORNERS)


def without_inv_1():
    return {"tt_025C_1v80": {"sky130_fd_sc_hd__a21oi_1": WHOLE["tt_025C_1v80"]["sky130_fd_sc_hd__a21oi_1"]}}


def test_whole_libraries_with_the_corner_row_agree(tmp_path):
    assert problems(tmp_path, CORNER_ROW, WHOLE) == []


def test_a_corner_without_library_needs_its_row(tmp_path):
    [problem] = problems(tmp_path, "", WHOLE)
    assert problem.startswith("sourceslew:liberty:ss_n40C_1v28/present is left out")


def test_a_cell_left_out_needs_its_row_and_an_arc_row(tmp_path):
    assert problems(tmp_path, CORNER_ROW + INV_ROW + INV_ARC, without_inv_1()) == []
    [problem] = problems(tmp_path, CORNER_ROW + INV_ARC, without_inv_1())
    assert "sky130_fd_sc_hd__inv_1/tt_025C_1v80/present is left out" in problem
    [problem] = problems(tmp_path, CORNER_ROW + INV_ROW, without_inv_1())
    assert "no arc:sky130_fd_sc_hd__inv_1/.../tt_025C_1v80 row" in problem


def test_a_written_cell_missing_an_arc_is_refused(tmp_path):
    present = {"tt_025C_1v80": {"sky130_fd_sc_hd__a21oi_1": {"A1/Y/negative_unate"},
                                "sky130_fd_sc_hd__inv_1": {"A/Y/negative_unate"}}}
    text = CORNER_ROW + "arc:sky130_fd_sc_hd__a21oi_1/B1/Y/negative_unate/tt_025C_1v80  2.23%\n"
    found = problems(tmp_path, text, present)
    assert any("written at tt_025C_1v80 without its B1/Y/negative_unate arc" in problem for problem in found)
    assert any(problem.startswith("arc:sky130_fd_sc_hd__a21oi_1/B1/Y/negative_unate/tt_025C_1v80 has a row")
               for problem in found)


@pytest.mark.parametrize("row", [INV_ROW, INV_ARC, "arc:sky130_fd_sc_hd__inv_1/B/Y/negative_unate/tt_025C_1v80  x\n"])
def test_a_row_for_what_is_written_is_stale(tmp_path, row):
    [problem] = problems(tmp_path, CORNER_ROW + row, WHOLE)
    assert problem.startswith(row.split()[0] + " has a row, but nothing it names is left out")
