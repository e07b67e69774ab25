import math
import re
from dataclasses import replace

import numpy as np
import pytest

from kumo_kick import design, netlist, ngspice, sweep
from kumo_kick.kits import get_kit

from conftest import CASES, ROOT

KIT = get_kit("sky130")
PUMPED_BENCH = ROOT / "benches" / "osc.sp"


# the rising edges that a whole run counts, three to settle and three to read over
EDGES = 6

# The cap at a VIN is ten periods of 2.2 ms, the six edges that a run counts and four more,
# scaled by the bench's milder slope above 200 mV and its steeper slope below.
CAP_200MV = 10 * 2.2e-3
CAP_400MV = CAP_200MV * 2 * math.exp(-0.2 / 0.060)


def run_osc(netlist_text, folder, corner="tt", vdd=0.2):
    deck = ngspice.bench_deck(sweep.RING_BENCH, KIT, corner, netlist_text, {"vdd": vdd})
    return ngspice.run(deck, folder, KIT, expect=sweep.OSC_FIGURES + ("edges",))


def case(name):
    return (CASES / name).read_text()


def sine(frequency, middle=0.5, amplitude=0.475):
    """The sine stand-in at a frequency in Hz, with its middle and amplitude as shares of VIN.
    It starts low, so its k-th rising edge through VIN/2 comes k - 0.75 periods in."""
    text = case("osc_sine.spice")
    for name, default, value in (("middle", "0.5", middle), ("amplitude", "0.475", amplitude),
                                 ("frequency", "2k", frequency)):
        line = ".param %s = %s\n" % (name, default)
        assert line in text
        text = text.replace(line, ".param %s = %r\n" % (name, value))
    return text


def sixth_edge(frequency):
    return 5.25 / frequency


def test_swing_just_above_limit(tmp_path):
    figures = run_osc(case("osc_swing_above.spice"), tmp_path)
    assert figures["swing_frac"] == pytest.approx(0.905, abs=0.002)
    assert figures["oscillates"] == 1
    assert figures["freq_khz"] == pytest.approx(2.0, rel=0.002)
    assert figures["edges"] == EDGES


def test_swing_just_below_limit(tmp_path):
    figures = run_osc(case("osc_swing_below.spice"), tmp_path)
    assert figures["swing_frac"] == pytest.approx(0.895, abs=0.002)
    assert figures["oscillates"] == 0
    assert figures["freq_khz"] == pytest.approx(2.0, rel=0.002)
    assert figures["edges"] == EDGES


def test_flat_clock_reads_dead(tmp_path):
    figures = run_osc(case("osc_flat.spice"), tmp_path)
    assert figures["swing_frac"] < 0.01
    assert figures["freq_khz"] == 0
    assert figures["oscillates"] == 0


def test_dead_ring_reads_dead(tmp_path):
    # An even ring latches, which is a real dead ring drawn from our own template. The earlier
    # design's buffer of a sixth of today's fingers keeps this run to the cap short.
    _, ring, buffer, _ = design.load("sky130", design.DESIGNS / "sky130_dickson.toml")
    text = netlist.render("kick_ring", "sky130", ring=replace(ring, stages=10), buffer=buffer)
    figures = run_osc(text, tmp_path)
    assert figures["swing_frac"] < 0.05
    assert figures["freq_khz"] == 0
    assert figures["oscillates"] == 0


# the bench's own logic on stand-ins of ideal sources

@pytest.mark.parametrize("vdd, frequency", [(0.2, 2e3), (0.4, 5.65e3), (0.4, 300e3)])
def test_clock_is_read_over_three_whole_periods(no_models, tmp_path, vdd, frequency):
    figures = run_osc(sine(frequency), tmp_path, vdd=vdd)
    assert figures["edges"] == EDGES
    assert figures["freq_khz"] == pytest.approx(frequency / 1e3, rel=0.005)
    assert figures["swing_frac"] == pytest.approx(0.95, abs=0.002)
    assert figures["oscillates"] == 1


def test_window_runs_from_the_third_rising_edge_to_the_sixth(no_models, tmp_path):
    figures = run_osc(sine(2e3), tmp_path)
    assert figures["tstart"] == pytest.approx(2.25 / 2e3, rel=0.001)
    assert figures["tstop"] == pytest.approx(sixth_edge(2e3), rel=0.001)


def test_fast_clock_at_400mv_is_read_after_the_vin_ramp(no_models, tmp_path):
    # The third rising edge of a 1 MHz clock comes within VIN's 10 us ramp.
    figures = run_osc(sine(1e6), tmp_path, vdd=0.4)
    assert figures["edges"] == EDGES
    assert figures["freq_khz"] == pytest.approx(1e3, rel=0.005)
    assert figures["swing_frac"] == pytest.approx(0.95, abs=0.002)


