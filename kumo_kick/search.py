"""Ring ratio search.

The search walks a grid of ring stages (stage type, width ratio by finger counts, both lengths)
and buffer variants, predicts each candidate's minimum supply at every corner from the device
tables, and keeps the candidate whose greatest minimum supply over the corners is least among
those that meet the clock floors, the input current and the area. The clock and the current
come from the ring model's timed run at the nominal supply, which is dear, so it runs only on
the candidates whose minimum supply could still win.
"""

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import design, netlist, ring, tables
from .kits import CORNERS, get_kit


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class Constraints:
    """What a ring must give at the nominal supply, besides its minimum supply."""

    floors_khz: dict
    current_na: float
    area_um2: float
    clock_load_f: float
    swing_frac: float

    def check(self, corners, area):
        """The constraints that a candidate misses, each with its corner and figure."""
        missed = []
        for corner in CORNERS:
            figures = corners[corner]
            if figures.swing_frac < self.swing_frac:
                missed.append("swing at %s %.3f under %.3f" % (corner, figures.swing_frac, self.swing_frac))
            if figures.freq_khz < self.floors_khz[corner]:
                missed.append("clock at %s %.3g kHz under %.3g kHz" % (corner, figures.freq_khz, self.floors_khz[corner]))
            if figures.iin_na > self.current_na:
                missed.append("current at %s %.4g nA over %.4g nA" % (corner, figures.iin_na, self.current_na))
        if area > self.area_um2:
            missed.append("area %.0f um2 over %.0f um2" % (area, self.area_um2))
        return missed


def worst_corner(minimum_supplies):
    """The corner with the greatest minimum supply, and that supply. A corner where the ring never
    starts holds an infinite supply, so it always wins; a missing figure is an error."""
    worst_name, worst_value = None, -math.inf
    for corner in CORNERS:
        if corner not in minimum_supplies:
            raise SearchError("no minimum supply for corner %s" % corner)
        value = minimum_supplies[corner]
        if value is None or math.isnan(value):
            raise SearchError("the minimum supply at %s is not a number" % corner)
        if worst_name is None or value > worst_value:
            worst_name, worst_value = corner, value
    return worst_name, worst_value


def best_candidate(results):
    """The result with the least worst-corner minimum supply; ties go to the earlier result."""
    best = None
    for result in results:
        if best is None or result.worst < best.worst:
            best = result
    return best


def agrees(predicted, simulated, tolerance):
    """True where the two minimum supplies lie within the tolerance, or both are infinite."""
    if math.isnan(predicted) or math.isnan(simulated):
        raise SearchError("a minimum supply is not a number")
    if math.isinf(predicted) or math.isinf(simulated):
        return predicted == simulated
    return abs(predicted - simulated) <= tolerance + 1e-12


# Layout area of kick_ring on SKY130 over the gate area of its devices, from the first layout
# (2360 um2 for 780 um2 of gate), used to estimate a candidate's area on both kits.
AREA_PER_GATE_AREA = 3.0

# a ring model result for each corner at the nominal supply
NOMINAL = ring.NOMINAL


def gate_area(candidate):
    total = 0.0
    for sizes, copies in ((candidate.ring, candidate.ring.stages + 1), (candidate.buffer, 2)):
        for part in ("nmos", "pmos", "feedback", "nfeedback"):
            size = getattr(sizes, part, None)
            if size is None:
                continue
            devices = size.fingers * size.stack * (2 if part == "pmos" and sizes.stage != "inverter" else 1)
            if part == "nmos" and sizes.stage == "schmitt":
                devices *= 2
            total += copies * devices * size.w * size.l
    return total


@dataclass(frozen=True)
class Candidate:
    ring: design.RingSizes
    buffer: design.StageSizes

    def label(self):
        r, b = self.ring, self.buffer
        text = "%s ring n %dx%g/%g%s p %dx%g/%g" % (
            r.stage, r.nmos.fingers, r.nmos.w, r.nmos.l, " stack %d" % r.nmos.stack if r.nmos.stack > 1 else "",
            r.pmos.fingers, r.pmos.w, r.pmos.l)
        text += ", %s buffer n %dx%g/%g%s p %dx%g/%g" % (
            b.stage, b.nmos.fingers, b.nmos.w, b.nmos.l, " stack %d" % b.nmos.stack if b.nmos.stack > 1 else "",
            b.pmos.fingers, b.pmos.w, b.pmos.l)
        return text

    @property
    def ratio(self):
        """Width ratio of the ring stage's pull-up to its pull-down."""
        return self.ring.pmos.total_w / self.ring.nmos.total_w

    @property
    def area_um2(self):
        return AREA_PER_GATE_AREA * gate_area(self)

    def netlist(self, kit_name):
        return netlist.render("kick_ring", kit_name, ring=self.ring, buffer=self.buffer)


