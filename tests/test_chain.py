import math
import re
from dataclasses import replace

import numpy as np
import pytest

from kumo_kick import chain, design, netlist, pump, ring
from kumo_kick.kits import get_kit


def run_of(ck, ckb, times=None):
    times = np.arange(len(ck), dtype=float) if times is None else np.asarray(times, dtype=float)
    zeros = np.zeros(len(ck))
    return chain.Run(1.0, times, np.asarray(ck, dtype=float), np.asarray(ckb, dtype=float), zeros, zeros, 0.0,
                     math.inf)


def test_window_mean_takes_the_larger_of_two_unequal_windows_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert chain.largest_window_mean(times, [0, 5, 5, 1, 1], 2.0) == pytest.approx(5.0)
    assert chain.largest_window_mean(times, [0, 1, 1, 5, 5], 2.0) == pytest.approx(5.0)


def test_window_mean_of_a_run_shorter_than_the_window_is_the_whole_mean():
    assert chain.largest_window_mean([0.0, 0.5, 1.0], [0, 2, 4], 2.0) == pytest.approx(3.0)


def test_window_mean_between_samples_interpolates_the_charge():
    # 1 A for the first second and 3 A for the next: a 1.5 s window ends on the steps
    assert chain.largest_window_mean([0.0, 1.0, 2.0], [0, 1, 3], 1.5) == pytest.approx((0.5 + 3.0) / 1.5)


