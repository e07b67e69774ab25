"""Pump stages whose transfer devices are switched by the other clock phase.

A cross-coupled stage has no two-terminal element that a table could hold, so its transistors
are laid out here as the template draws them, and the nodal solver steps them on the device
tables with the flying capacitors, together with the buffer in the chain model. The
complementary stage adds an NMOS diode pair beside the PMOS output pair.
"""

from . import netlist
from .circuit import Transistor

STAGES = ("cross_coupled", "complementary")


class StageError(ValueError):
    pass


def _device(kit, name, kind, size, drain, gate, source, body):
    """One part of a stage, as table devices in parallel. The tables hold one finger width per
    kind, so a finger of another width counts as its share of table fingers."""
    table_width = kit.table_widths[kind]
    return Transistor(name, kind, table_width, size.l, size.fingers * size.w / table_width,
                      drain, gate, source, body)


def nodes(pump):
    """The pump's free nodes: both flying nodes of each stage, then the stage's output."""
    found = []
    for stage in range(pump.stages):
        found += ["c%d_a" % stage, "c%d_b" % stage, "vcp" if stage == pump.stages - 1 else "p%d" % (stage + 1)]
    return found


def transistors(kit, pump):
    """Every transistor of the pump, named and connected as in the kick_pump template."""
    if pump.transfer not in STAGES:
        raise StageError("%s is not a switched stage (%s)" % (pump.transfer, ", ".join(STAGES)))
    found = []
    for stage in range(pump.stages):
        low = "vin" if stage == 0 else "p%d" % stage
        high = "vcp" if stage == pump.stages - 1 else "p%d" % (stage + 1)
        a, b = "c%d_a" % stage, "c%d_b" % stage
        found += [_device(kit, "t%d_na" % stage, "nmos", pump.nmos, a, b, low, low),
                  _device(kit, "t%d_nb" % stage, "nmos", pump.nmos, b, a, low, low),
                  _device(kit, "t%d_pa" % stage, "pmos", pump.pmos, a, b, high, high),
                  _device(kit, "t%d_pb" % stage, "pmos", pump.pmos, b, a, high, high)]
        if pump.transfer == "complementary":
            found += [_device(kit, "t%d_da" % stage, "nmos", pump.diode, a, a, high, high),
                      _device(kit, "t%d_db" % stage, "nmos", pump.diode, b, b, high, high)]
    return found


def flying(kit, pump):
    """(node, clock, farads) of every flying capacitor, a on ck and b on ckb."""
    value = netlist.capacitance_pf(kit, pump.flying_pf) * 1e-12
    return [(node, clock, value) for stage in range(pump.stages)
            for node, clock in (("c%d_a" % stage, "ck"), ("c%d_b" % stage, "ckb"))]


def wells(kit, pump):
    """{node: farads} of the isolated p-wells' junctions to the substrate. The switch pair's
    well sits on the stage input and the diode pair's on the stage output."""
    geometry = netlist.Geometry(kit)
    found = {}

    def add(node, size):
        well = geometry.well(size, 2)
        value = (well.area_um2 * kit.isolation_area_ff_um2 + well.perimeter_um * kit.isolation_perimeter_ff_um) * 1e-15
        found[node] = found.get(node, 0.0) + value

    for stage in range(pump.stages):
        low = "vin" if stage == 0 else "p%d" % stage
        high = "vcp" if stage == pump.stages - 1 else "p%d" % (stage + 1)
        add(low, pump.nmos)
        if pump.transfer == "complementary":
            add(high, pump.diode)
    return found
