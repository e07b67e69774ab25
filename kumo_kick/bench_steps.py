"""The benches' time steps held against fine-step runs of the same netlists.

Every bench whose figures we use takes its time step from the clock period that it probes at its
corner and VIN. `kick bench-steps` runs each such bench with its own settings and again with a
step ten times finer, on the same netlist, at every corner, and writes both sets of figures to
doc/bench_steps_KIT.csv. The bench-step test reads that file back and holds every figure of the
chosen settings to the fine run within its tolerance.
"""

import csv
import hashlib
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design, netlist, ngspice
from .acceptance import records
from .kits import CORNERS, get_kit

ROOT = design.ROOT
BENCHES = ROOT / "benches"

# A figure of the chosen settings must lie this close to the fine run. Each tolerance is at most
# half of the error that it must catch, so a swing off by 0.02 of VIN, a clock or a time to the
# trip off by 5 % and a final VCP off by 10 mV all fall outside it.
TOLERANCES = {
    "swing_frac": ("absolute", 0.005),
    "freq_khz": ("relative", 0.01),
    "iin_na": ("relative", 0.02),
    "trip_ms": ("relative", 0.01),
    "early_ms": ("relative", 0.01),
    "vcp_v": ("absolute", 0.003),
    "ck_high_v": ("absolute", 0.003),
    "ck_low_v": ("absolute", 0.003),
}
MUST_CATCH = {"swing_frac": 0.02, "freq_khz": 0.05, "trip_ms": 0.05, "early_ms": 0.05, "vcp_v": 0.010}

# figures that must be equal in both runs
FLAGS = ("oscillates", "reached", "early_reached")

OSC_FIGURES = ("swing_frac", "freq_khz", "oscillates", "iin_na")
PUMP_FIGURES = ("vcp_v", "trip_ms", "reached", "early_ms", "early_reached", "freq_khz", "ck_high_v", "ck_low_v")

# The fine run takes ten times the points per period. The ring bench also settles for ten
# edges instead of three there, so that its short settling is held to a long one.
FINE = {
    "ring": {"points": 4000, "settle_edges": 10},
    "osc": {"points": 1000},
    "pump": {"points": 1000},
}

# the pump bench as the chain acceptance runs it: 20 ms, trips at 0.52 and 0.45 V, clock read from 6.6 to 13.2 ms
PUMP_PARAMS = {"period": "2m", "periods": 10, "trip": 0.52, "early": 0.45, "levels_start": "6.6m", "levels_stop": "13.2m"}

COLUMNS = ("bench", "corner", "vdd", "source_hash", "figure", "chosen", "fine", "chosen_s", "fine_s")


class StepError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    bench: str
    corner: str
    vdd: float

    @property
    def figures(self):
        return PUMP_FIGURES if self.bench == "pump" else OSC_FIGURES


def cases():
    """The ring bench at 200 mV at every corner, at 120 mV at tt and at 400 mV at every corner,
    the osc bench at 200 mV at every corner and at 120 mV at tt, and the pump bench at 200 mV
    at every corner."""
    found = [Case("ring", corner, 0.2) for corner in CORNERS]
    found += [Case("ring", "tt", 0.12)] + [Case("ring", corner, 0.4) for corner in CORNERS]
    found += [Case("osc", corner, 0.2) for corner in CORNERS] + [Case("osc", "tt", 0.12)]
    found += [Case("pump", corner, 0.2) for corner in CORNERS]
    return found


def csv_path(kit_name, root=ROOT):
    return Path(root) / "doc" / ("bench_steps_%s.csv" % get_kit(kit_name).name)


def command(kit_name):
    return "make bench-steps KIT=%s" % kit_name


def text_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def set_params(text, params):
    """The bench text with each named parameter's own line set to the given value."""
    for name, value in params.items():
        text, count = re.subn(r"^\.param\s+%s\s*=.*$" % re.escape(name), ".param %s = %s" % (name, value), text,
                              flags=re.MULTILINE)
        if count != 1:
            raise StepError("the bench needs one .param %s line, and has %d" % (name, count))
    return text


