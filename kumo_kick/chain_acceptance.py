"""Acceptance of the chain model against ngspice.

Each case runs kick_ring driving kick_pump on the pump bench at one corner, and the chain model
runs the same design for the same time. The time to the trip must agree, and so must ck's high
and low levels over a late window of the charging. Where neither run reaches the trip, the final VCP is
compared instead. The chosen design also runs at each corner at the datasheet's greatest VIN, on
a shorter run. `kick chain-accept` writes both sets of figures to doc/chain_acceptance_KIT.csv,
and the check computes the model afresh and holds it against the file's ngspice figures.
"""

import csv
import hashlib
import math
import multiprocessing
import re
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import acceptance as ring_acceptance
from . import chain, design, joint, netlist, ngspice, pump_bench, ring, switched
from .circuit import ConvergenceError
from .kits import CORNERS, get_kit

ROOT = design.ROOT
OSC_BENCH = ROOT / "benches" / "osc.sp"

TIME_TOLERANCE = 0.15
CK_HIGH_TOLERANCE_V = 0.010
CK_LOW_TOLERANCE_V = 0.010
VCP_TOLERANCE = 0.15
TRIP_V = 0.52
EARLY_TRIP_V = joint.EARLY_TRIP_V

# A time to the trip of up to 15 ms, 15 % late, still lands inside the run.
STOP_S = 20e-3

# The bench runs for periods times period and reads VCP over its last period, so ten periods
# of 2 ms make the run. The model reads VCP over its own last clock period.
BENCH_PERIODS = 10

# the late window over which the clock levels are read, in periods of the slowest corner
LEVELS_START_PERIODS = 3
LEVELS_STOP_PERIODS = 6

# At 400 mV the ring runs 40 to 100 times faster and VCP passes the trip within 0.3 ms at every
# corner on the chain model, so that run lasts a fiftieth as long, with the same share of it
# for the clock's window.
HIGH_VIN = joint.HIGH_VIN
HIGH_VIN_SHARE = 0.02

HASH_LENGTH = 12
RESULT = "result.txt"
RING_FILE = "kick_ring.spice"
PUMP_FILE = "kick_pump.spice"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
PERIOD_LINE = re.compile(r"^\.param\s+period\s*=\s*(.*?)\s*$", re.IGNORECASE | re.MULTILINE)

# what each case is judged on
COMPARED = ("trip_ms", "vcp_v", "reach", "failed")

FIGURE_NAMES = ("trip_ms", "vcp_v", "ck_high_v", "ck_low_v", "freq_khz", "early_ms")
COLUMNS = (("design", "corner", "netlist_hash", "bench_hash")
           + tuple("ngspice_" + name for name in FIGURE_NAMES)
           + tuple("model_" + name for name in FIGURE_NAMES)
           + ("compared", "agrees", "error", "model_error"))


class AcceptanceError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    ring: design.RingSizes
    buffer: design.StageSizes
    pump: design.PumpSizes
    vin: float = chain.VIN

    @property
    def stop_s(self):
        return STOP_S * (HIGH_VIN_SHARE if self.vin > chain.VIN else 1.0)


# the flying capacitances of the earlier joint grid of Dickson pumps, in pF
DICKSON_FLYING_PF = (2.0, 3.0, 5.0)


def _flying_grid(pump_sizes):
    if pump_sizes.transfer in switched.STAGES:
        return sorted({item[2] for item in joint.SWITCHED_PUMPS if item[0] == pump_sizes.transfer
                       and item[1] == pump_sizes.stages})
    return list(DICKSON_FLYING_PF)


