"""Acceptance of the pump model against ngspice.

Each case runs kick_pump in ngspice from 0 V, clocked by testbench sources or by kick_ring, and
takes the mean VCP over the last clock period. The model's charging run over the same count of
periods is held to that figure, and the stage equation's steady output to the cases that carry
a DC load for long enough to settle. `kick pump-accept` writes the ngspice figures to
doc/pump_acceptance_KIT.csv, and the check computes the model afresh from the tables and holds
it within 15 % of every row.
"""

import csv
import functools
import hashlib
import math
import multiprocessing
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import acceptance as ring_acceptance
from . import design, netlist, ngspice, pump, search
from .kits import CORNERS, get_kit

ROOT = design.ROOT
TOLERANCE = 0.15
VIN = 0.2

# the buffered clock's swing at 200 mV, 93 % of VIN
SWING = 0.186
POINTS_PER_PERIOD = 100
FINER_STEP = 10
RING_STOP = 20e-3

COLUMNS = ("case", "kind", "corner", "stages", "flying_pf", "fingers", "freq_khz", "swing_v", "load_pf",
           "load_na", "periods", "netlist_hash", "simulated_v", "ngspice_freq_khz", "ngspice_swing_v", "error")
KINDS = ("charge", "steady", "ring")


class AcceptanceError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    kind: str
    stages: int
    flying_pf: float
    fingers: int
    freq_khz: float
    load_pf: float
    load_na: float
    periods: int


# The design on each kit whose pump the cases vary and whose kick_ring clocks the ring cases.
# SKY130 stays on the earlier chain with the Dickson pump, which the pump model covers, while
# designs/sky130.toml takes the joint sizes.
BASE_DESIGNS = {"sky130": "sky130_dickson.toml", "sg13g2": "sg13g2.toml"}

# Every case loads VCP with 15 pF, the 10 pF gate and a hold capacitor of 5 pF. Steady cases add
# a DC load and run for long enough that every stage has settled. Ring cases are
# clocked by kick_ring at the corners where its swing is smallest and its clock slowest.
# ring_committed runs the base design's own pump.
CASES = (
    Case("two_stages", "charge", 2, 5.0, 8, 5.0, 15.0, 0.0, 100),
    Case("four_stages_slow", "charge", 4, 10.0, 8, 2.0, 15.0, 0.0, 40),
    Case("four_stages_narrow", "charge", 4, 5.0, 2, 5.0, 15.0, 0.0, 100),
    Case("six_stages_small", "charge", 6, 2.0, 8, 20.0, 15.0, 0.0, 200),
    Case("six_stages_reference", "charge", 6, 10.0, 8, 5.0, 15.0, 0.0, 100),
    Case("three_stages_open", "steady", 3, 5.0, 8, 10.0, 15.0, 0.0, 300),
    Case("five_stages_loaded", "steady", 5, 5.0, 8, 10.0, 15.0, 1.0, 300),
)
RING_CASES = (
    Case("ring_committed", "ring", 0, 0.0, 0, 0.0, 15.0, 0.0, 0),
    Case("ring_light", "ring", 4, 1.0, 8, 0.0, 15.0, 0.0, 0),
)
RING_CORNERS = ("sf", "fs")

# the DC load of the steady cases on each kit, as a multiple of 1 nA
LOAD_SCALE = {"sky130": 1.0, "sg13g2": 1.0}


def csv_path(kit_name, root=ROOT):
    return Path(root) / "doc" / ("pump_acceptance_%s.csv" % get_kit(kit_name).name)


def base_design(kit_name):
    return design.DESIGNS / BASE_DESIGNS[get_kit(kit_name).name]


def case_pump(kit_name, case):
    """The base design's pump, or one of its transfer stage and device with the case's sizes."""
    base = design.load_pump(kit_name, base_design(kit_name))
    if case.kind == "ring" and case.stages == 0:
        return base
    devices = {part: replace(size, fingers=case.fingers) for part, size in base.devices().items()}
    return design.PumpSizes(base.transfer, case.stages, case.flying_pf, base.hold_pf, **devices)


def cell_text(kit_name, case):
    """The netlists of a case, kick_pump and, on a ring case, kick_ring, from the base design."""
    base = base_design(kit_name)
    pump_text = netlist.render("kick_pump", kit_name, base, pump=case_pump(kit_name, case))
    ring_text = netlist.render("kick_ring", kit_name, base) if case.kind == "ring" else None
    return pump_text, ring_text


def load_current(kit_name, case):
    return case.load_na * LOAD_SCALE[get_kit(kit_name).name] * 1e-9