def netlists(kit_name, extracted):
    """The cells of each bench: the extracted kick_ring for the ring bench, the extracted
    kick_ring and the schematic kick_pump for the osc bench, as signoff runs it, and the
    schematic ring and pump for the pump bench. A case in the file is named by its schematic
    (source_hash), because the extraction is not at hand where the file is read back."""
    extracted = Path(extracted)
    if not extracted.is_file():
        raise StepError("no extracted kick_ring at %s; make bench-steps writes it with signoff extract" % extracted)
    ring_text = extracted.read_text()
    if not re.search(r"^\.subckt\s+kick_ring\s", ring_text, re.MULTILINE):
        raise StepError("%s holds no .subckt kick_ring" % extracted)
    pump_text = netlist.render("kick_pump", kit_name)
    chain_text = pump_chain(kit_name)
    cells = {"ring": ring_text, "osc": ring_text.rstrip() + "\n" + pump_text, "pump": chain_text}
    return cells, design.load_pump(kit_name).hold_pf


def pump_chain(kit_name):
    return netlist.render("kick_ring", kit_name).rstrip() + "\n" + netlist.render("kick_pump", kit_name)


def source_hash(kit_name, bench):
    """The hash that a case of the bench carries in the file, from today's design files and the
    bench deck, so that a change of either calls for a new run."""
    drawn = netlist.render("kick_ring", kit_name) if bench == "ring" else pump_chain(kit_name)
    return text_hash(drawn + (BENCHES / (bench + ".sp")).read_text())


def bench_text(case, hold_pf, fine):
    """The bench with the settings of the case, the chosen ones or the fine ones."""
    params = dict(PUMP_PARAMS) if case.bench == "pump" else {}
    if case.bench != "ring":
        params["hold"] = "%gp" % hold_pf
    if fine:
        params.update(FINE[case.bench])
    return set_params((BENCHES / (case.bench + ".sp")).read_text(), {name: str(value) for name, value in params.items()})


def _run(job):
    kit, case, cells, hold_pf, fine, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "bench.sp"
    bench.write_text(bench_text(case, hold_pf, fine))
    deck = ngspice.bench_deck(bench, kit, case.corner, cells, {"vdd": case.vdd})
    finished = _finished(folder, deck, case.figures)
    if finished is not None:
        return finished
    start = time.monotonic()
    figures = ngspice.run(deck, folder, kit, expect=case.figures)
    return figures, time.monotonic() - start


def _finished(folder, deck, expect):
    """The figures and the run time of an earlier run of the same deck in the folder, or None.
    The time is read from the deck's and the log's file times, which ngspice.run writes at the
    start and the end of the run."""
    deck_file, log = folder / "deck.sp", folder / "deck.log"
    if not (deck_file.is_file() and log.is_file()) or deck_file.read_text() != deck:
        return None
    figures = ngspice.parse_figures(log.read_text(errors="replace"))
    if not all(name in figures and math.isfinite(figures[name]) for name in expect):
        return None
    return figures, log.stat().st_mtime - deck_file.stat().st_mtime


def run(kit_name, extracted, workers=2, run_root=None):
    """Both runs of every case, as CSV rows in case order."""
    kit = get_kit(kit_name)
    cells, hold_pf = netlists(kit.name, extracted)
    run_root = Path(run_root) if run_root else ROOT / "build" / "bench_steps" / kit.name
    jobs = []
    for case in cases():
        for fine in (False, True):
            folder = run_root / ("%s_%s_%gmV%s" % (case.bench, case.corner, case.vdd * 1e3, "_fine" if fine else ""))
            jobs.append((kit, case, cells[case.bench], hold_pf, fine, folder))

    # the long runs first, so that none of them is left to run alone at the end
    order = sorted(range(len(jobs)), key=lambda index: (not jobs[index][4], jobs[index][1].bench == "ring"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {index: pool.submit(_run, jobs[index]) for index in order}
        outcomes = [futures[index].result() for index in range(len(jobs))]

    hashes = {name: source_hash(kit.name, name) for name in FINE}
    rows = []
    for number, case in enumerate(cases()):
        (chosen, chosen_s), (fine, fine_s) = outcomes[2 * number], outcomes[2 * number + 1]
        for name in case.figures:
            rows.append({"bench": case.bench, "corner": case.corner, "vdd": "%g" % case.vdd,
                         "source_hash": hashes[case.bench], "figure": name,
                         "chosen": "%.6g" % chosen[name], "fine": "%.6g" % fine[name],
                         "chosen_s": "%.1f" % chosen_s, "fine_s": "%.1f" % fine_s})
    return rows


def write_rows(rows, path, kit_name):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write("# generated by `%s` (kumo_kick.bench_steps), which renews it; the bench-step test reads "
                     "it back\n" % command(kit_name))
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[name] for name in COLUMNS])
    return path


