import json
import tomllib

import klayout.db as db
import pytest

from kumo_kick import design, kits, layout, netlist
from kumo_kick.design import Size, StageSizes
from kumo_kick.layout.ring import RingLayout, StageDevices, read_netlist, split
from kumo_kick.layout.sky130 import LAYERS

DESIGN = design.DESIGNS / "sky130.toml"
PORTS = ("vin", "vss", "ck", "ckb")
# shorted dummies per row of a tier
DUMMIES = 2
# a buffer near the sizes of the pump's clock drivers, and one like the first committed buffer
LONG_BUFFER = {"taper": 3, "nmos": 108, "pmos": 48, "feedback": 48}
SHORT_BUFFER = {"taper": 1, "nmos": 36, "pmos": 6, "feedback": 6}


def read(path):
    gds = db.Layout()
    gds.read(str(path))
    return gds


def region(gds, name):
    return db.Region(gds.top_cell().begin_shapes_rec(gds.layer(*LAYERS[(name, "drawing")])))


def write_design(path, data):
    """Nested TOML tables, as the design files have them."""
    lines = []

    def write(name, table):
        lines.append("[%s]" % name)
        lines.extend("%s = %s" % (key, json.dumps(value)) for key, value in table.items() if not isinstance(value, dict))
        for key, value in table.items():
            if isinstance(value, dict):
                write("%s.%s" % (name, key), value)

    for name, table in data.items():
        write(name, table)
    path.write_text("\n".join(lines) + "\n")
    return path


def schematic_devices(design_path=None):
    text = netlist.render("kick_ring", "sky130", design_path)
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    pmos = sum(1 for row in rows if row[5].endswith("pfet_01v8_lvt"))
    return pmos, len(rows) - pmos


def buffer_design(path, buffer):
    data = tomllib.loads(DESIGN.read_text())
    for name in design.BUFFER_STAGES:
        data["buffer"].pop(name, None)
    data["buffer"]["taper"] = buffer["taper"]
    for part in ("nmos", "pmos", "feedback"):
        data["buffer"][part]["fingers"] = buffer[part]
    return write_design(path, data)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = layout.build("sky130", folder)
    assert paths == [folder / "kick_ring.gds"]
    return read(paths[0])


@pytest.fixture(scope="module")
def long_buffer(tmp_path_factory):
    folder = tmp_path_factory.mktemp("long_buffer")
    path = buffer_design(folder / "long_buffer.toml", LONG_BUFFER)
    return path, read(layout.build("sky130", folder, path)[0])


def check_labels(gds):
    assert [cell.name for cell in gds.top_cells()] == ["kick_ring"]
    labelled = {}
    for index in gds.layer_indexes():
        info = gds.get_info(index)
        for shape in gds.top_cell().shapes(index).each():
            if shape.is_text():
                labelled[shape.text.string] = (info.layer, info.datatype, shape.text.position())
    assert set(labelled) == set(PORTS)
    for port, (number, datatype, point) in labelled.items():
        assert datatype == 5, port
        pin = db.Region(gds.top_cell().shapes(gds.layer(number, 16)))
        assert pin.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, port


def test_top_cell_and_port_labels(built):
    check_labels(built)


def test_long_buffer_port_labels(long_buffer):
    check_labels(long_buffer[1])


def gates(gds):
    """Gate shapes, split into those in the n-well and those outside it."""
    channels = (region(gds, "poly") & region(gds, "diff")).merged()
    inside = channels.inside(region(gds, "nwell"))
    return inside.count(), channels.count() - inside.count()


def rails(gds):
    """The tap rails, bottom to top."""
    return sorted((strip.bbox() for strip in region(gds, "tap").merged().each()), key=lambda box: box.bottom)


def tiers(gds):
    return len(rails(gds)) - 1


def test_devices_are_the_schematic_plus_dummies(built):
    pmos, nmos = schematic_devices()
    assert gates(built) == (pmos + DUMMIES * tiers(built), nmos + DUMMIES * tiers(built))


def test_long_buffer_devices(long_buffer):
    path, gds = long_buffer
    pmos, nmos = schematic_devices(path)
    assert tiers(gds) == 3
    assert gates(gds) == (pmos + DUMMIES * 3, nmos + DUMMIES * 3)


def test_short_buffer_stays_in_one_tier(tmp_path):
    path = buffer_design(tmp_path / "short_buffer.toml", SHORT_BUFFER)
    gds = read(layout.build("sky130", tmp_path, path)[0])
    assert tiers(gds) == 1


def test_output_tiers_mirror_each_other(long_buffer):
    check_mirrored_output_tiers(long_buffer[1])


def test_committed_output_stages_start_at_one_x(built):
    # b2 and b3 are sized apart, so their tiers differ in length, but each starts at the same x
    # beside its half of b1.
    assert tiers(built) == 3
    drawn = RingLayout(*read_netlist(netlist.render("kick_ring", "sky130")))
    starts = {tier.xs[tier.offsets[-1]] for tier in drawn.tiers[1:]}
    assert len(starts) == 1


def check_mirrored_output_tiers(gds, start=0):
    """The two clock drivers' tiers are mirror images about the vss rail between them, right of start."""
    _, low, middle, high = rails(gds)
    centre = middle.center().y
    width = gds.top_cell().bbox().width()
    below = db.Region(db.Box(start, low.center().y, width, centre))
    above = db.Region(db.Box(start, centre, width, high.center().y))
    flip = db.Trans(db.Trans.M0, db.Vector(0, 2 * centre))
    for layer in ("diff", "poly", "licon1"):
        shapes = region(gds, layer)
        assert ((shapes & below).transformed(flip) ^ (shapes & above)).is_empty(), layer



def test_follows_the_design_file(tmp_path):
    data = tomllib.loads(DESIGN.read_text())
    for table, part in (("ring", "nmos"), ("ring", "pmos"), ("buffer", "feedback")):
        data[table][part]["fingers"] += 1
    variant = write_design(tmp_path / "variant.toml", data)
    pmos, nmos = schematic_devices(variant)
    assert (pmos, nmos) != schematic_devices()
    gds = read(layout.build("sky130", tmp_path, variant)[0])
    assert gates(gds) == (pmos + DUMMIES * tiers(gds), nmos + DUMMIES * tiers(gds))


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


def sizes(fingers):
    return StageSizes("schmitt_p", Size(5, 0.5, fingers), Size(3.36, 0.5, fingers), Size(3.36, 0.5, fingers))


def test_split_shares_out_fingers():
    stage = StageDevices("b1", "nb", "nt", sizes(3))
    sections = split(stage, 2)
    assert [section.devices.nmos.fingers for section in sections] == [2, 1]
    assert {(section.name, section.input, section.output) for section in sections} == {("b1", "nb", "nt")}
    assert split(StageDevices("b1", "nb", "nt", sizes(2)), 2) is not None


def test_split_refuses_a_device_of_fewer_fingers_than_sections():
    assert split(StageDevices("b1", "nb", "nt", sizes(1)), 2) is None
