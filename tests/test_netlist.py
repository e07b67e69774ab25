import re
from dataclasses import replace

import pytest

from kumo_kick import design, netlist, switched
from kumo_kick.design import RingSizes, Size, StageSizes
from kumo_kick.kits import get_kit

KITS = ("sky130", "sg13g2")
STAGES = ("inverter", "schmitt_p", "schmitt")

# parts of each stage type, with the device and the size of each
PARTS = {
    "inverter": (("p", "pmos", "pmos"),),
    "schmitt_p": (("pu", "pmos", "pmos"), ("pd", "pmos", "pmos"), ("pf", "pmos", "feedback")),
    "schmitt": (("pu", "pmos", "pmos"), ("pd", "pmos", "pmos"), ("pf", "pmos", "feedback"),
                ("nu", "nmos", "nmos"), ("nd", "nmos", "nmos"), ("nf", "nmos", "nfeedback")),
}


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def by_stage(text):
    """Instances of each stage and part, keyed by the name X{stage}_{part}_{finger}."""
    found = {}
    for row in devices(text):
        match = re.fullmatch(r"X([a-z]\d+)_([a-z]+\d*)_(\d+)", row[0])
        assert match, row[0]
        stage, part, finger = match.groups()
        found.setdefault(stage, {}).setdefault(part, []).append((int(finger), row))
    return found


def parts_of(stage, sizes):
    """Expected part names with their device and size, stack levels included."""
    parts = {part: (device, getattr(sizes, field)) for part, device, field in PARTS[stage]}
    if stage != "schmitt":
        for level in range(sizes.nmos.stack):
            parts["n%s" % (level or "")] = ("nmos", sizes.nmos)
    return parts


def sizes(stage, ring_stack=1, buffer_stack=1):
    ring = RingSizes(stage, 11, Size(2, 1, 2, ring_stack), Size(4, 0.5, 3), Size(4, 0.5, 1), Size(2, 1, 1))
    buffer = StageSizes(stage, Size(3, 0.5, 4, buffer_stack), Size(5, 0.5, 5), Size(4, 0.5, 2), Size(3, 0.5, 2))
    return ring, buffer


CASES = [(kit, stage, ring_stack, buffer_stack)
         for kit in KITS for stage in STAGES
         for ring_stack, buffer_stack in ((1, 1), (3, 2)) if stage != "schmitt" or ring_stack == 1]


@pytest.mark.parametrize("kit_name, stage, ring_stack, buffer_stack", CASES)
def test_stage_devices_bodies_and_sizes(kit_name, stage, ring_stack, buffer_stack):
    kit = get_kit(kit_name)
    ring, buffer = sizes(stage, ring_stack, buffer_stack)
    text = netlist.render("kick_ring", kit_name, ring=ring, buffer=buffer)
    found = by_stage(text)
    assert set(found) == {"s%d" % index for index in range(11)} | {"b0", "b1", "b2"}
    for name, parts in found.items():
        expected = parts_of(stage, buffer if name in ("b1", "b2") else ring)
        assert set(parts) == set(expected), name
        for part, instances in parts.items():
            device, size = expected[part]
            assert sorted(finger for finger, _ in instances) == list(range(size.fingers))
            for _, row in instances:
                model = kit.pmos.name if device == "pmos" else kit.nmos.name
                body = "vin" if device == "pmos" else "vss"
                assert row[4:6] == [body, model]
                assert row[6:] == ["w=%s" % kit.size(size.w), "l=%s" % kit.size(size.l)]
    count = sum(len(instances) for parts in found.values() for instances in parts.values())
    assert count == len(devices(text))


def test_sizes_in_kit_units():
    ring, buffer = sizes("inverter")
    metres = devices(netlist.render("kick_ring", "sg13g2", ring=ring, buffer=buffer))
    microns = devices(netlist.render("kick_ring", "sky130", ring=ring, buffer=buffer))
    assert metres[0][6:] == ["w=4e-06", "l=5e-07"] and microns[0][6:] == ["w=4", "l=0.5"]
    assert {tuple(row[6:]) for row in metres} == {
        ("w=4e-06", "l=5e-07"), ("w=2e-06", "l=1e-06"), ("w=5e-06", "l=5e-07"), ("w=3e-06", "l=5e-07")}


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("stage", ("inverter", "schmitt_p"))
def test_stack_inner_nodes(kit_name, stage):
    ring, buffer = sizes(stage, ring_stack=4, buffer_stack=2)
    found = by_stage(netlist.render("kick_ring", kit_name, ring=ring, buffer=buffer))
    for name, stack, gate, output in (("s3", 4, "n3", "n4"), ("b0", 4, "n0", "nb"), ("b1", 2, "nb", "ck")):
        nodes = [output] + ["%s_s%d" % (name, level) for level in range(1, stack)] + ["vss"]
        for level in range(stack):
            instances = found[name]["n%s" % (level or "")]
            # every finger of a level shares the same inner nodes
            assert {tuple(row[1:4]) for _, row in instances} == {(nodes[level], gate, nodes[level + 1])}
        assert "n%d" % stack not in found[name]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("stage", STAGES)
