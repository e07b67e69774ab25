"""Pump sizes chosen on the pump model, on the base design of the pump model's acceptance.

Every candidate on a grid of stage counts, flying and hold capacitances and transfer widths is
held to the first-pulse time, the open-circuit output and the capacitor area at every corner,
with the clock that the ring model predicts there for the base design's ring. Of those that meet
all three, we take the one whose slowest corner reaches the trip first and write it to
designs/KIT.toml, except on a kit whose design file the joint search sizes. Where none does, the
page names the corner and figure that bind and the clock that corner would need.
"""

import math
import multiprocessing
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import design, pump, pump_acceptance
from .kits import CORNERS, get_kit

ROOT = design.ROOT

# the top of the detector's target trip over the corners at 200 mV
TRIP_V = 0.52
FIRST_PULSE_S = 15e-3
OPEN_CIRCUIT_V = 0.65

# The ring, the detector and their wiring take this much of the 50000 um2 beside the capacitors.
AREA_UM2 = 50000.0
BESIDE_CAPACITORS_UM2 = 10000.0

# the detector's share of the pump current at the trip
DETECTOR_SHARE = 0.1

STAGES = (6, 8, 10, 12)
FLYING_PF = (3.0, 5.0, 8.0)
HOLD_PF = (2.0, 5.0)
FINGERS = (8, 16)

# Kits whose design file takes the ring, buffer and pump of the joint search. pump-size writes no
# design file there.
JOINT_SIZED = ("sky130",)


@dataclass(frozen=True)
class CornerResult:
    corner: str
    freq_khz: float
    swing_v: float
    open_circuit_v: float
    first_pulse_ms: float
    current_at_trip_na: float

    @property
    def budget_na(self):
        return DETECTOR_SHARE * self.current_at_trip_na


@dataclass(frozen=True)
class Outcome:
    sizes: design.PumpSizes
    area_um2: float
    corners: tuple

    def missed(self):
        found = []
        for item in self.corners:
            if not item.first_pulse_ms <= FIRST_PULSE_S * 1e3:
                found.append("first pulse at %s %s" % (item.corner, _ms(item.first_pulse_ms)))
            if not item.open_circuit_v >= OPEN_CIRCUIT_V:
                found.append("open circuit at %s %.3f V" % (item.corner, item.open_circuit_v))
        if self.area_um2 > AREA_UM2 - BESIDE_CAPACITORS_UM2:
            found.append("capacitor area %.0f um2" % self.area_um2)
        return found

    @property
    def worst_first_pulse_ms(self):
        return max(item.first_pulse_ms for item in self.corners)


def _ms(value):
    return "%.2f ms" % value if math.isfinite(value) else "never"


def label(sizes):
    part, device = next(iter(sizes.devices().items()))
    return "%d x %g pF, hold %g pF, %s %d x %g/%g um" % (sizes.stages, sizes.flying_pf, sizes.hold_pf, part.upper(),
                                                          device.fingers, device.w, device.l)


def evaluate(kit_name, sizes, clocks, root=None):
    kit = get_kit(kit_name)
    results = []
    for corner in CORNERS:
        clock = clocks[corner]
        model = pump.corner_pump(kit.name, sizes, corner, pump_acceptance.VIN, root)
        load = pump.chain_load(sizes)
        open_circuit = model.open_circuit(clock)
        if open_circuit > TRIP_V:
            periods = int(math.ceil(2 * FIRST_PULSE_S * clock.freq_hz)) + 1
            first = model.first_pulse(clock, load, TRIP_V, periods) * 1e3
            current = model.current_at(clock, TRIP_V) * 1e9
        else:
            first, current = math.inf, 0.0
        results.append(CornerResult(corner, clock.freq_hz / 1e3, clock.swing_v, open_circuit, first, current))
    return Outcome(sizes, pump.capacitor_area_um2(kit, sizes), tuple(results))


def _evaluate_job(job):
    return evaluate(*job)


def clocks(kit_name):
    return {corner: pump_acceptance.ring_clock(kit_name, corner) for corner in CORNERS}