def neighbours(chosen, joint_buffer=None):
    """Two designs beside the chosen one on the joint search's grid: the next smaller buffer there
    with the chosen pump, and the chosen buffer with the next smaller flying capacitance at the
    same stage type and count, or the next larger where the chosen one is the smallest. A buffer
    whose stages are sized apart lies off the grid, so its neighbour is joint_buffer, the buffer of
    the joint search's own pick."""
    buffer = chosen.buffer
    if buffer.driver is not None or buffer.opposite is not None:
        if joint_buffer is None:
            raise AcceptanceError("the chosen buffer is sized apart from the joint grid, and no joint buffer is its neighbour")
        return [Design("joint_buffer", chosen.ring, joint_buffer, chosen.pump), _pump_neighbour(chosen)]
    grid = list(joint.BUFFERS)
    key = (buffer.pmos.fingers, buffer.nmos.fingers, buffer.taper)
    smaller_keys = [item for item in grid if item != key and item[2] == key[2] and item[1] <= key[1]
                    and item[0] <= key[0]]
    if key not in grid or not smaller_keys:
        raise AcceptanceError("the chosen buffer %s has no smaller neighbour on the joint grid" % (key,))
    pmos_fingers, nmos_fingers, taper = max(smaller_keys)
    smaller = replace(buffer, taper=taper, pmos=replace(buffer.pmos, fingers=pmos_fingers),
                      nmos=replace(buffer.nmos, fingers=nmos_fingers),
                      feedback=replace(buffer.feedback, fingers=pmos_fingers))
    return [Design("smaller_buffer", chosen.ring, smaller, chosen.pump), _pump_neighbour(chosen)]


def _pump_neighbour(chosen):
    grid = _flying_grid(chosen.pump)
    smaller_values = [value for value in grid if value < chosen.pump.flying_pf]
    larger_values = [value for value in grid if value > chosen.pump.flying_pf]
    if smaller_values:
        return Design("lighter_pump", chosen.ring, chosen.buffer, replace(chosen.pump, flying_pf=smaller_values[-1]))
    if larger_values:
        return Design("heavier_pump", chosen.ring, chosen.buffer, replace(chosen.pump, flying_pf=larger_values[0]))
    raise AcceptanceError("the chosen pump's %g pF has no neighbour on the joint grid" % chosen.pump.flying_pf)


def designs(kit_name):
    """The designs that the model is held to: the one that kick joint chose, named chosen, its
    neighbours, and the chosen one at 400 mV."""
    path = joint.design_path(kit_name)
    _, ring_sizes, buffer_sizes, _ = design.load(kit_name, path)
    chosen = Design("chosen", ring_sizes, buffer_sizes, design.load_pump(kit_name, path))
    joint_buffer = None
    if joint.pick_path(kit_name).is_file():
        joint_buffer = design.load(kit_name, joint.pick_path(kit_name))[2]
    return [chosen] + neighbours(chosen, joint_buffer) + [replace(chosen, name="chosen_400mv", vin=HIGH_VIN)]


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise AcceptanceError("%r is not a SPICE number" % text)
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SUFFIXES.get(suffix, 1.0)


def osc_period(path=OSC_BENCH):
    """The default of the period parameter of the osc bench, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise AcceptanceError("no osc bench %s" % path)
    found = PERIOD_LINE.findall(path.read_text())
    if len(found) != 1:
        raise AcceptanceError("%s holds %d .param period lines, not one" % (path, len(found)))
    try:
        period = spice_number(found[0])
    except AcceptanceError:
        raise AcceptanceError("%s: period = %s is not a plain number" % (path, found[0])) from None
    if not period > 0:
        raise AcceptanceError("%s: period = %s is not positive" % (path, found[0]))
    return period


def levels_window(path=OSC_BENCH, share=1.0):
    """Start and stop in seconds of the window over which the clock levels are read, on a run of
    share times the full length."""
    period = osc_period(path)
    start, stop = LEVELS_START_PERIODS * period, LEVELS_STOP_PERIODS * period
    if stop > STOP_S:
        raise AcceptanceError("the late window ends at %.4g s, after the %.4g s run" % (stop, STOP_S))
    return start * share, stop * share


def case_window(case_design):
    return levels_window(share=case_design.stop_s / STOP_S)


def bench_params(case_design):
    """The bench's parameters of one case. The period stays that of the slowest corner at 200 mV,
    which the bench's probe step is scaled from, and the count of periods sets the length."""
    start, stop = case_window(case_design)
    period = STOP_S / BENCH_PERIODS
    return {"period": period, "periods": "%.12g" % (case_design.stop_s / period), "levels_start": start,
            "levels_stop": stop, "trip": TRIP_V, "early": EARLY_TRIP_V, "hold": "%gp" % case_design.pump.hold_pf}


def csv_path(kit_name, root=ROOT):
    return Path(root) / "doc" / ("chain_acceptance_%s.csv" % get_kit(kit_name).name)


def command(kit_name):
    return "kick chain-accept --kit %s" % kit_name


def text_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()[:HASH_LENGTH]


