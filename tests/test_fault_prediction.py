import math
from dataclasses import replace

import pytest

from kumo_kick import design, fault_prediction, joint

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
