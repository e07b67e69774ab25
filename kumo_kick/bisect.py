"""Minimum supply of the ring at one corner, found by bisection on the ring bench.

This is the ngspice reference that the ring model's prediction is held against, so its
verdicts take nothing from the model. Every run is as long as a few clock periods,
estimated from the last measured period (or from a caller's hint before any is measured)
with a margin, and the bench's probe steps by the same estimate. A run that counted fewer
rising edges than the bench settles and reads over is repeated at the same VIN with twice
the length. A run whose clock hardly moves is a dead ring and fails at once.
"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, sweep
from .kits import get_kit

RING_BENCH = sweep.RING_BENCH

STEPS = 6
RERUNS = 3

# points of the main run in one probed clock period
POINTS_PER_PERIOD = 1000

# The probe steps by the run's period rather than by the bench's own rule, which below 200 mV
# is finer than the estimate needs. A first run without a hint, at the margin times 2.2 ms,
# probes at 5 us, which can stop the SG13G2 ring with Timestep too small, and its rerun ten
# times finer probes at the bench's own 0.5 us.
PROBE_POINTS_PER_PERIOD = 660

# ngspice can stop with "Timestep too small" on a Schmitt stage's inner node when the step is
# coarse against the real clock, as on SG13G2 from the first, slow period estimate. Such a run
# is repeated once at the same VIN and length with the probe's and the main run's steps this
# many times finer.
FINER_STEP = 10

# the top of the upward search when the ring fails at the given high end
UPPER = 0.40

# the first run at the high end, before any period is measured
FIRST_PERIOD = 2.2e-3

# n kT/q of a subthreshold stage, for scaling a measured period to another VIN
SLOPE = 0.036

# A run's period is this many times the estimated period, and the run lasts one such period
# for each edge that the bench counts. A ring up to this much slower than estimated then
# still gives all its edges, when its first comes within one of its periods.
PERIOD_MARGIN = 1.5

# Under this swing the ring bench takes the ring as dead and prints no frequency, so the
# run fails its VIN with no rerun. A live ring whose half period outlasts the late half of
# the run would read as dead too, which takes a ring about nine times slower than estimated.
DEAD_SWING = 0.1

# the bench's counts of rising edges to settle and to read over
EDGE_COUNTS = ("settle_edges", "window_edges")

FIGURES = sweep.OSC_FIGURES + ("edges",)


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    vdd: float
    swing_frac: float
    freq_khz: float
    iin_na: float
    passed: bool
    period: float


@dataclass(frozen=True)
class MinimumSupply:
    """vdd is the lowest passing VIN, math.inf when the ring fails up to UPPER.
    passed_at_low says that the ring passed at the low end, so its minimum supply is
    that or lower."""
    corner: str
    vdd: float
    resolution: float
    passed_at_low: bool
    runs: tuple


def _set_param(deck, name, value):
    pattern = re.compile(r"^\.param\s+%s\s*=.*$" % name, re.M)
    deck, count = pattern.subn(lambda match: ".param %s = %s" % (name, value), deck)
    if count != 1:
        raise BenchError("the ring bench needs one .param %s line, and the deck has %d" % (name, count))
    return deck


def _count_param(deck, name):
    values = [value.strip() for value in re.findall(r"^\.param\s+%s\s*=(.*)$" % name, deck, re.M)]
    if len(values) != 1 or not values[0].isdigit() or int(values[0]) < 1:
        found = "; ".join(".param %s = %s" % (name, value) for value in values) or "no such line"
        raise BenchError("the ring bench needs one .param %s line with a whole number of edges, not %s"
                         % (name, found))
    return int(values[0])


def osc_deck(kit, corner, netlist_text, vdd, period, temperature=27.0, points=POINTS_PER_PERIOD,
             probe_points=PROBE_POINTS_PER_PERIOD):
    """The ring bench at one VIN, capped at one period for each edge that it counts, probed at
    probe_points per period and stepped at points per probed clock period, and the number of
    rising edges that a whole run counts."""
    deck = ngspice.bench_deck(RING_BENCH, kit, corner, netlist_text, {"vdd": vdd}, temp=temperature)
    edges = sum(_count_param(deck, name) for name in EDGE_COUNTS)
    deck = _set_param(deck, "cap", "%.6g" % (edges * period))
    deck = _set_param(deck, "probe_step", "%.6g" % (period / probe_points))
    deck = _set_param(deck, "points", "%d" % points)
    return deck, edges


class _Search:
    def __init__(self, kit, netlist_text, corner, folder, high, period_hint, temperature):
        self.kit = kit
        self.netlist_text = netlist_text
        self.corner = corner
        self.folder = Path(folder)
        self.period_hint = period_hint
        self.temperature = temperature
        self.runs = []
        self.measured = None if period_hint is not None else (FIRST_PERIOD, high)

    def estimate(self, vdd):
        if self.measured is None:
            period = float(self.period_hint(vdd))
            if not (period > 0 and math.isfinite(period)):
                raise ValueError("period_hint(%g) gave %r, not a period in seconds" % (vdd, period))
        else:
            period, at = self.measured
            period *= (vdd / at) * math.exp((at - vdd) / SLOPE)
        return PERIOD_MARGIN * period

    def simulate(self, vdd, period):
        """The run at vdd with the given period, and whether it counted all the bench's edges."""
        name = "%02d_%.3fmV" % (len(self.runs), vdd * 1e3)
        for finer, suffix in ((1, ""), (FINER_STEP, "_finer")):
            deck, wanted = osc_deck(self.kit, self.corner, self.netlist_text, vdd, period, self.temperature,
                                    POINTS_PER_PERIOD * finer, PROBE_POINTS_PER_PERIOD * finer)
            folder = self.folder / (name + suffix)
            try:
                figures = ngspice.run(deck, folder, self.kit, expect=FIGURES)
                break
            except ngspice.SimulationError as error:
                if suffix or "Timestep too small" not in str(error):
                    raise
        if figures["oscillates"] not in (0.0, 1.0):
            raise ngspice.SimulationError("ngspice in %s printed oscillates = %g" % (folder, figures["oscillates"]))
        edges = figures["edges"]
        if edges not in range(wanted + 1):
            raise ngspice.SimulationError("ngspice in %s printed edges = %g, not a count from 0 to %d"
                                          % (folder, edges, wanted))
        run = Run(vdd, figures["swing_frac"], figures["freq_khz"], figures["iin_na"],
                  figures["oscillates"] == 1.0, period)
        self.runs.append(run)
        return run, edges == wanted

    def passes(self, vdd):
        # The last run decides, also when it still counted too few edges.
        period = self.estimate(vdd)
        for _ in range(1 + RERUNS):
            run, whole = self.simulate(vdd, period)
            if run.freq_khz > 0:
                self.measured = (1e-3 / run.freq_khz, vdd)
            if whole or run.swing_frac < DEAD_SWING:
                break
            period *= 2
        return run.passed

    def result(self, vdd, resolution, passed_at_low=False):
        return MinimumSupply(self.corner, vdd, resolution, passed_at_low, tuple(self.runs))


