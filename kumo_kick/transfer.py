"""Comparison of the pump's transfer stages on both kits.

Each candidate stage is drawn by the kick_pump templates in two pumps and run in ngspice into a
15 pF load for 20 ms at every corner, one thread per run, side by side. On a kit with a chain
acceptance file the clock of each corner is the one that the ring's buffer gave there under the
chosen design's pump, and elsewhere an ideal testbench clock per pump. The runs give VCP at 20 ms,
the time VCP first reaches 0.5 V and the low levels of two pump nodes, and `main` writes them to
doc/pump_transfer.rst and doc/pump_transfer.csv with the choice per kit, keeping the rows of kits
that it did not run.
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

from . import design, ngspice, netlist, switched
from .kits import CORNERS, KITS, get_kit

ROOT = design.ROOT
RUN_ROOT = ROOT / "build" / "transfer"
PAGE = ROOT / "doc" / "pump_transfer.rst"
TABLE = ROOT / "doc" / "pump_transfer.csv"

VIN = 0.2
# the buffer's swing on the ideal clocks, as a share of VIN
CLOCK_SWING = 0.93 * VIN
EDGE_SHARE = 0.01
LOAD_PF = 15.0
RUN_MS = 20.0
LEVEL_V = 0.5
TEMPERATURE = 27.0

# Two points on each clock edge. In a probe of nmos_isolated on SKY130 at tt and fs, five times as
# many moved VCP at 20 ms by under 1 mV.
STEPS_PER_PERIOD = 200

# every transfer device, NMOS or PMOS, is 80/0.5 um as 8 fingers, except the PMOS pair of the
# complementary stage
DEVICE = design.Size(10.0, 0.5, 8)
COMPLEMENTARY_PMOS = design.Size(3.36, 2.0, 1)

# Chain acceptance files whose chosen design gives each corner's loaded clock. The chosen design
# runs there at 200 mV under the name chosen, and its runs at other supplies carry other names.
LOADED_CLOCKS = {"sky130": ROOT / "doc" / "chain_acceptance_sky130.csv"}
LOADED_DESIGN = "chosen"
LOADED_FIGURES = {"freq_khz": "ngspice_freq_khz", "low_v": "ngspice_ck_low_v", "high_v": "ngspice_ck_high_v"}


# line width of the page
WIDTH = 100

FIGURES = ("vcp_v", "t_half_ms", "reached", "top_low_v", "middle_low_v")


class TransferError(ValueError):
    pass


@dataclass(frozen=True)
class Clock:
    """Complementary squares on ck and ckb between two levels."""
    freq_khz: float
    low_v: float
    high_v: float

    @property
    def period_s(self):
        return 1e-3 / self.freq_khz

    @property
    def swing_v(self):
        return self.high_v - self.low_v


@dataclass(frozen=True)
class Pump:
    name: str
    stages: int
    flying_pf: float
    # the frequency of the ideal clock, on a kit without loaded clocks
    clock_khz: float

    @property
    def ideal_clock(self):
        return Clock(self.clock_khz, 0.0, CLOCK_SWING)


PUMPS = (Pump("a", 6, 10.0, 5.0), Pump("b", 8, 5.0, 2.0))


@dataclass(frozen=True)
class Candidate:
    name: str
    transfer: str
    # the share of the pump's capacitor value that each flying capacitor gets
    capacitor_share: float = 1.0
    pmos: design.Size = DEVICE

    @property
    def capacitors_per_stage(self):
        return 2 if self.transfer in switched.STAGES else 1

    def capacitor_pf(self, pump):
        return pump.flying_pf * self.capacitor_share

    def total_pf(self, pump):
        return pump.stages * self.capacitors_per_stage * self.capacitor_pf(pump)

    def equal_capacitance(self, pump):
        """True where the candidate carries the Dickson pump's total flying capacitance."""
        return math.isclose(self.total_pf(pump), pump.stages * pump.flying_pf)

    def sizes(self, pump):
        devices = {part: self.pmos if part == "pmos" else DEVICE for part in design.TRANSFERS[self.transfer]}
        return design.PumpSizes(self.transfer, pump.stages, self.capacitor_pf(pump), LOAD_PF, **devices)

    def nodes(self, pump):
        """The pump nodes of the middle and the top stage, whose low levels the run prints."""
        middle = pump.stages // 2
        if self.transfer in switched.STAGES:
            return "c%d_a" % (middle - 1), "c%d_a" % (pump.stages - 1)
        return "p%d" % middle, "p%d" % pump.stages

    def stack_text(self, pump, clock=None):
        """The pump's stages and capacitors, with the clock's frequency where one clock serves every corner."""
        per_stage = "2 x " if self.capacitors_per_stage == 2 else ""
        text = "%d x %s%g pF" % (pump.stages, per_stage, self.capacitor_pf(pump))
        return text if clock is None else "%s, %g kHz" % (text, clock.freq_khz)


