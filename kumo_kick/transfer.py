"""Comparison of the pump's transfer stages on both kits.

Each candidate stage is drawn by the kick_pump templates in two pumps and run in ngspice on ideal
testbench clocks into a 15 pF load for 20 ms at every corner, one thread per run, side by side.
The runs give VCP at 20 ms, the time VCP first reaches 0.5 V and the low levels of two pump nodes,
and `main` writes them to doc/pump_transfer.rst and doc/pump_transfer.csv with the choice per kit.
"""

import argparse
import csv
import math
import re
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design, ngspice, netlist
from .kits import CORNERS, get_kit

ROOT = design.ROOT
RUN_ROOT = ROOT / "build" / "transfer"
PAGE = ROOT / "doc" / "pump_transfer.rst"
TABLE = ROOT / "doc" / "pump_transfer.csv"

VIN = 0.2
# the buffer's swing, as a share of VIN
CLOCK_SWING = 0.93 * VIN
EDGE_SHARE = 0.01
LOAD_PF = 15.0
RUN_MS = 20.0
LEVEL_V = 0.5
TEMPERATURE = 27.0

# Two points on each clock edge. In a probe of nmos_isolated on SKY130 at tt and fs, five times as
# many moved VCP at 20 ms by under 1 mV.
STEPS_PER_PERIOD = 200

# every transfer device, NMOS or PMOS, is 80/0.5 um as 8 fingers
DEVICE = design.Size(10.0, 0.5, 8)

# line width of the page
WIDTH = 100

FIGURES = ("vcp_v", "t_half_ms", "reached", "top_low_v", "middle_low_v")


class TransferError(ValueError):
    pass


@dataclass(frozen=True)
class Pump:
    name: str
    stages: int
    flying_pf: float
    clock_khz: float

    @property
    def period_s(self):
        return 1e-3 / self.clock_khz


PUMPS = (Pump("a", 6, 10.0, 5.0), Pump("b", 8, 5.0, 2.0))


@dataclass(frozen=True)
class Candidate:
    name: str
    transfer: str
    # the share of the pump's capacitor value that each flying capacitor gets
    capacitor_share: float = 1.0

    @property
    def capacitors_per_stage(self):
        return 2 if self.transfer == "cross_coupled" else 1

    def capacitor_pf(self, pump):
        return pump.flying_pf * self.capacitor_share

    def total_pf(self, pump):
        return pump.stages * self.capacitors_per_stage * self.capacitor_pf(pump)

    def equal_capacitance(self, pump):
        """True where the candidate carries the Dickson pump's total flying capacitance."""
        return math.isclose(self.total_pf(pump), pump.stages * pump.flying_pf)

    def sizes(self, pump):
        devices = {part: DEVICE for part in design.TRANSFERS[self.transfer]}
        return design.PumpSizes(self.transfer, pump.stages, self.capacitor_pf(pump), LOAD_PF, **devices)

    def nodes(self, pump):
        """The pump nodes of the middle and the top stage, whose low levels the run prints."""
        middle = pump.stages // 2
        if self.transfer == "cross_coupled":
            return "c%d_a" % (middle - 1), "c%d_a" % (pump.stages - 1)
        return "p%d" % middle, "p%d" % pump.stages

    def stack_text(self, pump):
        per_stage = "2 x " if self.capacitors_per_stage == 2 else ""
        return "%d x %s%g pF, %g kHz" % (pump.stages, per_stage, self.capacitor_pf(pump), pump.clock_khz)


CANDIDATES = (
    Candidate("nmos_isolated", "nmos_isolated"),
    Candidate("pmos_well", "pmos_well"),
    Candidate("cross_coupled", "cross_coupled"),
    Candidate("cross_coupled_half", "cross_coupled", 0.5),
)

