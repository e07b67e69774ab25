"""Prediction of the sizing faults on the chain model, before their entries are planted.

Each fault changes the joint design's sizes the way its patch will change the netlist. The chain
model runs the clean and the faulted design for the length of the pulse bench at every corner,
and a fault is predicted to bite where the clean chain meets the fault's row and the faulted one
fails it. A fault that fails only where the clean chain already fails shows nothing.
"""

import math
import multiprocessing
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

from . import chain, design, joint, netlist, pump
from .kits import CORNERS, get_kit

ROOT = design.ROOT

# the pulse bench's cap on the first pulse, and the lowest trip that the detector may take
TIME_TO_PULSE_S = 20e-3
TRIP_V = joint.TRIP_V
LOWEST_TRIP_V = 0.42
SWING_MIN = joint.SWING_MIN

FAULTS = ("flying_caps_tenth", "osc_pmos_eighth")
ROWS = {"flying_caps_tenth": "time_to_pulse", "osc_pmos_eighth": "osc_swing"}


class PredictionError(ValueError):
    pass


def faulted(fault, candidate):
    """The candidate with the fault's change of sizes."""
    if fault == "flying_caps_tenth":
        return replace(candidate, pump=replace(candidate.pump, flying_pf=candidate.pump.flying_pf / 10))
    if fault == "osc_pmos_eighth":
        def cut(sizes):
            parts = {part: replace(getattr(sizes, part), w=getattr(sizes, part).w / 8)
                     for part, device in design.STAGES[sizes.stage] if device == "pmos"}
            for name in design.BUFFER_STAGES:
                if getattr(sizes, name, None) is not None:
                    parts[name] = cut(getattr(sizes, name))
            return replace(sizes, **parts)
        return replace(candidate, ring=cut(candidate.ring), buffer=cut(candidate.buffer))
    raise PredictionError("no sizing fault %r (%s)" % (fault, ", ".join(FAULTS)))


@dataclass(frozen=True)
class Figures:
    """One design's figures at one corner over the pulse bench's length."""
    trip_ms: float
    lowest_trip_ms: float
    vcp_v: float
    swing: float


def figures(kit_name, candidate, corner, reading):
    """The figures of one design at one corner. The swing is read as the osc bench reads it,
    with reading = (skip_cycles, cap_s, trip_v) from joint.bench_reading."""
    skip_cycles, cap_s, bench_trip_v = reading
    ring_text = netlist.render("kick_ring", kit_name, ring=candidate.ring, buffer=candidate.buffer)
    model = chain.Chain(kit_name, ring_text, candidate.pump, corner)
    run = model.run(pump.chain_load(candidate.pump), TIME_TO_PULSE_S, TRIP_V)
    if run is None:
        return Figures(math.inf, math.inf, 0.0, 0.0)

    # Like the osc bench, a run without a whole cycle to read swings 0.
    try:
        swing = run.least_cycle_swing(skip_cycles, min(run.first_time(bench_trip_v), cap_s))
    except chain.ChainError:
        swing = 0.0
    return Figures(run.trip_s * 1e3, run.first_time(LOWEST_TRIP_V) * 1e3, run.final_vcp(), swing)


def meets(fault, item):
    """True where a design's figures meet the fault's row."""
    if fault == "flying_caps_tenth":
        return item.trip_ms <= TIME_TO_PULSE_S * 1e3
    if fault == "osc_pmos_eighth":
        return item.swing >= SWING_MIN
    raise PredictionError("no sizing fault %r (%s)" % (fault, ", ".join(FAULTS)))


def fails(fault, item):
    """True where a faulted design fails the fault's row. A pump that does not reach even the
    lowest trip fails time_to_pulse whatever trip the detector takes."""
    if fault == "flying_caps_tenth":
        return not item.lowest_trip_ms <= TIME_TO_PULSE_S * 1e3
    return not meets(fault, item)


@dataclass(frozen=True)
class Prediction:
    fault: str
    corner: str
    clean: Figures
    faulted: Figures

    @property
    def bites(self):
        return meets(self.fault, self.clean) and fails(self.fault, self.faulted)


def biting_corners(predictions, fault):
    return [item.corner for item in predictions if item.fault == fault and item.bites]


def _job(job):
    kit_name, candidate, corner, window = job
    return figures(kit_name, candidate, corner, window)