def minimum_supply(kit_name, netlist_text, corner, folder, low=0.04, high=0.20, steps=STEPS,
                   period_hint=None, temperature=27.0):
    """The lowest VIN at which the buffered clock swings at least 0.90 of VIN, to within
    (high - low) / 2**steps, or (UPPER - high) / 2**steps when the ring fails at high.
    period_hint(vdd), in seconds, is the period estimate until a run has measured one, in
    place of FIRST_PERIOD scaled from high; the margin applies to it as well."""
    if not 0 < low < high < UPPER:
        raise ValueError("need 0 < low < high < %g V, not low = %g, high = %g" % (UPPER, low, high))
    if steps < 1:
        raise ValueError("need at least one bisection step, not %d" % steps)
    kit = get_kit(kit_name)
    search = _Search(kit, netlist_text, corner, folder, high, period_hint, temperature)

    # bracket
    if search.passes(high):
        if search.passes(low):
            return search.result(low, (high - low) / 2 ** steps, passed_at_low=True)
        failing, passing = low, high
    else:
        if not search.passes(UPPER):
            return search.result(math.inf, (UPPER - high) / 2 ** steps)
        failing, passing = high, UPPER

    # bisect
    resolution = (passing - failing) / 2 ** steps
    for _ in range(steps):
        middle = (failing + passing) / 2
        if search.passes(middle):
            passing = middle
        else:
            failing = middle
    return search.result(passing, resolution)


def minimum_supplies(kit_name, netlist_text, corners, folder, workers=2, **options):
    """minimum_supply at each corner, one corner per thread and folder, as a dict by corner."""
    corners = list(corners)
    if len(set(corners)) != len(corners):
        raise ValueError("corners %s name a corner twice" % ", ".join(corners))
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner: pool.submit(minimum_supply, kit_name, netlist_text, corner, folder / corner, **options)
                   for corner in corners}
        try:
            return {corner: future.result() for corner, future in futures.items()}
        finally:
            # a failed corner stops the corners that have not started
            for future in futures.values():
                future.cancel()