DESCRIPTIONS = {
    "nmos_isolated": "A Dickson pump whose transfer devices are diode-connected lvt NMOS, each stage's device in "
                     "an isolated p-well with its body on its source, and the well's junction to the substrate "
                     "drawn as the kit's diode.",
    "pmos_well": "A Dickson pump whose transfer devices are diode-connected lvt PMOS with the n-well on the source.",
    "cross_coupled": "Each stage is a cross-coupled NMOS pair to the stage input, in an isolated p-well on that "
                     "input, and a cross-coupled PMOS pair to the stage output, with the n-well on that output, "
                     "and two flying capacitors, one on ck and one on ckb. At the Dickson's capacitor value it "
                     "carries twice the Dickson's flying capacitance.",
    "cross_coupled_half": "The cross-coupled stage with half the capacitance per capacitor, so that its total "
                          "flying capacitance equals the Dickson's.",
}


@dataclass(frozen=True)
class Run:
    kit: str
    candidate: str
    pump: str
    corner: str
    vcp_v: float = math.nan
    t_half_ms: float = math.nan
    reached: bool = False
    top_low_v: float = math.nan
    middle_low_v: float = math.nan
    seconds: float = 0.0
    error: str = ""

    @property
    def key(self):
        return self.kit, self.candidate, self.pump, self.corner


def candidate_named(name):
    for candidate in CANDIDATES:
        if candidate.name == name:
            return candidate
    raise TransferError("no candidate %r (the candidates are %s)" % (name, ", ".join(c.name for c in CANDIDATES)))


def pump_named(name):
    for pump in PUMPS:
        if pump.name == name:
            return pump
    raise TransferError("no pump %r (the pumps are %s)" % (name, ", ".join(p.name for p in PUMPS)))


def command(kit_names, workers):
    return "kick transfer --kit %s --workers %d" % (" ".join(kit_names), workers)


def folder_name(candidate, pump, corner):
    return "%s_%s_%s" % (candidate.name, pump.name, corner)


def netlist_text(kit_name, candidate, pump):
    """The kick_pump netlist of a candidate, checked to hold the probed nodes and only the flying
    capacitors, so that the testbench load is the only capacitance on VCP besides the pump's own."""
    kit = get_kit(kit_name)
    text = netlist.render("kick_pump", kit_name, pump=candidate.sizes(pump))
    for node in candidate.nodes(pump):
        if not re.search(r"(?m)^X\S*\s.*\b%s\b" % re.escape(node), text):
            raise TransferError("the %s netlist of %s has no node %s to probe" % (kit_name, candidate.name, node))
    capacitors = sum(1 for line in text.splitlines() if line.startswith("X") and kit.mim_cap in line.split())
    expected = pump.stages * candidate.capacitors_per_stage
    if capacitors != expected:
        raise TransferError("the %s netlist of %s holds %d capacitors, not the %d flying ones"
                            % (kit_name, candidate.name, capacitors, expected))
    return text


