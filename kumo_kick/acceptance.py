"""Acceptance of the ring model against ngspice.

For each kit we take the committed design and two others whose ring has its PMOS-to-NMOS width
ratio doubled and halved, and hold the model's minimum supply at every corner against the
bisection on the ring bench, and the model's clock figures at 200 mV against the bisection's run
there. `kick accept` runs the bisections side by side and writes the figures to
doc/ring_acceptance_KIT.csv. The acceptance test reads that file back and holds the model,
computed again from the tables, against its ngspice figures.
"""

import csv
import hashlib
import math
import multiprocessing
import os
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

from . import bisect, design, ring, search, tables
from .kits import CORNERS, get_kit

ROOT = design.ROOT
TOLERANCE = 0.020
NOMINAL = 0.20

# the ring bench's load on each clock phase
CLOCK_LOAD = 1e-12

LOW = 0.04
HIGH = NOMINAL
STEPS = bisect.STEPS

# Tables are read from this folder where the variable names one, so that a copy of the
# package can use the checkout's tables.
TABLES_VARIABLE = "KUMO_KICK_TABLES"

HASH_LENGTH = 12

COLUMNS = ("design", "label", "netlist_hash", "corner", "predicted_v", "simulated_v", "passed_at_low",
           "resolution_v", "model_freq_khz", "ngspice_freq_khz", "model_swing_frac", "ngspice_swing_frac",
           "model_iin_na", "ngspice_iin_na")

# columns that may hold inf, for a ring that never passes
INFINITE = ("predicted_v", "simulated_v")

# columns that may hold nan, for a timed model run that found no clock
FIGURES = ("model_freq_khz", "ngspice_freq_khz", "model_swing_frac", "ngspice_swing_frac",
           "model_iin_na", "ngspice_iin_na")


class AcceptanceError(ValueError):
    pass


def csv_path(kit_name, root=ROOT):
    return Path(root) / "doc" / ("ring_acceptance_%s.csv" % get_kit(kit_name).name)


def command(kit_name):
    return "kick accept --kit %s" % kit_name


def netlist_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()[:HASH_LENGTH]


@dataclass(frozen=True)
class Design:
    name: str
    candidate: search.Candidate
    netlist: str

    @property
    def hash(self):
        return netlist_hash(self.netlist)

    @property
    def label(self):
        return self.candidate.label()


def scaled_ratio(sizes, factor):
    """The ring sizes with the PMOS-to-NMOS width ratio times factor, 2 or 1/2, by the finger
    count of the NMOS, or of the PMOS where the NMOS has one finger."""
    if factor not in (2, 0.5):
        raise AcceptanceError("the ratio is scaled by 2 or 1/2, not %g" % factor)
    part = "nmos" if sizes.nmos.fingers > 1 else "pmos"
    size = getattr(sizes, part)
    grows = (factor == 2) == (part == "pmos")
    if grows:
        fingers = size.fingers * 2
    elif size.fingers % 2 == 0:
        fingers = size.fingers // 2
    else:
        raise AcceptanceError("the ring %s has %d fingers, which cannot be halved" % (part, size.fingers))
    return replace(sizes, **{part: replace(size, fingers=fingers)})


def designs(kit_name, design_path=None):
    """The committed design and the two with the ring's width ratio doubled and halved. The ring's
    first buffer stage b0 takes the ring's sizes in the template, so it follows; the buffer stays."""
    _, ring_sizes, buffer_sizes, _ = design.load(kit_name, design_path)
    found = []
    for name, sizes in (("committed", ring_sizes), ("ratio_x2", scaled_ratio(ring_sizes, 2)),
                        ("ratio_x0.5", scaled_ratio(ring_sizes, 0.5))):
        candidate = search.Candidate(ring=sizes, buffer=buffer_sizes)
        found.append(Design(name, candidate, candidate.netlist(kit_name)))
    return found


def tables_root(root=None):
    """The folder of the device tables: root, else the one that TABLES_VARIABLE names, else None
    for the search's own."""
    if root is None:
        root = os.environ.get(TABLES_VARIABLE) or None
    return Path(root) if root is not None else None


