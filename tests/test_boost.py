import math

import pytest

from kumo_kick import boost

# Each equation is held to its hand figure within REL. A value 1 % off must fail that
# comparison, and so must a factor of 2 or VIN and VOUT swapped.
REL = 0.005


def within(value, expected, rel=REL):
    return abs(value - expected) <= rel * abs(expected)


def test_within_catches_one_percent():
    assert within(1.004, 1.0)
    assert not within(1.01, 1.0)
    assert not within(0.99, 1.0)


# The paper's operating point: 1.3 V out, 80 mV in, 1 mA, 60 %, 2 MHz, 0.1 V ripple.
PAPER = dict(vin=0.08, vout=1.3, iout=1e-3, efficiency=0.6, fs=2e6, dvout=0.1)


def test_regression_paper_point():
    sizing = boost.size(**PAPER)
    # D = 1 - 0.08 * 0.6 / 1.3 = 1 - 0.048 / 1.3 = 0.963
    assert within(sizing.duty, 0.963)
    # C_OUT = 1e-3 * 0.963 / (0.6 * 2e6 * 0.1) = 0.963e-3 / 1.2e5 = 8.03 nF
    assert within(sizing.cout_min, 8.03e-9)
    # dIL = 0.3 * 1e-3 * 1.3 / 0.08 = 4.875 mA
    assert within(sizing.ripple, 4.875e-3)
    # The module's figure is L1 with equation (3)'s unrounded ripple:
    # 0.08 * (1.3 - 0.08) / (4.875e-3 * 2e6 * 1.3) = 0.0976 / 12675 = 7.70 uH
    assert within(sizing.inductance, 7.70e-6)
    # and it is not the paper's 7.51 uH, which the tolerance tells apart
    assert not within(sizing.inductance, 7.51e-6)
    # the paper's rough figures: D about 0.96, C_OUT about 8 nF, L1 about 7.5 uH
    assert abs(sizing.duty - 0.96) < 0.005
    assert abs(sizing.cout_min - 8e-9) < 0.05e-9
    assert abs(sizing.inductance - 7.5e-6) < 0.25e-6


def test_regression_paper_rounded_ripple():
    # With the paper's rounded 5 mA: 0.0976 / (5e-3 * 2e6 * 1.3) = 0.0976 / 13000 = 7.51 uH
    sizing = boost.size(**PAPER, ripple=5e-3)
    assert sizing.ripple == 5e-3
    assert within(sizing.inductance, 7.51e-6)
    assert not within(sizing.inductance, 7.70e-6)
    # the given ripple changes only L1
    assert within(sizing.duty, 0.963) and within(sizing.cout_min, 8.03e-9)


def test_equation_2_duty_cycle():
    # 1 - 0.5 * 0.8 / 2.0 = 1 - 0.4 / 2.0 = 0.8
    duty = boost.duty_cycle(vin=0.5, vout=2.0, efficiency=0.8)
    assert within(duty, 0.8)
    assert not within(duty, 0.8 * 1.01)
    # the paper's point: 1 - 0.048 / 1.3 = 0.963077
    assert within(boost.duty_cycle(vin=0.08, vout=1.3, efficiency=0.6), 0.963077, rel=1e-5)


def test_equation_1_output_capacitor():
    # 2e-3 * 0.8 / (0.8 * 1e6 * 0.05) = 1.6e-3 / 4e4 = 40 nF
    capacitance = boost.cout_min(iout=2e-3, duty=0.8, efficiency=0.8, fs=1e6, dvout=0.05)
    assert within(capacitance, 40e-9)
    assert not within(capacitance, 40e-9 * 1.01)
    assert not within(capacitance, 40e-9 * 0.99)


def test_equation_3_inductor_ripple():
    # 0.3 * 2e-3 * 2.0 / 0.5 = 0.3 * 2e-3 * 4 = 2.4 mA
    ripple = boost.inductor_ripple(iout=2e-3, vin=0.5, vout=2.0)
    assert within(ripple, 2.4e-3)
    assert not within(ripple, 2.4e-3 * 1.01)
    # the share is a named parameter, 30 % by default; 0.2 * 2e-3 * 4 = 1.6 mA
    assert boost.RIPPLE_FRACTION == 0.3
    assert within(boost.inductor_ripple(iout=2e-3, vin=0.5, vout=2.0, fraction=0.2), 1.6e-3)


def test_equation_4_inductance():
    # 0.5 * (2.0 - 0.5) / (2.4e-3 * 1e6 * 2.0) = 0.75 / 4800 = 156.25 uH
    inductance = boost.inductance(vin=0.5, vout=2.0, ripple=2.4e-3, fs=1e6)
    assert within(inductance, 156.25e-6)
    assert not within(inductance, 156.25e-6 * 1.01)
    # a swapped VIN and VOUT would give 2.0 * 1.5 / 4800 = 625 uH, far off (and is refused below)
    assert not within(inductance, 625e-6)
    # solved for the ripple, equation (4) gives the ripple back: 0.75 / (156.25e-6 * 1e6 * 2.0) = 2.4 mA
    assert within(boost.ripple_of(inductance=156.25e-6, vin=0.5, vout=2.0, fs=1e6), 2.4e-3)