def deck_text(kit, corner, pump_netlist, candidate, pump):
    """The testbench: ideal complementary clocks, VIN stepped to 200 mV, 15 pF on VCP. A run that
    never reaches 0.5 V prints the run length and reached = 0, so that no measure can void it."""
    middle, top = candidate.nodes(pump)
    header = ["* pump transfer stage %s, %s, %s, from kumo_kick.transfer"
              % (candidate.name, candidate.stack_text(pump), corner)]
    header += kit.library_lines(corner) + [".temp %g" % TEMPERATURE]
    bench = """
.param period = %(period)g
.param edge = {%(edge)g * period}
.param swing = %(swing)g
.param step = {period / %(steps)d}
.csparam period = {period}
.csparam level = %(level)g
.csparam run_ms = %(run_ms)g

XPUMP vin 0 ck ckb vcp kick_pump
VIN vin 0 pwl(0 0 {edge} %(vin)g)
VCK ck 0 pulse(0 {swing} 0 {edge} {edge} {period / 2 - edge} {period})
VCKB ckb 0 pulse(0 {swing} {period / 2} {edge} {edge} {period / 2 - edge} {period})
CLOAD vcp 0 %(load)gp

.tran {step} %(run_ms)gm 0 {step}

.control
set num_threads = 1
run

* VCP at the end and the first sample at the level
let last = length(time) - 1
let vcp_v = v(vcp)[last]
let above = v(vcp) ge level
let reached = vecmax(above)
if reached gt 0.5
  let t_half_ms = 1e3 * vecmin(above * time + (1 - above) * 1e3)
else
  let t_half_ms = run_ms
end

* low levels over the last clock period
let final = time ge (time[last] - period)
let middle_low_v = vecmin(v(xpump.%(middle)s) * final + 10 * (1 - final))
let top_low_v = vecmin(v(xpump.%(top)s) * final + 10 * (1 - final))

echo "vcp_v = $&vcp_v"
echo "t_half_ms = $&t_half_ms"
echo "reached = $&reached"
echo "top_low_v = $&top_low_v"
echo "middle_low_v = $&middle_low_v"
.endc
.end
""" % {"period": pump.period_s, "edge": EDGE_SHARE, "swing": CLOCK_SWING, "steps": STEPS_PER_PERIOD,
       "level": LEVEL_V, "run_ms": RUN_MS, "vin": VIN, "load": LOAD_PF, "middle": middle, "top": top}
    return "\n".join(header + [pump_netlist.rstrip(), bench.lstrip("\n")])


def read_figures(figures, where, pump):
    """The figures of a finished run, checked; a missing, garbled or impossible figure raises."""
    values = {}
    for name in FIGURES:
        if name not in figures:
            raise TransferError("%s printed no %s" % (where, name))
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TransferError("%s printed %s = %r, not a finite number" % (where, name, value))
        values[name] = float(value)

    if values["reached"] not in (0.0, 1.0):
        raise TransferError("%s printed reached = %g, which is neither 0 nor 1" % (where, values["reached"]))
    reached = values["reached"] == 1.0
    if not 0 < values["t_half_ms"] <= RUN_MS:
        raise TransferError("%s printed t_half_ms = %g, outside the run of %g ms"
                            % (where, values["t_half_ms"], RUN_MS))
    if not reached and values["t_half_ms"] != RUN_MS:
        raise TransferError("%s printed reached = 0 with t_half_ms = %g, not the run length of %g ms"
                            % (where, values["t_half_ms"], RUN_MS))
    if not reached and values["vcp_v"] >= LEVEL_V:
        raise TransferError("%s printed reached = 0 with vcp_v = %g at or above %g V"
                            % (where, values["vcp_v"], LEVEL_V))

    ceiling = VIN + pump.stages * CLOCK_SWING
    for name in ("vcp_v", "top_low_v", "middle_low_v"):
        if not -CLOCK_SWING <= values[name] <= ceiling:
            raise TransferError("%s printed %s = %g V, outside -%g to %g V, the reach of an ideal %d-stage pump"
                                % (where, name, values[name], CLOCK_SWING, ceiling, pump.stages))
    return values


def simulate(kit_name, candidate, pump, corner, run_root):
    """One run. A run that ngspice rejects (a model error) comes back with its error, so that its
    row stays in the table; figures that are missing or garbled in a finished run raise."""
    kit = get_kit(kit_name)
    folder = Path(run_root) / kit_name / folder_name(candidate, pump, corner)
    deck = deck_text(kit, corner, netlist_text(kit_name, candidate, pump), candidate, pump)
    start = time.monotonic()
    try:
        figures = ngspice.run(deck, folder, kit)
    except ngspice.SimulationError as error:
        return Run(kit_name, candidate.name, pump.name, corner, seconds=time.monotonic() - start, error=str(error))
    seconds = time.monotonic() - start
    values = read_figures(figures, folder, pump)
    return Run(kit_name, candidate.name, pump.name, corner, values["vcp_v"], values["t_half_ms"],
               values["reached"] == 1.0, values["top_low_v"], values["middle_low_v"], seconds)