def use_tables(kit_name, root):
    """Load every corner's tables from root into the search's cache, where the model reads them."""
    cache = getattr(search, "_TABLES", None)
    if not isinstance(cache, dict):
        raise AcceptanceError("the search keeps no table cache, so the tables under %s cannot be used" % root)
    for corner in CORNERS:
        path = tables.table_path(root, kit_name, corner, 27.0)
        held = cache.get((kit_name, corner))
        if held is None or Path(held.path) != path:
            cache[(kit_name, corner)] = tables.load(kit_name, corner, root=root)


def model_supplies(kit_name, candidate, root=None, corners=CORNERS):
    root = tables_root(root)
    if root is not None:
        use_tables(kit_name, root)
    return search.minimum_supplies(kit_name, candidate, corners=corners)


def model_figures(kit_name, candidate, corner, root=None):
    """The model's frequency, swing and input current at 200 mV, nan where its timed run finds no
    clock."""
    root = tables_root(root)
    if root is not None:
        use_tables(kit_name, root)
    try:
        return search.timed_figures(kit_name, candidate, [corner], CLOCK_LOAD)[corner]
    except ring.ConvergenceError:
        return ring.CornerFigures(corner, math.nan)


def scaled_period(period, vdd):
    """A period at NOMINAL scaled to vdd by the bisection's subthreshold rule."""
    return period * (vdd / NOMINAL) * math.exp((NOMINAL - vdd) / bisect.SLOPE)


def period_hint(freq_khz):
    """The bisection's period hint from the model's clock at NOMINAL, or None without one."""
    if not (math.isfinite(freq_khz) and freq_khz > 0):
        return None
    return partial(scaled_period, 1e-3 / freq_khz)


def nominal_run(result):
    """The run that decided the bisection's first VIN, 200 mV; a rerun there replaces the first."""
    deciding = None
    for run in result.runs:
        if run.vdd != HIGH:
            break
        deciding = run
    if deciding is None:
        raise AcceptanceError("the bisection at %s made no run at %g V" % (result.corner, HIGH))
    return deciding


@dataclass(frozen=True)
class Row:
    design: str
    label: str
    netlist_hash: str
    corner: str
    predicted_v: float
    simulated_v: float
    passed_at_low: bool
    resolution_v: float
    model_freq_khz: float
    ngspice_freq_khz: float
    model_swing_frac: float
    ngspice_swing_frac: float
    model_iin_na: float
    ngspice_iin_na: float


def _supply_job(job):
    kit_name, name, candidate, root = job
    return name, model_supplies(kit_name, candidate, root)


def chosen_corners(corners):
    """The corners named, in the order of CORNERS. A name that is no corner fails, and so does
    an empty choice."""
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise AcceptanceError("no corner %s (the corners are %s)" % (", ".join(map(str, unknown)), ", ".join(CORNERS)))
    chosen = tuple(corner for corner in CORNERS if corner in corners)
    if not chosen:
        raise AcceptanceError("no corner is named")
    return chosen


def _prediction_job(job):
    kit_name, name, candidate, corners, root = job
    return {(name, corner): supply for corner, supply in model_supplies(kit_name, candidate, root, corners).items()}


def predictions(kit_name, only=None, root=None, workers=1, corners=CORNERS):
    """The model's minimum supply of each design and corner, {(design, corner): volts}, for the
    designs named in only or all of them at the corners named in corners. Each design goes to a
    worker process, which runs its corners side by side."""
    corners = chosen_corners(corners)
    jobs = [(kit_name, item.name, item.candidate, corners, root) for item in designs(kit_name)
            if only is None or item.name in only]
    if not jobs:
        raise AcceptanceError("no design of %s is named %s" % (kit_name, ", ".join(only)))
    workers = min(workers, len(jobs))
    if workers <= 1:
        found = [_prediction_job(job) for job in jobs]
    else:
        with _pool(workers) as pool:
            found = list(pool.map(_prediction_job, jobs))
    return {key: supply for supplies in found for key, supply in supplies.items()}


