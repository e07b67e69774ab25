from dataclasses import replace

import pytest

from kumo_kick import design, netlist, ngspice, sweep
from kumo_kick.kits import get_kit

from conftest import CASES

KIT = get_kit("sky130")


def run_osc(netlist_text, folder, corner="tt"):
    deck = ngspice.bench_deck(sweep.OSC_BENCH, KIT, corner, netlist_text, {"vdd": 0.2})
    return ngspice.run(deck, folder, KIT, expect=sweep.OSC_FIGURES)


def case(name):
    return (CASES / name).read_text()


def test_swing_just_above_limit(tmp_path):
    figures = run_osc(case("osc_swing_above.spice"), tmp_path)
    assert figures["swing_frac"] == pytest.approx(0.905, abs=0.002)
    assert figures["oscillates"] == 1
    # The sine is high where the window opens, so an edge counted there would show.
    assert figures["freq_khz"] == pytest.approx(2.0, rel=0.002)


def test_swing_just_below_limit(tmp_path):
    figures = run_osc(case("osc_swing_below.spice"), tmp_path)
    assert figures["swing_frac"] == pytest.approx(0.895, abs=0.002)
    assert figures["oscillates"] == 0
    assert figures["freq_khz"] == pytest.approx(2.0, rel=0.002)


def test_flat_clock_reads_dead(tmp_path):
    figures = run_osc(case("osc_flat.spice"), tmp_path)
    assert figures["swing_frac"] < 0.01
    assert figures["freq_khz"] == 0
    assert figures["oscillates"] == 0


def test_dead_ring_reads_dead(tmp_path):
    # an even ring latches, which is a real dead ring drawn from our own template
    _, ring, buffer, _ = design.load("sky130")
    text = netlist.render("kick_ring", "sky130", ring=replace(ring, stages=10), buffer=buffer)
    figures = run_osc(text, tmp_path)
    assert figures["swing_frac"] < 0.05
    assert figures["freq_khz"] == 0
    assert figures["oscillates"] == 0


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        run_osc(case("osc_garbled.spice"), tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="(?i)unknown subckt"):
        run_osc("", tmp_path)


def test_missing_figure_fails(tmp_path):
    deck = ngspice.bench_deck(sweep.OSC_BENCH, KIT, "tt", case("osc_swing_above.spice"), {"vdd": 0.2})
    with pytest.raises(ngspice.SimulationError, match="printed no duty_pct"):
        ngspice.run(deck, tmp_path, KIT, expect=sweep.OSC_FIGURES + ("duty_pct",))
