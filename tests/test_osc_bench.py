from dataclasses import replace

import re

import pytest

from kumo_kick import design, netlist, ngspice, sweep
from kumo_kick.kits import get_kit

from conftest import CASES, ROOT

KIT = get_kit("sky130")
PUMPED_BENCH = ROOT / "benches" / "osc_pump.sp"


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


# the same bench with a copy of the pump and its VCP load on the clock phases

def run_pumped(netlist_text, folder, pump="osc_pump.spice"):
    text = netlist_text.rstrip() + "\n" + case(pump)
    deck = ngspice.bench_deck(PUMPED_BENCH, KIT, "tt", text, {"vdd": 0.2})
    return ngspice.run(deck, folder, KIT, expect=sweep.OSC_FIGURES)


def capacitance_pf(bench_text, name):
    values = re.findall(r"^\.param\s+%s\s*=\s*([0-9.]+)p\s*$" % name, bench_text, re.M)
    if len(values) != 1:
        raise ValueError("the bench needs one .param %s line in pF, and has %d" % (name, len(values)))
    return float(values[0])


def test_pumped_bench_reads_a_clock_just_above_the_limit(tmp_path):
    figures = run_pumped(case("osc_swing_above.spice"), tmp_path)
    assert figures["swing_frac"] == pytest.approx(0.905, abs=0.002)
    assert figures["oscillates"] == 1
    assert figures["freq_khz"] == pytest.approx(2.0, rel=0.002)


def test_pumped_bench_reads_a_clock_just_below_the_limit(tmp_path):
    figures = run_pumped(case("osc_swing_below.spice"), tmp_path)
    assert figures["swing_frac"] == pytest.approx(0.895, abs=0.002)
    assert figures["oscillates"] == 0


def test_dead_pump_leaves_the_clock_figures_readable(tmp_path):
    figures = run_pumped(case("osc_swing_above.spice"), tmp_path, pump="osc_pump_dead.spice")
    assert figures["swing_frac"] == pytest.approx(0.905, abs=0.002)
    assert figures["oscillates"] == 1
    assert figures["iin_na"] == pytest.approx(0.0, abs=1.0)


def test_pumped_bench_without_a_pump_fails(tmp_path):
    deck = ngspice.bench_deck(PUMPED_BENCH, KIT, "tt", case("osc_swing_above.spice"), {"vdd": 0.2})
    with pytest.raises(ngspice.SimulationError, match="(?i)unknown subckt"):
        ngspice.run(deck, tmp_path, KIT, expect=sweep.OSC_FIGURES)


def test_hold_default_is_the_sky130_hold_capacitor():
    assert capacitance_pf(PUMPED_BENCH.read_text(), "hold") == design.load_pump("sky130").hold_pf


@pytest.mark.parametrize("text", ["", ".param hold = 5\n", ".param hold = 5p\n.param hold = 4p\n"])
def test_hold_line_missing_garbled_or_twice_fails(text):
    with pytest.raises(ValueError, match="one .param hold line"):
        capacitance_pf(text, "hold")
