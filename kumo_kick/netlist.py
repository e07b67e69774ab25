"""Netlists of the chain's cells, rendered from the Jinja2 templates and the chosen sizes."""

from pathlib import Path

import math
from dataclasses import dataclass

import jinja2

from . import design

TEMPLATES = Path(__file__).resolve().parent / "templates"
CELLS = ("kick_ring", "kick_pump")

# the pitch of one finger along the channel, gate and one diffusion contact, until the layout
# gives the real one
FINGER_PITCH_UM = 0.5
CAPACITOR_GRID_UM = 0.01


@dataclass(frozen=True)
class Well:
    width_um: float
    length_um: float

    @property
    def area_um2(self):
        return self.width_um * self.length_um

    @property
    def perimeter_um(self):
        return 2 * (self.width_um + self.length_um)


class Geometry:
    """Drawn sizes that a template needs beside the design file's."""

    def __init__(self, kit):
        self.kit = kit

    def capacitor_side_um(self, picofarads):
        """The side of a square MIM capacitor of the given value, on a 10 nm grid."""
        side = math.sqrt(picofarads * 1e3 / self.kit.mim_density_ff_um2)
        return round(side / CAPACITOR_GRID_UM) * CAPACITOR_GRID_UM

    def well(self, size, devices=1):
        """The isolated p-well around devices transfer devices of one size, side by side."""
        margin = self.kit.isolation_margin_um
        return Well(size.w + 2 * margin, devices * size.fingers * (size.l + FINGER_PITCH_UM) + 2 * margin)


def capacitance_pf(kit, picofarads):
    """The drawn value of a flying capacitor, from its square on the grid."""
    side = Geometry(kit).capacitor_side_um(picofarads)
    return side * side * kit.mim_density_ff_um2 * 1e-3


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(cell, kit_name, design_path=None, ring=None, buffer=None, pump=None):
    kit, ring_sizes, buffer_sizes, _ = design.load(kit_name, design_path)
    ring, buffer = ring or ring_sizes, buffer or buffer_sizes
    if cell == "kick_pump":
        if pump is None:
            pump = design.load_pump(kit.name, design_path)
        else:
            design.check_pump(kit, pump)
        template = environment().get_template("kick_pump.%s.spice.j2" % kit.name)
        text = template.render(kit=kit, pump=pump, geometry=Geometry(kit))
        return "\n".join(line for line in text.splitlines() if line.strip()) + "\n"

    # sizes handed in bypass the loader, so their stage types are checked here
    design.check_stage(ring, "ring")
    design.check_stage(buffer, "buffer")

    template = environment().get_template("%s.%s.spice.j2" % (cell, kit.name))
    text = template.render(kit=kit, ring=ring, buffer=buffer)
    return "\n".join(line for line in text.splitlines() if line.strip()) + "\n"


def write(kit_name, out_dir, design_path=None):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = out_dir / ("%s.spice" % cell)
        path.write_text(render(cell, kit_name, design_path))
        written.append(path)
    return written
