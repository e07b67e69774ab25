"""Our own run of the osc bench against signoff's simulation of it at fs."""

import re
import subprocess

import pytest

from kumo_kick import bench_steps

from conftest import ROOT

# the corner where the clock under the pump swings least
CORNER = "fs"


def signoff_figures(output, corner):
    match = re.search(r"^osc %s(?: vdd=0\.2)?: (.*)$" % corner, output, re.M)
    if not match:
        raise AssertionError("signoff sim printed no figures for osc at %s:\n%s" % (corner, output[-2000:]))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(1))}


def test_parser_rejects_missing_corner():
    with pytest.raises(AssertionError, match="no figures"):
        signoff_figures("osc tt: swing_frac=0.9, freq_khz=1\n", CORNER)


def test_bench_step_run_agrees_with_signoff_sim():
    rows = bench_steps.read_rows(bench_steps.csv_path("sky130"))
    ours = {row.figure: row for row in rows if (row.bench, row.corner, row.vdd) == ("osc", CORNER, 0.2)}
    assert {row.source_hash for row in ours.values()} == {bench_steps.source_hash("sky130", "osc")}, \
        "the bench-step file holds another design; run make bench-steps"

    # At 200 mV alone, on the netlist that signoff extracts, as the bench-step run took it.
    result = subprocess.run(
        ["signoff", "sim", "signoff/startup_sky130.toml", "osc", "--corner", CORNER, "--samples", "0",
         "--at", "vdd=0.2"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = signoff_figures(result.stdout, CORNER)

    assert figures["swing_frac"] == pytest.approx(ours["swing_frac"].chosen, abs=0.002)
    assert figures["freq_khz"] == pytest.approx(ours["freq_khz"].chosen, rel=0.005)
    assert figures["iin_na"] == pytest.approx(ours["iin_na"].chosen, rel=0.01)
