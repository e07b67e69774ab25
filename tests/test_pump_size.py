import math

import pytest

from kumo_kick import design, pump_size
from kumo_kick.kits import CORNERS

SIZES = design.PumpSizes("nmos_isolated", 8, 5.0, 5.0, nmos=design.Size(10.0, 0.5, 8))


def outcome(first_ms=10.0, open_v=0.8, area=20000.0, slow_corner="sf", slow_ms=None, slow_open=None):
    corners = []
    for corner in CORNERS:
        slow = corner == slow_corner
        corners.append(pump_size.CornerResult(
            corner, 1.0, 0.186, slow_open if slow and slow_open is not None else open_v,
            slow_ms if slow and slow_ms is not None else first_ms, 1.0))
    return pump_size.Outcome(SIZES, area, tuple(corners))


def test_outcome_inside_every_limit_misses_nothing():
    assert outcome(first_ms=15.0, open_v=0.65, area=40000.0).missed() == []


def test_first_pulse_just_past_the_limit_is_missed():
    assert outcome(slow_ms=15.01).missed() == ["first pulse at sf 15.01 ms"]
    assert outcome(slow_ms=math.inf).missed() == ["first pulse at sf never"]


def test_open_circuit_just_under_the_limit_is_missed():
    assert outcome(slow_corner="fs", slow_open=0.649).missed() == ["open circuit at fs 0.649 V"]


def test_capacitor_area_just_past_the_limit_is_missed():
    assert outcome(area=40001.0).missed() == ["capacitor area 40001 um2"]


def test_worst_first_pulse_is_the_greatest_in_either_corner():
    assert outcome(first_ms=5.0, slow_corner="tt", slow_ms=12.0).worst_first_pulse_ms == 12.0
    assert outcome(first_ms=5.0, slow_corner="fs", slow_ms=12.0).worst_first_pulse_ms == 12.0


def test_best_takes_the_earliest_worst_first_pulse_in_either_order():
    early, late = outcome(slow_ms=11.0), outcome(slow_ms=13.0)
    assert pump_size.best([early, late]) is early
    assert pump_size.best([late, early]) is early


def test_best_breaks_a_tie_on_area_in_either_order():
    small, large = outcome(area=20000.0), outcome(area=30000.0)
    assert pump_size.best([small, large]) is small
    assert pump_size.best([large, small]) is small


def test_best_skips_an_outcome_that_misses():
    fast_but_open_low = outcome(first_ms=2.0, slow_open=0.6)
    slower = outcome(first_ms=9.0)
    assert pump_size.best([fast_but_open_low, slower]) is slower
    assert pump_size.best([fast_but_open_low]) is None


def test_detector_budget_is_a_tenth_of_the_current_at_the_trip():
    result = pump_size.CornerResult("tt", 7.4, 0.2, 0.88, 13.8, 0.57)
    assert result.budget_na == pytest.approx(0.057)


def test_closest_misses_fewest_then_reaches_first_in_either_order():
    one_miss = outcome(first_ms=9.0, slow_ms=16.0)
    two_misses = outcome(first_ms=9.0, slow_ms=16.0, slow_open=0.6)
    assert pump_size.closest([one_miss, two_misses]) is one_miss
    assert pump_size.closest([two_misses, one_miss]) is one_miss
    early, late = outcome(slow_ms=16.0), outcome(slow_ms=18.0)
    assert pump_size.closest([late, early]) is early
    assert pump_size.closest([early, late]) is early
    assert pump_size.closest([outcome(area=40001.0)]) is None
