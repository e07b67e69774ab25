import pytest

from kumo_kick import design

SKY130 = design.DESIGNS / "sky130.toml"


def edited(tmp_path, old, new):
    text = SKY130.read_text()
    assert old in text
    path = tmp_path / "sky130.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_design_loads():
    kit, ring, buffer, _ = design.load("sky130")
    assert ring.stages == 11
    for size in (ring.pmos, ring.feedback, buffer.pmos, buffer.feedback):
        assert size.w >= 8 * kit.pmos.min_w_um


def test_ring_pmos_just_under_eight_floors_fails(tmp_path):
    text = SKY130.read_text()
    start = text.index("[ring.pmos]")
    path = tmp_path / "sky130.toml"
    path.write_text(text[:start] + text[start:].replace("w = 3.36", "w = 3.35", 1))
    with pytest.raises(design.DesignError, match="ring.pmos: W = 3.35 um is under the floor of 3.36"):
        design.load("sky130", path)


def test_pmos_length_just_under_floor_fails(tmp_path):
    text = SKY130.read_text()
    start = text.index("[buffer.feedback]")
    end = text.index("l = ", start)
    line_end = text.index("\n", end)
    path = tmp_path / "sky130.toml"
    path.write_text(text[:end] + "l = 0.34" + text[line_end:])
    with pytest.raises(design.DesignError, match="buffer.feedback: L = 0.34 um is under the floor of 0.35"):
        design.load("sky130", path)


def test_even_stage_count_fails(tmp_path):
    with pytest.raises(design.DesignError, match="odd stage count"):
        design.load("sky130", edited(tmp_path, "stages = 11", "stages = 10"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no \\[buffer.nmos\\] table"):
        design.load("sky130", edited(tmp_path, "[buffer.nmos]", "[buffer.nmos_gone]"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text("[ring\nstage = \n")
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load("sky130", path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no design file"):
        design.load("sky130", tmp_path / "absent.toml")


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        design.load("nokit")