def jobs(kit_names):
    return [(kit_name, candidate, pump, corner) for kit_name in kit_names for candidate in CANDIDATES
            for pump in PUMPS for corner in CORNERS]


def run_all(kit_names, workers, run_root=RUN_ROOT, out=print):
    # the cross-coupled runs carry the most devices, so they start first and the pool ends together
    queue = sorted(jobs(kit_names), key=lambda job: job[1].transfer != "cross_coupled")

    def one(job):
        kit_name, candidate, pump, corner = job
        run = simulate(kit_name, candidate, pump, corner, run_root)
        out("%s %s pump %s %s: %s" % (kit_name, candidate.name, pump.name, corner, cell_text(run)))
        return run

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, queue))


def runs_by_key(runs):
    table = {}
    for run in runs:
        if run.key in table:
            raise TransferError("two runs of %s %s pump %s at %s" % run.key)
        table[run.key] = run
    return table


def candidate_runs(runs, kit_name, candidate, pumps=PUMPS):
    """Every run of a candidate on a kit, on the given pumps at every corner; a missing run raises."""
    table = runs_by_key(runs)
    found = []
    for pump in pumps:
        for corner in CORNERS:
            key = (kit_name, candidate.name, pump.name, corner)
            if key not in table:
                raise TransferError("no run of %s %s pump %s at %s" % key)
            found.append(table[key])
    return found


def worst(runs):
    """The run with the least VCP at 20 ms. A run that ngspice could not complete is worse than
    any figure, and of two equal figures the later time to 0.5 V is worse."""
    worst_run = None
    for run in runs:
        if run.error:
            return run
        if math.isnan(run.vcp_v):
            raise TransferError("the run of %s %s pump %s at %s holds no VCP" % run.key)
        if worst_run is None or (run.vcp_v, -run.t_half_ms) < (worst_run.vcp_v, -worst_run.t_half_ms):
            worst_run = run
    if worst_run is None:
        raise TransferError("no runs to compare")
    return worst_run


def eligible(candidate, pumps=PUMPS):
    return all(candidate.equal_capacitance(pump) for pump in pumps)


def choose(runs, kit_name, pumps=PUMPS):
    """The candidate whose worst run over the pumps and corners reaches the highest VCP, among those
    that carry the Dickson's total flying capacitance and completed every run, with that run;
    None where none did."""
    best = None
    for candidate in CANDIDATES:
        worst_run = worst(candidate_runs(runs, kit_name, candidate, pumps))
        if worst_run.error or not eligible(candidate, pumps):
            continue
        if best is None or (worst_run.vcp_v, -worst_run.t_half_ms) > (best[1].vcp_v, -best[1].t_half_ms):
            best = (candidate, worst_run)
    return best


def cell_text(run):
    if run.error:
        return "error"
    time_text = "%.1f ms" % run.t_half_ms if run.reached else "never"
    return "%.3f V, %s, nodes %.2f / %.2f V" % (run.vcp_v, time_text, run.middle_low_v, run.top_low_v)


CSV_COLUMNS = ("kit", "candidate", "transfer", "pump", "stages", "capacitor_pf", "total_pf", "clock_khz", "corner",
               "vcp_v", "t_half_ms", "reached", "middle_node", "middle_low_v", "top_node", "top_low_v", "seconds",
               "run_folder", "error")


