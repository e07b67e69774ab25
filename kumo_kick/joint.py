"""Ring, buffer and pump sized together on the chain model.

Every candidate on a grid of buffers (output-stage fingers and taper) and pumps is first run at
sf and fs, the corners where the buffer's pull-up and pull-down are weakest under the pump, and
the candidates that come closest to the clock swing there are run at all five corners. At each
corner a candidate is held to the time VCP takes to reach the trip, the pump's open-circuit
output with the loaded clock, the loaded clock swing over the osc bench's window and the input
current, and once to the capacitor area. The page names the figure that binds at each corner.
"""

import math
import multiprocessing
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

from . import chain, design, netlist, pump, pump_size
from .kits import CORNERS, get_kit

ROOT = design.ROOT
OSC_BENCH = ROOT / "benches" / "osc_pump.sp"

TRIP_V = pump_size.TRIP_V
FIRST_PULSE_S = pump_size.FIRST_PULSE_S
OPEN_CIRCUIT_V = pump_size.OPEN_CIRCUIT_V
SWING_MIN = 0.90
CURRENT_NA = 1000.0
CAPACITOR_AREA_UM2 = pump_size.AREA_UM2 - pump_size.BESIDE_CAPACITORS_UM2

# corners of the first pass, and how many candidates go on to all five
SCREEN_CORNERS = ("sf", "fs")
KEPT = 6

# buffer output stages: (PMOS and feedback fingers, NMOS fingers, taper)
BUFFERS = ((6, 36, 1), (12, 36, 2), (24, 54, 2), (24, 72, 3), (36, 72, 3), (48, 108, 3))

# pumps of the committed transfer stage: (stages, flying pF, transfer fingers, hold pF)
PUMPS = ((8, 2.0, 8, 2.0), (8, 3.0, 8, 2.0), (8, 5.0, 8, 5.0), (12, 2.0, 8, 2.0), (12, 3.0, 16, 2.0),
         (8, 3.0, 16, 2.0))


class JointError(ValueError):
    pass


def osc_window(path=OSC_BENCH):
    """The late window of the osc bench under the pump, in seconds, from its period default:
    three periods to settle and three to read."""
    text = path.read_text()
    match = re.search(r"^\.param\s+period\s*=\s*([0-9.]+)(m|u)?\s*$", text, re.MULTILINE)
    if not match:
        raise JointError("%s has no period default that we can read" % path)
    period = float(match.group(1)) * {"m": 1e-3, "u": 1e-6, None: 1.0}[match.group(2)]
    return 3 * period, 6 * period


@dataclass(frozen=True)
class Candidate:
    ring: design.RingSizes
    buffer: design.StageSizes
    pump: design.PumpSizes

    def label(self):
        b, p = self.buffer, self.pump
        return "buffer p %d n %d taper %d, pump %d x %g pF, %d fingers, hold %g pF" % (
            b.pmos.fingers, b.nmos.fingers, b.taper, p.stages, p.flying_pf,
            p.devices()[pump_size_part(p)].fingers, p.hold_pf)


def pump_size_part(pump_sizes):
    return next(iter(pump_sizes.devices()))


@dataclass(frozen=True)
class CornerResult:
    corner: str
    freq_khz: float
    ck_high_v: float
    ck_low_v: float
    swing: float
    trip_ms: float
    vcp_v: float
    open_circuit_v: float
    iin_na: float

    def margins(self):
        """Each figure's margin as a share of its limit, negative where it misses."""
        return {
            "time to the trip": 1 - self.trip_ms / (FIRST_PULSE_S * 1e3),
            "open-circuit output": self.open_circuit_v / OPEN_CIRCUIT_V - 1,
            "clock swing": self.swing / SWING_MIN - 1,
            "input current": 1 - self.iin_na / CURRENT_NA,
        }

    def binding(self):
        """The figure with the least margin, the one that binds at this corner."""
        margins = self.margins()
        for name, value in margins.items():
            if math.isnan(value):
                raise JointError("the %s figure at %s is not a number" % (name, self.corner))
        return min(margins, key=margins.get)

    def missed(self):
        return [name for name, value in self.margins().items() if value < 0]


@dataclass(frozen=True)
class Outcome:
    candidate: Candidate
    area_um2: float
    corners: tuple

    def missed(self):
        found = ["%s at %s" % (name, item.corner) for item in self.corners for name in item.missed()]
        if self.area_um2 > CAPACITOR_AREA_UM2:
            found.append("capacitor area")
        return found

    def swing_misses(self):
        return sum(1 for item in self.corners if item.swing < SWING_MIN)

    def least_swing(self):
        return min(item.swing for item in self.corners)

    def worst_trip_ms(self):
        return max(item.trip_ms for item in self.corners)

    def least_vcp(self):
        return min(item.vcp_v for item in self.corners)


