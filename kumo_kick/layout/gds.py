"""GDS out of laygo2, through its gdspy export and a klayout.db pass that mends what that export leaves."""

import tempfile
from pathlib import Path

import gdspy
import klayout.db as db
import laygo2.interface.gdspy
import laygo2.object.database

from .sky130 import LAYERS, LayoutError, layermap


def export(design, path):
    """Write design as the top cell of the GDS file path."""
    path = Path(path)
    library = laygo2.object.database.Library(name="kumo_kick")
    library.append(design)
    with tempfile.TemporaryDirectory() as folder:
        raw, layers = Path(folder) / "laygo2.gds", Path(folder) / "sky130.layermap"
        layers.write_text(layermap())
        # gdspy also files every new cell in its global library, where a second kick_ring in one
        # process would clash with the first; each export starts that library afresh.
        gdspy.current_library = gdspy.GdsLibrary()
        laygo2.interface.gdspy.export(library, filename=str(raw), cellname=design.name, layermapfile=str(layers))
        layout = db.Layout()
        layout.read(str(raw))
    mend(layout, design.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def mend(layout, name):
    """Scale to nanometres and move each pin's text onto its metal's label layer.

    laygo2 0.6.9's gdspy export writes our integer nanometres as microns and puts pin text
    on layer 0/0, where no tool takes it for a net name.
    """
    layout.transform(db.ICplxTrans(0.001))
    top = layout.cell(name)
    labels = {LAYERS[(layer, "pin")]: LAYERS[(layer, "label")] for layer, purpose in LAYERS if purpose == "label"}
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in labels:
            pins[labels[(info.layer, info.datatype)]] = db.Region(top.shapes(index))
    stray = layout.find_layer(0, 0)
    if stray is None:
        return
    for shape in list(top.shapes(stray).each()):
        point = shape.text.position()
        probe = db.Region(db.Box(point, point).enlarged(1))
        found = [label for label, region in pins.items() if region.interacting(probe).count()]
        if len(found) != 1:
            raise LayoutError("the pin text %r at %s lies on %d pin shapes" % (shape.text.string, point, len(found)))
        top.shapes(layout.layer(*found[0])).insert(db.Text(shape.text.string, db.Trans(point)))
    layout.delete_layer(stray)