def csv_row(run):
    candidate, pump = candidate_named(run.candidate), pump_named(run.pump)
    middle, top = candidate.nodes(pump)
    row = {"kit": run.kit, "candidate": candidate.name, "transfer": candidate.transfer, "pump": pump.name,
           "stages": pump.stages, "capacitor_pf": "%g" % candidate.capacitor_pf(pump),
           "total_pf": "%g" % candidate.total_pf(pump), "clock_khz": "%g" % pump.clock_khz, "corner": run.corner,
           "middle_node": middle, "top_node": top, "seconds": "%.1f" % run.seconds,
           "run_folder": "build/transfer/%s/%s" % (run.kit, folder_name(candidate, pump, run.corner)),
           "error": run.error}
    if not run.error:
        row.update({"vcp_v": "%.4f" % run.vcp_v, "t_half_ms": "%.4g" % run.t_half_ms, "reached": int(run.reached),
                    "middle_low_v": "%.4f" % run.middle_low_v, "top_low_v": "%.4f" % run.top_low_v})
    return row


def write_csv(runs, path, command_text):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by `%s` (kumo_kick.transfer), which renews it with doc/pump_transfer.rst\n"
                     % command_text)
        writer = csv.DictWriter(handle, CSV_COLUMNS, restval="", lineterminator="\n")
        writer.writeheader()
        for run in runs:
            writer.writerow(csv_row(run))


def _heading(text, mark):
    return [text, mark * len(text), ""]


def _results_table(runs, kit_name):
    table = runs_by_key(runs)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - candidate", "     - pump"]
    lines += ["     - %s" % corner for corner in CORNERS]
    for candidate in CANDIDATES:
        for pump in PUMPS:
            lines += ["   * - %s" % candidate.name, "     - %s" % candidate.stack_text(pump)]
            for corner in CORNERS:
                key = (kit_name, candidate.name, pump.name, corner)
                if key not in table:
                    raise TransferError("no run of %s %s pump %s at %s" % key)
                lines.append("     - %s" % cell_text(table[key]))
    return lines + [""]


def _worst_text(run):
    if run.error:
        return "could not be simulated at %s with pump %s" % (run.corner, run.pump)
    return "reaches %.3f V at %s with pump %s" % (run.vcp_v, run.corner, run.pump)


def _worst_cell(run):
    if run.error:
        return "error at %s" % run.corner
    return "%.3f V at %s" % (run.vcp_v, run.corner)


def _worst_table(runs, kit_name):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - candidate"]
    lines += ["     - worst run, pump %s" % pump.name for pump in PUMPS] + ["     - worst run, both pumps"]
    for candidate in CANDIDATES:
        lines.append("   * - %s" % candidate.name)
        for pumps in [(pump,) for pump in PUMPS] + [PUMPS]:
            lines.append("     - %s" % _worst_cell(worst(candidate_runs(runs, kit_name, candidate, pumps))))
    return lines + [""]


def choice_text(runs, kit_name):
    chosen = choose(runs, kit_name)
    worsts = {candidate.name: worst(candidate_runs(runs, kit_name, candidate)) for candidate in CANDIDATES}
    lines = []
    if chosen is None:
        lines.append("On %s no candidate with the Dickson's total flying capacitance completed every run, so we "
                     "take none." % kit_name.upper())
    else:
        candidate, run = chosen
        others = [c for c in CANDIDATES if c is not candidate and eligible(c)]
        lines.append("On %s we take %s. At its worst run it %s, while %s." % (
            kit_name.upper(), candidate.name, _worst_text(run),
            " and ".join("%s %s" % (c.name, _worst_text(worsts[c.name])) for c in others)))
        own = candidate_runs(runs, kit_name, candidate)
        misses = [r for r in own if not r.reached]
        if misses:
            lines.append("It still misses %g V within %g ms in %d of its %d runs."
                         % (LEVEL_V, RUN_MS, len(misses), len(own)))
        else:
            slowest = max(own, key=lambda r: r.t_half_ms)
            lines.append("It reaches %g V in every run, the latest after %.1f ms at %s with pump %s."
                         % (LEVEL_V, slowest.t_half_ms, slowest.corner, slowest.pump))
        for pump in PUMPS:
            alone = choose(runs, kit_name, (pump,))
            if alone is not None and alone[0] is not candidate:
                lines.append("On pump %s alone we would take %s, whose worst run there %s." % (
                    pump.name, alone[0].name, _worst_text(alone[1])))
    for candidate in CANDIDATES:
        if not eligible(candidate):
            lines.append("%s, with twice the capacitance, is shown for comparison only, and at its worst run it %s."
                         % (candidate.name, _worst_text(worsts[candidate.name])))
    return " ".join(lines)


