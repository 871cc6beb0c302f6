"""The DC function check against the declared function, on small cells in ngspice.

The tests share one build folder, so a cell's vectors are simulated once and the checks that follow
read them from the store: a declared function is no part of what a stored vector depends on.
"""

import io

import pytest

from sourceslew import config as configuration
from sourceslew.characterise.flow import Characteriser, FunctionMismatch
from sourceslew.characterise.kit import Kit
from sourceslew.liberty.function import Function


@pytest.fixture(scope="module")
def shared(tmp_path_factory):
    return tmp_path_factory.mktemp("dc")


def characteriser(config, build, cells=("inv_1",)):
    return Characteriser(config, Kit(**config.kit), config.corner("tt_025C_1v80"), list(cells), 2, build,
                         io.StringIO())


def check(config, build, cells=("inv_1",)):
    run = characteriser(config, build, cells)
    try:
        run.dc_check()
    finally:
        run.close()


def stored(build, cells):
    """Every cell's DC vectors are in the store."""
    for cell in cells:
        rows = (build / "char" / "tt_025C_1v80" / cell / "worker0.jsonl").read_text().splitlines()
        assert len(rows) == 2 ** len(configuration.load().cell(cell).inputs), cell


def disagreeing(message, cell):
    """The input vectors of a cell that the mismatch names."""
    lines = message.splitlines()[1:]
    return {line.strip()[len(cell) + 1:].split(":")[0] for line in lines if line.strip().startswith(cell + " ")}


def test_wrong_function_stops_the_run(shared):
    config = configuration.load()
    config.cell("inv_1").outputs = {"Y": Function("A")}
    with pytest.raises(FunctionMismatch) as error:
        check(config, shared)
    message = str(error.value)
    assert "tt_025C_1v80" in message
    assert "inv_1 A=0: Y is" in message and "inv_1 A=1: Y is" in message
    assert "Y = A gives" in message


def test_true_function_passes(shared):
    check(configuration.load(), shared)
    stored(shared, ["inv_1"])


def test_nor3_4_missing_an_input_stops_the_run(shared, monkeypatch):
    config = configuration.load()
    config.cell("nor3_4").outputs = {"Y": Function("!(A|B)")}
    run = characteriser(config, shared, ["nor3_4"])
    monkeypatch.setattr(run, "prerun", lambda: pytest.fail("the pre-run started after a failed DC check"))
    with pytest.raises(FunctionMismatch) as error:
        run.run()
    message = str(error.value)
    assert disagreeing(message, "nor3_4") == {"A=0 B=0 C=1"}
    assert "nor3_4 A=0 B=0 C=1: Y is" in message and "Y = !(A|B) gives 1.8 V" in message


def test_clkbuf_8_of_the_wrong_sense_stops_the_run(shared):
    config = configuration.load()
    config.cell("clkbuf_8").outputs = {"X": Function("!A")}
    with pytest.raises(FunctionMismatch) as error:
        check(config, shared, ["clkbuf_8"])
    message = str(error.value)
    assert disagreeing(message, "clkbuf_8") == {"A=0", "A=1"}
    assert "X = !A gives 1.8 V" in message and "X = !A gives 0 V" in message


def test_new_cells_pass_with_their_true_functions(shared):
    check(configuration.load(), shared, ["nand2_1", "nor3_4", "clkbuf_8"])
    stored(shared, ["nand2_1", "nor3_4", "clkbuf_8"])


def test_mux2i_1_and_fa_2_pass_with_their_true_functions(shared):
    config = configuration.load()
    assert config.cell("fa_2").outputs["SUM"].text == "A^B^CIN"
    check(config, shared, ["mux2i_1", "fa_2"])
    stored(shared, ["mux2i_1", "fa_2"])


@pytest.mark.parametrize("wrong, vectors", [
    # CIN left out: every vector with CIN high disagrees
    ("A^B", {"A=0 B=0 C=1", "A=0 B=1 C=1", "A=1 B=0 C=1", "A=1 B=1 C=1"}),
    # the carry's function in SUM's place: all but A=B=CIN disagree
    ("(A&B)|(A&CIN)|(B&CIN)", {"A=0 B=0 C=1", "A=0 B=1 C=0", "A=1 B=0 C=0", "A=0 B=1 C=1", "A=1 B=0 C=1",
                               "A=1 B=1 C=0"}),
], ids=["A^B", "carry"])
def test_fa_2_wrong_sum_stops_the_run(shared, wrong, vectors):
    config = configuration.load()
    config.cell("fa_2").outputs = {"COUT": Function("(A&B)|(A&CIN)|(B&CIN)"), "SUM": Function(wrong)}
    with pytest.raises(FunctionMismatch) as error:
        check(config, shared, ["fa_2"])
    message = str(error.value)
    assert disagreeing(message, "fa_2") == {vector.replace("C=", "CIN=") for vector in vectors}
    assert "COUT" not in message and f"SUM = {wrong} gives" in message
