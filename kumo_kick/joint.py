"""Ring, buffer and pump sized together on the chain model.

Every candidate on a grid of rings, buffers and pumps is first run at sf and fs, the corners
where the buffer's pull-up and pull-down are weakest under the pump, and the candidates that come
closest there are run at all five corners. At each corner a candidate is held to the time VCP
takes to reach the trip, the pump's open-circuit output with the loaded clock, the loaded clock
swing over a late window of its charging and the input current, and once to the capacitor area. At the
datasheet's greatest VIN it is held to the open-circuit output against the rating of the
devices on VCP, and to VCP one detector delay after the trip. The page names the figure that
binds at each corner.
"""

import math
import multiprocessing
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

from . import chain, design, netlist, pump, pump_size, switched
from .kits import CORNERS, get_kit

ROOT = design.ROOT
OSC_BENCH = ROOT / "benches" / "osc.sp"

TRIP_V = pump_size.TRIP_V
FIRST_PULSE_S = pump_size.FIRST_PULSE_S
OPEN_CIRCUIT_V = pump_size.OPEN_CIRCUIT_V
SWING_MIN = 0.90
CURRENT_NA = 1000.0
CAPACITOR_AREA_UM2 = pump_size.AREA_UM2 - pump_size.BESIDE_CAPACITORS_UM2

EARLY_TRIP_V = 0.45

# The datasheet's greatest VIN, the rating of the 01v8 devices on VCP, VG and PHI, and the
# highest that PHI may start a pulse from.
HIGH_VIN = 0.4
RATING_V = 1.8
PULSE_TOP_V = 0.65

# At 400 mV the detector, powered from VCP, must turn VG on within this time of VCP crossing
# its trip. A detector whose bias follows the clock, at 100 pA at 200 mV and a hundred times
# that at 400 mV, moves two 20 fF nodes through 0.25 V in about 1 us.
DETECTOR_DELAY_S = 1e-6

# the 400 mV run stops at the trip, or after this many periods of the fastest ring
HIGH_VIN_PERIODS = 4000

# corners of the first pass, and how many candidates go on to all five
SCREEN_CORNERS = ("sf", "fs")
KEPT = 8

# rings: (pull-down length in um, pull-up and feedback fingers)
RINGS = ((1.0, 1), (1.0, 2), (1.0, 3), (0.5, 1), (0.5, 2), (0.5, 3))

# buffer output stages: (PMOS and feedback fingers, NMOS fingers, taper)
BUFFERS = ((48, 108, 3), (56, 108, 3), (64, 108, 3), (48, 144, 3))

# Switched pumps: (stage type, stages, flying pF, NMOS switch fingers, PMOS switch (fingers,
# L), NMOS diode fingers). Switch and diode fingers are 10/0.5 um, the PMOS 3.36 um wide.
SWITCHED_PUMPS = tuple(
    ("complementary", stages, flying, nmos, pmos, diode)
    for stages, flying in ((3, 5.0), (3, 8.0), (3, 12.0), (4, 5.0), (4, 8.0))
    for nmos in (8, 16) for pmos in ((1, 2.0), (1, 1.0)) for diode in (8,)
) + (("cross_coupled", 3, 8.0, 8, (8, 0.5), 0), ("cross_coupled", 3, 8.0, 8, (1, 2.0), 0))
HOLD_PF = 2.0
SWITCH = design.Size(10.0, 0.5, 8)
PMOS_WIDTH_UM = 3.36


class JointError(ValueError):
    pass


def _bench_value(text, name, path):
    match = re.findall(r"^\.param\s+%s\s*=\s*([0-9.]+)(m|u)?\s*$" % name, text, re.MULTILINE)
    if len(match) != 1:
        raise JointError("%s has no single %s default that we can read" % (path, name))
    number, suffix = match[0]
    return float(number) * {"m": 1e-3, "u": 1e-6, "": 1.0}[suffix]


def osc_window(path=OSC_BENCH):
    """The late window over which the clock levels are read, in seconds: from three to six
    periods of the slowest corner, whose period is the osc bench's period default. The osc bench
    itself reads an earlier window, where the pump draws more."""
    period = _bench_value(path.read_text(), "period", path)
    return 3 * period, 6 * period


