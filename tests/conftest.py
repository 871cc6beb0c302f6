import re
import shutil
from pathlib import Path

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import library
from sourceslew.liberty.model import Cell, Pin, Table, TimingGroup
from sourceslew.liberty.reader import read_library
from sourceslew.liberty.writer import write_library

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = Path(__file__).resolve().parent.parent / "lib" / "sample"


def pytest_configure(config):
    config.addinivalue_line("markers", "libs: checks every committed lib/*.lib and lib/sample/*.lib file")


@pytest.fixture
def nokit_config(tmp_path_factory):
    """The library configuration with nokit_1 added, a cell that the kit does not have."""
    path = tmp_path_factory.mktemp("config") / "library.toml"
    path.write_text(configuration.CONFIG.read_text() + "\n" + (CASES / "nokit_1.toml").read_text())
    return configuration.load(path)


@pytest.fixture
def sample_libraries(tmp_path):
    """The committed sample libraries copied under the names that a study reads: {corner: path}."""
    folder = tmp_path / "lib"
    folder.mkdir()
    prefix = library.library_name("", sample=True)
    found = {}
    for path in sorted(SAMPLE.glob(f"{prefix}*.lib")):
        corner = path.stem[len(prefix):]
        found[corner] = folder / f"{library.library_name(corner)}.lib"
        shutil.copyfile(path, found[corner])
    assert found, f"no sample library in {SAMPLE}"
    return found


# Z's rise and fall capacitance of ebufn_2 as measured at tt_025C_1v80
Z_CAPACITANCE = (3.175267e-15, 2.971489e-15)


def ebufn_2(max_transition):
    """ebufn_2 in the form that the characteriser writes it, Z's index_2 counting Z's own capacitance.
    The table values are placeholders for studies whose simulations are replaced."""
    rise, fall = Z_CAPACITANCE
    index_1 = [5e-12, 5e-11, max_transition]
    index_2 = [max(rise, fall) + 0.5e-15, 2e-14, 7.2657e-14]

    def table(scale):
        return Table(index_1, index_2, [[scale * (2e-11 + x / 4 + 1e3 * y) for y in index_2] for x in index_1])

    def flat(scale):
        return Table(index_1, None, [scale * (3e-11 + x / 10) for x in index_1])

    timing = [TimingGroup("A", "positive_unate", "combinational", table(1.0), table(1.1), table(1.2), table(1.3)),
              TimingGroup("TE_B", "negative_unate", "three_state_enable", table(1.05), table(1.15), table(1.2),
                          table(1.3)),
              TimingGroup("TE_B", "positive_unate", "three_state_disable", flat(1.0), flat(1.2),
                          scalar_transition=True)]
    return Cell("sky130_fd_sc_hd__ebufn_2", 11.2608, [
        Pin("A", "input", 1.331278e-15, 1.331278e-15, 1.331194e-15),
        Pin("TE_B", "input", 3.324983e-15, 3.209833e-15, 3.324983e-15),
        Pin("Z", "output", max(rise, fall), rise, fall, function="A", three_state="TE_B",
            max_capacitance=index_2[-1], timing=timing)])


@pytest.fixture
def three_state_libraries(sample_libraries):
    """The sample libraries as sample_libraries gives them, each with ebufn_2 added where it lacks one."""
    for path in sample_libraries.values():
        model = read_library(path)
        if not any(cell.name.endswith("__ebufn_2") for cell in model.cells):
            model.cells.append(ebufn_2(model.header.default_max_transition))
            write_library(model, path)
    return sample_libraries


@pytest.fixture
def drop_z_attribute():
    """Removes one simple attribute of ebufn_2's Z from a library file's text, which the writer would
    refuse to write."""
    return _drop_z_attribute


def _drop_z_attribute(path, name):
    text = Path(path).read_text()
    start = text.index('pin ("Z")', text.index('cell ("sky130_fd_sc_hd__ebufn_2")'))
    found = re.compile(rf"\n\s*{name} : [^;]*;").search(text, start)
    assert found is not None, f"no {name} in Z of {path}"
    Path(path).write_text(text[:found.start()] + text[found.end():])
