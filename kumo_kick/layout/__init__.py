"""Layouts of the chain's cells, drawn with laygo2 on our own technology."""

from pathlib import Path

from .. import design, netlist
from ..kits import get_kit
from . import gds
from .ring import RingLayout, read_netlist
from .sky130 import LayoutError


def build(kit_name, out_dir, design_path=None):
    """Draw kick_ring from the kit's design file, write out_dir/kick_ring.gds and return the paths written.

    The stages are read from the rendered schematic, so that the layout holds exactly its
    devices whichever size table the template gives each stage.
    """
    kit = get_kit(kit_name)
    if kit.name != "sky130":
        raise LayoutError("no layout technology for kit %s yet" % kit.name)
    _, ring, _, _ = design.load(kit.name, design_path)
    ports, stages = read_netlist(netlist.render("kick_ring", kit.name, design_path))
    layout = RingLayout(ports, stages)
    if layout.count != ring.stages:
        raise LayoutError("the schematic has %d ring stages and the design file %d" % (layout.count, ring.stages))
    return [gds.export(layout.draw("kick_ring"), Path(out_dir) / "kick_ring.gds")]
