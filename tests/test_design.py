from dataclasses import replace

import pytest

from kumo_kick import design, joint
from kumo_kick.design import Size, StageSizes

from conftest import CASES

SKY130 = design.DESIGNS / "sky130.toml"
# the earlier SKY130 chain with the eight-stage Dickson pump, the base of the pump model's acceptance
DICKSON = design.DESIGNS / "sky130_dickson.toml"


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


SG13G2 = CASES / "sg13g2_probe.toml"


def edited_in(tmp_path, source, table, old, new):
    """A copy of a design file with one line of one table changed."""
    text = source.read_text()
    start = text.index("[%s]\n" % table)
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    assert old in text[start:end]
    path = tmp_path / source.name
    path.write_text(text[:start] + text[start:end].replace(old, new, 1) + text[end:])
    return path


def test_committed_sg13g2_design_loads():
    kit, ring, buffer, _ = design.load("sg13g2")
    assert ring.stages == 11
    for size in (ring.pmos, ring.feedback, buffer.pmos, buffer.feedback):
        assert size is None or size.w >= 8 * kit.pmos.min_w_um


def test_sg13g2_probe_ring_loads():
    kit, ring, buffer, _ = design.load("sg13g2", SG13G2)
    assert (ring.stage, ring.stages) == ("inverter", 11)
    assert ring.pmos == design.Size(4, 0.5, 6)
    assert ring.nmos == design.Size(2, 10, 1, stack=9)
    assert ring.feedback is None and ring.nfeedback is None
    assert buffer.stage == "inverter"
    assert (buffer.pmos.w, buffer.pmos.l, buffer.nmos.w) == (4, 0.5, 2)
    assert buffer.pmos.w >= 8 * kit.pmos.min_w_um


def test_size_keeps_a_stack_of_one_by_default():
    assert design.Size(5, 1, 8).stack == 1
    _, ring, buffer, _ = design.load("sky130")
    assert ring.nmos.stack == 1 and buffer.nmos.stack == 1


@pytest.mark.parametrize("table, old, new", [
    ("ring.nmos", "stack = 9", "stack = 1"),
    ("buffer.pmos", "w = 4", "w = 10"),
    ("ring.pmos", "w = 4", "w = 1.2"),
    ("ring.nmos", "w = 2", "w = 0.15"),
    ("buffer.nmos", "l = 10", "l = 0.13"),
])
def test_sg13g2_sizes_at_each_limit_load(tmp_path, table, old, new):
    design.load("sg13g2", edited_in(tmp_path, SG13G2, table, old, new))