@dataclass
class Result:
    candidate: Candidate
    minimum_supply: dict
    timed: dict = field(default_factory=dict)
    missed: list = field(default_factory=list)

    @property
    def solved(self):
        return self.minimum_supply is not None

    @property
    def worst(self):
        return worst_corner(self.minimum_supply)[1]

    @property
    def worst_corner(self):
        return worst_corner(self.minimum_supply)[0]


# tables of every corner, loaded once in each worker process
_TABLES = {}


def _tables(kit_name, corner):
    key = (kit_name, corner)
    if key not in _TABLES:
        _TABLES[key] = tables.load(kit_name, corner)
    return _TABLES[key]


def minimum_supplies(kit_name, candidate, timed=True, clock_load=None, corners=CORNERS):
    """The model's minimum supply at every corner. Without timed, only the static one, which can
    only be lower, as the search's quick first measure. The timed runs of the corners are made
    side by side."""
    clock_load = CLOCK_LOAD_F if clock_load is None else clock_load
    kit = get_kit(kit_name)
    parsed = ring.parse(candidate.netlist(kit_name), kit)
    models = [ring.RingModel(parsed, _tables(kit_name, corner), corner) for corner in corners]
    if not timed:
        return {corner: model.minimum_supply() for corner, model in zip(corners, models)}
    return dict(zip(corners, ring.timed_minimum_supplies(models, clock_load)))


def timed_figures(kit_name, candidate, corners, clock_load):
    kit = get_kit(kit_name)
    parsed = ring.parse(candidate.netlist(kit_name), kit)
    figures = {}
    for corner in corners:
        freq, swing, current = ring.run_cell(parsed, _tables(kit_name, corner), NOMINAL, clock_load)
        figures[corner] = ring.CornerFigures(corner, math.nan, swing, freq, current)
    return figures


def _supply_job(job):
    """Minimum supplies of one candidate, or the reason why the model could not give them."""
    kit_name, candidate, timed = job
    try:
        return minimum_supplies(kit_name, candidate, timed), None
    except ring.ConvergenceError as error:
        return None, "the ring model did not converge: %s" % error


def _timed_job(job):
    kit_name, candidate, corners, clock_load = job
    return timed_figures(kit_name, candidate, corners, clock_load)


def run_jobs(function, jobs, pool):
    """The jobs in order, on the pool's worker processes, or here where there is no pool."""
    if pool is None:
        return [function(job) for job in jobs]
    return list(pool.map(function, jobs, chunksize=1))


@dataclass(frozen=True)
class Grid:
    """The ring stages and buffer variants that the search walks on one kit."""

    stages: tuple
    nmos_lengths: tuple
    nmos_fingers: tuple
    nmos_stacks: tuple
    pmos_lengths: tuple
    pmos_fingers: tuple
    buffer_stages: tuple
    buffer_scales: tuple
    buffer_ratios: tuple


GRIDS = {
    "sky130": Grid(stages=("schmitt_p", "inverter"), nmos_lengths=(0.5, 1.0, 2.0), nmos_fingers=(2, 4, 8, 12),
                   nmos_stacks=(1,), pmos_lengths=(0.35, 0.4, 0.45, 0.5, 0.75), pmos_fingers=(1, 2),
                   buffer_stages=("schmitt_p", "schmitt", "inverter"), buffer_scales=(3, 6, 12),
                   buffer_ratios=(0.5, 1.0, 2.0)),
    "sg13g2": Grid(stages=("inverter", "schmitt_p"), nmos_lengths=(2.0, 5.0, 10.0), nmos_fingers=(1, 2),
                   nmos_stacks=(1, 3, 9), pmos_lengths=(0.5, 1.0, 2.0), pmos_fingers=(2, 4, 6),
                   buffer_stages=("inverter", "schmitt_p"), buffer_scales=(2, 4, 8), buffer_ratios=(0.5, 1.0, 2.0)),
}