def cell_texts(kit_name, case_design):
    ring_text = netlist.render("kick_ring", kit_name, ring=case_design.ring, buffer=case_design.buffer)
    pump_text = netlist.render("kick_pump", kit_name, pump=case_design.pump)
    return ring_text, pump_text


@dataclass(frozen=True)
class Figures:
    trip_ms: float
    vcp_v: float
    ck_high_v: float
    ck_low_v: float
    freq_khz: float
    # the time to the lower trip, printed beside the compared figures
    early_ms: float = math.inf

    @property
    def reaches(self):
        return math.isfinite(self.trip_ms)


FAILED = Figures(*[math.nan] * len(FIGURE_NAMES))


@dataclass(frozen=True)
class Comparison:
    design: str
    corner: str
    ngspice: Figures
    model: Figures
    error: str = ""
    model_error: str = ""

    @property
    def compared(self):
        if self.error or self.model_error:
            return "failed"
        if self.ngspice.reaches and self.model.reaches:
            return "trip_ms"
        if not self.ngspice.reaches and not self.model.reaches:
            return "vcp_v"
        return "reach"

    @property
    def time_error(self):
        """Relative error of the model's time to the trip, or None where the case is not
        judged on it."""
        if self.compared != "trip_ms":
            return None
        return _relative(self.model.trip_ms, self.ngspice.trip_ms)

    @property
    def vcp_error(self):
        """Relative error of the model's final VCP, or None where the case is not judged on it."""
        if self.compared != "vcp_v":
            return None
        return _relative(self.model.vcp_v, self.ngspice.vcp_v)

    def _level_error(self, name):
        if self.compared == "failed":
            return None
        error = getattr(self.model, name) - getattr(self.ngspice, name)
        return error if math.isfinite(error) else math.inf

    @property
    def ck_high_error_v(self):
        return self._level_error("ck_high_v")

    @property
    def ck_low_error_v(self):
        return self._level_error("ck_low_v")

    def reasons(self):
        """Why the case disagrees, empty where it agrees."""
        compared = self.compared
        if compared == "failed":
            return ["ngspice failed" if self.error else "model failed"]
        found = []
        if compared == "reach":
            found.append("only %s reaches %g V" % ("ngspice" if self.ngspice.reaches else "the model", TRIP_V))
        if compared == "trip_ms" and not abs(self.time_error) <= TIME_TOLERANCE:
            found.append("time over %g %%" % (100 * TIME_TOLERANCE))
        if compared == "vcp_v" and not abs(self.vcp_error) <= VCP_TOLERANCE:
            found.append("VCP over %g %%" % (100 * VCP_TOLERANCE))
        if not abs(self.ck_high_error_v) <= CK_HIGH_TOLERANCE_V:
            found.append("ck high over %g mV" % (1e3 * CK_HIGH_TOLERANCE_V))
        if not abs(self.ck_low_error_v) <= CK_LOW_TOLERANCE_V:
            found.append("ck low over %g mV" % (1e3 * CK_LOW_TOLERANCE_V))
        return found

    @property
    def agrees(self):
        return not self.reasons()


def _relative(model, simulated):
    if not (simulated > 0 and math.isfinite(model)):
        return math.inf
    return (model - simulated) / simulated


# the kinds of disagreement that have a size, and the size of each
KINDS = {
    "time": lambda item: item.time_error,
    "ck high": lambda item: item.ck_high_error_v,
    "ck low": lambda item: item.ck_low_error_v,
    "VCP": lambda item: item.vcp_error,
}


def largest(compared, kind):
    """The comparison with the largest error of one kind, or None where no case is judged on
    it; ties go to the first."""
    if kind not in KINDS:
        raise AcceptanceError("no kind of disagreement %r (%s)" % (kind, ", ".join(KINDS)))
    compared = list(compared)
    if not compared:
        raise AcceptanceError("nothing was compared")
    size = KINDS[kind]
    found = None
    for item in compared:
        if size(item) is None:
            continue
        if found is None or abs(size(item)) > abs(size(found)):
            found = item
    return found


