import shutil
from pathlib import Path

import pytest

from sourceslew import config as configuration
from sourceslew.characterise import library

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