@pytest.mark.parametrize("table, old, new, message", [
    ("ring.nmos", "stack = 9", "stack = 0", "ring.nmos has a stack of 0"),
    ("buffer.pmos", "w = 4", "w = 10.01", "buffer.pmos: W = 10.01 um per finger is over the sg13g2 limit of 10 um"),
    ("ring.pmos", "w = 4", "w = 1.19", "ring.pmos: W = 1.19 um is under the floor of 1.2 um"),
    ("ring.nmos", "w = 2", "w = 0.14", "ring.nmos: W = 0.14 um is under the floor of 0.15"),
    ("buffer.nmos", "l = 10", "l = 0.12", "buffer.nmos: L = 0.12 um is under the floor of 0.13"),
    ("buffer.pmos", "l = 0.5", "l = 0.12", "buffer.pmos: L = 0.12 um is under the floor of 0.13"),
    ("buffer.nmos", "stack = 9", "stack = 9.5", "buffer.nmos needs a whole number stack"),
    ("buffer.nmos", "stack = 9", 'stack = "9"', "buffer.nmos needs a whole number stack"),
    ("buffer.nmos", "stack = 9", "stack = true", "buffer.nmos needs a whole number stack"),
    ("ring.pmos", "w = 4", 'w = "4"', "ring.pmos needs a number w"),
    ("ring.pmos", "fingers = 6", "fingers = 6\nstack = 2", "ring.pmos has keys stack that we do not read"),
    ("ring.nmos", "stack = 9", "stak = 9", "ring.nmos has keys stak that we do not read"),
    ("ring", "stages = 11", "stages = 11\nstack = 9", "ring: a stage of type inverter has no part stack"),
    ("buffer", 'stage = "inverter"', 'stage = "nand"', "buffer: stage 'nand' is not one the templates draw"),
])
def test_sg13g2_refusals(tmp_path, table, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.load("sg13g2", edited_in(tmp_path, SG13G2, table, old, new))


def test_stack_on_a_schmitt_fails(tmp_path):
    path = tmp_path / "sky130.toml"
    text = SKY130.read_text().replace('[buffer]\nstage = "schmitt_p"', '[buffer]\nstage = "schmitt"')
    feedback = "w = 5\nl = 0.5\nfingers = 2\n"
    path.write_text(text + "".join("\n[buffer.%snfeedback]\n%s" % (name, feedback) for name in ("", "driver.", "opposite.")))
    design.load("sky130", path)
    fingers = "fingers = %d" % design.load("sky130")[2].nmos.fingers
    path = edited_in(tmp_path, path, "buffer.nmos", fingers, fingers + "\nstack = 2")
    with pytest.raises(design.DesignError, match="buffer.nmos has keys stack that we do not read"):
        design.load("sky130", path)


def cut_out(tmp_path, source, start, resume=None):
    """A copy of a design file without its text from start up to resume, or to its end."""
    text = source.read_text()
    path = tmp_path / source.name
    path.write_text(text[:text.index(start)] + (text[text.index(resume):] if resume else ""))
    return path


def test_missing_part_of_an_inverter_fails(tmp_path):
    path = cut_out(tmp_path, SG13G2, "[ring.pmos]", "[buffer]")
    with pytest.raises(design.DesignError, match="ring has no \\[ring.pmos\\] table"):
        design.load("sg13g2", path)


@pytest.mark.parametrize("stage", ["inverter", "schmitt_p", "schmitt"])
def test_ring_stage_may_be_any_type(tmp_path, stage):
    text = SKY130.read_text().replace('[ring]\nstage = "schmitt_p"', '[ring]\nstage = "%s"' % stage)
    if stage == "inverter":
        start = text.index("[ring.feedback]")
        text = text[:start] + text[text.index("[buffer]"):]
    if stage == "schmitt":
        text = text.replace("[buffer]", "[ring.nfeedback]\nw = 5\nl = 1\nfingers = 4\n\n[buffer]")
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    _, ring, _, _ = design.load("sky130", path)
    assert ring.stage == stage
    assert (ring.nfeedback is not None) == (stage == "schmitt")
    assert (ring.feedback is None) == (stage == "inverter")


def test_leftover_part_fails(tmp_path):
    path = edited_in(tmp_path, SKY130, "ring", 'stage = "schmitt_p"', 'stage = "inverter"')
    with pytest.raises(design.DesignError, match="ring: a stage of type inverter has no part feedback"):
        design.load("sky130", path)


def test_sky130_finger_limit(tmp_path):
    path = edited_in(tmp_path, SKY130, "buffer.nmos", "w = 5", "w = 100")
    design.load("sky130", path)
    path = edited_in(tmp_path, SKY130, "buffer.nmos", "w = 5", "w = 100.01")
    with pytest.raises(design.DesignError, match="buffer.nmos: W = 100.01 um per finger is over the sky130 limit"):
        design.load("sky130", path)


def test_dickson_file_holds_the_earlier_sizes_as_the_design_text_writes_them():
    _, ring, buffer, _ = design.load("sky130", DICKSON)
    text = DICKSON.read_text()
    header = [line[2:] for line in text.splitlines() if line.startswith("# ")]
    assert "designs/sky130.toml" in " ".join(header)
    assert design.text("sky130", ring, buffer, header, design.load_pump("sky130", DICKSON)) == text
    assert (ring.stages, buffer.taper, buffer.nmos.fingers, buffer.pmos.fingers) == (11, 1, 36, 6)


def test_committed_sg13g2_file_is_what_the_search_writes():
    _, ring, buffer, _ = design.load("sg13g2")
    committed = (design.DESIGNS / "sg13g2.toml").read_text()
    header = [line[2:] for line in committed.splitlines() if line.startswith("# ")]
    assert "Written by kumo_kick.search" in " ".join(header)
    assert design.text("sg13g2", ring, buffer, header, design.load_pump("sg13g2")) == committed
    assert "stack = 9" in committed

def test_committed_pumps_load():
    sky130 = design.load_pump("sky130")
    assert (sky130.transfer, sky130.stages, sky130.hold_pf) == ("complementary", 3, 2)
    assert set(sky130.devices()) == {"nmos", "pmos", "diode"}
    dickson = design.load_pump("sky130", DICKSON)
    assert (dickson.transfer, dickson.stages, dickson.hold_pf) == ("nmos_isolated", 8, 5)
    assert dickson.pmos is None and dickson.diode is None
    sg13g2 = design.load_pump("sg13g2")
    assert sg13g2.transfer == "pmos_well" and sg13g2.nmos is None


COMPLEMENTARY = CASES / "pump_complementary.toml"


@pytest.mark.parametrize("source, table, old, new, message", [
    (DICKSON, "pump", 'transfer = "nmos_isolated"', 'transfer = "schottky"', "transfer 'schottky' is not one"),
    (DICKSON, "pump", "stages = 8", "stages = 0", "whole stage count of 1 or more"),
    (SKY130, "pump", "flying_pf = 5", "flying_pf = 0", "flying_pf must be positive"),
    (DICKSON, "pump", 'transfer = "nmos_isolated"', 'transfer = "pmos_well"', "a pmos_well pump has no nmos"),
    (SKY130, "pump.nmos", "w = 10", "w = 0.41", "W = 0.41 um is under the floor of 0.42 um"),
    (SKY130, "pump.nmos", "fingers = 8", "fingers = 0", "has 0 fingers"),
    (SKY130, "pump.nmos", "fingers = 8", "fingers = 8\nstack = 2", "has keys stack"),
    (COMPLEMENTARY, "pump.diode", "w = 10", "w = 0.41", "pump.diode: W = 0.41 um is under the floor of 0.42 um"),
    (COMPLEMENTARY, "pump.pmos", "l = 2", "l = 0.3", "pump.pmos: L = 0.3 um is under the floor of 0.35 um"),
    (COMPLEMENTARY, "pump", 'transfer = "complementary"', 'transfer = "cross_coupled"',
     "a cross_coupled pump has no diode"),
])
def test_pump_refusals(tmp_path, source, table, old, new, message):
    path = edited_in(tmp_path, source, table, old, new)
    with pytest.raises(design.DesignError, match=message):
        design.load_pump("sky130", path)


def test_pump_at_the_width_floor_loads(tmp_path):
    path = edited_in(tmp_path, SKY130, "pump.nmos", "w = 10", "w = 0.42")
    assert design.load_pump("sky130", path).nmos.w == 0.42


def test_complementary_pump_loads_with_its_diodes():
    sizes = design.load_pump("sky130", COMPLEMENTARY)
    assert (sizes.transfer, sizes.stages, sizes.diode.fingers, sizes.pmos.l) == ("complementary", 3, 8, 2)
    assert set(sizes.devices()) == {"nmos", "pmos", "diode"}


def test_complementary_pump_without_diodes_fails(tmp_path):
    text = COMPLEMENTARY.read_text()
    path = tmp_path / "sky130.toml"
    path.write_text(text[:text.index("[pump.diode]")])
    with pytest.raises(design.DesignError, match="a complementary pump needs sizes for \\[pump.diode\\]"):
        design.load_pump("sky130", path)


def test_design_without_a_pump(tmp_path):
    text = SKY130.read_text()
    path = tmp_path / "sky130.toml"
    path.write_text(text[:text.index("[pump]")])
    assert design.load_pump("sky130", path, required=False) is None
    with pytest.raises(design.DesignError, match="has no \\[pump\\] table"):
        design.load_pump("sky130", path)


def test_joint_file_is_what_the_joint_search_writes():
    path = joint.pick_path("sky130")
    _, ring, buffer, _ = design.load("sky130", path)
    committed = path.read_text()
    header = [line[2:] for line in committed.splitlines() if line.startswith("# ")]
    assert "kick joint --kit sky130" in " ".join(header)
    assert design.text("sky130", ring, buffer, header, design.load_pump("sky130", path)) == committed
    assert buffer.taper == 3
    assert "stack" not in committed


@pytest.mark.parametrize("taper, message", [("0", "taper is 1 or more"), ("1.5", "whole number taper"),
                                            ('"3"', "whole number taper")])
def test_bad_taper_fails(tmp_path, taper, message):
    path = tmp_path / "sky130.toml"
    path.write_text(joint.pick_path("sky130").read_text().replace("taper = 3", "taper = %s" % taper))
    with pytest.raises(design.DesignError, match=message):
        design.load("sky130", path)


def test_taper_rounds_fingers_and_keeps_one():
    size = Size(3.36, 0.5, 4)
    tapered = StageSizes("schmitt_p", Size(5, 0.5, 1), size, size, taper=3).tapered()
    assert (tapered.nmos.fingers, tapered.pmos.fingers, tapered.feedback.fingers, tapered.nfeedback) == (1, 1, 1, None)


def test_committed_buffer_sizes_its_driver_and_ckb_stage_apart():
    _, _, buffer, _ = design.load("sky130")
    assert buffer.driven and buffer.taper == 1
    assert buffer.tapered() is buffer.driver
    assert buffer.ckb_stage() is buffer.opposite
    assert (buffer.driver.nmos.fingers, buffer.driver.pmos.fingers) == (36, 19)
    assert (buffer.nmos.fingers, buffer.pmos.fingers) == (150, 56)
    assert (buffer.opposite.nmos.fingers, buffer.opposite.pmos.fingers, buffer.opposite.feedback.fingers) == (130, 44, 44)


def test_committed_file_is_what_the_design_text_writes():
    _, ring, buffer, _ = design.load("sky130")
    committed = SKY130.read_text()
    header = [line[2:] for line in committed.splitlines() if line.startswith("# ")]
    assert design.text("sky130", ring, buffer, header, design.load_pump("sky130")) == committed


def test_buffer_without_stages_apart_uses_its_taper_and_its_own_sizes():
    _, _, buffer, _ = design.load("sky130", joint.pick_path("sky130"))
    assert buffer.driver is None and buffer.opposite is None
    assert buffer.ckb_stage() is buffer
    assert buffer.tapered().nmos.fingers == round(buffer.nmos.fingers / 3)


def test_driver_beside_a_taper_fails(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text(SKY130.read_text().replace('[buffer]\nstage = "schmitt_p"', '[buffer]\nstage = "schmitt_p"\ntaper = 3'))
    with pytest.raises(design.DesignError, match="a taper or a \\[buffer.driver\\] table, not both"):
        design.load("sky130", path)


def test_stage_apart_without_a_part_fails(tmp_path):
    path = cut_out(tmp_path, SKY130, "[buffer.opposite.feedback]")
    with pytest.raises(design.DesignError, match="buffer.opposite has no \\[buffer.opposite.feedback\\] table"):
        design.load("sky130", path)


def test_stage_apart_under_the_pmos_floor_fails(tmp_path):
    path = edited_in(tmp_path, SKY130, "buffer.opposite.pmos", "w = 3.36", "w = 3.35")
    with pytest.raises(design.DesignError, match="buffer.opposite.pmos: W = 3.35 um is under the floor of 3.36"):
        design.load("sky130", path)


def test_stage_apart_of_another_type_handed_in_fails():
    _, _, buffer, _ = design.load("sky130")
    other = replace(buffer, opposite=replace(buffer.opposite, stage="inverter"))
    with pytest.raises(design.DesignError, match="buffer.opposite: a inverter stage in a buffer of schmitt_p stages"):
        design.check_stage(other, "buffer")
