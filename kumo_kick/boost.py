"""Equations (1) to (4) of the reference paper's section III for the boost converter that the
chain starts, and the choice of its output capacitor and inductor from a standard series.
The output capacitor is a minimum and rounds up. The inductor only sets the ripple and rounds
to the nearest series value in log terms.
"""

import math
from dataclasses import dataclass

# the inductor ripple as a share of the input current, the paper's 30 % (of 20 % to 40 %)
RIPPLE_FRACTION = 0.3

# IEC 60063 values of one decade
SERIES = {
    "E6": (1.0, 1.5, 2.2, 3.3, 4.7, 6.8),
    "E12": (1.0, 1.2, 1.5, 1.8, 2.2, 2.7, 3.3, 3.9, 4.7, 5.6, 6.8, 8.2),
    "E24": (1.0, 1.1, 1.2, 1.3, 1.5, 1.6, 1.8, 2.0, 2.2, 2.4, 2.7, 3.0,
            3.3, 3.6, 3.9, 4.3, 4.7, 5.1, 5.6, 6.2, 6.8, 7.5, 8.2, 9.1),
}

DIRECTIONS = ("up", "down", "nearest")

# a value within this share of a series value counts as that value, so that floating-point
# noise in a computed figure never moves a part by a whole step
SERIES_MATCH = 1e-9


class BoostError(ValueError):
    pass


