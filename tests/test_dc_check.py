"""The DC function check against the declared function, on small cells in ngspice."""

import io

import pytest

from sourceslew import config as configuration
from sourceslew.characterise.flow import Characteriser, FunctionMismatch
from sourceslew.characterise.kit import Kit
from sourceslew.liberty.function import Function


def characteriser(config, build, cells=("inv_1",)):
    return Characteriser(config, Kit(**config.kit), config.corner("tt_025C_1v80"), list(cells), 1, build,
                         io.StringIO())


def disagreeing(message, cell):
    """The input vectors of a cell that the mismatch names."""
    lines = message.splitlines()[1:]
    return {line.strip()[len(cell) + 1:].split(":")[0] for line in lines if line.strip().startswith(cell + " ")}


def test_wrong_function_stops_the_run(tmp_path):
    config = configuration.load()
    config.cell("inv_1").outputs = {"Y": Function("A")}
    with pytest.raises(FunctionMismatch) as error:
        characteriser(config, tmp_path).dc_check()
    message = str(error.value)
    assert "tt_025C_1v80" in message
    assert "inv_1 A=0: Y is" in message and "inv_1 A=1: Y is" in message
    assert "Y = A gives" in message


def test_true_function_passes(tmp_path):
    characteriser(configuration.load(), tmp_path).dc_check()
    assert (tmp_path / "run" / "tt_025C_1v80" / "dc" / "inv_1" / "w0" / "run.log").is_file()


def test_nor3_4_missing_an_input_stops_the_run(tmp_path, monkeypatch):
    config = configuration.load()
    config.cell("nor3_4").outputs = {"Y": Function("!(A|B)")}
    run = characteriser(config, tmp_path, ["nor3_4"])
    monkeypatch.setattr(run, "prerun", lambda: pytest.fail("the pre-run started after a failed DC check"))
    with pytest.raises(FunctionMismatch) as error:
        run.run()
    message = str(error.value)
    assert disagreeing(message, "nor3_4") == {"A=0 B=0 C=1"}
    assert "nor3_4 A=0 B=0 C=1: Y is" in message and "Y = !(A|B) gives 1.8 V" in message
    assert not (tmp_path / "run" / "tt_025C_1v80" / "fanout").exists()


def test_clkbuf_8_of_the_wrong_sense_stops_the_run(tmp_path):
    config = configuration.load()
    config.cell("clkbuf_8").outputs = {"X": Function("!A")}
    with pytest.raises(FunctionMismatch) as error:
        characteriser(config, tmp_path, ["clkbuf_8"]).dc_check()
    message = str(error.value)
    assert disagreeing(message, "clkbuf_8") == {"A=0", "A=1"}
    assert "X = !A gives 1.8 V" in message and "X = !A gives 0 V" in message


def test_new_cells_pass_with_their_true_functions(tmp_path):
    characteriser(configuration.load(), tmp_path, ["nand2_1", "nor3_4", "clkbuf_8"]).dc_check()
    for cell in ("nand2_1", "nor3_4", "clkbuf_8"):
        assert (tmp_path / "run" / "tt_025C_1v80" / "dc" / cell / "w0" / "run.log").is_file()


def test_mux2i_1_and_fa_2_pass_with_their_true_functions(tmp_path):
    config = configuration.load()
    assert config.cell("fa_2").outputs["SUM"].text == "A^B^CIN"
    characteriser(config, tmp_path, ["mux2i_1", "fa_2"]).dc_check()
    for cell in ("mux2i_1", "fa_2"):
        assert (tmp_path / "run" / "tt_025C_1v80" / "dc" / cell / "w0" / "run.log").is_file()


@pytest.mark.parametrize("wrong, vectors", [
    # CIN left out: every vector with CIN high disagrees
    ("A^B", {"A=0 B=0 C=1", "A=0 B=1 C=1", "A=1 B=0 C=1", "A=1 B=1 C=1"}),
    # the carry's function in SUM's place: all but A=B=CIN disagree
    ("(A&B)|(A&CIN)|(B&CIN)", {"A=0 B=0 C=1", "A=0 B=1 C=0", "A=1 B=0 C=0", "A=0 B=1 C=1", "A=1 B=0 C=1",
                               "A=1 B=1 C=0"}),
], ids=["A^B", "carry"])
def test_fa_2_wrong_sum_stops_the_run(tmp_path, wrong, vectors):
    config = configuration.load()
    config.cell("fa_2").outputs = {"COUT": Function("(A&B)|(A&CIN)|(B&CIN)"), "SUM": Function(wrong)}
    with pytest.raises(FunctionMismatch) as error:
        characteriser(config, tmp_path, ["fa_2"]).dc_check()
    message = str(error.value)
    assert disagreeing(message, "fa_2") == {vector.replace("C=", "CIN=") for vector in vectors}
    assert "COUT" not in message and f"SUM = {wrong} gives" in message