def _paragraph(text):
    return textwrap.wrap(text, WIDTH, break_on_hyphens=False) + [""]


def page_text(runs, kit_names, command_text, seconds, workers):
    total = sum(run.seconds for run in runs)
    lines = _heading("Pump transfer stages", "=")
    lines += _paragraph(
        "Generated by kumo_kick.transfer with ``%s``, which renews this page and doc/pump_transfer.csv. Every "
        "figure on this page comes from that command. The %d runs took %.1f min of wall time with %d workers and "
        "%.1f min of ngspice time in all. The CSV names the run folder of each figure under build/transfer/."
        % (command_text, len(runs), seconds / 60, workers, total / 60))

    lines += _heading("Candidates", "-")
    lines += _paragraph("We compare the three transfer stages that the kick_pump templates draw, with the "
                        "cross-coupled stage at two capacitor values.")
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - candidate", "     - circuit"]
    for candidate in CANDIDATES:
        lines += ["   * - %s" % candidate.name, "     - %s" % DESCRIPTIONS[candidate.name]]
    lines += [""]

    lines += _heading("Conditions", "-")
    lines += _paragraph("The conditions are the same for every candidate. Only the pump is drawn from the kit, "
                        "with the kit's MOS, diode and MIM capacitor models, and the testbench around it is ideal.")
    lines += [
        ".. list-table::", "   :header-rows: 1", "", "   * - item", "     - condition",
        "   * - clocks", "     - ideal complementary squares on ck and ckb, 0 to %.3f V (0.93 of VIN, the "
        "buffer's swing), with edges of %g %% of the period; both start at 0, ck rising at t = 0 and ckb "
        "half a period later" % (CLOCK_SWING, EDGE_SHARE * 100),
        "   * - VIN", "     - a DC source of %g mV, stepped from 0 at t = 0 over one clock edge" % (VIN * 1e3),
        "   * - load", "     - an ideal %g pF capacitor on vcp, standing for the hold capacitor and the 10 pF gate, "
        "and nothing else" % LOAD_PF,
        "   * - run", "     - %g ms, with a time step of 1/%d of the clock period and one ngspice thread"
        % (RUN_MS, STEPS_PER_PERIOD),
        "   * - corners", "     - %s at %g C" % (", ".join(CORNERS), TEMPERATURE),
        "   * - transfer devices", "     - NMOS and PMOS of W/L = %g/%g um, as %d fingers of %g/%g um, and four "
        "such devices per cross-coupled stage" % (DEVICE.total_w, DEVICE.l, DEVICE.fingers, DEVICE.w, DEVICE.l),
    ]
    for pump in PUMPS:
        lines += ["   * - pump %s" % pump.name, "     - %d stages of %g pF at %g kHz, so %g pF of flying "
                  "capacitance in a Dickson pump" % (pump.stages, pump.flying_pf, pump.clock_khz,
                                                      pump.stages * pump.flying_pf)]
    lines += [""]
    lines += _paragraph(
        "Pump a is the reference run of the design review of the start-up chain plan (row R1), here with the "
        "buffer's swing on the clocks and our transfer devices. There, NMOS diodes of unstated size on 0.2 V "
        "clocks reached 0.61, 0.50, 0.73, 0.77 and 0.45 V at tt, ss, ff, sf and fs on SKY130.")
    lines += _paragraph(
        "Each cell of the results gives VCP at %g ms, the first time that VCP reached %g V (never, where it did "
        "not within the run), and the low levels of the pump node halfway up and of the top pump node over the "
        "last clock period. These nodes are the flying nodes p3 and p6 of pump a and p4 and p8 of pump b in the "
        "Dickson pumps, and the flying nodes on ck of the same stages in the cross-coupled pumps. The time is the "
        "first sample at or above the level, so it is exact to one time step." % (RUN_MS, LEVEL_V))

    lines += _heading("Results", "-")
    for kit_name in kit_names:
        lines += _heading(get_kit(kit_name).name.upper(), "~")
        lines += _results_table(runs, kit_name)

    failed = [run for run in runs if run.error]
    lines += _heading("Runs that ngspice did not complete", "-")
    if failed:
        lines += _paragraph("These runs stay in the tables as errors.")
        for run in failed:
            lines += ["* %s %s pump %s at %s: %s" % (run.kit, run.candidate, run.pump, run.corner, run.error)]
        lines.append("")
    else:
        lines += _paragraph("Every run completed.")

    lines += _heading("Choice", "-")
    lines += _paragraph(
        "Per kit we take the candidate whose VCP at %g ms is highest at its worst run over both pumps and the "
        "five corners, among the candidates that carry the Dickson's total flying capacitance. The cross-coupled "
        "stage at the Dickson's capacitor value carries twice that capacitance and twice its area, so it is "
        "shown for comparison only. The tables give each candidate's worst run per pump and over both."
        % RUN_MS)
    for kit_name in kit_names:
        lines += _heading(get_kit(kit_name).name.upper(), "~")
        lines += _worst_table(runs, kit_name)
        lines += _paragraph(choice_text(runs, kit_name))

    lines += _heading("Limits of this comparison", "-")
    lines += _paragraph(
        "Ideal clocks hide the load that the pump puts on the buffer, and the MIM models carry no bottom-plate "
        "parasitic, so we expect the laid-out chain to fall short of these figures. The templates draw the "
        "junction of each isolated p-well to the substrate but not that of the PMOS n-wells, so the PMOS "
        "stages carry no well leakage or capacitance to the substrate here. VCP at %g ms is the value "
        "at that instant, which falls at the start of a clock edge, so it carries the pump's ripple, and a pump "
        "can reach %g V on a ripple peak and read a little under it at %g ms." % (RUN_MS, LEVEL_V, RUN_MS))
    return "\n".join(lines).rstrip("\n") + "\n"