def describe(item):
    head = "%-14s %-3s " % (item.design, item.corner)
    compared = item.compared
    if compared == "failed":
        return head + ("ngspice failed: %s" % item.error if item.error else "model failed: %s" % item.model_error)
    ngspice_figures, model = item.ngspice, item.model
    if compared == "trip_ms":
        body = "%g V at %.2f ms in ngspice, %.2f ms in the model (%+.1f %%)" % (
            TRIP_V, ngspice_figures.trip_ms, model.trip_ms, 100 * item.time_error)
    elif compared == "vcp_v":
        body = "%g V not reached, VCP %.4f V in ngspice, %.4f V in the model (%+.1f %%)" % (
            TRIP_V, ngspice_figures.vcp_v, model.vcp_v, 100 * item.vcp_error)
    elif ngspice_figures.reaches:
        body = "%g V at %.2f ms in ngspice, not reached in the model (VCP %.4f V)" % (
            TRIP_V, ngspice_figures.trip_ms, model.vcp_v)
    else:
        body = "%g V at %.2f ms in the model, not reached in ngspice (VCP %.4f V)" % (
            TRIP_V, model.trip_ms, ngspice_figures.vcp_v)
    body += ", ck high %.4f V in ngspice, %.4f V in the model (%+.1f mV)" % (
        ngspice_figures.ck_high_v, model.ck_high_v, 1e3 * item.ck_high_error_v)
    body += ", ck low %.4f V in ngspice, %.4f V in the model (%+.1f mV)" % (
        ngspice_figures.ck_low_v, model.ck_low_v, 1e3 * item.ck_low_error_v)
    reasons = item.reasons()
    return head + body + ("  disagrees: " + ", ".join(reasons) if reasons else "")


def report(compared, out=print):
    """Print the largest error of each kind and a line per case; return the cases that disagree."""
    compared = list(compared)
    for kind in KINDS:
        item = largest(compared, kind)
        out("largest %s error: %s" % (kind, describe(item) if item else "no case is judged on it"))
    for compared_on, label in (("reach", "only one run reaches %g V" % TRIP_V), ("failed", "failed runs")):
        count = sum(item.compared == compared_on for item in compared)
        if count:
            out("%s: %d" % (label, count))
    for item in compared:
        out("  " + describe(item))
    failures = [item for item in compared if not item.agrees]
    out("%d of %d cases agree" % (len(compared) - len(failures), len(compared)))
    return failures


@dataclass(frozen=True)
class Row:
    netlist_hash: str
    bench_hash: str
    comparison: Comparison


def _read_result(folder):
    """The figures or the error of a finished run, or None where the folder holds no result."""
    path = Path(folder) / RESULT
    if not path.is_file():
        return None
    text = path.read_text()
    if text.startswith("error: "):
        return text[len("error: "):].strip()
    figures = ngspice.parse_figures(text)
    if not all(name in figures for name in pump_bench.FIGURES):
        return None
    return figures


def _same_inputs(folder, bench_text, ring_text, pump_text):
    folder = Path(folder)
    for name, text in (("bench.sp", bench_text), (RING_FILE, ring_text), (PUMP_FILE, pump_text)):
        path = folder / name
        if not path.is_file() or path.read_text() != text:
            return False
    return True


def simulate(kit_name, corner, folder, params, ring_text, pump_text):
    """The bench's figures, or the error text of a run that ngspice stopped. A folder that holds
    a finished run of the same bench and netlists gives that run's result, so that a stopped
    acceptance resumes, and a run that failed there is not run again."""
    folder = Path(folder)
    bench_values = {name: value for name, value in params.items() if name != "vdd"}
    if _same_inputs(folder, pump_bench.bench_text(bench_values), ring_text, pump_text):
        result = _read_result(folder)
        if result is not None:
            return result
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / RING_FILE).write_text(ring_text)
    (folder / PUMP_FILE).write_text(pump_text)
    try:
        figures = pump_bench.run(kit_name, corner, folder, params, ring_text, pump_text)
    except ngspice.SimulationError as failure:
        message = str(failure).replace(" in %s" % folder, "").replace("\n", " ")
        (folder / RESULT).write_text("error: %s\n" % message)
        return message
    (folder / RESULT).write_text("".join("%s = %.12g\n" % (name, figures[name]) for name in pump_bench.FIGURES))
    return figures


def bench_figures(figures):
    trip_ms = figures["trip_ms"] if figures["reached"] >= 0.5 else math.inf
    early_ms = figures["early_ms"] if figures["early_reached"] >= 0.5 else math.inf
    return Figures(trip_ms, figures["vcp_v"], figures["ck_high_v"], figures["ck_low_v"], figures["freq_khz"], early_ms)