@pytest.mark.parametrize("times, values, message", [
    ([0.0, 1.0], [0.0], "matching"),
    ([0.0], [0.0], "two or more"),
    ([0.0, 1.0, 1.0], [0, 1, 1], "must rise"),
    ([0.0, 1.0], [0.0, math.nan], "finite"),
])
def test_garbled_current_trace_fails(times, values, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.largest_window_mean(times, values, 1.0)


def test_swing_is_the_smaller_phase_in_either_order():
    assert run_of([0.0, 0.2, 0.0], [0.2, 0.05, 0.2]).swing(0, 2) == pytest.approx(0.75)
    assert run_of([0.2, 0.05, 0.2], [0.0, 0.2, 0.0]).swing(0, 2) == pytest.approx(0.75)


def test_levels_of_a_window_without_points_fail():
    with pytest.raises(chain.ChainError, match="holds no point"):
        run_of([0.0, 0.2], [0.2, 0.0]).levels(5.0, 6.0)


def clock_run(ck_share, ckb_share, times=None):
    """A run of 1 Hz clock phases at 200 mV, each swinging the share of VIN that a function of
    time gives it."""
    times = np.linspace(0.0, 6.0, 601) if times is None else np.asarray(times, dtype=float)
    wave = np.sin(2 * np.pi * times)
    return run_of(0.2 * (0.5 + 0.5 * ck_share(times) * wave), 0.2 * (0.5 - 0.5 * ckb_share(times) * wave), times)


def steady(times):
    return np.full(len(times), 0.95)


def weak_fifth_cycle(times):
    return np.where((times >= 4.0) & (times < 5.0), 0.88, 0.95)


def test_least_cycle_swing_of_a_growing_clock_is_its_first_cycle_read():
    def growing(times):
        return 0.85 + 0.1 * times / 6.0
    run = clock_run(growing, growing)
    # the third cycle tops at 2.25 s and bottoms at 2.75 s
    assert run.least_cycle_swing(2, 6.0) == pytest.approx(0.85 + 0.1 * 2.5 / 6.0)
    assert run.least_cycle_swing(0, 6.0) == pytest.approx(0.85 + 0.1 * 0.5 / 6.0)
    assert run.least_cycle_swing(2, 6.0) < 0.9 < run.swing(2.0, 6.0)


@pytest.mark.parametrize("ck, ckb", [(steady, weak_fifth_cycle), (weak_fifth_cycle, steady)])
def test_least_cycle_swing_takes_the_weaker_phase_in_either_order(ck, ckb):
    run = clock_run(ck, ckb)
    assert run.least_cycle_swing(2, 6.0) == pytest.approx(0.88)
    # The weak cycle ends at 5 s, so a stop before that leaves it out.
    assert run.least_cycle_swing(2, 4.99) == pytest.approx(0.95)
    assert run.least_cycle_swing(2, 5.0) == pytest.approx(0.88)


def test_least_cycle_swing_skips_the_cycles_before_skip_cycles():
    def weak_second_cycle(times):
        return np.where((times >= 1.0) & (times < 2.0), 0.5, 0.95)
    run = clock_run(weak_second_cycle, steady)
    assert run.least_cycle_swing(1, 6.0) == pytest.approx(0.5)
    assert run.least_cycle_swing(2, 6.0) == pytest.approx(0.95)


def test_least_cycle_swing_skips_the_cycles_that_the_envelope_carries():
    # one point a period from 3 to 5 s, where both phases sit at VIN/2
    times = np.concatenate([np.linspace(0.0, 3.0, 301), [4.0], np.linspace(5.0, 6.0, 101)])
    assert clock_run(steady, steady, times).least_cycle_swing(2, 6.0) == pytest.approx(0.95)


@pytest.mark.parametrize("skip_cycles, stop_s", [(2, 2.99), (6, 20.0)])
def test_least_cycle_swing_without_a_whole_cycle_fails(skip_cycles, stop_s):
    with pytest.raises(chain.ChainError, match="holds no stepped cycle"):
        clock_run(steady, steady).least_cycle_swing(skip_cycles, stop_s)


def test_a_cell_without_a_ckb_stage_fails():
    kit = get_kit("sky130")
    text = netlist.render("kick_ring", "sky130")
    # the last stage drives another node, so nothing drives ckb
    cut = "\n".join(line.replace(" ckb ", " spare ") if line.startswith("Xb") else line for line in text.splitlines())
    with pytest.raises(chain.ChainError, match="ckb"):
        chain.buffer_stages(ring.parse(cut, kit))


def test_a_ring_that_does_not_start_gives_no_clock_and_no_run():
    sizes = design.load_pump("sky130")
    # at 30 mV the committed ring's stage gain stays under the start threshold
    model = chain.Chain("sky130", netlist.render("kick_ring", "sky130"), sizes, "tt", vin=0.03)
    assert model.freq_hz == 0
    assert model.run(pump.chain_load(sizes), 1e-3, 0.52) is None


def test_committed_chain_charges_and_holds_its_clock_at_tt():
    _, ring_sizes, buffer_sizes, _ = design.load("sky130")
    sizes = design.load_pump("sky130")
    text = netlist.render("kick_ring", "sky130", ring=ring_sizes, buffer=buffer_sizes)
    model = chain.Chain("sky130", text, sizes, "tt")
    run = model.run(pump.chain_load(sizes), 2e-3, 0.52)
    assert 6.0 < run.freq_hz / 1e3 < 9.0
    assert np.all(np.diff(run.times) > 0)
    high, low, _, _ = run.levels(1e-3, 2e-3)
    assert high > 0.18 and low < 0.02
    # VCP rises from 0 V while the pump charges the hold capacitor and the gate
    assert 0.02 < run.vcp[-1] < 0.52 and run.vcp[len(run.vcp) // 2] < run.vcp[-1]
    assert 0 < run.input_current_a() < 1e-6


# bounds of the run's loops

class Stepper:
    """Stands in for a chain in Chain._periods, with a period of 1 ms, a flat ring node and
    trial steps that move every node by trial_v."""
    corner = "tt"
    vin = 0.2
    period_s = 1e-3

    def __init__(self, trial_v):
        self.trial_v = trial_v
        self.trials = 0

    def fixed_at(self, time):
        return np.array([self.vin, 0.0, 0.0])

    def _newton(self, previous, fixed, step, load_current):
        self.trials += 1
        return previous + self.trial_v, 0.0


def step_period(stepper, start_s, step_s):
    voltages = np.zeros(2)
    trace = chain._Trace(voltages, None, 1)
    return chain.Chain._periods(stepper, voltages, start_s, start_s + stepper.period_s, step_s, 0.0, trace)


def test_a_step_that_never_advances_fails_at_the_count():
    # a zero step is accepted over and over while the time stands still
    stepper = Stepper(0.01)
    message = "at tt stopped at 0.002 s after %d tried steps in one period" % chain.TRIED_STEPS_PER_PERIOD
    with pytest.raises(chain.ChainError, match=re.escape(message)):
        step_period(stepper, 2e-3, 0.0)
    assert stepper.trials == chain.TRIED_STEPS_PER_PERIOD


def test_rejected_steps_shrink_until_the_step_collapses():
    # Each trial moves the nodes by 1 V and is rejected, so the step halves from a 30th of the
    # period to below 1e-7 of that in 24 trials.
    stepper = Stepper(1.0)
    with pytest.raises(chain.ChainError, match="time step collapsed at 0.002 s at tt"):
        step_period(stepper, 2e-3, stepper.period_s / chain.STEPS_PER_PERIOD)
    assert stepper.trials == 24


def held_run(monkeypatch, spare):
    """The ends of the periods that a run of the committed chain at tt steps over 9.5 periods,
    with SPARE_PERIODS at spare and every node held while a period is stepped."""
    sizes = design.load_pump("sky130")
    model = chain.Chain("sky130", netlist.render("kick_ring", "sky130"), sizes, "tt")
    ends = []

    def hold(voltages, time, end, step, load_current, trace):
        ends.append(end)
        return voltages, step, 0.0

    monkeypatch.setattr(model, "_periods", hold)
    monkeypatch.setattr(chain, "SPARE_PERIODS", spare)
    model.run(pump.chain_load(sizes), 9.5 * model.period_s)
    return model.period_s, ends


def test_a_run_takes_one_pass_per_period_and_fails_one_short_of_that(monkeypatch):
    period, ends = held_run(monkeypatch, 0)
    assert ends == pytest.approx(period * np.array([1, 2, 3, 4, 5, 6, 7, 8, 9, 9.5]), rel=1e-12)

    message = "the chain run at tt stopped at %.4g s of %.4g s after 9 passes" % (9 * period, 9.5 * period)
    with pytest.raises(chain.ChainError, match=re.escape(message)):
        held_run(monkeypatch, -1)
