"""The pump bench on a kit's rendered ring and pump.

ngspice keeps the last definition of a parameter, and bench_deck puts the values it is given
in front of the bench, where the bench's own defaults would override them. The runner therefore
writes the caller's values into the bench's parameter lines, in a copy in the run folder, and
hands bench_deck only vdd, which the bench leaves to its caller.
"""

import re
from pathlib import Path

from . import design, netlist, ngspice
from .kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pump.sp"
FIGURES = ("vcp_v", "trip_ms", "reached", "early_ms", "early_reached", "freq_khz", "ck_high_v", "ck_low_v")
VDD = 0.2

DEFAULT = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=.*$", re.MULTILINE)


class BenchError(ValueError):
    pass


def _value(value):
    if isinstance(value, bool):
        raise BenchError("a bench parameter is a number or a SPICE value, not %r" % value)
    if isinstance(value, (int, float)):
        return "%.12g" % value
    text = str(value).strip()
    if not text or any(character.isspace() for character in text):
        raise BenchError("bench parameter value %r is not one SPICE value" % value)
    return text


def bench_text(params):
    """The bench with the given parameters in place of its own defaults."""
    text = BENCH.read_text()
    own = DEFAULT.findall(text)
    unknown = sorted(set(params) - set(own))
    if unknown:
        raise BenchError("the pump bench has no parameter %s (it has vdd, %s)" % (", ".join(unknown), ", ".join(own)))
    values = {name: _value(value) for name, value in params.items()}

    def replace(match):
        name = match.group(1)
        return ".param %s = %s" % (name, values[name]) if name in values else match.group(0)

    return DEFAULT.sub(replace, text)


def _check_cell(text, cell):
    if not re.search(r"^\s*\.subckt\s+%s\s" % cell, text, re.IGNORECASE | re.MULTILINE):
        raise BenchError("the netlist given for %s has no .subckt %s" % (cell, cell))


def run(kit_name, corner, folder, params=None, ring_text=None, pump_text=None):
    kit = get_kit(kit_name)
    values = {"vdd": VDD, "hold": "%gp" % design.load_pump(kit.name).hold_pf}
    values.update(params or {})
    vdd = _value(values.pop("vdd"))

    if ring_text is None:
        ring_text = netlist.render("kick_ring", kit.name)
    if pump_text is None:
        pump_text = netlist.render("kick_pump", kit.name)
    _check_cell(ring_text, "kick_ring")
    _check_cell(pump_text, "kick_pump")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "bench.sp"
    bench.write_text(bench_text(values))
    cells = ring_text.rstrip() + "\n" + pump_text
    deck = ngspice.bench_deck(bench, kit, corner, cells, {"vdd": vdd})
    return ngspice.run(deck, folder, kit, expect=FIGURES)