def _corner_job(job):
    kit_name, item, corner, folder, root, hinted = job
    figures = model_figures(kit_name, item.candidate, corner, root)
    if Path(folder).exists():
        shutil.rmtree(folder)
    hint = period_hint(figures.freq_khz) if hinted else None
    result = bisect.minimum_supply(kit_name, item.netlist, corner, folder, low=LOW, high=HIGH, steps=STEPS,
                                   period_hint=hint)
    return item.name, corner, figures, result


def _pool(workers):
    """A pool of fresh worker processes, each with the one BLAS thread that importing kumo_kick
    sets."""
    if workers < 1:
        raise ValueError("workers must be at least 1, not %d" % workers)
    return ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn"))


def run(kit_name, workers=2, root=None, run_root=None, hinted=True):
    """Model and bisection of every design and corner, side by side, as rows in design and corner
    order. Each job runs one ngspice at a time in a folder of its own."""
    kit = get_kit(kit_name)
    found = designs(kit.name)
    run_root = Path(run_root) if run_root else ROOT / "build" / "accept" / kit.name
    with _pool(workers) as pool:
        supply_jobs = [pool.submit(_supply_job, (kit.name, item.name, item.candidate, root)) for item in found]
        corner_jobs = [pool.submit(_corner_job, (kit.name, item, corner, run_root / item.name / corner, root, hinted))
                       for item in found for corner in CORNERS]
        try:
            supplies = dict(job.result() for job in supply_jobs)
            outcomes = {(name, corner): (figures, result)
                        for name, corner, figures, result in (job.result() for job in corner_jobs)}
        finally:
            for job in supply_jobs + corner_jobs:
                job.cancel()

    rows = []
    for item in found:
        for corner in CORNERS:
            figures, result = outcomes[(item.name, corner)]
            nominal = nominal_run(result)
            rows.append(Row(item.name, item.label, item.hash, corner, supplies[item.name][corner], result.vdd,
                            result.passed_at_low, result.resolution,
                            figures.freq_khz, nominal.freq_khz, figures.swing_frac, nominal.swing_frac,
                            figures.iin_na, nominal.iin_na))
    return rows, outcomes


def _text(value):
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return "%.6g" % value
    return str(value)


def write_rows(rows, path, kit_name):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write("# generated by `%s` (kumo_kick.acceptance), which renews it; the ring acceptance "
                     "test reads it back\n" % command(kit_name))
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([_text(getattr(row, name)) for name in COLUMNS])
    return path


def _number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise AcceptanceError("%s: %s = %r is not a number" % (where, name, text)) from None
    if math.isnan(value) and name not in FIGURES:
        raise AcceptanceError("%s: %s is not a number" % (where, name))
    if math.isinf(value) and name not in INFINITE:
        raise AcceptanceError("%s: %s is infinite" % (where, name))
    return value