def rank(outcome):
    """Sort key: the signed-off swing first, then the fewest misses, the earliest worst time to
    the trip, the highest lowest VCP and the least area."""
    return (outcome.swing_misses(), -min(outcome.least_swing(), SWING_MIN), len(outcome.missed()),
            outcome.worst_trip_ms(), -outcome.least_vcp(), outcome.area_um2)


def best(outcomes):
    """The outcome that ranks first; None for none."""
    found = None
    for item in outcomes:
        if found is None or rank(item) < rank(found):
            found = item
    return found


def evaluate_corner(kit_name, candidate, corner, window):
    ring_text = netlist.render("kick_ring", kit_name, ring=candidate.ring, buffer=candidate.buffer)
    model = chain.Chain(kit_name, ring_text, candidate.pump, corner)
    run = model.run(pump.chain_load(candidate.pump), max(FIRST_PULSE_S, window[1]), TRIP_V)
    if run is None:
        return CornerResult(corner, 0.0, 0.0, 0.0, 0.0, math.inf, 0.0, model.pump.vin, model.ring_current_a * 1e9)
    ck_high, ck_low, _, _ = run.levels(*window)
    swing = run.swing(*window)
    open_circuit = model.pump.open_circuit(pump.Clock(run.freq_hz, swing * model.vin))
    last = run.times >= run.times[-1] - 1.0 / run.freq_hz
    return CornerResult(corner, run.freq_hz / 1e3, ck_high, ck_low, swing, run.trip_s * 1e3,
                        float(run.vcp[last].mean()), open_circuit, run.input_current_a() * 1e9)


def _corner_job(job):
    return evaluate_corner(*job)


def candidates(kit_name):
    _, ring_sizes, buffer_sizes, _ = design.load(kit_name)
    committed = design.load_pump(kit_name)
    part = pump_size_part(committed)
    for pmos_fingers, nmos_fingers, taper in BUFFERS:
        buffer = replace(buffer_sizes, taper=taper, pmos=replace(buffer_sizes.pmos, fingers=pmos_fingers),
                         nmos=replace(buffer_sizes.nmos, fingers=nmos_fingers),
                         feedback=replace(buffer_sizes.feedback, fingers=pmos_fingers))
        for stages, flying, fingers, hold in PUMPS:
            sized = replace(committed, stages=stages, flying_pf=flying, hold_pf=hold,
                            **{part: replace(getattr(committed, part), fingers=fingers)})
            yield Candidate(ring_sizes, buffer, sized)


def outcome_of(kit_name, candidate, results):
    return Outcome(candidate, pump.capacitor_area_um2(get_kit(kit_name), candidate.pump), tuple(results))


def search(kit_name, pool, window):
    """Screened outcomes at sf and fs, and the kept candidates' outcomes at every corner."""
    grid = list(candidates(kit_name))
    jobs = [(kit_name, item, corner, window) for item in grid for corner in SCREEN_CORNERS]
    results = list(pool.map(_corner_job, jobs))
    count = len(SCREEN_CORNERS)
    screened = [outcome_of(kit_name, item, results[index * count:(index + 1) * count])
                for index, item in enumerate(grid)]
    kept = sorted(screened, key=rank)[:KEPT]
    jobs = [(kit_name, item.candidate, corner, window) for item in kept for corner in CORNERS]
    results = list(pool.map(_corner_job, jobs))
    full = [outcome_of(kit_name, item.candidate, results[index * len(CORNERS):(index + 1) * len(CORNERS)])
            for index, item in enumerate(kept)]
    return screened, full


def _ms(value):
    return "%.2f ms" % value if math.isfinite(value) else "not reached"