@pytest.mark.parametrize("vdd, cap, inside, past", [
    (0.2, CAP_200MV, 245.0, 235.0),
    (0.4, CAP_400MV, 3.45e3, 3.25e3),
])
def test_clock_past_the_cap_reads_its_late_half_with_no_frequency(no_models, tmp_path, vdd, cap, inside, past):
    assert sixth_edge(inside) < 0.999 * cap < sixth_edge(past)
    figures = run_osc(sine(inside), tmp_path / "inside", vdd=vdd)
    assert figures["edges"] == EDGES
    assert figures["freq_khz"] == pytest.approx(inside / 1e3, rel=0.005)

    # The late half of the cap holds more than two periods, so the whole swing.
    figures = run_osc(sine(past), tmp_path / "past", vdd=vdd)
    assert figures["edges"] == EDGES - 1
    assert figures["freq_khz"] == 0
    assert figures["swing_frac"] == pytest.approx(0.95, abs=0.002)
    assert figures["oscillates"] == 1


def test_clock_far_slower_than_the_cap_reads_its_late_half(no_models, tmp_path):
    # The 25 Hz clock's second rising edge comes after the cap, so the probe counts one edge
    # and the swing is read between 11 and 22 ms, from 99 to 198 degrees, where the clock
    # climbs from above VIN/2 to its top and falls a little.
    figures = run_osc(sine(25.0), tmp_path)
    assert figures["edges"] == 0
    assert figures["freq_khz"] == 0
    angles = [2 * math.pi * 25.0 * CAP_200MV * (0.5 + 0.5 * share / 1000) for share in range(1001)]
    levels = [0.5 - 0.475 * math.cos(angle) for angle in angles]
    assert figures["swing_frac"] == pytest.approx(max(levels) - min(levels), abs=0.002)
    assert figures["oscillates"] == 0


@pytest.mark.parametrize("amplitude, edges, freq_khz", [(0.199, 0, 0.0), (0.201, EDGES, 2.0)])
def test_clock_that_never_reaches_half_of_vin_reads_no_frequency(no_models, tmp_path, amplitude, edges, freq_khz):
    # about 0.3 of VIN, so its top lies just under or just over VIN/2
    figures = run_osc(sine(2e3, middle=0.3, amplitude=amplitude), tmp_path)
    assert figures["edges"] == edges
    assert figures["freq_khz"] == pytest.approx(freq_khz, rel=0.005)
    assert figures["swing_frac"] == pytest.approx(2 * amplitude, abs=0.002)
    assert figures["oscillates"] == 0


@pytest.mark.parametrize("amplitude, freq_khz", [(0.049, 0.0), (0.051, 2.0)])
def test_swing_just_under_the_dead_mark_reads_no_frequency(no_models, tmp_path, amplitude, freq_khz):
    figures = run_osc(sine(2e3, amplitude=amplitude), tmp_path)
    assert figures["edges"] == EDGES
    assert figures["swing_frac"] == pytest.approx(2 * amplitude, abs=0.002)
    assert figures["freq_khz"] == pytest.approx(freq_khz, rel=0.005)
    assert figures["oscillates"] == 0


@pytest.mark.parametrize("middle", [0.3, 0.8])
def test_flat_clock_off_the_middle_reads_dead(no_models, tmp_path, middle):
    figures = run_osc(sine(2e3, middle=middle, amplitude=0.0), tmp_path)
    assert figures["swing_frac"] < 0.001
    assert figures["freq_khz"] == 0
    assert figures["oscillates"] == 0
    assert figures["edges"] == 0