def bench_reading(path=OSC_BENCH):
    """How the osc bench reads the clock at 200 mV, from its defaults: the cycles that it skips
    before it reads, the cap in seconds on its run and the VCP trip in volts where it stops."""
    text = path.read_text()
    skip_cycles = _bench_value(text, "skip_cycles", path)
    cap = _bench_value(text, "charging", path)
    trip = _bench_value(text, "trip", path)
    if not skip_cycles == int(skip_cycles):
        raise JointError("%s: skip_cycles = %g is not a whole count" % (path, skip_cycles))
    if not (cap > 0 and trip > 0):
        raise JointError("%s: the cap of %g s and the trip of %g V must both be positive" % (path, cap, trip))
    return int(skip_cycles), cap, trip


@dataclass(frozen=True)
class Candidate:
    ring: design.RingSizes
    buffer: design.StageSizes
    pump: design.PumpSizes

    def label(self):
        b, p = self.buffer, self.pump
        ring = "ring n L %g p %d, " % (self.ring.nmos.l, self.ring.pmos.fingers)
        if b.driver is None and b.opposite is None:
            buffer = "buffer p %d n %d taper %d" % (b.pmos.fingers, b.nmos.fingers, b.taper)
        else:
            stages = (("b1", b.tapered()), ("b2", b), ("b3", b.ckb_stage())) if b.driven else (("b1", b), ("b2", b.ckb_stage()))
            buffer = "buffer " + " ".join("%s p %d n %d" % (name, sizes.pmos.fingers, sizes.nmos.fingers)
                                          for name, sizes in stages)
        if p.transfer in switched.STAGES:
            parts = "n %d x %g/%g, p %d x %g/%g" % (p.nmos.fingers, p.nmos.w, p.nmos.l, p.pmos.fingers, p.pmos.w, p.pmos.l)
            if p.diode is not None:
                parts += ", diode %d x %g/%g" % (p.diode.fingers, p.diode.w, p.diode.l)
            return "%s%s, %s pump %d x 2 x %g pF, %s, hold %g pF" % (
                ring, buffer, p.transfer.replace("_", "-"), p.stages, p.flying_pf, parts, p.hold_pf)
        return "%s%s, pump %d x %g pF, %d fingers, hold %g pF" % (
            ring, buffer, p.stages, p.flying_pf, p.devices()[pump_size_part(p)].fingers, p.hold_pf)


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
    early_ms: float = math.inf
    high_open_circuit_v: float = None
    high_peak_v: float = None

    def margins(self):
        """Each figure's margin as a share of its limit, negative where it misses. The 400 mV
        figures count once they are run."""
        found = {
            "time to the trip": 1 - self.trip_ms / (FIRST_PULSE_S * 1e3),
            "open-circuit output": self.open_circuit_v / OPEN_CIRCUIT_V - 1,
            "clock swing": self.swing / SWING_MIN - 1,
            "input current": 1 - self.iin_na / CURRENT_NA,
        }
        if self.high_open_circuit_v is not None:
            found["open-circuit output at 400 mV"] = 1 - self.high_open_circuit_v / RATING_V
        if self.high_peak_v is not None:
            found["trip and overshoot at 400 mV"] = 1 - self.high_peak_v / PULSE_TOP_V
        return found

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

    def trip_misses(self):
        return sum(1 for item in self.corners if "time to the trip" in item.missed())

    def worst_trip_ms(self):
        return max(item.trip_ms for item in self.corners)

    def least_vcp(self):
        return min(item.vcp_v for item in self.corners)


def rank(outcome):
    """Sort key: the signed-off swing first, then the fewest corners that miss the time to the
    trip, the highest lowest VCP at the end of the run, the fewest misses of any figure, the
    earliest worst time to the trip and the least area."""
    return (outcome.swing_misses(), -min(outcome.least_swing(), SWING_MIN), outcome.trip_misses(),
            -outcome.least_vcp(), len(outcome.missed()), outcome.worst_trip_ms(), outcome.area_um2)


