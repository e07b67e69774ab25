import os
from pathlib import Path

import pytest

# processes that the model of the ring acceptance runs on, one per core of the CI machine
MODEL_WORKERS = 2

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def run_folder(tmp_path):
    return tmp_path


@pytest.fixture
def no_models(monkeypatch):
    """Stand-ins of ideal sources hold no kit device, so their decks carry the model library
    line as a comment. Loading the library takes about 4 s of every run."""
    from kumo_kick.kits import Kit
    lib_line = Kit.lib_line
    monkeypatch.setattr(Kit, "lib_line", lambda self, *args, **kwargs: "* " + lib_line(self, *args, **kwargs))


def pytest_configure(config):
    # every simulation in the tests is one ngspice thread
    os.environ.setdefault("OMP_NUM_THREADS", "1")


@pytest.fixture(scope="session")
def ring_predictions():
    """The ring model's minimum supplies of the acceptance designs, per kit, computed once for
    every test that holds them against ngspice. A test that needs some designs or corners alone
    names them."""
    from kumo_kick import acceptance
    from kumo_kick.kits import CORNERS
    cache = {}

    def predicted(kit_name, only=None, corners=CORNERS):
        key = (kit_name, only, tuple(corners))
        if key not in cache:
            cache[key] = acceptance.predictions(kit_name, only=only, workers=MODEL_WORKERS, corners=corners)
        return cache[key]

    return predicted