# Clock floors at 200 mV, in kHz. On SKY130 the pump probe of the tool notes reached its first
# pulse in time with 1.5 kHz at sf and 2.8 kHz at ss; at the other corners we ask for the lower
# of the two. SG13G2 has no pump probe, so it takes the same 1.5 kHz at every corner. The pump
# sizing gives the clock that its pump needs at each corner, which these floors do not take yet.
FLOORS = {
    "sky130": {"tt": 1.5, "ss": 2.8, "ff": 1.5, "sf": 1.5, "fs": 1.5},
    "sg13g2": {"tt": 1.5, "ss": 1.5, "ff": 1.5, "sf": 1.5, "fs": 1.5},
}

# The ring model's clock runs fast against ngspice on the schematic, by up to 20 % on the
# committed SKY130 ring and up to 37 % on the SG13G2 probe ring, so a candidate must clear
# each floor by this factor.
CLOCK_MARGIN = {"sky130": 1.25, "sg13g2": 1.4}

# The ring takes half of the 1000 nA input-current row, so that the pump's charge and the
# detector have the rest, and a tenth of the 50000 um2 area row, beside the capacitors.
CURRENT_NA = 500.0
AREA_UM2 = 5000.0

# the ring bench's clock load on each phase
CLOCK_LOAD_F = 1e-12

# The timed swing at 200 mV must clear the 0.90 row by this much, for the wiring that
# extraction adds. A buffer too weak for its load swings short at a fast corner, which the
# DC transfer behind the minimum supply cannot see.
SWING_MARGIN = 0.02


def constraints(kit_name):
    floors = {corner: value * CLOCK_MARGIN[kit_name] for corner, value in FLOORS[kit_name].items()}
    return Constraints(floors, CURRENT_NA, AREA_UM2, CLOCK_LOAD_F, ring.SWING_MIN + SWING_MARGIN)


def _size(kit, kind, length, fingers, stack=1):
    return design.Size(kit.table_widths[kind], length, fingers, stack)


def ring_grid(kit_name, stages=11):
    """Every ring of the grid, each with a buffer of its own stage type at the first scale."""
    kit, grid = get_kit(kit_name), GRIDS[kit_name]
    candidates = []
    for stage in grid.stages:
        for nmos_length in grid.nmos_lengths:
            for nmos_fingers in grid.nmos_fingers:
                for stack in grid.nmos_stacks:
                    for pmos_length in grid.pmos_lengths:
                        for pmos_fingers in grid.pmos_fingers:
                            nmos = _size(kit, "nmos", nmos_length, nmos_fingers, stack)
                            pmos = _size(kit, "pmos", pmos_length, pmos_fingers)
                            feedback = _size(kit, "pmos", pmos_length, pmos_fingers) if stage != "inverter" else None
                            ring_sizes = design.RingSizes(stage, stages, nmos, pmos, feedback)
                            candidates.append(Candidate(ring_sizes, buffer_for(kit, ring_sizes, stage,
                                                                                grid.buffer_scales[0], 1.0)))
    return candidates