def test_loop_closes(kit_name, stage):
    ring, buffer = sizes(stage, ring_stack=1 if stage == "schmitt" else 3)
    found = by_stage(netlist.render("kick_ring", kit_name, ring=ring, buffer=buffer))
    output_part = "p" if stage == "inverter" else "pd"

    def step(name):
        rows = [row for parts in found[name].values() for _, row in parts]
        inputs = {row[2] for row in rows if row[0].split("_")[1] not in ("pf", "nf")}
        assert len(inputs) == 1, name
        return inputs.pop(), found[name][output_part][0][1][1]

    # follow the ring from n0 through its stages back to n0
    node, visited = "n0", []
    for index in range(11):
        stage_in, stage_out = step("s%d" % index)
        assert stage_in == node
        visited.append(node)
        node = stage_out
    assert node == "n0" and len(set(visited)) == 11
    assert step("b0") == ("n0", "nb") and step("b1") == ("nb", "ck") and step("b2") == ("ck", "ckb")


def test_committed_sky130_device_count_and_sizes():
    kit, ring, buffer, _ = design.load("sky130")
    text = netlist.render("kick_ring", "sky130")
    rows = devices(text)
    ring_stage = ring.nmos.fingers + 2 * ring.pmos.fingers + ring.feedback.fingers
    def stage_count(sizes):
        count = sizes.nmos.fingers + 2 * sizes.pmos.fingers + sizes.feedback.fingers
        if sizes.stage == "schmitt":
            count += sizes.nmos.fingers + sizes.nfeedback.fingers
        return count

    driver_stage = stage_count(buffer.tapered()) if buffer.driven else 0
    assert len(rows) == ((ring.stages + 1) * ring_stage + driver_stage + stage_count(buffer)
                         + stage_count(buffer.ckb_stage()))
    for row in rows:
        model = row[5]
        sizes = dict(item.split("=") for item in row[6:])
        assert set(sizes) == {"w", "l"}
        if model == kit.pmos.name:
            assert float(sizes["w"]) >= 3.36 and float(sizes["l"]) >= 0.35
            assert row[4] == "vin"
        else:
            assert model == kit.nmos.name
            assert float(sizes["w"]) >= 0.42
            assert row[4] == "vss"
        assert row[3] in ("vin", "vss") or row[3].endswith(("_m", "_k"))


def devices_per_stage(sizes):
    """PMOS and NMOS instances of one stage of the given sizes."""
    upper = {"inverter": 1, "schmitt_p": 2, "schmitt": 2}[sizes.stage] * sizes.pmos.fingers
    if sizes.feedback is not None:
        upper += sizes.feedback.fingers
    lower = sizes.nmos.fingers * sizes.nmos.stack * (2 if sizes.stage == "schmitt" else 1)
    if sizes.nfeedback is not None:
        lower += sizes.nfeedback.fingers
    return upper, lower


def test_committed_sg13g2_ring():
    kit, ring, buffer, _ = design.load("sg13g2")
    rows = devices(netlist.render("kick_ring", "sg13g2"))
    pmos = [row for row in rows if row[5] == "sg13_lv_pmos"]
    nmos = [row for row in rows if row[5] == "sg13_lv_nmos"]
    assert len(pmos) + len(nmos) == len(rows)
    ring_upper, ring_lower = devices_per_stage(ring)
    buffer_upper, buffer_lower = devices_per_stage(buffer)
    assert len(pmos) == 12 * ring_upper + 2 * buffer_upper
    assert len(nmos) == 12 * ring_lower + 2 * buffer_lower
    ring_pmos = {tuple(row[6:]) for row in pmos if not row[0].startswith(("Xb1_", "Xb2_"))}
    ring_nmos = {tuple(row[6:]) for row in nmos if not row[0].startswith(("Xb1_", "Xb2_"))}
    assert ("w=%s" % kit.size(ring.pmos.w), "l=%s" % kit.size(ring.pmos.l)) in ring_pmos
    assert ring_nmos == {("w=%s" % kit.size(ring.nmos.w), "l=%s" % kit.size(ring.nmos.l))}
    assert all(row[4] == "vin" for row in pmos) and all(row[4] == "vss" for row in nmos)
    assert "* sizes in metres" in netlist.render("kick_ring", "sg13g2")


