import os
import shutil
import subprocess
import sys

import pytest

from kumo_kick import acceptance

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
PATCHES = ("ring_ratio_doubled", "ring_stage_ratio_doubled")
# SKY130 runs both patches in the fault group of signoff run, on the same comparison, so
# only SG13G2, which has no sign-off configuration yet, runs them here.
KITS = ("sg13g2",)

# On SG13G2 doubling the buffer's PMOS with the ring's moves the model too little to be caught.
MISSES = {
    ("ring_ratio_doubled", "sg13g2"):
        "kick:miss:ring_ratio_fault_sg13g2: the SG13G2 model moves by at most 9.2 mV with every PMOS doubled",
}

# Each SG13G2 copy runs at sf alone. That is the one corner where the ring-stage fault adds a
# disagreement, and the corner where the whole-ratio fault moves the model most, 9.2 mV.
FAULT_CORNERS = {("ring_stage_ratio_doubled", "sg13g2"): ("sf",), ("ring_ratio_doubled", "sg13g2"): ("sf",)}

# The comparison of the acceptance test, run in the copy at the corners given after the kit,
# with the path of the package it imported. The committed design is one job, so one process.
CHECK = """
import sys
import kumo_kick
print("package", kumo_kick.__file__)
from kumo_kick import acceptance
failures = acceptance.check(sys.argv[1], only=("committed",), workers=1, corners=sys.argv[2:])
for item in failures:
    print("disagrees", item.design, item.corner)
    print("  " + acceptance.describe(item))
sys.exit(1 if failures else 0)
"""


def patch(name, folder, *options):
    # No fuzz, so that a patch whose context has moved away fails here and is made anew.
    return subprocess.run(["patch", "-p1", "-F0", *options, "-i", str(FAULTS / (name + ".patch"))], cwd=folder,
                          capture_output=True, text=True)


def disagreements(output):
    return {tuple(line.split()[1:3]) for line in output.splitlines() if line.startswith("disagrees ")}


def copy_checkout(target):
    shutil.copytree(ROOT / "kumo_kick", target / "kumo_kick", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "designs", target / "designs")
    (target / "doc").mkdir()
    for pattern in ("ring_acceptance_*.csv", "pump_acceptance_*.csv"):
        for path in (ROOT / "doc").glob(pattern):
            shutil.copy(path, target / "doc")


def copy_environment(target):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        [str(target)] + [part for part in environment.get("PYTHONPATH", "").split(os.pathsep) if part])
    environment[acceptance.TABLES_VARIABLE] = str(ROOT / "build" / "tables")
    return environment


def cases():
    for name in PATCHES:
        for kit_name in KITS:
            reason = MISSES.get((name, kit_name))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            yield pytest.param(name, kit_name, marks=marks, id="%s-%s" % (name, kit_name))


@pytest.mark.parametrize("name", PATCHES)
def test_patch_applies_cleanly_to_the_current_model(name):
    done = patch(name, ROOT, "--dry-run")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "checking file kumo_kick/ring.py" in done.stdout
    assert "FAILED" not in done.stdout


@pytest.mark.parametrize("name", PATCHES)
def test_patch_says_it_is_a_planted_bug(name):
    text = (FAULTS / (name + ".patch")).read_text()
    assert text.startswith("Deliberate test bug, planted to show that the ring acceptance")


@pytest.mark.parametrize("name, kit_name", list(cases()))
def test_fault_fails_the_acceptance_by_value(tmp_path, name, kit_name, ring_predictions):
    # The fault must add a disagreement to those that the model has without it, at the same
    # corners. The copy checks the committed design alone, which keeps the test short.
    corners = FAULT_CORNERS[(name, kit_name)]
    predicted = ring_predictions(kit_name, only=("committed",), corners=corners)
    baseline = {(item.design, item.corner) for item in
                acceptance.check(kit_name, out=lambda line: None, only=("committed",), predicted=predicted,
                                 corners=corners)}

    copy_checkout(tmp_path)
    applied = patch(name, tmp_path)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "deliberate test bug" in (tmp_path / "kumo_kick" / "ring.py").read_text()

    done = subprocess.run([sys.executable, "-c", CHECK, kit_name, *corners], cwd=tmp_path,
                          env=copy_environment(tmp_path), capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(output)

    assert done.stdout.startswith("package %s\n" % (tmp_path / "kumo_kick" / "__init__.py")), output
    assert "Traceback" not in output, output
    assert done.returncode == 1, output
    assert "over %g mV" % (acceptance.TOLERANCE * 1e3) in done.stdout
    assert disagreements(done.stdout) - baseline, "the fault adds no disagreement to %s" % sorted(baseline)


# The charging cases, which the model meets on both kits without the fault. SKY130 runs the
# same command in the fault group of signoff run.
PUMP_CHECK = """
import sys
import kumo_kick
print("package", kumo_kick.__file__)
from kumo_kick import cli
sys.exit(cli.main(["pump-accept", "--kit", sys.argv[1], "--check", "--kind", "charge", "--workers", "2"]))
"""


def test_pump_patch_applies_cleanly_and_says_it_is_a_planted_bug():
    done = patch("pump_ratio_doubled", ROOT, "--dry-run")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "checking file kumo_kick/pump.py" in done.stdout
    assert (FAULTS / "pump_ratio_doubled.patch").read_text().startswith(
        "Deliberate test bug, planted to show that the pump acceptance")


@pytest.mark.parametrize("kit_name", ["sg13g2"])
def test_pump_ratio_fault_fails_the_pump_acceptance_by_value(tmp_path, kit_name):
    copy_checkout(tmp_path)
    applied = patch("pump_ratio_doubled", tmp_path)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "deliberate test bug" in (tmp_path / "kumo_kick" / "pump.py").read_text()

    done = subprocess.run([sys.executable, "-c", PUMP_CHECK, kit_name], cwd=tmp_path, env=copy_environment(tmp_path),
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(output)
    assert done.stdout.startswith("package %s\n" % (tmp_path / "kumo_kick" / "__init__.py")), output
    assert "Traceback" not in output, output
    assert done.returncode == 1, output
    assert "over 15 %" in done.stdout
