"""The committed sweep against signoff's own simulation of the osc bench at sf."""

import re
import subprocess

import pytest

from kumo_kick import sweep

from conftest import ROOT

CORNER = "sf"


def signoff_figures(output, corner):
    match = re.search(r"^osc %s(?: vdd=0\.2)?: (.*)$" % corner, output, re.M)
    if not match:
        raise AssertionError("signoff sim printed no figures for osc at %s:\n%s" % (corner, output[-2000:]))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(1))}


def test_parser_rejects_missing_corner():
    with pytest.raises(AssertionError, match="no figures"):
        signoff_figures("osc tt: swing_frac=0.9, freq_khz=1\n", CORNER)


def test_sweep_agrees_with_signoff_sim():
    table = sweep.read_csv(ROOT / "doc" / "ring_sweep_sky130.csv")
    point = sweep.point_of_design("sky130")
    assert point.folder() in table, "the design's size is not in the committed sweep"
    expected = table[point.folder()][CORNER]

    # At 200 mV alone. signoff sim would also run the stretch row's 120 mV, where the ring is
    # dead at sf and the bench runs to its cap.
    result = subprocess.run(
        ["signoff", "sim", "signoff/startup_sky130.toml", "osc", "--corner", CORNER, "--schematic", "--samples", "0",
         "--at", "vdd=0.2"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = signoff_figures(result.stdout, CORNER)

    assert figures["swing_frac"] == pytest.approx(expected["swing_frac"], abs=0.03)
    assert figures["freq_khz"] == pytest.approx(expected["freq_khz"], rel=0.1)
    assert figures["iin_na"] == pytest.approx(expected["iin_na"], rel=0.1)