def predict(kit_name, candidate, workers=2):
    reading = joint.bench_reading()
    designs = [("clean", candidate)] + [(fault, faulted(fault, candidate)) for fault in FAULTS]
    work = [(kit_name, item, corner, reading) for _, item in designs for corner in CORNERS]
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        results = list(pool.map(_job, work))
    by_design = {name: dict(zip(CORNERS, results[index * len(CORNERS):(index + 1) * len(CORNERS)]))
                 for index, (name, _) in enumerate(designs)}
    return [Prediction(fault, corner, by_design["clean"][corner], by_design[fault][corner])
            for fault in FAULTS for corner in CORNERS]


def _ms(value):
    return "%.2f ms" % value if math.isfinite(value) else "not reached"


def page(kit_name, candidate, predictions, seconds, workers):
    skip_cycles, cap_s, bench_trip_v = joint.bench_reading()
    ordinals = ("first", "second", "third", "fourth", "fifth")
    first_read = ordinals[skip_cycles] if skip_cycles < len(ordinals) else "%dth" % (skip_cycles + 1)
    title = "Sizing faults predicted on %s" % {"sky130": "SKY130", "sg13g2": "SG13G2"}[kit_name]
    lines = [title, "=" * len(title), "",
             "Generated by ``kick fault-predict --kit %s --workers %d``, which took %.0f s. Do not edit it by hand."
             % (kit_name, workers, seconds), "",
             "The chain model runs the design of designs/%s.toml (%s) and each faulted copy for"
             % (kit_name, candidate.label()),
             "%g ms from 0 V on VCP at every corner. flying_caps_tenth cuts every flying capacitor tenfold and"
             % (1e3 * TIME_TO_PULSE_S),
             "osc_pmos_eighth cuts every PMOS of the ring and the buffer to an eighth of its width. A fault bites",
             "at a corner where the clean chain meets its row and the faulted one fails it. For time_to_pulse the",
             "clean chain must reach %.2f V within %g ms and the faulted one must not reach %.2f V, the lowest trip"
             % (TRIP_V, 1e3 * TIME_TO_PULSE_S, LOWEST_TRIP_V),
             "that the detector may take, in that time. For osc_swing the clock swing is the least swing of either",
             "phase over any single clock cycle, from the %s cycle until VCP reaches %.2f V or for %g ms, as the osc"
             % (first_read, bench_trip_v, cap_s * 1e3),
             "bench reads it under the pump. It is held to %.2f of VIN." % SWING_MIN, ""]
    for fault in FAULTS:
        corners = biting_corners(predictions, fault)
        lines.append("%s (row %s) is predicted to bite at %s." % (
            fault, ROWS[fault], ", ".join(corners) if corners else "no corner"))
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - fault", "     - corner", "     - clean time to %.2f V" % TRIP_V,
              "     - faulted time to %.2f V" % LOWEST_TRIP_V, "     - faulted VCP at %g ms" % (1e3 * TIME_TO_PULSE_S),
              "     - clean swing", "     - faulted swing", "     - bites"]
    for item in predictions:
        lines += ["   * - %s" % item.fault, "     - %s" % item.corner, "     - %s" % _ms(item.clean.trip_ms),
                  "     - %s" % _ms(item.faulted.lowest_trip_ms), "     - %.3f V" % item.faulted.vcp_v,
                  "     - %.3f" % item.clean.swing, "     - %.3f" % item.faulted.swing,
                  "     - %s" % ("yes" if item.bites else "no")]
    return "\n".join(lines) + "\n"


def main(kit_name, workers=2, out=print):
    kit = get_kit(kit_name)
    start = time.monotonic()
    path = joint.design_path(kit.name)
    _, ring_sizes, buffer_sizes, _ = design.load(kit.name, path)
    candidate = joint.Candidate(ring_sizes, buffer_sizes, design.load_pump(kit.name, path))
    predictions = predict(kit.name, candidate, workers)
    target = ROOT / "doc" / ("fault_prediction_%s.rst" % kit.name)
    target.write_text(page(kit.name, candidate, predictions, time.monotonic() - start, workers))
    for fault in FAULTS:
        corners = biting_corners(predictions, fault)
        out("%s: %s" % (fault, "bites at " + ", ".join(corners) if corners else "bites at no corner"))
    out("wrote %s" % target.relative_to(ROOT))
    return predictions
