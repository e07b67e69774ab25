import math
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