def buffer_for(kit, ring_sizes, stage, scale, ratio):
    """A buffer stage of the given type, scale times the ring stage, with its NMOS fingers
    multiplied by 1 / ratio against the ring's width ratio."""
    nmos = replace(ring_sizes.nmos, fingers=max(1, round(ring_sizes.nmos.fingers * scale / ratio)),
                   stack=ring_sizes.nmos.stack if stage in design.STACKED else 1)
    pmos = replace(ring_sizes.pmos, fingers=ring_sizes.pmos.fingers * scale)
    feedback = replace(pmos) if stage != "inverter" else None
    nfeedback = replace(nmos, l=max(kit.nmos.min_l_um, min(kit.table_lengths["nmos"])),
                        fingers=max(1, nmos.fingers // 2), stack=1) if stage == "schmitt" else None
    return design.StageSizes(stage, nmos, pmos, feedback, nfeedback)


def buffer_variants(kit_name, candidate):
    kit, grid = get_kit(kit_name), GRIDS[kit_name]
    variants = []
    for stage in grid.buffer_stages:
        for scale in grid.buffer_scales:
            for ratio in grid.buffer_ratios:
                buffer = buffer_for(kit, candidate.ring, stage, scale, ratio)
                if buffer != candidate.buffer:
                    variants.append(Candidate(candidate.ring, buffer))
    return variants


def _timed_checked_job(job):
    """Timed runs corner by corner, stopping at the first corner that misses a constraint
    unless every corner is asked for."""
    kit_name, candidate, limits, buffer_checked, every_corner = job
    kit = get_kit(kit_name)
    parsed = ring.parse(candidate.netlist(kit_name), kit)
    figures, missed = {}, []
    for corner in CORNERS:
        try:
            freq, swing, current = ring.run_cell(parsed, _tables(kit_name, corner), NOMINAL, limits.clock_load_f)
        except ring.ConvergenceError as error:
            missed.append("no timed run at %s: %s" % (corner, error))
            break
        figures[corner] = ring.CornerFigures(corner, math.nan, swing, freq, current)
        if buffer_checked and swing < limits.swing_frac:
            missed.append("swing at %s %.3f under %.3f" % (corner, swing, limits.swing_frac))
        if freq < limits.floors_khz[corner]:
            missed.append("clock at %s %.3g kHz under %.3g kHz" % (corner, freq, limits.floors_khz[corner]))
        if current > limits.current_na:
            missed.append("current at %s %.4g nA over %.4g nA" % (corner, current, limits.current_na))
        if missed and not every_corner:
            break
    if candidate.area_um2 > limits.area_um2:
        missed.append("area %.0f um2 over %.0f um2" % (candidate.area_um2, limits.area_um2))
    return figures, missed


def _feasible(kit_name, results, limits, pool, workers, timed_log, wanted, buffer_checked=True):
    """Time the results in order of their worst minimum supply, a batch of workers at a time,
    until wanted of them meet every constraint, and return those in that order. Without
    buffer_checked the timed swing is left out, because it belongs to the buffer."""
    ordered = sorted((result for result in results if result.solved and result.worst <= NOMINAL),
                     key=lambda result: result.worst)
    found = []
    for start in range(0, len(ordered), max(1, workers)):
        batch = ordered[start:start + max(1, workers)]
        outcomes = run_jobs(_timed_checked_job, [(kit_name, result.candidate, limits, buffer_checked, False)
                                                 for result in batch], pool)
        for result, (figures, missed) in zip(batch, outcomes):
            result.timed, result.missed = figures, missed
            timed_log.append(result)
            if not missed:
                found.append(result)
        if len(found) >= wanted:
            break

    # the timed swing may lift the minimum supply of a candidate that meets everything at 200 mV
    found = found[:wanted]
    outcomes = run_jobs(_supply_job, [(kit_name, result.candidate, True) for result in found], pool)
    for result, (supply, error) in zip(found, outcomes):
        result.minimum_supply = supply
        if error:
            result.missed.append(error)
    return [result for result in found if not result.missed]


@dataclass
class Outcome:
    kit_name: str
    limits: Constraints
    rings: list
    buffers: list
    timed: list
    chosen: Result


def run(kit_name, workers=2, rings_kept=4):
    """The whole search on one kit: the ring grid with its first buffer, then the buffer
    variants of the best few rings that meet every constraint."""
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            return _run(kit_name, pool, workers, rings_kept)
    return _run(kit_name, None, 1, rings_kept)


def _run(kit_name, pool, workers, rings_kept):
    limits = constraints(kit_name)
    candidates = ring_grid(kit_name)
    outcomes = run_jobs(_supply_job, [(kit_name, candidate, False) for candidate in candidates], pool)
    rings = [Result(candidate, supply, missed=[error] if error else []) for candidate, (supply, error)
             in zip(candidates, outcomes)]
    timed = []
    kept = _feasible(kit_name, rings, limits, pool, workers, timed, rings_kept, buffer_checked=False)

    # every buffer variant of the kept rings, their first buffer among them
    buffers = []
    for result in kept:
        variants = [result.candidate] + buffer_variants(kit_name, result.candidate)
        outcomes = run_jobs(_supply_job, [(kit_name, candidate, False) for candidate in variants], pool)
        buffers += [Result(candidate, supply, missed=[error] if error else []) for candidate, (supply, error)
                    in zip(variants, outcomes)]
    chosen = best_candidate(_feasible(kit_name, buffers, limits, pool, workers, timed, 1))
    return Outcome(kit_name, limits, rings, buffers, timed, chosen)


def evaluate(kit_name, candidate, limits):
    """Minimum supplies and timed figures of one candidate, as the search sees it."""
    supply, error = _supply_job((kit_name, candidate, True))
    result = Result(candidate, supply, missed=[error] if error else [])
    if supply is not None:
        result.timed, result.missed = _timed_checked_job((kit_name, candidate, limits, True, True))
    return result


def committed(kit_name):
    _, ring_sizes, buffer_sizes, _ = design.load(kit_name)
    return Candidate(ring_sizes, buffer_sizes)


def beats(challenger, holder):
    """True where the challenger meets every constraint and the holder does not, or both do and
    the challenger's worst minimum supply is lower."""
    if challenger is None or challenger.missed:
        return False
    if holder.missed or not holder.solved:
        return True
    return challenger.worst < holder.worst


def _figure(value, unit, digits=3):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "not run"
    if math.isinf(value):
        return "never"
    return "%.*g %s" % (digits, value, unit)


def _corner_rows(result):
    rows = []
    for corner in CORNERS:
        timed = result.timed.get(corner)
        supply = result.minimum_supply[corner] * 1e3 if result.solved else None
        rows.append([corner, _figure(supply, "mV"), _figure(timed.freq_khz if timed else None, "kHz"),
                     _figure(timed.swing_frac if timed else None, "", 3).strip(),
                     _figure(timed.iin_na if timed else None, "nA")])
    return rows


def _table(header, rows, indent=""):
    lines = [indent + ".. list-table::", indent + "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(indent + "   * - %s" % row[0])
        lines += [indent + "     - %s" % cell for cell in row[1:]]
    return lines + [""]


def _binding(outcome):
    """How often each kind of constraint stopped a candidate that had a lower worst minimum
    supply than the chosen one."""
    if outcome.chosen is None:
        beaten = outcome.timed
    else:
        beaten = [result for result in outcome.timed if result.worst < outcome.chosen.worst]
    tally = {}
    for result in beaten:
        for missed in result.missed:
            kind = missed.split(":")[0] if missed.startswith("no timed run") else " ".join(missed.split()[:3])
            kind = "area" if kind.startswith("area") else kind
            tally[kind] = tally.get(kind, 0) + 1
    return tally


def report_text(outcome, holder, replaced, command, seconds, workers):
    kit_name, limits = outcome.kit_name, outcome.limits
    title = "Ring ratio search on %s" % kit_name.upper()
    lines = [title, "=" * len(title), "",
             "Generated by kumo_kick.search with ``%s``, which renews this page and, where the" % command,
             "chosen ring beats the committed one, designs/%s.toml. The run took %.0f s with %d" % (kit_name, seconds, workers),
             "worker processes. Every figure on this page is the ring model's, from the device tables at 27 C;",
             "doc/ring_acceptance_%s.csv holds the ngspice figures that it is held to." % kit_name, "",
             "Constraints", "-----------", "",
             "A candidate must start at every corner with ck swinging 0.90 of VIN from its minimum",
             "supply up to 200 mV, and at 200 mV with %.3g pF on each clock phase it must meet these." % (limits.clock_load_f * 1e12),
             "The clock floors already hold the model's margin of %.2f against ngspice." % CLOCK_MARGIN[kit_name], ""]
    lines += _table(["corner", "clock floor, kHz"], [[corner, "%.3g" % limits.floors_khz[corner]] for corner in CORNERS])
    lines += ["The swing of ck at 200 mV must be at least %.2f of VIN at every corner, the input current" % limits.swing_frac,
              "at most %.0f nA at every corner and the estimated area at most" % limits.current_na,
              "%.0f um2 (%.1f times the gate area of all devices)." % (limits.area_um2, AREA_PER_GATE_AREA), "",
              "Grid", "----", "",
              "The search took %d rings, each with a buffer of its own stage type, and %d buffer variants"
              % (len(outcome.rings), len(outcome.buffers)),
              "of the best rings. It ran the timed model on %d of them, in order of their worst minimum" % len(outcome.timed),
              "supply, until enough met every constraint."]
    unsolved = [result for result in outcome.rings + outcome.buffers if not result.solved]
    if unsolved:
        lines += ["The model did not converge on %d candidates, which the search leaves out:" % len(unsolved),
                  ", ".join(result.candidate.label() for result in unsolved) + "."]
    lines += [""]

    lines += ["Result", "------", ""]
    tally = _binding(outcome)
    if outcome.chosen is None:
        lines += ["No candidate meets every constraint, so designs/%s.toml is unchanged." % kit_name]
        if tally:
            name, count = max(sorted(tally.items()), key=lambda item: item[1])
            lines += ["The constraint that stopped most timed candidates is %s, for %d of the %d."
                      % (name, count, len(outcome.timed))]
        lines += [""]
    else:
        chosen = outcome.chosen
        lines += ["The chosen candidate is %s. Its ring's width ratio is %.3g, and its worst" % (chosen.candidate.label(),
                                                                                           chosen.candidate.ratio),
                  "minimum supply is %.1f mV at %s. Its estimated area is %.0f um2." % (chosen.worst * 1e3, chosen.worst_corner,
                                                                                  chosen.candidate.area_um2), ""]
        lines += _table(["corner", "minimum supply", "clock at 200 mV", "swing at 200 mV", "input current"],
                        _corner_rows(chosen))
    lines += ["The design committed before this run was %s." % holder.candidate.label()]
    if holder.solved:
        lines += ["Its worst minimum supply is %.1f mV at %s%s." % (holder.worst * 1e3, holder.worst_corner,
                                                                   ", and it misses " + ", ".join(holder.missed)
                                                                   if holder.missed else ", and it meets every constraint")]
    else:
        lines += ["The model could not solve it: %s." % "; ".join(holder.missed)]
    lines += ["The search %s designs/%s.toml." % ("rewrote" if replaced else "left", kit_name), ""]
    lines += _table(["corner", "minimum supply", "clock at 200 mV", "swing at 200 mV", "input current"],
                    _corner_rows(holder))

    lines += ["Binding constraints", "-------------------", ""]
    if tally:
        if outcome.chosen is None:
            lines += ["These constraints stopped the timed candidates, counted once per candidate and kind."]
        else:
            lines += ["These constraints stopped the timed candidates whose worst minimum supply was lower than",
                      "the chosen one's, counted once per candidate and kind."]
        lines += [""] + _table(["constraint", "candidates"], [[name, str(count)] for name, count in sorted(tally.items())])
    else:
        lines += ["No timed candidate with a lower worst minimum supply was stopped by a constraint.", ""]

    lines += ["Best rings", "----------", "",
              "The ten rings with the lowest worst minimum supply, with what the timed model found."]
    best = sorted((result for result in outcome.rings if result.solved), key=lambda result: result.worst)[:10]
    rows = [[result.candidate.label(), "%.1f mV at %s" % (result.worst * 1e3, result.worst_corner),
             "; ".join(result.missed) if result.missed else ("meets every constraint" if result.timed else "not timed")]
            for result in best]
    lines += [""] + _table(["candidate", "worst minimum supply", "constraints"], rows)
    return "\n".join(lines).rstrip() + "\n"


def write_csv(outcome, path, command):
    lines = ["# generated by kumo_kick.search with `%s`: the model's minimum supply in V per corner" % command,
             "candidate,ratio,area_um2," + ",".join(CORNERS) + ",missed"]
    for result in outcome.rings + outcome.buffers:
        values = [("%.5f" % result.minimum_supply[corner]) if result.solved else "" for corner in CORNERS]
        lines.append('"%s",%.4f,%.0f,%s,"%s"' % (result.candidate.label(), result.candidate.ratio,
                                                 result.candidate.area_um2, ",".join(values), "; ".join(result.missed)))
    Path(path).write_text("\n".join(lines) + "\n")


def main(kit_name, workers=2):
    import time
    command = "make search"
    start = time.monotonic()
    outcome = run(kit_name, workers)
    holder = evaluate(kit_name, committed(kit_name), outcome.limits)
    replaced = beats(outcome.chosen, holder)
    seconds = time.monotonic() - start
    doc = design.ROOT / "doc"
    (doc / ("ring_search_%s.rst" % kit_name)).write_text(report_text(outcome, holder, replaced, command, seconds, workers))
    write_csv(outcome, doc / ("ring_search_%s.csv" % kit_name), command)
    if replaced:
        chosen = outcome.chosen.candidate
        header = ["Sizes of the start-up chain on %s, in microns. Widths are per finger." % kit_name.upper(),
                  "Written by kumo_kick.search with `%s`, which chose them by the ring ratio" % command,
                  "search in doc/ring_search_%s.rst." % kit_name]
        (design.DESIGNS / ("%s.toml" % kit_name)).write_text(
            design.text(kit_name, chosen.ring, chosen.buffer, header, design.load_pump(kit_name, required=False)))
        return "chose %s" % chosen.label()
    return "kept the committed design %s" % holder.candidate.label()