CANDIDATES = (
    Candidate("nmos_isolated", "nmos_isolated"),
    Candidate("pmos_well", "pmos_well"),
    Candidate("cross_coupled", "cross_coupled"),
    Candidate("cross_coupled_half", "cross_coupled", 0.5),
    Candidate("complementary_half", "complementary", 0.5, COMPLEMENTARY_PMOS),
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
    "complementary_half": "The cross-coupled stage with a diode-connected lvt NMOS pair beside its PMOS pair, "
                          "each NMOS with its drain and gate on its flying node and its source on the stage "
                          "output, in an isolated p-well on that output. Its PMOS pair is 3.36/2 um as one "
                          "finger, and it has half the capacitance per capacitor, so that its total flying "
                          "capacitance equals the Dickson's.",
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
    clock: Clock = None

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


def command(kit_names, workers, candidates=None, program="kick transfer"):
    text = "%s --kit %s --workers %d" % (program, " ".join(kit_names), workers)
    return text + (" --candidates %s" % " ".join(candidates) if candidates else "")


def candidates_named(names):
    """The candidates of the names in the study's order, or all of them for None."""
    if names is None:
        return CANDIDATES
    chosen = [candidate_named(name) for name in names]
    if not chosen:
        raise TransferError("no candidate to run")
    if len(set(names)) != len(names):
        raise TransferError("candidates %s name a candidate twice" % ", ".join(names))
    return tuple(candidate for candidate in CANDIDATES if candidate in chosen)


def _clock_number(row, column, where):
    text = row[column]
    try:
        value = float(text)
    except ValueError:
        raise TransferError("%s: %s = %r is not a number" % (where, column, text)) from None
    if not math.isfinite(value):
        raise TransferError("%s: %s = %r is not a finite number" % (where, column, text))
    return value


def loaded_clocks(path):
    """The clock of each corner in a chain acceptance file, from its rows of the chosen design at
    200 mV. A missing file, column or corner, a corner held twice, a failed run or a value that is
    not a number raises."""
    path = Path(path)
    if not path.is_file():
        raise TransferError("no chain acceptance file %s, which gives the loaded clocks; run kick chain-accept"
                            % path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise TransferError("%s does not start with a comment line" % path)
    reader = csv.DictReader(lines[1:])
    needed = ("design", "corner", "error") + tuple(LOADED_FIGURES.values())
    missing = [column for column in needed if column not in (reader.fieldnames or ())]
    if missing:
        raise TransferError("%s has no column %s" % (path, ", ".join(missing)))

    found = {}
    for number, row in enumerate(reader, start=3):
        where = "%s line %d" % (path, number)
        if None in row or None in row.values():
            raise TransferError("%s does not hold one value per column" % where)
        if row["design"] != LOADED_DESIGN:
            continue
        corner = row["corner"]
        if corner not in CORNERS:
            raise TransferError("%s: no corner %r" % (where, corner))
        if corner in found:
            raise TransferError("%s holds design %s at %s twice" % (path, LOADED_DESIGN, corner))
        if row["error"]:
            raise TransferError("%s: the run of design %s at %s failed, so it gives no clock: %s"
                                % (where, LOADED_DESIGN, corner, row["error"]))
        values = {name: _clock_number(row, column, where) for name, column in LOADED_FIGURES.items()}
        if not values["freq_khz"] > 0:
            raise TransferError("%s: the clock at %s runs at %g kHz" % (where, corner, values["freq_khz"]))
        if not values["high_v"] > values["low_v"]:
            raise TransferError("%s: the clock at %s has its high level %g V at or under its low level %g V"
                                % (where, corner, values["high_v"], values["low_v"]))
        found[corner] = Clock(**values)

    absent = [corner for corner in CORNERS if corner not in found]
    if absent:
        raise TransferError("%s holds no row of design %s at %s" % (path, LOADED_DESIGN, ", ".join(absent)))
    return {corner: found[corner] for corner in CORNERS}


def kit_clocks(kit_name, loaded=LOADED_CLOCKS):
    """The clock of each pump at each corner of a kit, keyed by pump and corner names: the corner's
    loaded clock on a kit with a chain acceptance file, and otherwise the pump's ideal clock."""
    if kit_name in loaded:
        by_corner = loaded_clocks(loaded[kit_name])
        return {(pump.name, corner): by_corner[corner] for pump in PUMPS for corner in CORNERS}
    return {(pump.name, corner): pump.ideal_clock for pump in PUMPS for corner in CORNERS}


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


def deck_text(kit, corner, pump_netlist, candidate, pump, clock):
    """The testbench: complementary square clocks between the clock's levels, VIN stepped to 200 mV,
    15 pF on VCP. A run that never reaches 0.5 V prints the run length and reached = 0, so that no
    measure can void it."""
    middle, top = candidate.nodes(pump)
    header = ["* pump transfer stage %s, %s, %s, %g kHz from %g to %g V, from kumo_kick.transfer"
              % (candidate.name, candidate.stack_text(pump), corner, clock.freq_khz, clock.low_v, clock.high_v)]
    header += kit.library_lines(corner) + [".temp %g" % TEMPERATURE]
    bench = """
.param period = %(period)g
.param edge = {%(edge)g * period}
.param low = %(low)g
.param high = %(high)g
.param step = {period / %(steps)d}
.csparam period = {period}
.csparam level = %(level)g
.csparam run_ms = %(run_ms)g

XPUMP vin 0 ck ckb vcp kick_pump
VIN vin 0 pwl(0 0 {edge} %(vin)g)
VCK ck 0 pulse({low} {high} 0 {edge} {edge} {period / 2 - edge} {period})
VCKB ckb 0 pulse({low} {high} {period / 2} {edge} {edge} {period / 2 - edge} {period})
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
""" % {"period": clock.period_s, "edge": EDGE_SHARE, "low": clock.low_v, "high": clock.high_v,
       "steps": STEPS_PER_PERIOD, "level": LEVEL_V, "run_ms": RUN_MS, "vin": VIN, "load": LOAD_PF, "middle": middle,
       "top": top}
    return "\n".join(header + [pump_netlist.rstrip(), bench.lstrip("\n")])


def read_figures(figures, where, pump, clock, switched=False):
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

    # The input of a switched stage has no capacitor of its own and ripples with the clock, and
    # the next stage charges its flying node from the ripple's peak. A switched pump can
    # therefore pass VIN plus one swing a stage, and twice that bounds it.
    ceiling = VIN + (2 if switched else 1) * pump.stages * clock.swing_v
    for name in ("vcp_v", "top_low_v", "middle_low_v"):
        if not -clock.swing_v <= values[name] <= ceiling:
            raise TransferError("%s printed %s = %g V, outside -%g to %g V, the reach of an ideal %d-stage pump"
                                % (where, name, values[name], clock.swing_v, ceiling, pump.stages))
    return values


def simulate(kit_name, candidate, pump, corner, clock, run_root):
    """One run. A run that ngspice rejects (a model error) comes back with its error, so that its
    row stays in the table; figures that are missing or garbled in a finished run raise."""
    kit = get_kit(kit_name)
    folder = Path(run_root) / kit_name / folder_name(candidate, pump, corner)
    deck = deck_text(kit, corner, netlist_text(kit_name, candidate, pump), candidate, pump, clock)
    start = time.monotonic()
    try:
        figures = ngspice.run(deck, folder, kit)
    except ngspice.SimulationError as error:
        return Run(kit_name, candidate.name, pump.name, corner, seconds=time.monotonic() - start, error=str(error),
                   clock=clock)
    seconds = time.monotonic() - start
    values = read_figures(figures, folder, pump, clock, candidate.capacitors_per_stage == 2)
    return Run(kit_name, candidate.name, pump.name, corner, values["vcp_v"], values["t_half_ms"],
               values["reached"] == 1.0, values["top_low_v"], values["middle_low_v"], seconds, clock=clock)


def jobs(kit_names, clocks, candidates=CANDIDATES):
    """Every run of the candidates on the kits, with its clock from clocks, which is keyed by kit,
    pump and corner."""
    return [(kit_name, candidate, pump, corner, clocks[kit_name, pump.name, corner]) for kit_name in kit_names
            for candidate in candidates for pump in PUMPS for corner in CORNERS]


def effort(job):
    """Time steps times transfer-device fingers, which sets a run's length."""
    _, candidate, pump, _, clock = job
    fingers = sum(size.fingers for size in candidate.sizes(pump).devices().values())
    per_stage = fingers * (2 if candidate.transfer in switched.STAGES else 1)
    return clock.freq_khz * pump.stages * per_stage


def run_all(kit_names, workers, clocks, run_root=RUN_ROOT, out=print, candidates=CANDIDATES):
    # the longest runs start first, so that the pool ends together
    queue = sorted(jobs(kit_names, clocks, candidates), key=effort, reverse=True)

    def one(job):
        kit_name, candidate, pump, corner, clock = job
        run = simulate(kit_name, candidate, pump, corner, clock, run_root)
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


def kit_candidates(runs, kit_name):
    """The candidates with runs on a kit, which may be fewer than all where a command ran only some,
    or where its rows were carried over from before a candidate was added."""
    held = {run.candidate for run in runs if run.kit == kit_name}
    return [candidate for candidate in CANDIDATES if candidate.name in held]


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
    for candidate in kit_candidates(runs, kit_name):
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


CSV_COLUMNS = ("kit", "candidate", "transfer", "pump", "stages", "capacitor_pf", "total_pf", "clock_khz",
               "clock_low_v", "clock_high_v", "corner", "vcp_v", "t_half_ms", "reached", "middle_node",
               "middle_low_v", "top_node", "top_low_v", "seconds", "run_folder", "error")

# Tables written before the clock levels had columns ran every kit on its ideal clocks.
IDEAL_CSV_COLUMNS = tuple(column for column in CSV_COLUMNS if column not in ("clock_low_v", "clock_high_v"))

CSV_SOURCE = re.compile(r"(\w+) rows by `([^`]+)`")
IDEAL_CSV_SOURCE = re.compile(r"generated by `([^`]+)` \(kumo_kick\.transfer\)")


def csv_row(run):
    candidate, pump = candidate_named(run.candidate), pump_named(run.pump)
    if run.clock is None:
        raise TransferError("the run of %s %s pump %s at %s names no clock" % run.key)
    middle, top = candidate.nodes(pump)
    row = {"kit": run.kit, "candidate": candidate.name, "transfer": candidate.transfer, "pump": pump.name,
           "stages": pump.stages, "capacitor_pf": "%g" % candidate.capacitor_pf(pump),
           "total_pf": "%g" % candidate.total_pf(pump), "clock_khz": "%g" % run.clock.freq_khz,
           "clock_low_v": "%.6g" % run.clock.low_v, "clock_high_v": "%.6g" % run.clock.high_v, "corner": run.corner,
           "middle_node": middle, "top_node": top, "seconds": "%.1f" % run.seconds,
           "run_folder": "build/transfer/%s/%s" % (run.kit, folder_name(candidate, pump, run.corner)),
           "error": run.error}
    if not run.error:
        row.update({"vcp_v": "%.4f" % run.vcp_v, "t_half_ms": "%.4g" % run.t_half_ms, "reached": int(run.reached),
                    "middle_low_v": "%.4f" % run.middle_low_v, "top_low_v": "%.4f" % run.top_low_v})
    return row


def write_csv(runs, path, commands):
    """The runs, with the command that made each kit's rows in the comment line."""
    kit_names = list(dict.fromkeys(run.kit for run in runs))
    with open(path, "w", newline="") as handle:
        handle.write("# generated by kumo_kick.transfer, which renews it with doc/pump_transfer.rst; %s\n"
                     % "; ".join("%s rows by `%s`" % (kit_name, commands[kit_name]) for kit_name in kit_names))
        writer = csv.DictWriter(handle, CSV_COLUMNS, restval="", lineterminator="\n")
        writer.writeheader()
        for run in runs:
            writer.writerow(csv_row(run))


def _csv_number(row, column, where):
    try:
        return float(row[column])
    except ValueError:
        raise TransferError("%s: %s = %r is not a number" % (where, column, row[column])) from None


def _csv_run(row, columns, where):
    """The run of one row, which must read back as the row that csv_row writes for it."""
    if row["kit"] not in KITS:
        raise TransferError("%s: no kit %r" % (where, row["kit"]))
    if row["corner"] not in CORNERS:
        raise TransferError("%s: no corner %r" % (where, row["corner"]))
    candidate, pump = candidate_named(row["candidate"]), pump_named(row["pump"])
    if columns == CSV_COLUMNS:
        clock = Clock(*(_csv_number(row, column, where) for column in ("clock_khz", "clock_low_v", "clock_high_v")))
    else:
        clock = Clock(_csv_number(row, "clock_khz", where), 0.0, CLOCK_SWING)
    head = (row["kit"], candidate.name, pump.name, row["corner"])
    seconds = _csv_number(row, "seconds", where)
    if row["error"]:
        run = Run(*head, seconds=seconds, error=row["error"], clock=clock)
    else:
        figures = {name: _csv_number(row, name, where) for name in FIGURES}
        values = read_figures(figures, where, pump, clock, candidate.capacitors_per_stage == 2)
        run = Run(*head, values["vcp_v"], values["t_half_ms"], values["reached"] == 1.0, values["top_low_v"],
                  values["middle_low_v"], seconds, clock=clock)
    written = csv_row(run)
    for column in columns:
        if column not in ("clock_khz", "clock_low_v", "clock_high_v") and str(written.get(column, "")) != row[column]:
            raise TransferError("%s: %s is %r, where the study writes %r for that run"
                                % (where, column, row[column], str(written.get(column, ""))))
    return run


def read_csv(path):
    """The runs of a table that write_csv made, with the command that made each kit's rows.
    A garbled line, an unknown name or a kit without a command raises."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise TransferError("%s does not start with a comment line" % path)
    reader = csv.reader(lines[1:])
    columns = tuple(next(reader, ()))
    if columns not in (CSV_COLUMNS, IDEAL_CSV_COLUMNS):
        raise TransferError("%s has the columns %s, not %s" % (path, ", ".join(columns), ", ".join(CSV_COLUMNS)))
    runs = []
    for number, values in enumerate(reader, start=3):
        where = "%s line %d" % (path, number)
        if len(values) != len(columns):
            raise TransferError("%s holds %d values, not %d" % (where, len(values), len(columns)))
        runs.append(_csv_run(dict(zip(columns, values)), columns, where))
    runs_by_key(runs)

    commands = dict(CSV_SOURCE.findall(lines[0]))
    if columns == IDEAL_CSV_COLUMNS:
        match = IDEAL_CSV_SOURCE.search(lines[0])
        commands = {run.kit: match.group(1) for run in runs} if match else {}
    for kit_name in dict.fromkeys(run.kit for run in runs):
        if kit_name not in commands:
            raise TransferError("%s names no command for its %s rows" % (path, kit_name))
    return runs, commands


def carried_runs(path, kit_names, loaded=LOADED_CLOCKS):
    """The runs of the other kits in an earlier table, with their commands, each checked to have
    run at the clock that the study gives its kit now. No table gives no runs."""
    path = Path(path)
    if not path.exists():
        return [], {}
    runs, commands = read_csv(path)
    kept = [run for run in runs if run.kit not in kit_names]
    clocks = {kit_name: kit_clocks(kit_name, loaded) for kit_name in dict.fromkeys(run.kit for run in kept)}
    for run in kept:
        clock = clocks[run.kit][run.pump, run.corner]
        same = all(math.isclose(getattr(run.clock, name), getattr(clock, name), rel_tol=1e-5, abs_tol=1e-9)
                   for name in ("freq_khz", "low_v", "high_v"))
        if not same:
            raise TransferError("%s holds the %s run of %s pump %s at %s on another clock than the study gives "
                                "now; run --kit %s too" % (path, run.kit, run.candidate, run.pump, run.corner,
                                                           run.kit))
    return kept, {kit_name: commands[kit_name] for kit_name in dict.fromkeys(run.kit for run in kept)}


@dataclass(frozen=True)
class Source:
    """The command that made a kit's figures, with its wall time and workers where this command ran
    it; a kit whose rows were carried over has neither."""
    command: str
    seconds: float = None
    workers: int = None


def _shown_path(path):
    """A path inside the repository from its top, any other as it is."""
    path = Path(path)
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def _heading(text, mark):
    return [text, mark * len(text), ""]


def _join(items):
    return items[0] if len(items) == 1 else "%s and %s" % (", ".join(items[:-1]), items[-1])


def kit_clock(runs, kit_name, pump_name, corner):
    """The clock of a kit's runs of one pump at one corner, which every candidate shares."""
    found = {run.clock for run in runs if (run.kit, run.pump, run.corner) == (kit_name, pump_name, corner)}
    if len(found) != 1:
        raise TransferError("the %s runs of pump %s at %s hold %d clocks, not one"
                            % (kit_name, pump_name, corner, len(found)))
    return found.pop()


def _clock_table(runs, kit_name):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - frequency", "     - ck low",
             "     - ck high"]
    for corner in CORNERS:
        clocks = {kit_clock(runs, kit_name, pump.name, corner) for pump in PUMPS}
        if len(clocks) != 1:
            raise TransferError("the %s pumps run at %s on %d clocks, not one" % (kit_name, corner, len(clocks)))
        clock = clocks.pop()
        lines += ["   * - %s" % corner, "     - %.4g kHz" % clock.freq_khz, "     - %.2f mV" % (clock.low_v * 1e3),
                  "     - %.2f mV" % (clock.high_v * 1e3)]
    return lines + [""]


def _results_table(runs, kit_name, loaded):
    table = runs_by_key(runs)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - candidate", "     - pump"]
    lines += ["     - %s" % corner for corner in CORNERS]
    for candidate in kit_candidates(runs, kit_name):
        for pump in PUMPS:
            clock = None if loaded else kit_clock(runs, kit_name, pump.name, CORNERS[0])
            lines += ["   * - %s" % candidate.name, "     - %s" % candidate.stack_text(pump, clock)]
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
    for candidate in kit_candidates(runs, kit_name):
        lines.append("   * - %s" % candidate.name)
        for pumps in [(pump,) for pump in PUMPS] + [PUMPS]:
            lines.append("     - %s" % _worst_cell(worst(candidate_runs(runs, kit_name, candidate, pumps))))
    return lines + [""]


def choice_text(runs, kit_name):
    chosen = choose(runs, kit_name)
    candidates = kit_candidates(runs, kit_name)
    worsts = {candidate.name: worst(candidate_runs(runs, kit_name, candidate)) for candidate in candidates}
    lines = []
    if chosen is None:
        lines.append("On %s no candidate with the Dickson's total flying capacitance completed every run, so we "
                     "take none." % kit_name.upper())
    else:
        candidate, run = chosen
        others = [c for c in candidates if c is not candidate and eligible(c)]
        lines.append("On %s we take %s. At its worst run it %s, while %s." % (
            kit_name.upper(), candidate.name, _worst_text(run),
            _join(["%s %s" % (c.name, _worst_text(worsts[c.name])) for c in others])))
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
    for candidate in candidates:
        if not eligible(candidate):
            lines.append("%s, with twice the capacitance, is shown for comparison only, and at its worst run it %s."
                         % (candidate.name, _worst_text(worsts[candidate.name])))
    return " ".join(lines)


def _paragraph(text):
    return textwrap.wrap(text, WIDTH, break_on_hyphens=False) + [""]


def _source_text(runs, kit_names, sources):
    """The opening paragraph, which names the command behind each kit's figures."""
    total = sum(run.seconds for run in runs)
    commands = {sources[kit_name].command for kit_name in kit_names}
    if len(commands) == 1 and all(sources[kit_name].seconds is not None for kit_name in kit_names):
        source = sources[kit_names[0]]
        return _paragraph(
            "Generated by kumo_kick.transfer with ``%s``, which renews this page and doc/pump_transfer.csv. Every "
            "figure on this page comes from that command. The %d runs took %.1f min of wall time with %d workers "
            "and %.1f min of ngspice time in all. The CSV names the run folder of each figure under build/transfer/."
            % (source.command, len(runs), source.seconds / 60, source.workers, total / 60))
    parts = []
    for kit_name in kit_names:
        source = sources[kit_name]
        own = [run for run in runs if run.kit == kit_name]
        own_seconds = sum(run.seconds for run in own)
        if source.seconds is None:
            parts.append("The %s figures come from ``%s``, whose %d %s runs took %.1f min of ngspice time, and a "
                         "later command that did not run %s carried them over from the CSV unchanged."
                         % (kit_name.upper(), source.command, len(own), kit_name.upper(), own_seconds / 60,
                            kit_name.upper()))
        else:
            parts.append("The %s figures come from ``%s``, whose %d runs took %.1f min of wall time with %d "
                         "workers and %.1f min of ngspice time in all."
                         % (kit_name.upper(), source.command, len(own), source.seconds / 60, source.workers,
                            own_seconds / 60))
    return _paragraph("Generated by kumo_kick.transfer, which renews this page and doc/pump_transfer.csv. %s The "
                      "CSV names the run folder of each figure under build/transfer/." % " ".join(parts))


def page_text(runs, kit_names, sources, loaded=LOADED_CLOCKS):
    """The page of the runs of the kits, in that order, with sources keyed by kit name. A kit in
    loaded ran on its corners' loaded clocks, and any other kit on its pumps' ideal clocks."""
    loaded_kits = [kit_name for kit_name in kit_names if kit_name in loaded]
    ideal_kits = [kit_name for kit_name in kit_names if kit_name not in loaded]
    lines = _heading("Pump transfer stages", "=")
    lines += _source_text(runs, kit_names, sources)

    lines += _heading("Candidates", "-")
    lines += _paragraph("We compare the four transfer stages that the kick_pump templates draw, with the "
                        "cross-coupled stage at two capacitor values.")
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - candidate", "     - circuit"]
    for candidate in CANDIDATES:
        lines += ["   * - %s" % candidate.name, "     - %s" % DESCRIPTIONS[candidate.name]]
    lines += [""]
    for kit_name in kit_names:
        held = kit_candidates(runs, kit_name)
        absent = [candidate.name for candidate in CANDIDATES if candidate not in held]
        if absent:
            lines += _paragraph("%s %s no %s runs here, since ``%s`` did not run %s." % (
                _join(absent), "has" if len(absent) == 1 else "have", kit_name.upper(), sources[kit_name].command,
                "it" if len(absent) == 1 else "them"))

    lines += _heading("Conditions", "-")
    lines += _paragraph("The conditions are the same for every candidate. Only the pump is drawn from the kit, "
                        "with the kit's MOS, diode and MIM capacitor models, and the testbench around it is ideal.")
    lines += [
        ".. list-table::", "   :header-rows: 1", "", "   * - item", "     - condition",
        "   * - clocks", "     - complementary squares on ck and ckb between a low and a high level, with edges "
        "of %g %% of the period; both start at the low level, ck rising at t = 0 and ckb half a period later"
        % (EDGE_SHARE * 100)]
    for kit_name in loaded_kits:
        lines += ["   * - clocks on %s" % kit_name.upper(), "     - at each corner the loaded clock of that "
                  "corner, in the table below, for both pumps"]
    for kit_name in ideal_kits:
        lines += ["   * - clocks on %s" % kit_name.upper(), "     - ideal, 0 to %.3f V (0.93 of VIN, the buffer's "
                  "swing), at the pump's own frequency, since %s has no chain acceptance run to take loaded "
                  "clocks from" % (CLOCK_SWING, kit_name.upper())]
    complementary = candidate_named("complementary_half")
    lines += [
        "   * - VIN", "     - a DC source of %g mV, stepped from 0 at t = 0 over one clock edge" % (VIN * 1e3),
        "   * - load", "     - an ideal %g pF capacitor on vcp, standing for the hold capacitor and the 10 pF gate, "
        "and nothing else" % LOAD_PF,
        "   * - run", "     - %g ms, with a time step of 1/%d of the clock period and one ngspice thread"
        % (RUN_MS, STEPS_PER_PERIOD),
        "   * - corners", "     - %s at %g C" % (", ".join(CORNERS), TEMPERATURE),
        "   * - transfer devices", "     - NMOS and PMOS of W/L = %g/%g um, as %d fingers of %g/%g um, and four "
        "such devices per cross-coupled stage; the complementary stage has an NMOS pair and an NMOS diode pair "
        "of that size and a PMOS pair of %g/%g um as %s"
        % (DEVICE.total_w, DEVICE.l, DEVICE.fingers, DEVICE.w, DEVICE.l, complementary.pmos.total_w,
           complementary.pmos.l, "one finger" if complementary.pmos.fingers == 1
           else "%d fingers" % complementary.pmos.fingers),
    ]
    for pump in PUMPS:
        clock_text = "".join(", and on %s a clock of %g kHz" % (kit_name.upper(), pump.clock_khz)
                             for kit_name in ideal_kits)
        lines += ["   * - pump %s" % pump.name, "     - %d stages of %g pF, so %g pF of flying capacitance in a "
                  "Dickson pump%s" % (pump.stages, pump.flying_pf, pump.stages * pump.flying_pf, clock_text)]
    lines += [""]
    for kit_name in loaded_kits:
        lines += _paragraph(
            "On %s each corner's clock is the one that the ring's buffer gave there while it drove the chosen "
            "design's pump from %g mV, as the chain acceptance run in ngspice recorded it in %s: the frequency "
            "of ck and its lowest and highest level over the acceptance's window. The chosen design's pump need "
            "not be either test pump, so each test pump runs on the clock of that pump's load, not of its own."
            % (kit_name.upper(), VIN * 1e3, _shown_path(loaded[kit_name])))
        lines += _clock_table(runs, kit_name)
    lines += _paragraph(
        "Pump a is the reference run of the design review of the start-up chain plan (row R1), here with our "
        "transfer devices and the clocks above. There, NMOS diodes of unstated size on 0.2 V clocks "
        "reached 0.61, 0.50, 0.73, 0.77 and 0.45 V at tt, ss, ff, sf and fs on SKY130.")
    lines += _paragraph(
        "Each cell of the results gives VCP at %g ms, the first time that VCP reached %g V (never, where it did "
        "not within the run), and the low levels of the pump node halfway up and of the top pump node over the "
        "last clock period. These nodes are the flying nodes p3 and p6 of pump a and p4 and p8 of pump b in the "
        "Dickson pumps, and the flying nodes on ck of the same stages in the cross-coupled and complementary "
        "pumps. The time is the first sample at or above the level, so it is exact to one time step."
        % (RUN_MS, LEVEL_V))

    lines += _heading("Results", "-")
    for kit_name in kit_names:
        lines += _heading(get_kit(kit_name).name.upper(), "~")
        if kit_name in loaded:
            lines += _paragraph("Both pumps run at each corner on that corner's loaded clock.")
        lines += _results_table(runs, kit_name, kit_name in loaded)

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
    loaded_text = "".join(" On %s every run is at its corner's loaded clock, so the choice there compares the "
                          "stages at the clocks that the chain has." % kit_name.upper() for kit_name in loaded_kits)
    lines += _paragraph(
        "Per kit we take the candidate whose VCP at %g ms is highest at its worst run over both pumps and the "
        "five corners, among the candidates that carry the Dickson's total flying capacitance.%s The "
        "cross-coupled stage at the Dickson's capacitor value carries twice that capacitance and twice its "
        "area, so it is shown for comparison only. The tables give each candidate's worst run per pump and "
        "over both." % (RUN_MS, loaded_text))
    for kit_name in kit_names:
        lines += _heading(get_kit(kit_name).name.upper(), "~")
        lines += _worst_table(runs, kit_name)
        lines += _paragraph(choice_text(runs, kit_name))

    lines += _heading("Limits of this comparison", "-")
    limits = []
    if loaded_kits:
        limits.append("The %s clocks carry the load of the chosen design's pump, not that of each candidate, "
                      "and a square between ck's lowest and highest level with ideal edges is a little stronger "
                      "than the buffer's own waveform." % _join([kit_name.upper() for kit_name in loaded_kits]))
    if ideal_kits:
        limits.append("The %s clocks are ideal and hide the load that the pump puts on the buffer."
                      % _join([kit_name.upper() for kit_name in ideal_kits]))
    limits.append(
        "The MIM models carry no bottom-plate parasitic, so we expect the laid-out chain to fall short of these "
        "figures. The templates draw the junction of each isolated p-well to the substrate but not that of the "
        "PMOS n-wells, so the PMOS stages carry no well leakage or capacitance to the substrate here. VCP at %g "
        "ms is the value at that instant, which falls at the start of a clock edge, so it carries the pump's "
        "ripple, and a pump can reach %g V on a ripple peak and read a little under it at %g ms."
        % (RUN_MS, LEVEL_V, RUN_MS))
    lines += _paragraph(" ".join(limits))
    return "\n".join(lines).rstrip("\n") + "\n"


def main(kit_names, workers, out=print, command_text=None, run_root=RUN_ROOT, page=PAGE, table=TABLE,
         loaded=LOADED_CLOCKS, candidate_names=None):
    """Runs the named candidates, or all, on the kits and writes the page and the CSV, keeping the
    rows of the other kits that the CSV held. Returns 1 when a run could not be simulated (its
    error is in both), otherwise 0."""
    kit_names = [get_kit(name).name for name in kit_names]
    if not kit_names:
        raise TransferError("no kit to run")
    if len(set(kit_names)) != len(kit_names):
        raise TransferError("kits %s name a kit twice" % ", ".join(kit_names))
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise TransferError("need a whole number of workers of 1 or more, not %r" % (workers,))
    candidates = candidates_named(candidate_names)
    command_text = command_text or command(kit_names, workers, candidate_names)

    # clocks and carried rows first, so that a bad file fails before any run
    clocks = {(kit_name,) + key: clock for kit_name in kit_names
              for key, clock in kit_clocks(kit_name, loaded).items()}
    kept, commands = carried_runs(table, kit_names, loaded)

    start = time.monotonic()
    runs = run_all(kit_names, workers, clocks, run_root, out, candidates)
    seconds = time.monotonic() - start

    page_kits = [kit_name for kit_name in KITS if kit_name in kit_names or kit_name in commands]
    sources = {kit_name: Source(command_text, seconds, workers) for kit_name in kit_names}
    sources.update({kit_name: Source(text) for kit_name, text in commands.items()})
    runs = sorted(runs + kept, key=lambda run: (page_kits.index(run.kit), CANDIDATES.index(candidate_named(
        run.candidate)), PUMPS.index(pump_named(run.pump)), CORNERS.index(run.corner)))

    # The page is drawn from the CSV as read back, so that rows carried over later give the same page.
    write_csv(runs, table, {kit_name: source.command for kit_name, source in sources.items()})
    runs, _ = read_csv(table)
    Path(page).write_text(page_text(runs, page_kits, sources, loaded))
    out("wrote %s and %s after %.1f min" % (page, table, seconds / 60))
    for kit_name in page_kits:
        out(choice_text(runs, kit_name))
    return 1 if any(run.error for run in runs) else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python -m kumo_kick.transfer", description=__doc__)
    parser.add_argument("--kit", nargs="+", required=True)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--candidates", nargs="+", help="run only these candidates")
    args = parser.parse_args()
    sys.exit(main(args.kit, args.workers, candidate_names=args.candidates,
                  command_text=command(args.kit, args.workers, args.candidates, "python -m kumo_kick.transfer")))
