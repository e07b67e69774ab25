import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def run_folder(tmp_path):
    return tmp_path


def pytest_configure(config):
    # every simulation in the tests is one ngspice thread
    os.environ.setdefault("OMP_NUM_THREADS", "1")