@pytest.mark.parametrize("kit_name", KITS)
def test_ports_and_loop(kit_name):
    text = netlist.render("kick_ring", kit_name)
    assert re.search(r"^\.subckt kick_ring vin vss ck ckb$", text, re.M)
    assert text.rstrip().endswith(".ends kick_ring")
    gates = {row[2] for row in devices(text)}
    drains = {row[1] for row in devices(text)}
    # every ring node drives a gate and is driven, closing the loop
    for stage in range(11):
        assert "n%d" % stage in gates and "n%d" % stage in drains
    assert "ck" in drains and "ckb" in drains


@pytest.mark.parametrize("kit_name", KITS)
def test_no_multiplier(kit_name):
    text = netlist.render("kick_ring", kit_name)
    assert not re.search(r"\bm\s*=", text)
    assert "mult" not in text


def test_unknown_stage_handed_in_fails():
    ring, buffer = sizes("schmitt_p")
    with pytest.raises(design.DesignError, match="buffer: stage 'nand' is not one"):
        netlist.render("kick_ring", "sky130", ring=ring, buffer=StageSizes("nand", buffer.nmos, buffer.pmos))


def test_stacked_schmitt_handed_in_fails():
    ring, buffer = sizes("schmitt", ring_stack=2)
    with pytest.raises(design.DesignError, match="ring: a stage of type schmitt has no NMOS stack"):
        netlist.render("kick_ring", "sg13g2", ring=ring, buffer=buffer)


def test_missing_part_handed_in_fails():
    ring, buffer = sizes("inverter")
    with pytest.raises(design.DesignError, match="buffer: a stage of type schmitt_p needs sizes for feedback"):
        netlist.render("kick_ring", "sky130", ring=ring, buffer=StageSizes("schmitt_p", buffer.nmos, buffer.pmos))


def pump_sizes(transfer, stages=3):
    size = Size(10.0, 0.5, 2)
    parts = {"nmos_isolated": {"nmos": size}, "pmos_well": {"pmos": size},
             "cross_coupled": {"nmos": size, "pmos": size}}[transfer]
    return design.PumpSizes(transfer, stages, 5.0, 5.0, **parts)


@pytest.mark.parametrize("kit_name", KITS)
def test_committed_pump_renders(kit_name):
    text = netlist.render("kick_pump", kit_name)
    assert ".subckt kick_pump vin vss ck ckb vcp" in text
    pump = design.load_pump(kit_name)
    capacitors = [row for row in devices(text) if row[0].startswith("Xf")]
    # a switched stage has a flying capacitor on each phase
    per_stage = 2 if pump.transfer in switched.STAGES else 1
    assert len(capacitors) == pump.stages * per_stage


@pytest.mark.parametrize("kit_name", KITS)
def test_nmos_diodes_conduct_up_the_chain_with_the_body_on_the_source(kit_name):
    kit = get_kit(kit_name)
    rows = devices(netlist.render("kick_pump", kit_name, pump=pump_sizes("nmos_isolated")))
    diodes = [row for row in rows if row[5] == kit.nmos.name]
    assert len(diodes) == 4 * 2
    for row in diodes:
        drain, gate, source, body = row[1:5]
        assert drain == gate and source == body
    chain = [(row[1], row[3]) for row in diodes if row[0].endswith("_0")]
    assert chain == [("vin", "p1"), ("p1", "p2"), ("p2", "p3"), ("p3", "vcp")]
    wells = [row for row in rows if row[0].endswith("_well")]
    assert [row[0] for row in wells] == ["Xt0_well", "Xt1_well", "Xt2_well", "Xt3_well"]


@pytest.mark.parametrize("kit_name", KITS)
def test_pmos_diodes_have_the_well_on_the_source(kit_name):
    kit = get_kit(kit_name)
    rows = devices(netlist.render("kick_pump", kit_name, pump=pump_sizes("pmos_well")))
    for row in rows:
        if row[5] == kit.pmos.name:
            drain, gate, source, body = row[1:5]
            assert drain == gate and source == body
    chain = [(row[3], row[1]) for row in rows if row[0].endswith("_0")]
    assert chain == [("vin", "p1"), ("p1", "p2"), ("p2", "p3"), ("p3", "vcp")]


