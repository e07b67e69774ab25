"""Batch ngspice runs through spicelib.

Each run gets a folder of its own with the kit's .spiceinit, runs ngspice with one
thread, and returns the figures that the deck printed as name = value lines. A run
that ngspice rejects, or that lacks a figure the caller expects, raises SimulationError.
"""

import math
import re
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eEinfINFaN]+)\s*$")
FATAL = re.compile(r"(?i)(fatal error|could not find a valid modelname|unknown subckt|no such vector|"
                   r"syntax error|cannot compute substitute|undefined parameter|simulation\(s\) aborted|"
                   r"timestep too small|singular matrix)")


class SimulationError(RuntimeError):
    pass


def _simulator(kit):
    # spicelib passes its own -D ngbehavior, which outranks .spiceinit, so give it the kit's.
    NGspiceSimulator.set_compatibility_mode(kit.ngbehavior)
    return NGspiceSimulator


def spiceinit(kit):
    lines = kit.spiceinit_lines() + ["set num_threads=1"]
    return "\n".join(lines) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run(deck_text, folder, kit, expect=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    log = folder / "deck.log"
    if log.exists():
        log.unlink()
    code = _simulator(kit).run(deck.name, cwd=folder, exe_log=True)

    # the raw file holds every waveform and is never read
    raw = folder / "deck.raw"
    if raw.exists():
        raw.unlink()

    if not log.is_file():
        raise SimulationError("ngspice wrote no log in %s (exit %s)" % (folder, code))
    text = log.read_text(errors="replace")
    console = folder / "deck.exe.log"
    if console.is_file():
        text += "\n" + console.read_text(errors="replace")
    fatal = FATAL.search(text)
    if code != 0 or fatal:
        reason = fatal.group(0) if fatal else "exit %s" % code
        raise SimulationError("ngspice failed in %s: %s" % (folder, reason))
    figures = parse_figures(text)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SimulationError("ngspice in %s printed no %s" % (folder, ", ".join(missing)))
    for name in expect:
        if math.isnan(figures[name]):
            raise SimulationError("ngspice in %s printed %s = nan" % (folder, name))
    return figures


def bench_deck(bench_path, kit, corner, netlist_text, params, temp=27.0, mismatch=False):
    """A bench deck with the kit's models, the cell netlist and the corner's parameters,
    as signoff supplies them, put in after the title line."""
    lines = Path(bench_path).read_text().splitlines()
    if not lines:
        raise SimulationError("bench %s is empty" % bench_path)
    header = kit.library_lines(corner, mismatch=mismatch) + [".temp %g" % temp]
    header += [".param %s = %s" % (name, value) for name, value in params.items()]
    return "\n".join([lines[0]] + header + [netlist_text.rstrip()] + lines[1:]) + "\n"
