"""Corner sweep of the ring oscillator.

Each point of a small grid of stage sizes is simulated with the ring bench at every
corner, in parallel runs of one thread each. The report lists buffered swing, clock
frequency and input current per corner. The chosen point is the one with the fastest
clock at its slowest corner among those that meet the swing at every corner with a
margin for extraction.
"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import design, netlist, ngspice
from .kits import CORNERS

ROOT = design.ROOT
RING_BENCH = ROOT / "benches" / "ring.sp"
OSC_FIGURES = ("swing_frac", "freq_khz", "oscillates", "iin_na")
SWING_MIN = 0.90

# Extraction adds wiring capacitance and slows the edges at sf, so a chosen point clears
# the swing limit by this much on the schematic.
SWING_MARGIN = 0.02


@dataclass(frozen=True)
class Point:
    nmos_w: float
    nmos_l: float
    nmos_fingers: int
    pmos_l: float
    feedback_l: float
    buffer_pmos_fingers: int
    buffer_nmos_fingers: int
    buffer_stage: str = "schmitt_p"
    buffer_nfeedback_l: float = 0.5
    buffer_nmos_l: float = 0.0
    buffer_pmos_l: float = 0.0

    def label(self):
        return "ring n %dx%g/%g p L %g pf L %g, buffer p x%d L %g n x%d L %g" % (
            self.nmos_fingers, self.nmos_w, self.nmos_l, self.pmos_l, self.feedback_l,
            self.buffer_pmos_fingers, self.buffer_pmos_l or self.pmos_l,
            self.buffer_nmos_fingers, self.buffer_nmos_l or self.nmos_l)

    def folder(self):
        name = "n%dx%gx%g_p%g_f%g_%s_p%dx%g_n%dx%g" % (
            self.nmos_fingers, self.nmos_w, self.nmos_l, self.pmos_l, self.feedback_l, self.buffer_stage,
            self.buffer_pmos_fingers, self.buffer_pmos_l or self.pmos_l,
            self.buffer_nmos_fingers, self.buffer_nmos_l or self.nmos_l)
        if self.buffer_stage == "schmitt":
            name += "_k%g" % self.buffer_nfeedback_l
        return name


def sizes_for(point, ring, buffer):
    ring = replace(
        ring,
        nmos=design.Size(point.nmos_w, point.nmos_l, point.nmos_fingers),
        pmos=replace(ring.pmos, l=point.pmos_l),
        feedback=replace(ring.feedback, l=point.feedback_l),
    )
    buffer = replace(
        buffer,
        stage=point.buffer_stage,
        nfeedback=design.Size(point.nmos_w, point.buffer_nfeedback_l, max(1, point.buffer_nmos_fingers // 2)),
        nmos=design.Size(point.nmos_w, point.buffer_nmos_l or point.nmos_l, point.buffer_nmos_fingers),
        pmos=replace(ring.pmos, l=point.buffer_pmos_l or ring.pmos.l, fingers=point.buffer_pmos_fingers),
        feedback=replace(ring.feedback, fingers=point.buffer_pmos_fingers),
    )
    return ring, buffer


def simulate(kit_name, point, corner, run_root, vdd=0.2):
    kit, ring, buffer, _ = design.load(kit_name)
    ring, buffer = sizes_for(point, ring, buffer)
    for where, sizes in (("ring", ring), ("buffer", buffer)):
        design.check_size(kit, sizes.nmos, "nmos", where + ".nmos")
    text = netlist.render("kick_ring", kit_name, ring=ring, buffer=buffer)
    deck = ngspice.bench_deck(RING_BENCH, kit, corner, text, {"vdd": vdd})
    folder = Path(run_root) / ("%s_%s" % (point.folder(), corner))
    return ngspice.run(deck, folder, kit, expect=OSC_FIGURES)


def run_sweep(kit_name, points, run_root, workers=2, vdd=0.2):
    jobs = [(point, corner) for point in points for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: simulate(kit_name, job[0], job[1], run_root, vdd), jobs))
    table = {}
    for (point, corner), figures in zip(jobs, results):
        table.setdefault(point, {})[corner] = figures
    return table


def worst_swing(row):
    return min(row[corner]["swing_frac"] for corner in CORNERS)


def slowest_clock(row):
    """The least clock frequency over corners; a corner that never reaches the swing counts as 0."""
    return min(row[corner]["freq_khz"] if row[corner]["swing_frac"] >= SWING_MIN else 0.0 for corner in CORNERS)


def greatest_current(row):
    return max(row[corner]["iin_na"] for corner in CORNERS)


def choose(table, current_max_na=1000.0, margin=SWING_MARGIN):
    """The point with the fastest slowest-corner clock, to the nearest 0.1 kHz, among those
    whose swing clears the limit by the margin at every corner; a tie goes to the larger
    least swing."""
    candidates = [point for point, row in table.items()
                  if worst_swing(row) >= SWING_MIN + margin and greatest_current(row) <= current_max_na]
    if not candidates:
        return None
    return max(candidates, key=lambda point: (round(slowest_clock(table[point]), 1), worst_swing(table[point])))


def default_grid():
    """Points around the chosen one: the ring PMOS length, which sets the sf clock against
    fs, and the buffer's ratio and drive, which set the sf swing against the fs swing."""
    ring = [Point(5.0, 1.0, 8, length, length, 4, 32, buffer_nmos_l=1.0) for length in (0.35, 0.4)]
    buffers = [(4, 16), (4, 24), (6, 36), (4, 48)]
    settled = [Point(5.0, 1.0, 8, 0.5, 0.5, pmos, nmos, buffer_nmos_l=0.5) for pmos, nmos in buffers]
    faster = [Point(5.0, 1.0, 8, 0.45, 0.5, pmos, nmos, buffer_nmos_l=0.5, buffer_pmos_l=length)
              for pmos, nmos, length in ((4, 24, 0.45), (6, 36, 0.45), (6, 36, 0.5))]
    return ring + settled + faster