@dataclass(frozen=True)
class Row:
    bench: str
    corner: str
    vdd: float
    source_hash: str
    figure: str
    chosen: float
    fine: float
    chosen_s: float
    fine_s: float


def _number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise StepError("%s: %s = %r is not a number" % (where, name, text)) from None
    if not math.isfinite(value):
        raise StepError("%s: %s is not finite" % (where, name))
    return value


def read_rows(path, expected=None):
    """The rows of a bench-step file, each case with every figure of its bench once. The cases
    expected are those of `kick bench-steps` unless others are given."""
    rows = []
    for where, fields in records(path, COLUMNS, StepError, "no bench-step file %s; run make bench-steps"):
        if fields["bench"] not in FINE:
            raise StepError("%s: no bench %r" % (where, fields["bench"]))
        if fields["corner"] not in CORNERS:
            raise StepError("%s: no corner %r" % (where, fields["corner"]))
        if fields["figure"] not in TOLERANCES and fields["figure"] not in FLAGS:
            raise StepError("%s: no figure %r" % (where, fields["figure"]))
        rows.append(Row(fields["bench"], fields["corner"], _number(fields["vdd"], "vdd", where),
                        fields["source_hash"], fields["figure"],
                        *(_number(fields[name], name, where) for name in ("chosen", "fine", "chosen_s", "fine_s"))))

    found = {(row.bench, row.corner, row.vdd, row.figure) for row in rows}
    if len(found) != len(rows):
        raise StepError("%s names a figure of one case twice" % path)
    for case in (cases() if expected is None else expected):
        for name in case.figures:
            if (case.bench, case.corner, case.vdd, name) not in found:
                raise StepError("%s holds no %s of the %s bench at %s and %g V" % (path, name, case.bench,
                                                                                   case.corner, case.vdd))
    return rows


def error(row):
    """How far the chosen figure lies from the fine one, in the tolerance's own measure."""
    if row.figure in FLAGS:
        return abs(row.chosen - row.fine)
    kind, _ = TOLERANCES[row.figure]
    if kind == "absolute":
        return abs(row.chosen - row.fine)
    if row.fine == 0:
        return 0.0 if row.chosen == 0 else math.inf
    return abs(row.chosen - row.fine) / abs(row.fine)


def agrees(row):
    if row.figure in FLAGS:
        return row.chosen == row.fine
    return error(row) <= TOLERANCES[row.figure][1]


def describe(row):
    kind = "flag" if row.figure in FLAGS else TOLERANCES[row.figure][0]
    limit = "equal" if kind == "flag" else "%g %s" % (TOLERANCES[row.figure][1], kind)
    return "%s %s %g V %s: chosen %.6g, fine %.6g, off by %.3g (%s)" % (
        row.bench, row.corner, row.vdd, row.figure, row.chosen, row.fine, error(row), limit)


def largest(rows):
    """The row of each figure that lies farthest from its fine run, relative to its tolerance."""
    worst = {}
    for row in rows:
        if row.figure in FLAGS:
            continue
        share = error(row) / TOLERANCES[row.figure][1]
        if row.figure not in worst or share > worst[row.figure][0]:
            worst[row.figure] = (share, row)
    return [row for _, row in worst.values()]


def main(kit_name, extracted, workers=2, out=print):
    kit = get_kit(kit_name)
    start = time.monotonic()
    rows = run(kit.name, extracted, workers)
    path = write_rows(rows, csv_path(kit.name), kit.name)
    out("wrote %s: %d cases, %.0f s with %d workers" % (path.relative_to(ROOT) if path.is_relative_to(ROOT) else path,
                                                       len(cases()), time.monotonic() - start, workers))
    checked = read_rows(path)
    for row in largest(checked):
        out("  largest: " + describe(row))
    missed = [row for row in checked if not agrees(row)]
    for row in missed:
        out("  outside: " + describe(row))
    return 1 if missed else 0
