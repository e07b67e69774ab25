"""Netlists of the chain's cells, rendered from the Jinja2 templates and the chosen sizes."""

from pathlib import Path

import jinja2

from . import design

TEMPLATES = Path(__file__).resolve().parent / "templates"
CELLS = ("kick_ring",)


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(cell, kit_name, design_path=None, ring=None, buffer=None):
    kit, ring_sizes, buffer_sizes, _ = design.load(kit_name, design_path)
    ring, buffer = ring or ring_sizes, buffer or buffer_sizes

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