def page(kit_name, chosen, screened, full, window, seconds, workers):
    title = "Ring, buffer and pump sized together on %s" % {"sky130": "SKY130", "sg13g2": "SG13G2"}[kit_name]
    lines = [title, "=" * len(title), "",
             "Generated by ``kick joint --kit %s --workers %d``, which took %.0f s. Do not edit it by hand."
             % (kit_name, workers, seconds), "",
             "Each candidate keeps the committed ring and varies the buffer's output stages and the pump. The chain",
             "model runs the ring, every buffer stage and every pump node together from 0 V on VCP, with the hold",
             "capacitor and the 10 pF gate on VCP. A corner meets its figures when VCP reaches %.2f V within %g ms,"
             % (TRIP_V, FIRST_PULSE_S * 1e3),
             "the open-circuit output with the loaded clock is at least %.2f V, the loaded clock swings at least"
             % OPEN_CIRCUIT_V,
             "%.2f of VIN from %.1f to %.1f ms (the osc bench's window) and the input current is at most %.0f nA."
             % (SWING_MIN, window[0] * 1e3, window[1] * 1e3, CURRENT_NA),
             "The capacitors must fit in %.0f um2. We ran %d candidates at %s and the %d that came closest to the"
             % (CAPACITOR_AREA_UM2, len(screened), " and ".join(SCREEN_CORNERS), len(full)),
             "swing there at all five corners. The candidates rank by the clock swing first, because it is a",
             "signed-off row, then by the fewest figures missed and the earliest worst time to the trip.", ""]
    missed = chosen.missed()
    if missed:
        lines += ["No candidate meets every figure. The one that ranks first misses %s." % "; ".join(missed), ""]
    lines += ["It is %s, with %.0f um2 of capacitors. Its sizes are written to designs/%s_joint.toml."
              % (chosen.candidate.label(), chosen.area_um2, kit_name), "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - clock", "     - ck high", "     - ck low", "     - swing",
              "     - time to %.2f V" % TRIP_V, "     - VCP at the end", "     - open circuit", "     - input current",
              "     - binds"]
    for item in chosen.corners:
        lines += ["   * - %s" % item.corner, "     - %.3g kHz" % item.freq_khz, "     - %.3f V" % item.ck_high_v,
                  "     - %.3f V" % item.ck_low_v, "     - %.3f" % item.swing, "     - %s" % _ms(item.trip_ms),
                  "     - %.3f V" % item.vcp_v, "     - %.3f V" % item.open_circuit_v, "     - %.0f nA" % item.iin_na,
                  "     - %s" % item.binding()]
    lines += ["", "All candidates run at every corner, by rank:", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - candidate", "     - least swing", "     - corners below 0.90", "     - worst time to the trip",
              "     - lowest VCP", "     - figures missed"]
    for item in sorted(full, key=rank):
        lines += ["   * - %s" % item.candidate.label(), "     - %.3f" % item.least_swing(),
                  "     - %d" % item.swing_misses(), "     - %s" % _ms(item.worst_trip_ms()),
                  "     - %.3f V" % item.least_vcp(), "     - %d" % len(item.missed())]
    lines += ["", "First pass at %s, by rank:" % " and ".join(SCREEN_CORNERS), "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - candidate"] + ["     - swing at %s" % corner for corner in SCREEN_CORNERS] + \
             ["     - input current at %s" % corner for corner in SCREEN_CORNERS]
    for item in sorted(screened, key=rank):
        lines += ["   * - %s" % item.candidate.label()] + ["     - %.3f" % c.swing for c in item.corners] + \
                 ["     - %.0f nA" % c.iin_na for c in item.corners]
    return "\n".join(lines) + "\n"


def design_path(kit_name):
    return design.DESIGNS / ("%s_joint.toml" % kit_name)


def write_design(kit_name, candidate):
    """The chosen ring, buffer and pump into designs/KIT_joint.toml."""
    header = ["Sizes of the start-up chain on %s that `kick joint --kit %s` chose on the chain model, in microns."
              % ({"sky130": "SKY130", "sg13g2": "SG13G2"}[kit_name], kit_name),
              "Widths are per finger. Written by kumo_kick.joint with doc/joint_%s.rst." % kit_name,
              "designs/%s.toml keeps the signed-off sizes until the osc bench under the pump signs these off." % kit_name]
    design_path(kit_name).write_text(design.text(kit_name, candidate.ring, candidate.buffer, header, candidate.pump))


def main(kit_name, workers=2, out=print):
    kit = get_kit(kit_name)
    start = time.monotonic()
    window = osc_window()
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        screened, full = search(kit.name, pool, window)
    chosen = best(full)
    path = ROOT / "doc" / ("joint_%s.rst" % kit.name)
    path.write_text(page(kit.name, chosen, screened, full, window, time.monotonic() - start, workers))
    write_design(kit.name, chosen.candidate)
    out("%s: %s" % (kit.name, chosen.candidate.label()))
    for item in chosen.corners:
        out("  %-3s clock %.3g kHz swing %.3f trip %s VCP %.3f V open %.3f V iin %.0f nA binds: %s"
            % (item.corner, item.freq_khz, item.swing, _ms(item.trip_ms), item.vcp_v, item.open_circuit_v,
               item.iin_na, item.binding()))
    out("wrote %s" % path.relative_to(ROOT))
    return chosen
