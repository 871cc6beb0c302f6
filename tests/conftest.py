from pathlib import Path

import pytest

from sourceslew import config as configuration

CASES = Path(__file__).resolve().parent / "cases"


def pytest_configure(config):
    config.addinivalue_line("markers", "libs: checks every committed lib/*.lib and lib/sample/*.lib file")


@pytest.fixture
def nokit_config(tmp_path_factory):
    """The library configuration with nokit_1 added, a cell that the kit does not have."""
    path = tmp_path_factory.mktemp("config") / "library.toml"
    path.write_text(configuration.CONFIG.read_text() + "\n" + (CASES / "nokit_1.toml").read_text())
    return configuration.load(path)