def best(outcomes):
    """The outcome that ranks first; None for none."""
    found = None
    for item in outcomes:
        if found is None or rank(item) < rank(found):
            found = item
    return found


def evaluate_corner(kit_name, candidate, corner, window, high_vin=False):
    """The figures of one candidate at one corner. high_vin adds the 400 mV figures, which the
    first pass leaves out."""
    ring_text = netlist.render("kick_ring", kit_name, ring=candidate.ring, buffer=candidate.buffer)
    model = chain.Chain(kit_name, ring_text, candidate.pump, corner)
    run = model.run(pump.chain_load(candidate.pump), max(FIRST_PULSE_S, window[1]), TRIP_V)
    if run is None:
        return CornerResult(corner, 0.0, 0.0, 0.0, 0.0, math.inf, 0.0, model.vin, model.ring_current_a * 1e9)
    ck_high, ck_low, _, _ = run.levels(*window)
    swing = run.swing(*window)
    # The first pass leaves out a switched pump's open-circuit run, which costs the most.
    open_circuit = math.nan if model.switched and not high_vin else _open_circuit(model, swing * model.vin)
    high = {}
    if high_vin:
        high = dict(zip(("high_open_circuit_v", "high_peak_v"), high_vin_figures(kit_name, ring_text, candidate.pump, corner)))
    return CornerResult(corner, run.freq_hz / 1e3, ck_high, ck_low, swing, run.trip_s * 1e3,
                        run.final_vcp(), open_circuit, run.input_current_a() * 1e9,
                        run.first_time(EARLY_TRIP_V) * 1e3, **high)


def _open_circuit(model, swing_v):
    """The open-circuit output of a chain's pump: a switched pump's from a run of the chain, and a
    Dickson pump's from the stage equation with the clock's frequency and the given swing."""
    if model.switched:
        return chain.open_circuit(model)
    return model.pump.open_circuit(pump.Clock(model.freq_hz, swing_v))


def high_vin_figures(kit_name, ring_text, pump_sizes, corner):
    """At 400 mV, the open-circuit output and VCP one detector delay after it crosses the trip,
    or the open-circuit output where VCP never gets there."""
    model = chain.Chain(kit_name, ring_text, pump_sizes, corner, vin=HIGH_VIN)
    if not model.freq_hz > 0:
        raise JointError("the ring does not run at %s and %g V" % (corner, HIGH_VIN))
    open_circuit = _open_circuit(model, HIGH_VIN)
    run = model.run(pump.chain_load(pump_sizes), HIGH_VIN_PERIODS * model.period_s, TRIP_V,
                    stop_at_trip=True, after_trip_s=DETECTOR_DELAY_S)
    if not math.isfinite(run.trip_s):
        return open_circuit, open_circuit
    return open_circuit, run.vcp_at(run.trip_s + DETECTOR_DELAY_S)


def _corner_job(job):
    return evaluate_corner(*job)


def switched_pump(stage, stages, flying, nmos_fingers, pmos, diode_fingers):
    pmos_fingers, pmos_length = pmos
    return design.PumpSizes(stage, stages, flying, HOLD_PF, nmos=replace(SWITCH, fingers=nmos_fingers),
                            pmos=design.Size(PMOS_WIDTH_UM, pmos_length, pmos_fingers),
                            diode=replace(SWITCH, fingers=diode_fingers) if stage == "complementary" else None)


def candidates(kit_name):
    _, ring_sizes, buffer_sizes, _ = design.load(kit_name, pick_path(kit_name))
    for length, fingers in RINGS:
        ring_sized = replace(ring_sizes, nmos=replace(ring_sizes.nmos, l=length),
                             pmos=replace(ring_sizes.pmos, fingers=fingers),
                             feedback=replace(ring_sizes.feedback, fingers=fingers))
        for pmos_fingers, nmos_fingers, taper in BUFFERS:
            buffer = replace(buffer_sizes, taper=taper, pmos=replace(buffer_sizes.pmos, fingers=pmos_fingers),
                             nmos=replace(buffer_sizes.nmos, fingers=nmos_fingers),
                             feedback=replace(buffer_sizes.feedback, fingers=pmos_fingers))
            for item in SWITCHED_PUMPS:
                yield Candidate(ring_sized, buffer, switched_pump(*item))