def records(path, columns, error, missing):
    """(where, fields) of each line of a CSV that starts with a comment line and the columns.
    A missing file raises error with the text missing, and so does a line that is not whole."""
    path = Path(path)
    if not path.is_file():
        raise error(missing % path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise error("%s does not start with a comment line" % path)
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header is None or tuple(header) != columns:
        raise error("%s has the columns %s, not %s" % (path, header, ", ".join(columns)))
    for number, values in enumerate(reader, start=3):
        where = "%s line %d" % (path, number)
        if len(values) != len(columns):
            raise error("%s holds %d values, not %d" % (where, len(values), len(columns)))
        yield where, dict(zip(columns, values))


def read_rows(path):
    """The rows of an acceptance CSV, each design with every corner once."""
    rows = []
    for where, fields in records(path, COLUMNS, AcceptanceError, "no acceptance file %s; run make accept"):
        if fields["corner"] not in CORNERS:
            raise AcceptanceError("%s: no corner %r" % (where, fields["corner"]))
        if fields["passed_at_low"] not in ("yes", "no"):
            raise AcceptanceError("%s: passed_at_low is %r, not yes or no" % (where, fields["passed_at_low"]))
        for name in ("design", "label", "netlist_hash"):
            if not fields[name]:
                raise AcceptanceError("%s: no %s" % (where, name))
        numbers = {name: _number(fields[name], name, where) for name in COLUMNS[4:] if name != "passed_at_low"}
        if not numbers["resolution_v"] > 0:
            raise AcceptanceError("%s: resolution_v is %g" % (where, numbers["resolution_v"]))
        rows.append(Row(fields["design"], fields["label"], fields["netlist_hash"], fields["corner"],
                        passed_at_low=fields["passed_at_low"] == "yes", **numbers))
    if not rows:
        raise AcceptanceError("%s holds no rows" % path)

    corners = {}
    for row in rows:
        seen = corners.setdefault((row.design, row.netlist_hash), [])
        if row.corner in seen:
            raise AcceptanceError("%s holds corner %s of design %s twice" % (path, row.corner, row.design))
        seen.append(row.corner)
    for (name, _), seen in corners.items():
        missing = [corner for corner in CORNERS if corner not in seen]
        if missing:
            raise AcceptanceError("%s holds no corner %s of design %s" % (path, ", ".join(missing), name))
    return rows


def check_designs(rows, found, path):
    """The rows must hold exactly the designs that the design files give now."""
    held = {(row.design, row.netlist_hash) for row in rows}
    wanted = {(item.name, item.hash) for item in found}
    if held != wanted:
        stale = ", ".join("%s %s" % pair for pair in sorted(held - wanted)) or "none"
        missing = ", ".join("%s %s" % pair for pair in sorted(wanted - held)) or "none"
        raise AcceptanceError("%s does not hold the designs of the design files (designs held but not drawn now: "
                              "%s; drawn but not held: %s); run make accept" % (path, stale, missing))


def gap(predicted, simulated, passed_at_low):
    """Predicted less simulated minimum supply: 0 where both are infinite or where the ring passed
    at the bisection's low end and the model predicts no more than that, inf where one alone is
    infinite."""
    if math.isnan(predicted) or math.isnan(simulated):
        raise AcceptanceError("a minimum supply is not a number")
    if math.isinf(predicted) or math.isinf(simulated):
        return 0.0 if predicted == simulated else math.inf
    if passed_at_low and predicted <= simulated:
        return 0.0
    return predicted - simulated


@dataclass(frozen=True)
class Comparison:
    design: str
    corner: str
    predicted: float
    simulated: float
    gap: float
    agrees: bool


def comparison(name, corner, predicted, simulated, passed_at_low, tolerance=TOLERANCE):
    difference = gap(predicted, simulated, passed_at_low)
    if passed_at_low and difference == 0.0:
        agrees = True
    else:
        agrees = search.agrees(predicted, simulated, tolerance)
    return Comparison(name, corner, predicted, simulated, difference, agrees)


def compare(rows, predicted, tolerance=TOLERANCE):
    """Each row's simulated minimum supply against predicted[(design, corner)]."""
    compared = []
    for row in rows:
        key = (row.design, row.corner)
        if key not in predicted:
            raise AcceptanceError("no predicted minimum supply for design %s at %s" % key)
        compared.append(comparison(row.design, row.corner, predicted[key], row.simulated_v, row.passed_at_low,
                                   tolerance))
    extra = sorted(set(predicted) - {(row.design, row.corner) for row in rows})
    if extra:
        raise AcceptanceError("no simulated minimum supply for %s" % ", ".join("%s at %s" % key for key in extra))
    return compared


def largest_by_corner(compared):
    """The comparison with the largest gap at each corner, in corner order; ties go to the first."""
    largest = {}
    for item in compared:
        best = largest.get(item.corner)
        if best is None or abs(item.gap) > abs(best.gap):
            largest[item.corner] = item
    return {corner: largest[corner] for corner in CORNERS if corner in largest}


def within_factor(predicted, simulated, factor):
    """True where both figures are positive and finite and neither exceeds the other by more than
    the factor, so a figure of the wrong sign never passes."""
    if not all(math.isfinite(value) and value > 0 for value in (predicted, simulated)):
        return False
    return max(predicted / simulated, simulated / predicted) <= factor


def _volts(value):
    return "%.4f V" % value if math.isfinite(value) else "never"


def describe(item):
    gap_text = "%+.1f mV" % (item.gap * 1e3) if math.isfinite(item.gap) else "inf"
    return "%-3s %-11s model %-9s ngspice %-9s gap %s%s" % (
        item.corner, item.design, _volts(item.predicted), _volts(item.simulated), gap_text,
        "" if item.agrees else "  over %g mV" % (TOLERANCE * 1e3))


def check(kit_name, root=None, path=None, out=print, only=None, workers=1, predicted=None, corners=CORNERS):
    """Hold the model's minimum supplies, computed now or given as predicted, against the
    committed ngspice figures, for the designs named in only or all of them at the corners named
    in corners. Prints the largest gap per corner and returns the comparisons that disagree."""
    corners = chosen_corners(corners)
    path = Path(path) if path else csv_path(kit_name)
    rows = read_rows(path)
    check_designs(rows, designs(kit_name), path)
    if predicted is None:
        predicted = predictions(kit_name, only, root, workers, corners)
    rows = [row for row in rows if (only is None or row.design in only) and row.corner in corners]
    compared = compare(rows, predicted)
    out("largest gap per corner, %s:" % kit_name)
    for item in largest_by_corner(compared).values():
        out("  " + describe(item))
    return [item for item in compared if not item.agrees]


def main(kit_name, workers=2, out=print):
    """Run the acceptance of one kit, write its CSV and print the largest gap per corner. Returns
    1 where a corner disagrees by more than the tolerance."""
    kit = get_kit(kit_name)
    start = time.monotonic()
    rows, outcomes = run(kit.name, workers=workers)
    path = write_rows(rows, csv_path(kit.name), kit.name)
    runs = sum(len(result.runs) for _, result in outcomes.values())
    out("wrote %s: %d designs x %d corners, %d ngspice runs, %.0f s with %d workers"
        % (path.relative_to(ROOT) if path.is_relative_to(ROOT) else path, len(rows) // len(CORNERS), len(CORNERS),
           runs, time.monotonic() - start, workers))
    compared = compare(rows, {(row.design, row.corner): row.predicted_v for row in rows})
    out("largest gap per corner, %s:" % kit.name)
    for item in largest_by_corner(compared).values():
        out("  " + describe(item))
    return 0 if all(item.agrees for item in compared) else 1


BENCHMARK = ROOT / "doc" / "ring_benchmark.rst"


@dataclass(frozen=True)
class Benchmark:
    kit: str
    designs: int
    corners: int
    model_seconds: float
    ngspice_seconds: float
    runs: int
    reruns: int
    largest: Comparison
    committed: str


def _bisect_job(job):
    kit_name, name, netlist_text, corner, folder = job
    if Path(folder).exists():
        shutil.rmtree(folder)
    return name, corner, bisect.minimum_supply(kit_name, netlist_text, corner, folder, low=LOW, high=HIGH,
                                               steps=STEPS)


def reruns(result):
    return sum(1 for previous, run in zip(result.runs, result.runs[1:]) if run.vdd == previous.vdd)


def largest(compared):
    """The comparison with the largest gap; ties go to the first."""
    found = None
    for item in compared:
        if found is None or abs(item.gap) > abs(found.gap):
            found = item
    if found is None:
        raise AcceptanceError("nothing was compared")
    return found


def model_benchmark(kit_name, workers=2):
    """Wall time of the model's minimum supplies of the benchmark's designs at every corner, a
    design to a worker process, and the supplies, {design: {corner: volts}}."""
    kit = get_kit(kit_name)
    start = time.monotonic()
    with _pool(workers) as pool:
        supplies = dict(pool.map(_supply_job, [(kit.name, item.name, item.candidate, None)
                                               for item in designs(kit.name)]))
    return time.monotonic() - start, supplies


def benchmark(kit_name, workers=2, run_root=None):
    """Wall time of the model's minimum supplies and of the bisections over the same designs and
    corners, each in a pool of the same size. The bisections take no period hint, because the hint
    comes from the model's timed run, which is no part of the prediction."""
    kit = get_kit(kit_name)
    found = designs(kit.name)
    run_root = Path(run_root) if run_root else ROOT / "build" / "bench" / kit.name

    model_seconds, supplies = model_benchmark(kit.name, workers)

    start = time.monotonic()
    with _pool(workers) as pool:
        jobs = [(kit.name, item.name, item.netlist, corner, run_root / item.name / corner)
                for item in found for corner in CORNERS]
        results = {(name, corner): result for name, corner, result in pool.map(_bisect_job, jobs)}
    ngspice_seconds = time.monotonic() - start

    compared = [comparison(name, corner, supplies[name][corner], result.vdd, result.passed_at_low)
                for (name, corner), result in results.items()]
    return Benchmark(kit.name, len(found), len(CORNERS), model_seconds, ngspice_seconds,
                     sum(len(result.runs) for result in results.values()),
                     sum(reruns(result) for result in results.values()), largest(compared), found[0].label)


KIT_TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}


