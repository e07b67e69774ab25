import re

from kumo_kick import design, netlist


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_device_count_and_sizes():
    kit, ring, buffer, _ = design.load("sky130")
    text = netlist.render("kick_ring", "sky130")
    rows = devices(text)
    ring_stage = ring.nmos.fingers + 2 * ring.pmos.fingers + ring.feedback.fingers
    buffer_stage = buffer.nmos.fingers + 2 * buffer.pmos.fingers + buffer.feedback.fingers
    if buffer.stage == "schmitt":
        buffer_stage += buffer.nmos.fingers + buffer.nfeedback.fingers
    assert len(rows) == (ring.stages + 1) * ring_stage + 2 * buffer_stage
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


def test_ports_and_loop():
    text = netlist.render("kick_ring", "sky130")
    assert re.search(r"^\.subckt kick_ring vin vss ck ckb$", text, re.M)
    assert text.rstrip().endswith(".ends kick_ring")
    gates = {row[2] for row in devices(text)}
    drains = {row[1] for row in devices(text)}
    # every ring node drives a gate and is driven, closing the loop
    for stage in range(11):
        assert "n%d" % stage in gates and "n%d" % stage in drains
    assert "ck" in drains and "ckb" in drains


def test_no_multiplier():
    text = netlist.render("kick_ring", "sky130")
    assert not re.search(r"\bm\s*=", text)
    assert "mult" not in text