def outcome_of(kit_name, candidate, results):
    return Outcome(candidate, pump.capacitor_area_um2(get_kit(kit_name), candidate.pump), tuple(results))


# the ring of the earlier joint design, (pull-down length, pull-up fingers), which the first
# attempt keeps, and the clock multiples on which the pump alone runs in the third
JOINT_RING = (1.0, 1)
IDEAL_CLOCK_FACTORS = (1, 2)


def ring_key(candidate):
    return candidate.ring.nmos.l, candidate.ring.pmos.fingers


def _ideal_clock_job(job):
    kit_name, pump_sizes, corner, freq_hz, swing_v = job
    model = chain.ClockedPump(kit_name, pump_sizes, corner, pump.Clock(freq_hz, swing_v))
    run = model.run(pump.chain_load(pump_sizes), FIRST_PULSE_S, TRIP_V)
    return run.trip_s * 1e3, run.final_vcp()


def ideal_clock_runs(kit_name, chosen, pool):
    """The chosen pump alone on ideal clocks, at the loaded clock of each corner that misses the
    time to the trip and at multiples of its frequency: {(corner, factor): (trip ms, VCP)}."""
    missing = [item for item in chosen.corners if "time to the trip" in item.missed()]
    keys = [(item, factor) for item in missing for factor in IDEAL_CLOCK_FACTORS]
    jobs = [(kit_name, chosen.candidate.pump, item.corner, factor * item.freq_khz * 1e3,
             item.ck_high_v - item.ck_low_v) for item, factor in keys]
    return {(item.corner, factor): result for (item, factor), result in zip(keys, pool.map(_ideal_clock_job, jobs))}


def search(kit_name, pool, window):
    """Screened outcomes at sf and fs, and the kept candidates' outcomes at every corner."""
    grid = list(candidates(kit_name))
    jobs = [(kit_name, item, corner, window) for item in grid for corner in SCREEN_CORNERS]
    results = list(pool.map(_corner_job, jobs))
    count = len(SCREEN_CORNERS)
    screened = [outcome_of(kit_name, item, results[index * count:(index + 1) * count])
                for index, item in enumerate(grid)]
    kept = sorted(screened, key=rank)[:KEPT]
    jobs = [(kit_name, item.candidate, corner, window, True) for item in kept for corner in CORNERS]
    results = list(pool.map(_corner_job, jobs))
    full = [outcome_of(kit_name, item.candidate, results[index * len(CORNERS):(index + 1) * len(CORNERS)])
            for index, item in enumerate(kept)]
    return screened, full


def _ms(value):
    return "%.2f ms" % value if math.isfinite(value) else "not reached"


def _reach(trip_ms, vcp_v):
    if math.isfinite(trip_ms):
        return "reaches %.2f V after %.2f ms" % (TRIP_V, trip_ms)
    return "ends at %.3f V after %g ms" % (vcp_v, FIRST_PULSE_S * 1e3)