def model_figures(kit_name, case_design, corner, root=None):
    """The model's figures of one design at one corner, and the error of a model run that failed."""
    try:
        prediction = chain.predict(kit_name, case_design.ring, case_design.buffer, case_design.pump, corner,
                                   case_design.stop_s, case_window(case_design), TRIP_V, root=root,
                                   vin=case_design.vin, early_v=EARLY_TRIP_V)
    except (chain.ChainError, ring.ModelError, ConvergenceError) as failure:
        return FAILED, str(failure).replace("\n", " ") or type(failure).__name__
    return Figures(float(prediction.trip_ms), float(prediction.vcp_v), float(prediction.ck_high_v),
                   float(prediction.ck_low_v), float(prediction.freq_khz), float(prediction.early_ms)), ""


def jobs(kit_name):
    return [(case_design, corner) for case_design in designs(kit_name) for corner in CORNERS]


def _run_job(job):
    kit_name, case_design, corner, folder, root = job
    ring_text, pump_text = cell_texts(kit_name, case_design)
    params = bench_params(case_design)
    result = simulate(kit_name, corner, folder, {**params, "vdd": case_design.vin}, ring_text, pump_text)
    if isinstance(result, str):
        simulated, error = FAILED, result
    else:
        simulated, error = bench_figures(result), ""
    model, model_error = model_figures(kit_name, case_design, corner, root)
    comparison = Comparison(case_design.name, corner, simulated, model, error, model_error)
    return Row(text_hash(ring_text + pump_text), text_hash(pump_bench.bench_text(params)), comparison)


def run(kit_name, workers=2, run_root=None, root=None):
    kit = get_kit(kit_name)
    run_root = Path(run_root) if run_root else ROOT / "build" / "chain_acceptance" / kit.name
    work = [(kit.name, case_design, corner, run_root / case_design.name / corner, root)
            for case_design, corner in jobs(kit.name)]
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        return list(pool.map(_run_job, work))


def _text(value):
    return "%.6g" % value if isinstance(value, float) else str(value)


def write_rows(rows, path, kit_name):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    start, stop = levels_window()
    with path.open("w", newline="") as stream:
        stream.write("# generated by `%s` (kumo_kick.chain_acceptance), which renews it; %g ms runs, "
                     "ck read from %g to %g ms, %g times those at %g mV, trip at %g V; model figures are those "
                     "of that run\n" % (command(kit_name), 1e3 * STOP_S, 1e3 * start, 1e3 * stop, HIGH_VIN_SHARE,
                                         1e3 * HIGH_VIN, TRIP_V))
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            item = row.comparison
            values = [item.design, item.corner, row.netlist_hash, row.bench_hash]
            values += [_text(getattr(item.ngspice, name)) for name in FIGURE_NAMES]
            values += [_text(getattr(item.model, name)) for name in FIGURE_NAMES]
            values += [item.compared, "yes" if item.agrees else "no", item.error, item.model_error]
            writer.writerow(values)
    return path


def _figures(fields_of_row, prefix, failed, where):
    values = []
    for name in FIGURE_NAMES:
        column = prefix + name
        text = fields_of_row[column]
        try:
            value = float(text)
        except ValueError:
            raise AcceptanceError("%s: %s = %r is not a number" % (where, column, text)) from None
        if math.isnan(value) != failed:
            raise AcceptanceError("%s: %s is %s %s" % (
                where, column, text, "on a run that names no error" if math.isnan(value) else "on a failed run"))
        if math.isinf(value) and not (name in ("trip_ms", "early_ms") and value > 0):
            raise AcceptanceError("%s: %s is %s" % (where, column, text))
        values.append(value)
    return Figures(*values)