def _positive(name, value):
    if value is None:
        raise BoostError("%s is missing" % name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BoostError("%s must be a number, not %r" % (name, value))
    if not math.isfinite(value):
        raise BoostError("%s must be finite, not %r" % (name, value))
    if value <= 0:
        raise BoostError("%s must be positive, not %r" % (name, value))
    return float(value)


def _efficiency(value):
    if value is None:
        raise BoostError("efficiency is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BoostError("efficiency must be a finite number, not %r" % (value,))
    if not 0 < value <= 1:
        raise BoostError("efficiency must lie in (0, 1], not %r" % (value,))
    return float(value)


def _voltages(vin, vout):
    vin, vout = _positive("vin", vin), _positive("vout", vout)
    if vout <= vin:
        raise BoostError("a boost converter needs vout above vin, not vout = %g V at vin = %g V" % (vout, vin))
    return vin, vout


def duty_cycle(*, vin, vout, efficiency):
    """Equation (2): D = 1 - VIN * eta / VOUT."""
    vin, vout = _voltages(vin, vout)
    return 1.0 - vin * _efficiency(efficiency) / vout


def cout_min(*, iout, duty, efficiency, fs, dvout):
    """Equation (1): the least output capacitance, IOUT * D / (eta * fS * dVOUT), in F."""
    duty = _positive("duty", duty)
    if duty >= 1:
        raise BoostError("duty must lie in (0, 1), not %r" % duty)
    return _positive("iout", iout) * duty / (_efficiency(efficiency) * _positive("fs", fs) * _positive("dvout", dvout))


def inductor_ripple(*, iout, vin, vout, fraction=RIPPLE_FRACTION):
    """Equation (3): the peak-to-peak inductor ripple, fraction * IOUT * VOUT / VIN, in A."""
    vin, vout = _voltages(vin, vout)
    return _positive("fraction", fraction) * _positive("iout", iout) * vout / vin


def inductance(*, vin, vout, ripple, fs):
    """Equation (4): L1 = VIN * (VOUT - VIN) / (dIL * fS * VOUT), in H."""
    vin, vout = _voltages(vin, vout)
    return vin * (vout - vin) / (_positive("ripple", ripple) * _positive("fs", fs) * vout)


def ripple_of(*, inductance, vin, vout, fs):
    """Equation (4) solved for the ripple: the peak-to-peak ripple that an inductor gives, in A."""
    vin, vout = _voltages(vin, vout)
    return vin * (vout - vin) / (_positive("inductance", inductance) * _positive("fs", fs) * vout)


@dataclass(frozen=True)
class Sizing:
    vin: float
    vout: float
    iout: float
    efficiency: float
    fs: float
    dvout: float
    duty: float
    cout_min: float
    ripple: float
    inductance: float

    @property
    def input_current(self):
        """The input current of equation (3), IOUT * VOUT / VIN."""
        return self.iout * self.vout / self.vin


def size(*, vin, vout, iout, efficiency, fs, dvout, fraction=RIPPLE_FRACTION, ripple=None):
    """Equations (1) to (4) at one operating point. The ripple is equation (3)'s unless it is
    given, as the paper's rounded 5 mA for example."""
    vin, vout = _voltages(vin, vout)
    dvout = _positive("dvout", dvout)
    if dvout >= vout:
        raise BoostError("the output ripple dvout = %g V must be below vout = %g V" % (dvout, vout))
    duty = duty_cycle(vin=vin, vout=vout, efficiency=efficiency)
    capacitance = cout_min(iout=iout, duty=duty, efficiency=efficiency, fs=fs, dvout=dvout)
    if ripple is None:
        ripple = inductor_ripple(iout=iout, vin=vin, vout=vout, fraction=fraction)
    return Sizing(vin=vin, vout=vout, iout=float(iout), efficiency=float(efficiency), fs=float(fs), dvout=dvout,
                  duty=duty, cout_min=capacitance, ripple=float(ripple),
                  inductance=inductance(vin=vin, vout=vout, ripple=ripple, fs=fs))


def series_values(series, value):
    """The values of a series in the decades around value, ascending."""
    if series not in SERIES:
        raise BoostError("unknown series %r; known series: %s" % (series, ", ".join(SERIES)))
    decade = math.floor(math.log10(value))
    # written as decimal text, so that 8.2e-9 here is the same float as the literal 8.2e-9
    return [float("%se%d" % (base, exponent)) for exponent in range(decade - 1, decade + 2) for base in SERIES[series]]


def round_to_series(value, series="E12", direction="up"):
    """value rounded to the series: up to the least series value at or above it, down to the
    greatest at or below it, or nearest in log terms (the geometric middle between two steps
    goes up)."""
    value = _positive("value", value)
    if direction not in DIRECTIONS:
        raise BoostError("unknown rounding direction %r; known directions: %s" % (direction, ", ".join(DIRECTIONS)))
    candidates = series_values(series, value)
    for candidate in candidates:
        if abs(candidate - value) <= SERIES_MATCH * value:
            return candidate
    above = min(candidate for candidate in candidates if candidate > value)
    below = max(candidate for candidate in candidates if candidate < value)
    if direction == "up":
        return above
    if direction == "down":
        return below
    return above if math.log(above / value) <= math.log(value / below) else below


@dataclass(frozen=True)
class Parts:
    series: str
    capacitor: float
    inductor: float

    def ripple(self, sizing):
        """The peak-to-peak ripple that the chosen inductor gives at a sizing's operating point, in A."""
        return ripple_of(inductance=self.inductor, vin=sizing.vin, vout=sizing.vout, fs=sizing.fs)

    def ripple_fraction(self, sizing):
        """That ripple as a share of the input current IOUT * VOUT / VIN, as in equation (3)."""
        return self.ripple(sizing) / sizing.input_current


def choose_parts(sizings, series="E12"):
    """Standard parts that serve every operating point given.

    The capacitor is the largest C_OUT(min) rounded up, so that it meets every minimum.
    The inductor is the largest L1, rounded to the nearest series value in log terms. Before
    rounding, its ripple is then at most each point's design ripple, and equal to it at the
    point of the largest L1. With the same IOUT, VOUT, fS and ripple share at every point,
    that is the point where a fixed inductor gives the highest ripple share, because both go
    as VIN**2 * (VOUT - VIN), which rises with VIN up to 2/3 of VOUT. The rounding moves the
    ripple by at most half a series step either way; Parts.ripple gives the result."""
    if isinstance(sizings, Sizing):
        sizings = [sizings]
    sizings = list(sizings)
    if not sizings:
        raise BoostError("no operating point to choose parts for")
    capacitor = round_to_series(max(sizing.cout_min for sizing in sizings), series, "up")
    inductor = round_to_series(max(sizing.inductance for sizing in sizings), series, "nearest")
    return Parts(series=series, capacitor=capacitor, inductor=inductor)