def attempts(chosen, screened, ideal):
    """The page's section on the three attempts at the corners that miss."""
    missing = [item for item in chosen.corners if item.missed()]
    if not missing:
        return []
    lines = ["Attempts at the corners that miss", "-" * 33, "",
             "1. Buffer and pump on the joint ring. The grid holds every buffer and pump above on the ring of the",
             "   earlier joint design. Its best, the candidate chosen above, misses %s." % "; ".join(chosen.missed())]
    for item in missing:
        lines.append("   At %s it %s with a %.3g kHz clock that swings %.3f of VIN, and its open-circuit output is %s."
                     % (item.corner, _reach(item.trip_ms, item.vcp_v), item.freq_khz, item.swing,
                        _volts(item.open_circuit_v)))
    faster = [item for item in screened if ring_key(item.candidate) != JOINT_RING]
    if faster:
        at_sf = [item for item in faster if item.corners[0].corner == "sf"]
        closest = max(at_sf, key=lambda item: (-item.corners[0].trip_ms, item.corners[0].vcp_v))
        sf, fs = closest.corners
        lines += ["", "2. Faster rings. %d candidates take a ring with two or three pull-up fingers or a 0.5 um"
                  % len(faster),
                  "   pull-down, which run faster at ss and sf. The one that comes closest at sf, %s," % closest.candidate.label(),
                  "   %s there on a %.3g kHz clock that swings %.3f of VIN, but at fs its clock swings %.3f of VIN"
                  % (_reach(sf.trip_ms, sf.vcp_v), sf.freq_khz, sf.swing, fs.swing),
                  "   and the chain draws %.0f nA." % fs.iin_na]
        holding = [item for item in at_sf if item.corners[1].swing >= SWING_MIN and item.corners[1].iin_na <= CURRENT_NA
                   and item.corners[0].swing >= SWING_MIN]
        if holding:
            kept = max(holding, key=lambda item: (-item.corners[0].trip_ms, item.corners[0].vcp_v))
            lines.append("   The best of those that hold the swing at sf and fs and the input current, %s, %s at sf."
                         % (kept.candidate.label(), _reach(kept.corners[0].trip_ms, kept.corners[0].vcp_v)))
        else:
            lines.append("   None of them holds the swing at sf and fs and the input current together.")
    if ideal:
        lines += ["", "3. The pump alone on ideal clocks. The chosen pump runs on testbench clocks with the swing that",
                  "   the buffer holds at each corner that misses, at the loaded frequency and at multiples of it."]
        for (corner, factor), (trip_ms, vcp_v) in sorted(ideal.items()):
            item = next(entry for entry in chosen.corners if entry.corner == corner)
            lines.append("   At %s on %.3g kHz it %s." % (corner, factor * item.freq_khz, _reach(trip_ms, vcp_v)))
    return lines + [""]


def _volts(value):
    return "%.3f V" % value if value is not None and math.isfinite(value) else "not run"


