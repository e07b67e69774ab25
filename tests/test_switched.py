import math
import re
from dataclasses import replace

import numpy as np
import pytest

from kumo_kick import chain, design, netlist, pump, switched
from kumo_kick.kits import get_kit

from conftest import CASES

DESIGN = CASES / "pump_complementary.toml"
INSTANCE = re.compile(r"^X(t\d+_[a-z]+)_(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")


def sizes(transfer="complementary"):
    found = design.load_pump("sky130", DESIGN)
    if transfer == "cross_coupled":
        found = replace(found, transfer=transfer, diode=None)
    return found


@pytest.mark.parametrize("transfer, per_stage", [("complementary", 6), ("cross_coupled", 4)])
def test_model_holds_the_template_devices_and_connections(transfer, per_stage):
    kit = get_kit("sky130")
    pump_sizes = sizes(transfer)
    drawn = {}
    for line in netlist.render("kick_pump", "sky130", pump=pump_sizes).splitlines():
        match = INSTANCE.match(line)
        if match:
            name, _, drain, gate, source, body, model, width, length = match.groups()
            kind = "nmos" if model == kit.nmos.name else "pmos"
            entry = drawn.setdefault(name, [kind, drain, gate, source, body, float(length), 0.0])
            entry[-1] += float(width)
    modelled = switched.transistors(kit, pump_sizes)
    assert len(modelled) == per_stage * pump_sizes.stages
    for device in modelled:
        kind, drain, gate, source, body, length, width = drawn.pop(device.name)
        assert (device.kind, device.drain, device.gate, device.source, device.body) == (kind, drain, gate, source, body)
        assert device.length == length
        assert device.width * device.count == pytest.approx(width)
    assert drawn == {}


def test_flying_capacitors_and_wells():
    kit = get_kit("sky130")
    pump_sizes = sizes()
    flying = switched.flying(kit, pump_sizes)
    assert [(node, clock) for node, clock, _ in flying] == [
        ("c0_a", "ck"), ("c0_b", "ckb"), ("c1_a", "ck"), ("c1_b", "ckb"), ("c2_a", "ck"), ("c2_b", "ckb")]
    assert all(value == pytest.approx(netlist.capacitance_pf(kit, 8.0) * 1e-12) for _, _, value in flying)

    # the switch pair's well on each stage input, the diode pair's on each output
    wells = switched.wells(kit, pump_sizes)
    assert set(wells) == {"vin", "p1", "p2", "vcp"}
    assert wells["p1"] == pytest.approx(2 * wells["vin"])
    assert wells["vcp"] == pytest.approx(wells["vin"])
    assert switched.nodes(pump_sizes) == ["c0_a", "c0_b", "p1", "c1_a", "c1_b", "p2", "c2_a", "c2_b", "vcp"]


def test_a_dickson_pump_is_no_switched_stage():
    pump_sizes = design.PumpSizes("nmos_isolated", 3, 5.0, 2.0, nmos=design.Size(10, 0.5, 8))
    with pytest.raises(switched.StageError, match="nmos_isolated is not a switched stage"):
        switched.transistors(get_kit("sky130"), pump_sizes)


def test_ideal_clock_model_agrees_with_ngspice_at_fs():
    # figures printed by ngspice on tests/cases/pump_ideal_clock_complementary.sp
    pump_sizes = sizes()
    model = chain.ClockedPump("sky130", pump_sizes, "fs", pump.Clock(9.73e3, 0.19))
    run = model.run(pump.chain_load(pump_sizes), 4e-3, 0.52)
    assert run.trip_s == pytest.approx(3.151046e-3, rel=0.15)
    assert run.first_time(0.45) == pytest.approx(2.470637e-3, rel=0.15)
    assert run.ck.max() == pytest.approx(0.19, abs=1e-3)
    assert run.ckb.min() == pytest.approx(0.0, abs=1e-3)


def test_ideal_clock_open_circuit_agrees_with_ngspice_and_the_stage_gain():
    # Three stages gain at most the 0.19 V swing each above VIN, 0.77 V, and ngspice's VCP
    # with 12 pF has settled at 0.7404 V by 19.9 ms.
    model = chain.ClockedPump("sky130", sizes(), "fs", pump.Clock(9.73e3, 0.19))
    level = chain.open_circuit(model)
    assert level < 0.2 + 3 * 0.19
    assert level == pytest.approx(0.7404, abs=0.01)


def made_up_run(times, vcp):
    flat = np.zeros(len(times))
    return chain.Run(1e3, np.array(times, dtype=float), flat, flat, np.array(vcp, dtype=float), flat, 0.0, math.inf)


def test_first_time_interpolates_and_never_reached_is_inf():
    run = made_up_run([0.0, 1.0, 2.0], [0.0, 0.4, 0.6])
    assert run.first_time(0.5) == pytest.approx(1.5)
    assert run.first_time(0.0) == 0.0
    assert run.first_time(0.61) == math.inf


def test_mean_vcp_is_weighted_by_time():
    # many points in the first half must not pull the mean towards it
    run = made_up_run([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 1.0], [0.0] * 6 + [0.0])
    assert run.mean_vcp(0.0, 1.0) == pytest.approx(0.0)
    run = made_up_run([0.0, 0.01, 0.02, 1.0], [1.0, 1.0, 1.0, 3.0])
    assert run.mean_vcp(0.0, 1.0) == pytest.approx(1.98, rel=1e-3)
    with pytest.raises(chain.ChainError, match="does not hold"):
        run.mean_vcp(0.5, 1.5)
    with pytest.raises(chain.ChainError, match="holds no point"):
        run.vcp_at(2.0)


def test_open_circuit_that_still_moves_fails(monkeypatch):
    pump_sizes = sizes()
    model = chain.ClockedPump("sky130", pump_sizes, "tt", pump.Clock(7e3, 0.19))
    monkeypatch.setattr(chain, "OPEN_PERIODS", 20)
    with pytest.raises(chain.ChainError, match="open-circuit output at tt moved"):
        chain.open_circuit(model)
