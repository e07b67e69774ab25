import math
from dataclasses import replace

import numpy as np
import pytest

from kumo_kick import chain, design, fault_prediction, joint

from conftest import CASES

CANDIDATE = joint.Candidate(*design.load("sky130", CASES / "pump_complementary.toml")[1:3],
                            design.load_pump("sky130", CASES / "pump_complementary.toml"))
MET = fault_prediction.Figures(trip_ms=10.0, lowest_trip_ms=8.0, vcp_v=0.6, swing=0.95)


def test_flying_caps_tenth_cuts_only_the_flying_capacitors():
    cut = fault_prediction.faulted("flying_caps_tenth", CANDIDATE)
    assert cut.pump.flying_pf == pytest.approx(CANDIDATE.pump.flying_pf / 10)
    assert replace(cut.pump, flying_pf=CANDIDATE.pump.flying_pf) == CANDIDATE.pump
    assert (cut.ring, cut.buffer) == (CANDIDATE.ring, CANDIDATE.buffer)


def test_pmos_eighth_cuts_every_ring_and_buffer_pmos_and_nothing_else():
    cut = fault_prediction.faulted("osc_pmos_eighth", CANDIDATE)
    for clean, faulted in ((CANDIDATE.ring, cut.ring), (CANDIDATE.buffer, cut.buffer)):
        for part, device in design.STAGES[clean.stage]:
            factor = 8 if device == "pmos" else 1
            assert getattr(faulted, part).w == pytest.approx(getattr(clean, part).w / factor)
    assert cut.pump == CANDIDATE.pump
    # the cut PMOS sits on the kit's width floor, so its netlist stays legal
    assert cut.ring.pmos.w == pytest.approx(0.42)


def test_unknown_fault_fails():
    with pytest.raises(fault_prediction.PredictionError, match="no sizing fault 'nokit_fault'"):
        fault_prediction.faulted("nokit_fault", CANDIDATE)


def prediction(fault, clean, faulted):
    return fault_prediction.Prediction(fault, "sf", clean, faulted)


def test_time_to_pulse_bites_only_where_the_clean_chain_meets_it():
    slow = replace(MET, trip_ms=math.inf, lowest_trip_ms=20.01)
    assert prediction("flying_caps_tenth", MET, slow).bites
    assert not prediction("flying_caps_tenth", MET, replace(slow, lowest_trip_ms=20.0)).bites
    assert not prediction("flying_caps_tenth", replace(MET, trip_ms=20.01), slow).bites
    assert prediction("flying_caps_tenth", replace(MET, trip_ms=20.0), slow).bites


def test_osc_swing_bites_just_past_the_limit():
    assert prediction("osc_pmos_eighth", MET, replace(MET, swing=0.899)).bites
    assert not prediction("osc_pmos_eighth", MET, replace(MET, swing=0.90)).bites
    assert not prediction("osc_pmos_eighth", replace(MET, swing=0.899), replace(MET, swing=0.5)).bites


def test_biting_corners_in_either_order():
    bites = prediction("osc_pmos_eighth", MET, replace(MET, swing=0.5))
    spares = replace(prediction("osc_pmos_eighth", MET, MET), corner="fs")
    assert fault_prediction.biting_corners([bites, spares], "osc_pmos_eighth") == ["sf"]
    assert fault_prediction.biting_corners([spares, bites], "osc_pmos_eighth") == ["sf"]
    assert fault_prediction.biting_corners([spares, bites], "flying_caps_tenth") == []


def charging_run(weak_cycle, trip_ms):
    """A 1 kHz run of 20 ms whose phases swing 0.95 of VIN but for ck in one cycle, and whose VCP
    rises at a steady rate to pass the trip at trip_ms."""
    times = np.linspace(0.0, 20e-3, 2001)
    share = np.where(np.floor(times * 1e3) == weak_cycle, 0.88, 0.95)
    wave = np.sin(2 * np.pi * 1e3 * times)
    vcp = fault_prediction.TRIP_V * times / (trip_ms * 1e-3)
    trip_s = trip_ms * 1e-3 if trip_ms <= 20.0 else math.inf
    return chain.Run(1e3, times, 0.2 * (0.5 + 0.5 * share * wave), 0.2 * (0.5 - 0.475 * wave), vcp,
                     np.zeros(len(times)), 0.0, trip_s)


@pytest.mark.parametrize("weak_cycle, trip_ms, swing", [
    (1, 10.0, 0.95),
    (2, 10.0, 0.88),
    (9, 10.0, 0.88),
    (10, 10.0, 0.95),
    (19, 10.0, 0.95),
    (19, 40.0, 0.88),
])
def test_swing_is_read_from_the_third_cycle_to_the_trip_or_the_cap(monkeypatch, weak_cycle, trip_ms, swing):
    run = charging_run(weak_cycle, trip_ms)

    class Chain:
        def __init__(self, *args):
            pass

        def run(self, load, stop_s, trip_v):
            return run

    monkeypatch.setattr(chain, "Chain", Chain)
    found = fault_prediction.figures("sky130", CANDIDATE, "sf", joint.bench_reading())
    assert found.swing == pytest.approx(swing)


def test_page_says_how_the_swing_is_read():
    text = " ".join(fault_prediction.page("sky130", CANDIDATE, [], 1.0, 2).split())
    assert "least swing of either phase over any single clock cycle, from the third cycle until VCP reaches " \
           "0.52 V or for 20 ms" in text


def test_pmos_eighth_cuts_the_buffer_stages_sized_apart():
    _, ring, buffer, _ = design.load("sky130")
    candidate = joint.Candidate(ring, buffer, design.load_pump("sky130"))
    cut = fault_prediction.faulted("osc_pmos_eighth", candidate)
    for clean, faulted in ((buffer, cut.buffer), (buffer.driver, cut.buffer.driver), (buffer.opposite, cut.buffer.opposite)):
        assert (faulted.pmos.w, faulted.feedback.w) == pytest.approx((clean.pmos.w / 8, clean.feedback.w / 8))
        assert faulted.nmos == clean.nmos