def page(kit_name, chosen, screened, full, window, seconds, workers, ideal=None):
    title = "Ring, buffer and pump sized together on %s" % {"sky130": "SKY130", "sg13g2": "SG13G2"}[kit_name]
    lines = [title, "=" * len(title), "",
             "Generated by ``kick joint --kit %s --workers %d``, which took %.0f s. Do not edit it by hand."
             % (kit_name, workers, seconds), "",
             "Each candidate takes one of %d rings, one of %d buffers and one of %d"
             % (len(RINGS), len(BUFFERS), len(SWITCHED_PUMPS)),
             "switched pumps. The chain model runs the ring, every buffer stage and every pump transistor together",
             "from 0 V on VCP, with the hold capacitor and the 10 pF gate on VCP. A corner meets its figures when",
             "VCP reaches %.2f V within %g ms, the open-circuit output with the loaded clock is at least %.2f V,"
             % (TRIP_V, FIRST_PULSE_S * 1e3, OPEN_CIRCUIT_V),
             "the loaded clock swings at least %.2f of VIN from %.1f to %.1f ms (a late window of the charging) and the"
             % (SWING_MIN, window[0] * 1e3, window[1] * 1e3),
             "input current is at most %.0f nA. At VIN = %g mV the open-circuit output must stay below the %.1f V"
             % (CURRENT_NA, HIGH_VIN * 1e3, RATING_V),
             "rating of the devices on VCP, and VCP %.0f us after it crosses %.2f V, the detector delay that we"
             % (DETECTOR_DELAY_S * 1e6, TRIP_V),
             "assume, must stay below %.2f V. The capacitors must fit in %.0f um2. We ran %d candidates at %s"
             % (PULSE_TOP_V, CAPACITOR_AREA_UM2, len(screened), " and ".join(SCREEN_CORNERS)),
             "without the open-circuit and 400 mV figures, and the %d that came closest at all five corners with"
             % len(full),
             "them. The candidates rank by the clock swing first, because it is a signed-off row, then by the",
             "fewest corners that miss the time to the trip, the highest VCP that the worst corner reaches,",
             "the fewest figures missed and the earliest worst time to the trip.", ""]
    missed = chosen.missed()
    if missed:
        lines += ["No candidate meets every figure. The one that ranks first misses %s." % "; ".join(missed), ""]
    lines += ["It is %s, with %.0f um2 of capacitors. Its sizes are written to designs/%s_joint.toml."
              % (chosen.candidate.label(), chosen.area_um2, kit_name), "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - clock", "     - ck high", "     - ck low", "     - swing",
              "     - time to %.2f V" % EARLY_TRIP_V, "     - time to %.2f V" % TRIP_V, "     - VCP at the end",
              "     - open circuit", "     - input current", "     - open circuit at 400 mV",
              "     - VCP at 400 mV after the delay", "     - binds"]
    for item in chosen.corners:
        lines += ["   * - %s" % item.corner, "     - %.3g kHz" % item.freq_khz, "     - %.3f V" % item.ck_high_v,
                  "     - %.3f V" % item.ck_low_v, "     - %.3f" % item.swing, "     - %s" % _ms(item.early_ms),
                  "     - %s" % _ms(item.trip_ms), "     - %.3f V" % item.vcp_v,
                  "     - %s" % _volts(item.open_circuit_v), "     - %.0f nA" % item.iin_na,
                  "     - %s" % _volts(item.high_open_circuit_v), "     - %s" % _volts(item.high_peak_v),
                  "     - %s" % item.binding()]
    lines += [""] + attempts(chosen, screened, ideal or {})
    lines += ["All candidates run at every corner, by rank:", "",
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
             ["     - time to %.2f V at %s" % (TRIP_V, corner) for corner in SCREEN_CORNERS] + \
             ["     - input current at %s" % corner for corner in SCREEN_CORNERS]
    for item in sorted(screened, key=rank):
        lines += ["   * - %s" % item.candidate.label()] + ["     - %.3f" % c.swing for c in item.corners] + \
                 ["     - %s" % _ms(c.trip_ms) for c in item.corners] + \
                 ["     - %.0f nA" % c.iin_na for c in item.corners]
    return "\n".join(lines) + "\n"


def design_path(kit_name):
    return design.DESIGNS / ("%s.toml" % kit_name)


def pick_path(kit_name):
    """The joint search's own pick. designs/KIT.toml starts from it and may be resized in ngspice."""
    return design.DESIGNS / ("%s_joint.toml" % kit_name)


def write_design(kit_name, candidate):
    """The chosen ring, buffer and pump into designs/KIT_joint.toml."""
    header = ["Sizes of the start-up chain on %s that `kick joint --kit %s` chose on the chain model, in microns."
              % ({"sky130": "SKY130", "sg13g2": "SG13G2"}[kit_name], kit_name),
              "Widths are per finger. Written by kumo_kick.joint with doc/joint_%s.rst." % kit_name]
    pick_path(kit_name).write_text(design.text(kit_name, candidate.ring, candidate.buffer, header, candidate.pump))


def main(kit_name, workers=2, out=print):
    kit = get_kit(kit_name)
    start = time.monotonic()
    window = osc_window()
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        screened, full = search(kit.name, pool, window)
        chosen = best(full)
        ideal = ideal_clock_runs(kit.name, chosen, pool)
    path = ROOT / "doc" / ("joint_%s.rst" % kit.name)
    path.write_text(page(kit.name, chosen, screened, full, window, time.monotonic() - start, workers, ideal))
    write_design(kit.name, chosen.candidate)
    out("%s: %s" % (kit.name, chosen.candidate.label()))
    for item in chosen.corners:
        out("  %-3s clock %.3g kHz swing %.3f to %.2f V %s, to %.2f V %s, VCP %.3f V, open %s, iin %.0f nA, "
            "at 400 mV open %s and %s after the delay, binds: %s"
            % (item.corner, item.freq_khz, item.swing, EARLY_TRIP_V, _ms(item.early_ms), TRIP_V, _ms(item.trip_ms),
               item.vcp_v, _volts(item.open_circuit_v), item.iin_na, _volts(item.high_open_circuit_v),
               _volts(item.high_peak_v), item.binding()))
    out("wrote %s" % path.relative_to(ROOT))
    return chosen