def test_flying_capacitor_top_plate_sits_on_the_pump_node():
    # c0 of cap_mim_m3_1 and PLUS of cap_cmim are the top plates
    sky130 = devices(netlist.render("kick_pump", "sky130", pump=pump_sizes("nmos_isolated")))
    assert [row[1:3] for row in sky130 if row[0].startswith("Xf")] == [["p1", "ck"], ["p2", "ckb"], ["p3", "ck"]]
    sg13g2 = devices(netlist.render("kick_pump", "sg13g2", pump=pump_sizes("nmos_isolated")))
    assert [row[1:3] for row in sg13g2 if row[0].startswith("Xf")] == [["p1", "ck"], ["p2", "ckb"], ["p3", "ck"]]


def test_flying_capacitor_holds_its_value_at_the_kit_density():
    # 5 pF is a square of 50 um at 2 fF/um2 and of 57.74 um at 1.5 fF/um2
    sky130 = devices(netlist.render("kick_pump", "sky130", pump=pump_sizes("nmos_isolated")))
    assert [row for row in sky130 if row[0] == "Xf1"][0][4:] == ["w=50", "l=50"]
    sg13g2 = devices(netlist.render("kick_pump", "sg13g2", pump=pump_sizes("nmos_isolated")))
    assert [row for row in sg13g2 if row[0] == "Xf1"][0][4:] == ["w=5.774e-05", "l=5.774e-05"]


def test_cross_coupled_stage_draws_two_pairs_and_two_capacitors():
    rows = devices(netlist.render("kick_pump", "sky130", pump=pump_sizes("cross_coupled", stages=2)))
    first = {row[0]: row[1:5] for row in rows if row[0].startswith("Xt0_") and row[0].endswith("_0")}
    assert first["Xt0_na_0"] == ["c0_a", "c0_b", "vin", "vin"]
    assert first["Xt0_pa_0"] == ["c0_a", "c0_b", "p1", "p1"]
    capacitors = [row[1:3] for row in rows if row[0].startswith("Xf")]
    assert capacitors == [["c0_a", "ck"], ["c0_b", "ckb"], ["c1_a", "ck"], ["c1_b", "ckb"]]


def test_tapered_buffer_drives_its_output_stages_through_a_smaller_stage():
    ring, buffer = sizes("schmitt_p", 1, 1)
    buffer = replace(buffer, taper=3, nmos=replace(buffer.nmos, fingers=36), pmos=replace(buffer.pmos, fingers=7),
                     feedback=replace(buffer.feedback, fingers=7))
    text = netlist.render("kick_ring", "sky130", ring=ring, buffer=buffer)
    found = by_stage(text)
    assert set(found) == {"s%d" % index for index in range(11)} | {"b0", "b1", "b2", "b3"}
    counts = {name: {part: len(instances) for part, instances in found[name].items()} for name in ("b1", "b2", "b3")}
    # 7 / 3 rounds to 2 fingers and 36 / 3 to 12
    assert counts["b1"] == {"pu": 2, "pd": 2, "pf": 2, "n": 12}
    assert counts["b2"] == counts["b3"] == {"pu": 7, "pd": 7, "pf": 7, "n": 36}
    rows = {row[0]: row for row in devices(text)}
    assert rows["Xb1_n_0"][1:3] == ["nt", "nb"] and rows["Xb2_n_0"][1:3] == ["ck", "nt"]
    assert rows["Xb3_n_0"][1:3] == ["ckb", "ck"]
    assert "tapered by 3" in text


def test_buffer_stages_sized_apart_take_their_own_sizes():
    ring, buffer = sizes("schmitt_p", 1, 1)
    def sized(nmos, pmos):
        return replace(buffer, nmos=replace(buffer.nmos, fingers=nmos), pmos=replace(buffer.pmos, fingers=pmos),
                       feedback=replace(buffer.feedback, fingers=pmos))
    buffer = replace(sized(40, 9), driver=sized(10, 4), opposite=sized(30, 6))
    text = netlist.render("kick_ring", "sky130", ring=ring, buffer=buffer)
    found = by_stage(text)
    counts = {name: {part: len(instances) for part, instances in found[name].items()} for name in ("b1", "b2", "b3")}
    assert counts["b1"] == {"pu": 4, "pd": 4, "pf": 4, "n": 10}
    assert counts["b2"] == {"pu": 9, "pd": 9, "pf": 9, "n": 40}
    assert counts["b3"] == {"pu": 6, "pd": 6, "pf": 6, "n": 30}
    rows = {row[0]: row for row in devices(text)}
    assert rows["Xb1_n_0"][1:3] == ["nt", "nb"] and rows["Xb2_n_0"][1:3] == ["ck", "nt"]
    assert rows["Xb3_n_0"][1:3] == ["ckb", "ck"]
    assert "with a driving stage and a ckb stage of its own" in text