def test_factor_of_two_fails():
    sizing = boost.size(**PAPER)
    assert not within(sizing.cout_min, 2 * 8.03e-9) and not within(sizing.cout_min, 8.03e-9 / 2)
    assert not within(sizing.inductance, 2 * 7.70e-6) and not within(sizing.inductance, 7.70e-6 / 2)


@pytest.mark.parametrize("changes, message", [
    (dict(vout=0.08), "vout above vin"),
    (dict(vout=0.05), "vout above vin"),
    (dict(vin=1.3, vout=0.08), "vout above vin"),
    (dict(efficiency=0.0), r"efficiency must lie in \(0, 1\]"),
    (dict(efficiency=1.2), r"efficiency must lie in \(0, 1\]"),
    (dict(efficiency=-0.6), r"efficiency must lie in \(0, 1\]"),
    (dict(efficiency=math.nan), "efficiency must be a finite number"),
    (dict(efficiency=None), "efficiency is missing"),
    (dict(iout=0.0), "iout must be positive"),
    (dict(iout=-1e-3), "iout must be positive"),
    (dict(iout=math.inf), "iout must be finite"),
    (dict(iout=None), "iout is missing"),
    (dict(fs=0.0), "fs must be positive"),
    (dict(fs=math.nan), "fs must be finite"),
    (dict(fs=None), "fs is missing"),
    (dict(dvout=-0.1), "dvout must be positive"),
    (dict(dvout=math.inf), "dvout must be finite"),
    (dict(dvout=1.3), "output ripple dvout = 1.3 V must be below vout"),
    (dict(vin=0.0), "vin must be positive"),
    (dict(vin=math.nan), "vin must be finite"),
    (dict(vin=None), "vin is missing"),
    (dict(vout=math.inf), "vout must be finite"),
    (dict(vout="1.3"), "vout must be a number"),
    (dict(ripple=0.0), "ripple must be positive"),
    (dict(ripple=math.nan), "ripple must be finite"),
    (dict(fraction=0.0), "fraction must be positive"),
    (dict(fraction=math.inf), "fraction must be finite"),
])
def test_impossible_inputs_are_errors(changes, message):
    with pytest.raises(boost.BoostError, match=message):
        boost.size(**{**PAPER, **changes})


def test_errors_are_value_errors():
    assert issubclass(boost.BoostError, ValueError)


def test_a_value_left_out_is_an_error():
    point = dict(PAPER)
    del point["fs"]
    with pytest.raises(TypeError, match="fs"):
        boost.size(**point)


def test_equations_refuse_bad_inputs_on_their_own():
    with pytest.raises(boost.BoostError, match="vout above vin"):
        boost.duty_cycle(vin=1.3, vout=0.08, efficiency=0.6)
    with pytest.raises(boost.BoostError, match="vout above vin"):
        boost.inductance(vin=1.3, vout=0.08, ripple=5e-3, fs=2e6)
    with pytest.raises(boost.BoostError, match="vout above vin"):
        boost.inductor_ripple(iout=1e-3, vin=1.3, vout=1.3)
    with pytest.raises(boost.BoostError, match=r"duty must lie in \(0, 1\)"):
        boost.cout_min(iout=1e-3, duty=1.0, efficiency=0.6, fs=2e6, dvout=0.1)
    with pytest.raises(boost.BoostError, match="duty must be positive"):
        boost.cout_min(iout=1e-3, duty=0.0, efficiency=0.6, fs=2e6, dvout=0.1)
    with pytest.raises(boost.BoostError, match="inductance must be positive"):
        boost.ripple_of(inductance=0.0, vin=0.2, vout=1.3, fs=2e6)


def test_series_are_iec_60063():
    assert boost.SERIES["E6"] == (1.0, 1.5, 2.2, 3.3, 4.7, 6.8)
    assert boost.SERIES["E12"] == (1.0, 1.2, 1.5, 1.8, 2.2, 2.7, 3.3, 3.9, 4.7, 5.6, 6.8, 8.2)
    assert len(boost.SERIES["E24"]) == 24
    assert boost.SERIES["E24"][9:12] == (2.4, 2.7, 3.0) and boost.SERIES["E24"][-1] == 9.1
    for series in ("E6", "E12"):
        assert set(boost.SERIES[series]) <= set(boost.SERIES["E24"])


@pytest.mark.parametrize("value, series, up, down", [
    # just above and just below the E12 step 8.2
    (8.21e-9, "E12", 10e-9, 8.2e-9),
    (8.19e-9, "E12", 8.2e-9, 6.8e-9),
    # just above and just below the E6 step 6.8
    (6.81e-6, "E6", 10e-6, 6.8e-6),
    (6.79e-6, "E6", 6.8e-6, 4.7e-6),
    # across a decade: just below and just above 1.0
    (0.999e-9, "E12", 1.0e-9, 0.82e-9),
    (1.001e-9, "E12", 1.2e-9, 1.0e-9),
    # E24 steps 7.5 and 8.2
    (7.51e-6, "E24", 8.2e-6, 7.5e-6),
    (7.49e-6, "E24", 7.5e-6, 6.8e-6),
])
def test_rounding_up_and_down(value, series, up, down):
    assert boost.round_to_series(value, series, "up") == pytest.approx(up, rel=1e-12)
    assert boost.round_to_series(value, series, "down") == pytest.approx(down, rel=1e-12)