def test_aborted_run_prints_no_figures(no_models, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        run_osc(case("osc_abort.spice"), tmp_path)
    printed = ngspice.parse_figures((tmp_path / "deck.log").read_text())
    assert not set(printed) & set(sweep.OSC_FIGURES)


@pytest.mark.parametrize("params", [{}, {"vdd": "abc"}, {"vdd": 0}, {"vdd": -0.2}])
def test_missing_or_garbled_vin_fails(no_models, tmp_path, params):
    deck = ngspice.bench_deck(sweep.RING_BENCH, KIT, "tt", sine(2e3), params)
    with pytest.raises(ngspice.SimulationError, match="ngspice failed|printed no swing_frac"):
        ngspice.run(deck, tmp_path, KIT, expect=sweep.OSC_FIGURES)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        run_osc(case("osc_garbled.spice"), tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="(?i)unknown subckt"):
        run_osc("", tmp_path)


def test_missing_figure_fails(tmp_path):
    deck = ngspice.bench_deck(sweep.RING_BENCH, KIT, "tt", case("osc_swing_above.spice"), {"vdd": 0.2})
    with pytest.raises(ngspice.SimulationError, match="printed no duty_pct"):
        ngspice.run(deck, tmp_path, KIT, expect=sweep.OSC_FIGURES + ("duty_pct",))


# the osc bench, with a copy of the pump and its VCP load on the clock phases

# The stand-ins' n0 rises through VIN/2 every 0.5 ms from 0.25 ms, so with a pump that never
# trips the bench reads the 37 whole cycles from the third crossing, at 1.25 ms, to the cap.
CLOCK_HZ = 2e3
READ_FROM_S = 1.25e-3
PUMPED_CAP_S = 20e-3
PUMPED_CAP_400MV = PUMPED_CAP_S * 2 * math.exp(-0.2 / 0.060)
READ_CYCLES = 37

# A dip of 0.02 V for 50 us about one peak of the 0.0905 V sine leaves that cycle's top at the
# sine's level 26 us from the peak, where the dip starts.
DIPPED = 0.0905 * (1 + math.cos(2 * math.pi * CLOCK_HZ * 26e-6)) / 0.2


def run_pumped(netlist_text, folder, pump="osc_pump.spice", vdd=0.2):
    text = netlist_text.rstrip() + "\n" + case(pump)
    deck = ngspice.bench_deck(PUMPED_BENCH, KIT, "tt", text, {"vdd": vdd})
    return ngspice.run(deck, folder, KIT, expect=sweep.OSC_FIGURES + ("cycles", "tstart", "tstop", "vcp_end"))


def stand_in(name, **params):
    """A stand-in with some of its .param defaults replaced."""
    text = case(name)
    for key, value in params.items():
        text, count = re.subn(r"^\.param %s = \S+$" % key, ".param %s = %s" % (key, value), text, flags=re.M)
        assert count == 1, "%s has no single .param %s line" % (name, key)
    return text


def capacitance_pf(bench_text, name):
    values = re.findall(r"^\.param\s+%s\s*=\s*([0-9.]+)p\s*$" % name, bench_text, re.M)
    if len(values) != 1:
        raise ValueError("the bench needs one .param %s line in pF, and has %d" % (name, len(values)))
    return float(values[0])


def test_pumped_bench_reads_a_clock_just_above_the_limit(no_models, tmp_path):
    figures = run_pumped(case("osc_swing_above.spice"), tmp_path)
    assert figures["swing_frac"] == pytest.approx(0.905, abs=0.002)
    assert figures["oscillates"] == 1
    assert figures["freq_khz"] == pytest.approx(2.0, rel=0.002)
    assert figures["cycles"] == READ_CYCLES
    assert (figures["tstart"], figures["tstop"]) == pytest.approx((READ_FROM_S, PUMPED_CAP_S), rel=0.001)


def test_pumped_bench_reads_a_clock_just_below_the_limit(no_models, tmp_path):
    figures = run_pumped(case("osc_swing_below.spice"), tmp_path)
    assert figures["swing_frac"] == pytest.approx(0.895, abs=0.002)
    assert figures["oscillates"] == 0


def test_second_crossing_of_a_notched_edge_starts_no_cycle(no_models, tmp_path):
    figures = run_pumped(case("osc_glitch.spice"), tmp_path)
    assert figures["swing_frac"] == pytest.approx(0.905, abs=0.002)
    assert figures["cycles"] == READ_CYCLES
    assert figures["freq_khz"] == pytest.approx(2.0, rel=0.002)


@pytest.mark.parametrize("ck, ckb", [(0.0895, 0.0905), (0.0905, 0.0895)])
def test_least_swing_is_taken_over_both_phases_in_either_order(no_models, tmp_path, ck, ckb):
    figures = run_pumped(stand_in("osc_phases.spice", ck_amplitude=ck, ckb_amplitude=ckb), tmp_path)
    assert figures["swing_frac"] == pytest.approx(0.895, abs=0.002)
    assert figures["oscillates"] == 0


def growing_levels(times):
    """ck of osc_growing.spice as a share of VIN. ckb mirrors it about VIN/2."""
    share = 0.85 + 0.1 * times / 20e-3
    return 0.5 + 0.5 * share * np.sin(2 * np.pi * CLOCK_HZ * times)


def test_growing_clock_fails_on_its_weakest_cycle_where_the_whole_reading_passes(no_models, tmp_path):
    figures = run_pumped(case("osc_growing.spice"), tmp_path)
    swings = []
    for start in READ_FROM_S + np.arange(READ_CYCLES) / CLOCK_HZ:
        levels = growing_levels(np.linspace(start, start + 1 / CLOCK_HZ, 2001))
        swings.append(levels.max() - levels.min())
    assert figures["swing_frac"] == pytest.approx(min(swings), abs=0.002)
    assert figures["swing_frac"] < 0.9
    assert figures["oscillates"] == 0

    # the highest less the lowest level over the whole reading
    levels = growing_levels(np.linspace(figures["tstart"], figures["tstop"], 200001))
    assert levels.max() - levels.min() >= 0.9


@pytest.mark.parametrize("bump_at, bump, swing", [
    ("1.125m", -0.02, 0.905),
    ("1.625m", -0.02, DIPPED),
    ("3.125m", 0.02, 0.905),
    ("3.125m", -0.02, DIPPED),
    ("19.625m", -0.02, DIPPED),
])
def test_a_dip_in_one_read_cycle_lowers_the_swing_and_a_bump_does_not_raise_it(no_models, tmp_path, bump_at, bump,
                                                                                swing):
    # 1.125 ms lies in the cycle before the third crossing, 1.625 ms in the first cycle read
    # and 19.625 ms in the last whole cycle before the cap.
    figures = run_pumped(stand_in("osc_bump.spice", bump_at=bump_at, bump=bump), tmp_path)
    assert figures["swing_frac"] == pytest.approx(swing, abs=0.002)


@pytest.mark.parametrize("bump_at, swing", [("4.625m", DIPPED), ("5.125m", 0.905)])
def test_reading_ends_where_vcp_passes_the_trip(no_models, tmp_path, bump_at, swing):
    # VCP passes 0.52 V at 5.2 ms, so the last whole cycle runs from 4.25 to 4.75 ms and the
    # cycle that the trip cuts off is not read.
    text = stand_in("osc_bump.spice", bump_at=bump_at, bump=-0.02)
    figures = run_pumped(text, tmp_path, pump="osc_pump_charging.spice")
    assert figures["tstop"] == pytest.approx(5.2e-3, abs=20e-6)
    assert figures["vcp_end"] == pytest.approx(0.52, abs=0.002)
    assert figures["cycles"] == 7
    assert figures["swing_frac"] == pytest.approx(swing, abs=0.002)


@pytest.mark.parametrize("stall_at, cycles, swing, freq_khz", [
    ("1.375m", 0, 0.0, 0.0),
    ("2.875m", 3, 0.0, 2.0),
    ("19.875m", READ_CYCLES, 0.95, 2.0),
])
def test_ring_that_stalls_reads_its_flat_tail_as_one_more_cycle(no_models, tmp_path, stall_at, cycles, swing,
                                                                 freq_khz):
    # Stalled at 1.375 ms the ring leaves no whole cycle after its third crossing. Stalled at
    # 19.875 ms it leaves a tail of 0.25 ms after its last crossing, shorter than a cycle.
    figures = run_pumped(stand_in("osc_stall.spice", stall_at=stall_at), tmp_path)
    assert figures["cycles"] == cycles
    assert figures["swing_frac"] == pytest.approx(swing, abs=0.002)
    assert figures["freq_khz"] == pytest.approx(freq_khz, rel=0.002)
    assert figures["oscillates"] == (swing >= 0.9)


def test_clock_without_an_n0_crossing_reads_no_swing_and_no_frequency(no_models, tmp_path):
    figures = run_pumped(case("osc_no_crossing.spice"), tmp_path)
    assert (figures["swing_frac"], figures["freq_khz"], figures["oscillates"], figures["cycles"]) == (0, 0, 0, 0)


@pytest.mark.parametrize("vdd, cap", [(0.2, PUMPED_CAP_S), (0.4, PUMPED_CAP_400MV)])
def test_pumped_cap_follows_vin(no_models, tmp_path, vdd, cap):
    figures = run_pumped(case("osc_growing.spice"), tmp_path, vdd=vdd)
    assert figures["tstop"] == pytest.approx(cap, rel=0.001)


@pytest.mark.parametrize("params", [{}, {"vdd": "abc"}, {"vdd": 0}, {"vdd": -0.2}])
def test_pumped_bench_with_a_missing_or_garbled_vin_fails(no_models, tmp_path, params):
    text = case("osc_swing_above.spice") + case("osc_pump.spice")
    deck = ngspice.bench_deck(PUMPED_BENCH, KIT, "tt", text, params)
    with pytest.raises(ngspice.SimulationError, match="ngspice failed|printed no swing_frac"):
        ngspice.run(deck, tmp_path, KIT, expect=sweep.OSC_FIGURES)


def test_dead_pump_leaves_the_clock_figures_readable(no_models, tmp_path):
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