def grid(kit_name):
    """Pumps of the base design's transfer stage and device on the grid of sizes."""
    base = design.load_pump(kit_name, pump_acceptance.base_design(kit_name))
    for stages in STAGES:
        for flying in FLYING_PF:
            for hold in HOLD_PF:
                for fingers in FINGERS:
                    devices = {part: replace(size, fingers=fingers) for part, size in base.devices().items()}
                    yield replace(base, stages=stages, flying_pf=flying, hold_pf=hold, **devices)


def best(outcomes):
    """The outcome that meets every constraint with the earliest worst first pulse, then the least
    area; None where none meets them."""
    found = None
    for item in outcomes:
        if item.missed():
            continue
        key = (item.worst_first_pulse_ms, item.area_um2)
        if found is None or key < (found.worst_first_pulse_ms, found.area_um2):
            found = item
    return found


def closest(outcomes):
    """Among the outcomes whose area fits, the one that misses the fewest figures, then reaches the
    trip first at its slowest corner, then holds the highest open-circuit output at its lowest."""
    fitting = [item for item in outcomes if item.area_um2 <= AREA_UM2 - BESIDE_CAPACITORS_UM2]

    def key(item):
        return (len(item.missed()), item.worst_first_pulse_ms, -min(corner.open_circuit_v for corner in item.corners))

    found = None
    for item in fitting:
        if found is None or key(item) < key(found):
            found = item
    return found


def needed_clock_khz(kit_name, outcome, root=None):
    """Per corner, the least clock, as a multiple of the ring's, at which the outcome's sizes
    reach the trip within the first-pulse time, by doubling then bisection; inf where no clock
    up to 64 times the ring's does."""
    needed = {}
    for item in outcome.corners:
        model = pump.corner_pump(kit_name, outcome.sizes, item.corner, pump_acceptance.VIN, root)
        load = pump.chain_load(outcome.sizes)

        def meets(factor):
            clock = pump.Clock(item.freq_khz * 1e3 * factor, item.swing_v)
            periods = int(math.ceil(FIRST_PULSE_S * clock.freq_hz)) + 1
            return model.first_pulse(clock, load, TRIP_V, periods) <= FIRST_PULSE_S

        if meets(1.0):
            needed[item.corner] = item.freq_khz
            continue
        high = 2.0
        while not meets(high):
            high *= 2
            if high > 64:
                break
        if high > 64:
            needed[item.corner] = math.inf
            continue
        low = high / 2
        for _ in range(6):
            middle = math.sqrt(low * high)
            if meets(middle):
                high = middle
            else:
                low = middle
        needed[item.corner] = item.freq_khz * high
    return needed


