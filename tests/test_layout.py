import json
import tomllib

import klayout.db as db
import pytest

from kumo_kick import design, kits, layout, netlist
from kumo_kick.layout.sky130 import LAYERS

DESIGN = design.DESIGNS / "sky130.toml"
PORTS = ("vin", "vss", "ck", "ckb")
DUMMIES = 2


def read(path):
    gds = db.Layout()
    gds.read(str(path))
    return gds


def region(gds, name):
    return db.Region(gds.top_cell().begin_shapes_rec(gds.layer(*LAYERS[(name, "drawing")])))


def write_design(path, data):
    """Two levels of TOML tables, as the design files have them."""
    lines = []
    for name, table in data.items():
        lines.append("[%s]" % name)
        lines += ["%s = %s" % (key, json.dumps(value)) for key, value in table.items() if not isinstance(value, dict)]
        for part, values in table.items():
            if isinstance(values, dict):
                lines.append("[%s.%s]" % (name, part))
                lines += ["%s = %s" % (key, json.dumps(value)) for key, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def schematic_devices(design_path=None):
    text = netlist.render("kick_ring", "sky130", design_path)
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    pmos = sum(1 for row in rows if row[5].endswith("pfet_01v8_lvt"))
    return pmos, len(rows) - pmos


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = layout.build("sky130", folder)
    assert paths == [folder / "kick_ring.gds"]
    return read(paths[0])


def test_top_cell_and_port_labels(built):
    assert [cell.name for cell in built.top_cells()] == ["kick_ring"]
    labelled = {}
    for index in built.layer_indexes():
        info = built.get_info(index)
        for shape in built.top_cell().shapes(index).each():
            if shape.is_text():
                labelled[shape.text.string] = (info.layer, info.datatype, shape.text.position())
    assert set(labelled) == set(PORTS)
    for port, (number, datatype, point) in labelled.items():
        assert datatype == 5, port
        pin = db.Region(built.top_cell().shapes(built.layer(number, 16)))
        assert pin.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, port


def gates(gds):
    """Gate shapes, split into those in the n-well and those outside it."""
    channels = (region(gds, "poly") & region(gds, "diff")).merged()
    inside = channels.inside(region(gds, "nwell"))
    return inside.count(), channels.count() - inside.count()


def test_devices_are_the_schematic_plus_dummies(built):
    pmos, nmos = schematic_devices()
    assert gates(built) == (pmos + DUMMIES, nmos + DUMMIES)


def test_follows_the_design_file(tmp_path):
    data = tomllib.loads(DESIGN.read_text())
    for table, part in (("ring", "nmos"), ("ring", "pmos"), ("buffer", "feedback")):
        data[table][part]["fingers"] += 1
    variant = write_design(tmp_path / "variant.toml", data)
    pmos, nmos = schematic_devices(variant)
    assert (pmos, nmos) != schematic_devices()
    gds = read(layout.build("sky130", tmp_path, variant)[0])
    assert gates(gds) == (pmos + DUMMIES, nmos + DUMMIES)


def test_unknown_kit(tmp_path):
    with pytest.raises(kits.UnknownKit, match="unknown kit 'nokit'"):
        layout.build("nokit", tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_size_table(tmp_path):
    data = tomllib.loads(DESIGN.read_text())
    del data["ring"]["feedback"]
    variant = write_design(tmp_path / "variant.toml", data)
    with pytest.raises(design.DesignError, match=r"no \[ring.feedback\] table"):
        layout.build("sky130", tmp_path, variant)
    assert not (tmp_path / "kick_ring.gds").exists()