def test_a_series_value_stays_itself():
    for direction in boost.DIRECTIONS:
        assert boost.round_to_series(8.2e-9, "E12", direction) == 8.2e-9
        assert boost.round_to_series(150e-6, "E12", direction) == 150e-6
        # floating-point noise does not move a value by a step: 3 * 0.1 * 1e-5 is 3.0000000000000004e-06
        assert boost.round_to_series(3 * 0.1 * 1e-5, "E24", direction) == 3.0e-6


def test_rounding_nearest_in_log_terms():
    # between 6.8 and 8.2 (E12) the geometric middle is sqrt(6.8 * 8.2) = 7.467, the linear one 7.5
    assert boost.round_to_series(7.46e-6, "E12", "nearest") == pytest.approx(6.8e-6)
    # 7.48 is linearly nearer 6.8 (0.68 against 0.72) but nearer 8.2 in log terms
    assert boost.round_to_series(7.48e-6, "E12", "nearest") == pytest.approx(8.2e-6)
    # 142 uH lies between 120 and 150 uH (middle sqrt(120 * 150) = 134.2) and rounds to 150 uH
    assert boost.round_to_series(142.0e-6, "E12", "nearest") == pytest.approx(150e-6)
    assert boost.round_to_series(134.0e-6, "E12", "nearest") == pytest.approx(120e-6)


def test_rounding_refuses_bad_input():
    with pytest.raises(boost.BoostError, match="unknown series 'E7'"):
        boost.round_to_series(1e-9, "E7", "up")
    with pytest.raises(boost.BoostError, match="unknown rounding direction 'sideways'"):
        boost.round_to_series(1e-9, "E12", "sideways")
    with pytest.raises(boost.BoostError, match="value must be positive"):
        boost.round_to_series(0.0, "E12", "up")
    with pytest.raises(boost.BoostError, match="value must be finite"):
        boost.round_to_series(math.inf, "E12", "up")


def test_parts_at_the_paper_point():
    # C_OUT(min) 8.03 nF rounds up to 8.2 nF on E12 and to 10 nF on E6;
    # L1 7.70 uH rounds to the nearest 8.2 uH on E12 (sqrt(6.8 * 8.2) = 7.47) and 6.8 uH on E6 (sqrt(6.8 * 10) = 8.25)
    sizing = boost.size(**PAPER)
    e12 = boost.choose_parts(sizing, "E12")
    assert (e12.capacitor, e12.inductor) == (pytest.approx(8.2e-9), pytest.approx(8.2e-6))
    e6 = boost.choose_parts(sizing, "E6")
    assert (e6.capacitor, e6.inductor) == (pytest.approx(10e-9), pytest.approx(6.8e-6))
    # ripple with 6.8 uH: 0.0976 / (6.8e-6 * 2e6 * 1.3) = 0.0976 / 17.68 = 5.52 mA, 34.0 % of 16.25 mA
    assert within(e6.ripple(sizing), 5.520e-3)
    assert within(e6.ripple_fraction(sizing), 0.3397)


def test_parts_over_a_range():
    low = boost.size(**{**PAPER, "vin": 0.2})
    high = boost.size(**{**PAPER, "vin": 0.4})
    # C_OUT(min): 1e-3 * (1 - 0.12 / 1.3) / 1.2e5 = 7.564 nF and 1e-3 * (1 - 0.24 / 1.3) / 1.2e5 = 6.795 nF
    assert within(low.cout_min, 7.564e-9) and within(high.cout_min, 6.795e-9)
    # L1: 0.2 * 1.1 / (1.95e-3 * 2e6 * 1.3) = 0.22 / 5070 = 43.39 uH
    # and 0.4 * 0.9 / (0.975e-3 * 2e6 * 1.3) = 0.36 / 2535 = 142.0 uH
    assert within(low.inductance, 43.39e-6) and within(high.inductance, 142.0e-6)
    parts = boost.choose_parts([low, high], "E12")
    # the larger minimum, rounded up; the larger inductance, rounded to the nearest
    assert parts.capacitor == pytest.approx(8.2e-9)
    assert parts.inductor == pytest.approx(150e-6)
    # ripple with 150 uH: 0.36 / (150e-6 * 2.6e6) = 0.36 / 390 = 0.923 mA, 28.4 % of 3.25 mA;
    # 0.22 / 390 = 0.564 mA, 8.68 % of 6.5 mA
    assert within(parts.ripple(high), 0.9231e-3) and within(parts.ripple_fraction(high), 0.2840)
    assert within(parts.ripple(low), 0.5641e-3) and within(parts.ripple_fraction(low), 0.08679)
    with pytest.raises(boost.BoostError, match="no operating point"):
        boost.choose_parts([])