CSV_COLUMNS = ("point", "corner", "swing_frac", "freq_khz", "iin_na")


def write_csv(table, path):
    lines = [",".join(CSV_COLUMNS)]
    for point, row in table.items():
        for corner in CORNERS:
            figures = row[corner]
            lines.append("%s,%s,%.4f,%.4g,%.4g" % (
                point.folder(), corner, figures["swing_frac"], figures["freq_khz"], figures["iin_na"]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_csv(path):
    """The committed sweep table, keyed by point folder name and corner."""
    text = Path(path).read_text()
    lines = text.splitlines()
    if not lines or tuple(lines[0].split(",")) != CSV_COLUMNS:
        raise ValueError("%s does not start with the columns %s" % (path, ",".join(CSV_COLUMNS)))
    table = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(CSV_COLUMNS):
            raise ValueError("%s line %d has %d fields, not %d" % (path, number, len(fields), len(CSV_COLUMNS)))
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise ValueError("%s line %d holds a field that is not a number" % (path, number)) from None
        table.setdefault(fields[0], {})[fields[1]] = dict(zip(CSV_COLUMNS[2:], values))
    return table


def report_text(kit_name, table, chosen, command):
    lines = [
        "Ring sweep on %s" % kit_name.upper(),
        "=" * (14 + len(kit_name)),
        "",
        "Generated by kumo_kick.sweep with ``%s``, which renews this page, the table beside it" % command,
        "(ring_sweep_%s.csv)." % kit_name,
        "",
        "Each point is an 11-stage P-side Schmitt ring with its two-phase buffer, simulated",
        "with benches/ring.sp at VIN = 200 mV, 27 C, with 1 pF on each clock phase. A cell",
        "gives the buffered swing as a share of VIN, the clock frequency in kHz and the",
        "input current in nA over the bench's late window.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - point",
    ]
    lines += ["     - %s" % corner for corner in CORNERS]
    for point, row in table.items():
        mark = " (chosen)" if point == chosen else ""
        lines.append("   * - %s%s" % (point.label(), mark))
        for corner in CORNERS:
            figures = row[corner]
            lines.append("     - %.2f, %.3g kHz, %.3g nA" % (
                figures["swing_frac"], figures["freq_khz"], figures["iin_na"]))
    lines.append("")
    if chosen is None:
        lines.append("No point meets a swing of 0.90 at every corner.")
    else:
        row = table[chosen]
        lines += [
            "The chosen point is %s. Its least swing over the corners is %.2f, its slowest"
            % (chosen.label(), worst_swing(row)),
            "clock is %.3g kHz and its greatest input current is %.3g nA."
            % (slowest_clock(row), greatest_current(row)),
        ]
    return "\n".join(lines) + "\n"


def main(kit_name, workers=2, run_root=None, grid=None):
    command = "make sweep"
    table = run_sweep(kit_name, grid or default_grid(), run_root or ROOT / "build" / "sweep" / kit_name, workers)
    chosen = choose(table)
    doc = ROOT / "doc"
    write_csv(table, doc / ("ring_sweep_%s.csv" % kit_name))
    (doc / ("ring_sweep_%s.rst" % kit_name)).write_text(report_text(kit_name, table, chosen, command))
    if chosen is None:
        return "no point meets the swing at every corner"
    return "chose %s" % chosen.label()