def benchmark_page(marks, workers, cores):
    lines = [
        "Ring model benchmark",
        "====================",
        "",
        "Generated by ``make bench``, which runs ``kick bench --kit %s --workers %d``, on %d cores."
        % (" ".join(mark.kit for mark in marks), workers, cores),
        "Do not edit it by hand.",
        "",
        "For each kit we predict the minimum supply of the committed design and of the two with the ring's",
        "width ratio doubled and halved at every corner, once with the ring model on the device tables and once",
        "by bisection on the ring bench in ngspice (%g to %g V, %d steps), each in a pool of %d workers."
        % (LOW, HIGH, STEPS, workers),
        "The bisections take no period hint from the model. The gap is the model's minimum supply less",
        "the bisection's, and the acceptance holds it within %g mV." % (TOLERANCE * 1e3),
    ]
    for mark in marks:
        title = KIT_TITLES.get(mark.kit, mark.kit)
        item = mark.largest
        gap_text = "%.1f mV" % (item.gap * 1e3) if math.isfinite(item.gap) else "infinite"
        lines += [
            "",
            title,
            "-" * len(title),
            "",
            "The committed design of this run was %s." % mark.committed,
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - method",
            "     - jobs",
            "     - ngspice runs",
            "     - wall time",
            "   * - ring model",
            "     - %d" % mark.designs,
            "     - none",
            "     - %.1f s" % mark.model_seconds,
            "   * - ngspice bisection",
            "     - %d" % (mark.designs * mark.corners),
            "     - %d, %d of them reruns" % (mark.runs, mark.reruns),
            "     - %.0f s" % mark.ngspice_seconds,
            "",
            "The bisection took %.0f times as long as the model over %d designs and %d corners."
            % (mark.ngspice_seconds / mark.model_seconds, mark.designs, mark.corners),
            "The largest gap was %s, at %s on the design %s (model %s, ngspice %s)."
            % (gap_text, item.corner, item.design, _volts(item.predicted), _volts(item.simulated)),
        ]
    return "\n".join(lines) + "\n"


def bench_main(kit_names, workers=2, path=BENCHMARK, out=print, model_only=False):
    """Run the benchmark of each kit and write its page, or with model_only time the model alone
    and write nothing."""
    if model_only:
        for kit_name in kit_names:
            seconds, _ = model_benchmark(kit_name, workers)
            out("%s: model %.1f s with %d workers on %d cores" % (kit_name, seconds, workers,
                                                                  len(os.sched_getaffinity(0))))
        return 0
    marks = []
    for kit_name in kit_names:
        mark = benchmark(kit_name, workers=workers)
        out("%s: model %.1f s, ngspice %.0f s (%d runs, %d reruns), ratio %.0f, largest gap %s"
            % (mark.kit, mark.model_seconds, mark.ngspice_seconds, mark.runs, mark.reruns,
               mark.ngspice_seconds / mark.model_seconds, describe(mark.largest)))
        marks.append(mark)
    path = Path(path)
    path.write_text(benchmark_page(marks, workers, len(os.sched_getaffinity(0))))
    out("wrote %s" % (path.relative_to(ROOT) if path.is_relative_to(ROOT) else path))
    return 0
