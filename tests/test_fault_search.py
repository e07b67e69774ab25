"""The planted swap of min and max in the ring search, caught by the search tests."""

import shutil
import subprocess
import sys

from conftest import ROOT

PATCH = ROOT / "tests" / "faults" / "search_min_max_swapped.patch"


def copy_of_project(folder):
    shutil.copytree(ROOT / "kumo_kick", folder / "kumo_kick", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests").mkdir()
    for name in ("conftest.py", "test_search.py"):
        shutil.copy(ROOT / "tests" / name, folder / "tests" / name)
    shutil.copytree(ROOT / "designs", folder / "designs")
    return folder


def search_tests(folder):
    # the copy comes first on the path, so its own kumo_kick is the one under test
    return subprocess.run([sys.executable, "-c", "import kumo_kick, sys; print(kumo_kick.__file__); "
                           "import pytest; sys.exit(pytest.main(['-q', '-p', 'no:cacheprovider', 'tests/test_search.py']))"],
                          cwd=folder, capture_output=True, text=True, env={"PYTHONPATH": str(folder), "PATH": "/usr/bin:/bin"})


def test_clean_copy_passes(tmp_path):
    folder = copy_of_project(tmp_path)
    result = search_tests(folder)
    assert result.stdout.startswith(str(folder / "kumo_kick")), result.stdout[:300]
    assert result.returncode == 0, result.stdout[-2000:]


def test_swapped_min_and_max_is_caught(tmp_path):
    folder = copy_of_project(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(PATCH)],
                             cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = search_tests(folder)
    assert result.stdout.startswith(str(folder / "kumo_kick")), result.stdout[:300]
    assert result.returncode != 0
    assert "test_worst_corner_is_the_greatest_in_either_order FAILED" in result.stdout or \
        "FAILED tests/test_search.py::test_worst_corner_is_the_greatest_in_either_order" in result.stdout
    assert "FAILED tests/test_search.py::test_best_candidate_is_the_least_worst_in_either_order" in result.stdout