def read_rows(path):
    """The rows of a chain acceptance file, each checked against its own figures."""
    path = Path(path)
    rows = []
    for where, row_fields in ring_acceptance.records(path, COLUMNS, AcceptanceError,
                                                     "no chain acceptance file %s; run kick chain-accept"):
        for name in ("design", "netlist_hash", "bench_hash"):
            if not row_fields[name]:
                raise AcceptanceError("%s: no %s" % (where, name))
        if row_fields["corner"] not in CORNERS:
            raise AcceptanceError("%s: no corner %r" % (where, row_fields["corner"]))
        if row_fields["compared"] not in COMPARED:
            raise AcceptanceError("%s: compared is %r, not one of %s" % (where, row_fields["compared"],
                                                                        ", ".join(COMPARED)))
        if row_fields["agrees"] not in ("yes", "no"):
            raise AcceptanceError("%s: agrees is %r, not yes or no" % (where, row_fields["agrees"]))
        simulated = _figures(row_fields, "ngspice_", bool(row_fields["error"]), where)
        model = _figures(row_fields, "model_", bool(row_fields["model_error"]), where)
        item = Comparison(row_fields["design"], row_fields["corner"], simulated, model, row_fields["error"],
                          row_fields["model_error"])
        if item.compared != row_fields["compared"] or item.agrees != (row_fields["agrees"] == "yes"):
            raise AcceptanceError("%s: compared %s and agrees %s do not follow from its figures" % (
                where, row_fields["compared"], row_fields["agrees"]))
        rows.append(Row(row_fields["netlist_hash"], row_fields["bench_hash"], item))
    if not rows:
        raise AcceptanceError("%s holds no rows" % path)
    return rows


def check_cases(kit_name, rows, path):
    """The rows must hold every design and corner once, on the netlists and bench that we draw now."""
    kit = get_kit(kit_name)
    held = {}
    for row in rows:
        key = (row.comparison.design, row.comparison.corner)
        if key in held:
            raise AcceptanceError("%s holds design %s at %s twice" % (path, *key))
        held[key] = row
    for case_design, corner in jobs(kit.name):
        row = held.pop((case_design.name, corner), None)
        if row is None:
            raise AcceptanceError("%s holds no design %s at %s; run %s" % (path, case_design.name, corner,
                                                                          command(kit.name)))
        ring_text, pump_text = cell_texts(kit.name, case_design)
        if row.netlist_hash != text_hash(ring_text + pump_text):
            raise AcceptanceError("%s holds design %s at %s on other netlists; run %s"
                                  % (path, case_design.name, corner, command(kit.name)))
        if row.bench_hash != text_hash(pump_bench.bench_text(bench_params(case_design))):
            raise AcceptanceError("%s holds design %s at %s on another bench or window; run %s"
                                  % (path, case_design.name, corner, command(kit.name)))
    if held:
        raise AcceptanceError("%s holds designs that are no longer run: %s"
                              % (path, ", ".join("%s at %s" % key for key in sorted(held))))


def _model_job(job):
    kit_name, case_design, corner, root = job
    return model_figures(kit_name, case_design, corner, root)


def compare(kit_name, rows, root=None, workers=1):
    """The rows' ngspice figures against the model's, computed afresh."""
    by_name = {case_design.name: case_design for case_design in designs(kit_name)}
    work = [(kit_name, by_name[row.comparison.design], row.comparison.corner, root) for row in rows]
    if workers > 1:
        context = multiprocessing.get_context("spawn")
        with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
            predicted = list(pool.map(_model_job, work))
    else:
        predicted = [_model_job(job) for job in work]
    return [replace(row.comparison, model=model, model_error=model_error)
            for row, (model, model_error) in zip(rows, predicted)]


def check(kit_name, path=None, root=None, workers=1, out=print, names=None, corners=None):
    """Hold the model, computed afresh, against the file's ngspice figures; print the largest
    errors and a line per case, and return the cases that disagree. names and corners pick
    cases of the file, and a pick that holds none fails."""
    path = Path(path) if path else csv_path(kit_name)
    rows = read_rows(path)
    check_cases(kit_name, rows, path)
    picked = [row for row in rows if (names is None or row.comparison.design in names)
              and (corners is None or row.comparison.corner in corners)]
    if not picked:
        raise AcceptanceError("%s holds no case of design %s at %s" % (
            path, ", ".join(names or ["any"]), ", ".join(corners or ["any corner"])))
    out("chain model against %s" % path)
    return report(compare(kit_name, picked, root, workers), out)


def main(kit_name, workers=2, out=print):
    start = time.monotonic()
    rows = run(kit_name, workers)
    path = write_rows(rows, csv_path(kit_name), kit_name)
    out("wrote %s: %d ngspice runs, %.0f s with %d workers" % (path, len(rows), time.monotonic() - start, workers))
    failures = report([row.comparison for row in rows], out)
    return 1 if failures else 0