def main(kit_names, workers, out=print, command_text=None, run_root=RUN_ROOT, page=PAGE, table=TABLE):
    """Runs every candidate on the kits, writes the page and the CSV, and returns 1 when a run
    could not be simulated (its error is in both), otherwise 0."""
    kit_names = [get_kit(name).name for name in kit_names]
    if not kit_names:
        raise TransferError("no kit to run")
    if len(set(kit_names)) != len(kit_names):
        raise TransferError("kits %s name a kit twice" % ", ".join(kit_names))
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise TransferError("need a whole number of workers of 1 or more, not %r" % (workers,))
    command_text = command_text or command(kit_names, workers)

    start = time.monotonic()
    runs = run_all(kit_names, workers, run_root, out)
    seconds = time.monotonic() - start
    order = {job[:1] + (job[1].name, job[2].name, job[3]): number for number, job in enumerate(jobs(kit_names))}
    runs.sort(key=lambda run: order[run.key])

    write_csv(runs, table, command_text)
    Path(page).write_text(page_text(runs, kit_names, command_text, seconds, workers))
    out("wrote %s and %s after %.1f min" % (page, table, seconds / 60))
    for kit_name in kit_names:
        out(choice_text(runs, kit_name))
    return 1 if any(run.error for run in runs) else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python -m kumo_kick.transfer", description=__doc__)
    parser.add_argument("--kit", nargs="+", required=True)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    sys.exit(main(args.kit, args.workers, command_text="python -m kumo_kick.transfer --kit %s --workers %d"
                  % (" ".join(args.kit), args.workers)))