def netlist_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def testbench(kit, corner, pump_text, case, load_a, ring_text=None, finer=1):
    lines = ["* pump acceptance case %s at %s" % (case.name, corner)]
    lines += kit.library_lines(corner)
    lines += [".temp 27", pump_text.rstrip()]
    if ring_text is not None:
        lines += [ring_text.rstrip(), "XRING vin 0 ck ckb kick_ring"]
        stop = RING_STOP
        step = 1e-6 / finer
        window = 0.05 * stop
    else:
        period = 1e-3 / case.freq_khz
        edge = period / 100
        half = period / 2
        lines += ["VCK ck 0 pulse(0 %g %g %g %g %g %g)" % (SWING, half - edge / 2, edge, edge, half - edge, period),
                  "VCKB ckb 0 pulse(%g 0 %g %g %g %g %g)" % (SWING, half - edge / 2, edge, edge, half - edge, period)]
        stop = case.periods * period
        step = period / POINTS_PER_PERIOD / finer
        window = period
    lines += [
        "XPUMP vin 0 ck ckb vcp kick_pump",
        "VIN vin 0 pwl(0 0 10u %g)" % VIN,
        "CLOAD vcp 0 %gp" % case.load_pf,
        "ILOAD vcp 0 dc %g" % load_a,
        ".tran %g %g 0 %g" % (step, stop, step),
        ".control",
        "set num_threads = 1",
        "run",
        "linearize v(vcp) v(ck)",
        "let window = time ge %g" % (stop - window),
        "let vcp_v = mean(v(vcp) * window) / mean(window)",
        "let high = vecmax(v(ck) * window - 10 * (1 - window))",
        "let low = vecmin(v(ck) * window + 10 * (1 - window))",
        "let swing_v = high - low",

        # edges of ck inside the window, as the osc bench counts them
        "let npoints = length(time)",
        "let above = v(ck) gt (high + low) / 2",
        "let rising = ((above[1, npoints - 1] - above[0, npoints - 2]) gt 0.5) * window[0, npoints - 2]",
        "let times = time[1, npoints - 1]",
        "let edges = mean(rising) * length(rising)",
        "let first = vecmin(rising * times + (1 - rising) * 1e3)",
        "let last = vecmax(rising * times)",
        "if edges ge 2 and swing_v ge 0.02",
        "  let freq_khz = (edges - 1) / (last - first) / 1e3",
        "else",
        "  let freq_khz = 0",
        "end",
        'echo "vcp_v = $&vcp_v"',
        'echo "swing_v = $&swing_v"',
        'echo "freq_khz = $&freq_khz"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Row:
    case: str
    kind: str
    corner: str
    stages: int
    flying_pf: float
    fingers: int
    freq_khz: float
    swing_v: float
    load_pf: float
    load_na: float
    periods: int
    netlist_hash: str
    simulated_v: float
    ngspice_freq_khz: float
    ngspice_swing_v: float
    error: str = ""


def jobs(kit_name):
    found = [(case, corner) for case in CASES for corner in CORNERS]
    found += [(case, corner) for case in RING_CASES for corner in RING_CORNERS]
    return found


def _simulate(deck, folder, kit, expect):
    """The figures of a deck, from its folder where an earlier run of the same deck finished
    there, so that a stopped acceptance resumes. A run that ngspice stopped is not run again."""
    folder = Path(folder)
    log = folder / "deck.log"
    if (folder / "deck.sp").is_file() and (folder / "deck.sp").read_text() == deck and log.is_file():
        text = log.read_text(errors="replace")
        fatal = ngspice.FATAL.search(text)
        if fatal:
            raise ngspice.SimulationError("ngspice failed in %s: %s" % (folder, fatal.group(0)))
        figures = ngspice.parse_figures(text)
        if all(name in figures for name in expect):
            return figures
    if folder.exists():
        shutil.rmtree(folder)
    return ngspice.run(deck, folder, kit, expect=expect)


def _run_job(job):
    kit_name, case, corner, folder = job
    kit = get_kit(kit_name)
    sizes = case_pump(kit_name, case)
    pump_text, ring_text = cell_text(kit.name, case)
    load_a = load_current(kit_name, case)
    expect = ("vcp_v", "swing_v", "freq_khz")
    error = ""

    # A run that ngspice stops with "Timestep too small" is repeated once with a step ten times
    # finer. A ring-clocked run is not, because at ten times its step it ran for over 30 minutes; it
    # is recorded as failed, and the check counts it as a disagreement.
    try:
        figures = _simulate(testbench(kit, corner, pump_text, case, load_a, ring_text), folder, kit, expect)
    except ngspice.SimulationError as failure:
        if "timestep too small" not in str(failure).lower():
            raise
        if case.kind == "ring":
            figures = dict.fromkeys(expect, math.nan)
            error = "ngspice stopped with Timestep too small"
        else:
            figures = _simulate(testbench(kit, corner, pump_text, case, load_a, ring_text, FINER_STEP),
                                str(folder) + "_finer", kit, expect)
    swing = SWING if case.kind != "ring" else math.nan
    fingers = next(iter(sizes.devices().values())).fingers
    return Row(case.name, case.kind, corner, sizes.stages, sizes.flying_pf, fingers,
               case.freq_khz if case.kind != "ring" else math.nan, swing, case.load_pf, case.load_na * LOAD_SCALE[kit.name],
               case.periods, netlist_hash(pump_text + (ring_text or "")), figures["vcp_v"], figures["freq_khz"],
               figures["swing_v"], error)


def run(kit_name, workers=2, run_root=None):
    kit = get_kit(kit_name)
    run_root = Path(run_root) if run_root else ROOT / "build" / "pump_accept" / kit.name
    work = [(kit.name, case, corner, run_root / case.name / corner) for case, corner in jobs(kit.name)]
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        return list(pool.map(_run_job, work))


def _text(value):
    return "%.6g" % value if isinstance(value, float) else str(value)


def write_rows(rows, path, kit_name):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write("# generated by `kick pump-accept --kit %s` (kumo_kick.pump_acceptance), which renews it; "
                     "the pump acceptance test reads it back\n" % kit_name)
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([_text(getattr(row, name)) for name in COLUMNS])
    return path


INTEGERS = ("stages", "fingers", "periods")
# columns that are nan on ring cases, whose clock comes from the ring model, and on a run that
# ngspice stopped, which names its error
RING_ONLY_NAN = ("freq_khz", "swing_v")
FAILED_NAN = ("simulated_v", "ngspice_freq_khz", "ngspice_swing_v")


def read_rows(path):
    path = Path(path)
    rows = []
    for where, fields in ring_acceptance.records(path, COLUMNS, AcceptanceError,
                                                 "no pump acceptance file %s; run kick pump-accept"):
        if fields["kind"] not in KINDS:
            raise AcceptanceError("%s: kind %r is not one of %s" % (where, fields["kind"], ", ".join(KINDS)))
        if fields["corner"] not in CORNERS:
            raise AcceptanceError("%s: no corner %r" % (where, fields["corner"]))
        parsed = {}
        for name in COLUMNS:
            if name == "error":
                parsed[name] = fields[name]
                continue
            if name in ("case", "kind", "corner", "netlist_hash"):
                if not fields[name]:
                    raise AcceptanceError("%s: no %s" % (where, name))
                parsed[name] = fields[name]
                continue
            try:
                value = int(fields[name]) if name in INTEGERS else float(fields[name])
            except ValueError:
                raise AcceptanceError("%s: %s = %r is not a number" % (where, name, fields[name])) from None
            if isinstance(value, float) and not math.isfinite(value):
                allowed = math.isnan(value) and (
                    (name in RING_ONLY_NAN and fields["kind"] == "ring")
                    or (name in FAILED_NAN and fields["error"] != ""))
                if not allowed:
                    raise AcceptanceError("%s: %s is %s" % (where, name, fields[name]))
            parsed[name] = value
        rows.append(Row(**parsed))
    if not rows:
        raise AcceptanceError("%s holds no rows" % path)
    return rows


def check_cases(kit_name, rows, path):
    """The rows must hold every case and corner once, on the netlists that the templates draw now."""
    kit = get_kit(kit_name)
    held = {}
    for row in rows:
        key = (row.case, row.corner)
        if key in held:
            raise AcceptanceError("%s holds case %s at %s twice" % (path, *key))
        held[key] = row
    for case, corner in jobs(kit.name):
        row = held.pop((case.name, corner), None)
        if row is None:
            raise AcceptanceError("%s holds no case %s at %s; run kick pump-accept" % (path, case.name, corner))
        pump_text, ring_text = cell_text(kit.name, case)
        if row.netlist_hash != netlist_hash(pump_text + (ring_text or "")):
            raise AcceptanceError("%s holds case %s at %s on another netlist; run kick pump-accept"
                                  % (path, case.name, corner))
    if held:
        raise AcceptanceError("%s holds cases that are no longer run: %s"
                              % (path, ", ".join("%s at %s" % key for key in sorted(held))))


@functools.lru_cache(maxsize=None)
def ring_clock(kit_name, corner):
    """The clock of the base design's ring at a corner from the ring model, with the ring bench's load."""
    _, ring_sizes, buffer_sizes, _ = design.load(kit_name, base_design(kit_name))
    candidate = search.Candidate(ring=ring_sizes, buffer=buffer_sizes)
    figures = search.timed_figures(kit_name, candidate, [corner], search.CLOCK_LOAD_F)[corner]
    return pump.Clock(figures.freq_khz * 1e3, figures.swing_frac * VIN)


def predict(kit_name, row, root=None):
    """The model's VCP for one row."""
    kit = get_kit(kit_name)
    case = next(item for item in CASES + RING_CASES if item.name == row.case)
    sizes = case_pump(kit.name, case)
    model = pump.corner_pump(kit.name, sizes, row.corner, VIN, root)
    load = pump.Load(row.load_pf * 1e-12, row.load_na * 1e-9)
    if row.kind in ("charge", "steady"):
        return model.level_after(pump.Clock(row.freq_khz * 1e3, row.swing_v), load, row.periods)
    clock = ring_clock(kit.name, row.corner)
    return model.level_after(clock, load, max(1, round(RING_STOP * clock.freq_hz)))


@dataclass(frozen=True)
class Comparison:
    case: str
    corner: str
    predicted: float
    simulated: float

    @property
    def error(self):
        if not self.simulated > 0 or math.isnan(self.simulated):
            return math.inf
        return (self.predicted - self.simulated) / self.simulated

    @property
    def agrees(self):
        return math.isfinite(self.predicted) and abs(self.error) <= TOLERANCE


def largest(compared):
    """The comparison with the largest relative error; ties go to the first."""
    found = None
    for item in compared:
        if found is None or abs(item.error) > abs(found.error):
            found = item
    if found is None:
        raise AcceptanceError("nothing was compared")
    return found


def describe(item):
    if math.isnan(item.simulated):
        return "%-22s %-3s model %.4f V ngspice failed  over %g %%" % (item.case, item.corner, item.predicted,
                                                                       100 * TOLERANCE)
    return "%-22s %-3s model %.4f V ngspice %.4f V error %+.1f %%%s" % (
        item.case, item.corner, item.predicted, item.simulated, 100 * item.error,
        "" if item.agrees else "  over %g %%" % (100 * TOLERANCE))


def _predict_group(job):
    kit_name, rows, root = job
    return [predict(kit_name, row, root) for row in rows]


def compare(kit_name, rows, root=None, workers=1):
    # The ring cases of a corner share the ring model's clock, which takes longer than most
    # rows and is kept only by the process that works it out. So they go as one job, and those
    # jobs go first.
    groups = [[index for index, row in enumerate(rows) if row.kind == "ring" and row.corner == corner]
              for corner in CORNERS]
    groups = [group for group in groups if group] + [[index] for index, row in enumerate(rows) if row.kind != "ring"]
    work = [(kit_name, [rows[index] for index in group], root) for group in groups]
    if workers > 1:
        context = multiprocessing.get_context("spawn")
        with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
            found = list(pool.map(_predict_group, work))
    else:
        found = [_predict_group(job) for job in work]

    predicted = [None] * len(rows)
    for group, values in zip(groups, found):
        for index, value in zip(group, values):
            predicted[index] = value
    return [Comparison(row.case, row.corner, value, row.simulated_v) for row, value in zip(rows, predicted)]


def check(kit_name, path=None, root=None, workers=1, out=print, kinds=None):
    """Hold the model against the committed ngspice figures, for the kinds of case named or all of
    them; print the largest error and return the comparisons that disagree."""
    path = Path(path) if path else csv_path(kit_name)
    rows = read_rows(path)
    check_cases(kit_name, rows, path)
    rows = [row for row in rows if kinds is None or row.kind in kinds]
    compared = compare(kit_name, rows, root, workers)
    out("largest pump model error, %s: %s" % (kit_name, describe(largest(compared))))
    return [item for item in compared if not item.agrees]


def main(kit_name, workers=2, out=print):
    start = time.monotonic()
    rows = run(kit_name, workers)
    path = write_rows(rows, csv_path(kit_name), kit_name)
    out("wrote %s: %d ngspice runs, %.0f s with %d workers" % (path, len(rows), time.monotonic() - start, workers))
    failures = check(kit_name, path, workers=workers, out=out)
    for item in failures:
        out("  " + describe(item))
    return 1 if failures else 0