def page(kit_name, outcome, chosen, needed, searched, seconds, workers):
    kit_title = {"sky130": "SKY130", "sg13g2": "SG13G2"}[kit_name]
    title = "Pump sizes on %s" % kit_title
    written = kit_name not in JOINT_SIZED
    lines = [title, "=" * len(title), "",
             "Generated by ``kick pump-size --kit %s --workers %d``, which took %.0f s. Do not edit it by hand."
             % (kit_name, workers, seconds), "",
             "We held %d pumps with the transfer stage of designs/%s, %s,"
             % (searched, pump_acceptance.BASE_DESIGNS[kit_name], outcome.sizes.transfer),
             "to three figures at every corner, on the pump model with the clock that the ring model predicts",
             "for that design's kick_ring with the ring bench's 1 pF on each phase. The first pulse is the time",
             "VCP takes from 0 V to %.2f V, loaded by the hold capacitor and the 10 pF gate, and must be at most"
             % TRIP_V,
             "%g ms. The open-circuit output must be at least %.2f V. The flying and hold capacitors must fit in"
             % (FIRST_PULSE_S * 1e3, OPEN_CIRCUIT_V),
             "%.0f um2, which leaves %.0f um2 of the block's %.0f um2 for the ring, the detector and their"
             % (AREA_UM2 - BESIDE_CAPACITORS_UM2, BESIDE_CAPACITORS_UM2, AREA_UM2),
             "wiring. The detector's budget is a tenth of the modelled pump current at the trip.", ""]
    if chosen is not None and written:
        lines += ["The sizes below meet all three at every corner and are written to designs/%s.toml." % kit_name]
    elif chosen is not None:
        lines += ["The sizes below meet all three at every corner."]
    elif written:
        lines += ["No pump on the grid meets all three at every corner, so designs/%s.toml keeps its pump." % kit_name]
    else:
        lines += ["No pump on the grid meets all three at every corner."]
    if not written:
        lines += ["On %s designs/%s.toml holds the sizes of the joint search, so ``kick pump-size`` writes no"
                  % (kit_title, kit_name), "design file."]
    if chosen is None:
        lines += ["The table gives the pump whose slowest corner came closest, which misses %s."
                  % "; ".join(outcome.missed())]
    lines += ["", "The pump is %s, with %.0f um2 of capacitors." % (label(outcome.sizes), outcome.area_um2), "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - ring clock", "     - clock swing", "     - open circuit",
              "     - first pulse", "     - current at the trip", "     - detector budget", "     - clock needed"]
    for item in outcome.corners:
        lines += ["   * - %s" % item.corner, "     - %.3g kHz" % item.freq_khz, "     - %.3f V" % item.swing_v,
                  "     - %.3f V" % item.open_circuit_v, "     - %s" % _ms(item.first_pulse_ms),
                  "     - %.3g nA" % item.current_at_trip_na, "     - %.3g nA" % item.budget_na,
                  "     - %s" % ("%.3g kHz" % needed[item.corner] if math.isfinite(needed[item.corner]) else "none")]
    lines += ["", "The last column is the least clock at which these sizes reach the trip within %g ms, and so the"
              % (FIRST_PULSE_S * 1e3),
              "ring search's frequency bound at that corner for this pump. The ring model's clock is that of an",
              "unloaded buffer. Under the pump the buffer's swing falls, most at sf, so these first-pulse times",
              "are a lower bound until the buffer is modelled under the pump's load."]
    return "\n".join(lines) + "\n"


def write_design(kit_name, sizes, designs=design.DESIGNS):
    """The chosen pump into the [pump] tables of designs/KIT.toml, keeping its ring, buffer and
    header; None on a kit whose design file the joint search sizes."""
    kit = get_kit(kit_name)
    if kit.name in JOINT_SIZED:
        return None
    path = Path(designs) / ("%s.toml" % kit.name)
    _, ring_sizes, buffer_sizes, _ = design.load(kit.name, path)
    header = [line[2:] for line in path.read_text().splitlines() if line.startswith("# ")]
    note = "The [pump] tables are written by kumo_kick.pump_size with `kick pump-size`."
    if note not in header:
        header.append(note)
    path.write_text(design.text(kit.name, ring_sizes, buffer_sizes, header, sizes))
    return path


def main(kit_name, workers=2, out=print):
    kit = get_kit(kit_name)
    start = time.monotonic()
    ring = clocks(kit.name)
    candidates = list(grid(kit.name))
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        outcomes = list(pool.map(_evaluate_job, [(kit.name, sizes, ring) for sizes in candidates]))
    chosen = best(outcomes)
    shown = chosen or closest(outcomes)
    if shown is None:
        raise pump.PumpError("no pump on the grid fits the capacitor area")
    needed = needed_clock_khz(kit.name, shown)
    path = ROOT / "doc" / ("pump_size_%s.rst" % kit.name)
    path.write_text(page(kit.name, shown, chosen, needed, len(candidates), time.monotonic() - start, workers))
    written = write_design(kit.name, chosen.sizes) if chosen is not None else None
    out("%s: %s, %s" % (kit.name, "chose" if chosen else "none meets every figure; closest", label(shown.sizes)))
    for item in shown.corners:
        out("  %-3s clock %.3g kHz first pulse %s open circuit %.3f V budget %.3g nA needs %s kHz"
            % (item.corner, item.freq_khz, _ms(item.first_pulse_ms), item.open_circuit_v, item.budget_na,
               "%.3g" % needed[item.corner]))
    out("wrote %s" % Path(path).relative_to(ROOT))
    if written is not None:
        out("wrote %s" % written.relative_to(ROOT))
    return 0
