import math
from dataclasses import replace

import numpy as np
import pytest

from kumo_kick import circuit, design, netlist, ring, tables
from kumo_kick.kits import get_kit

from conftest import ROOT

KIT = get_kit("sky130")
BUILT = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def typical():
    # a missing table fails here: make builds the tables before the tests
    return tables.load("sky130", "tt", root=BUILT)


def committed_netlist():
    return ring.parse(netlist.render("kick_ring", "sky130"), KIT)


# reading the netlist

def test_parse_merges_fingers_and_finds_the_chain():
    parsed = committed_netlist()
    _, ring_sizes, buffer_sizes, _ = design.load("sky130")
    assert parsed.count == ring_sizes.stages
    first = {t.name: t for t in parsed.ring[0].transistors}
    assert first["s0_n"].count == ring_sizes.nmos.fingers
    assert (first["s0_n"].drain, first["s0_n"].gate) == ("n1", "n0")

    # The committed buffer drives b2 through its own b1, b2 drives ck and b3 is sized apart.
    assert buffer_sizes.driven
    assert [stage.name for stage in ring._buffer_chain(parsed)] == ["b0", "b1", "b2"]
    counts = {t.name: t.count for stage in parsed.buffer for t in stage.transistors}
    assert counts["b1_n"] == buffer_sizes.tapered().nmos.fingers == 36
    assert counts["b2_n"] == buffer_sizes.nmos.fingers == 150
    assert counts["b3_n"] == buffer_sizes.ckb_stage().nmos.fingers == 130


def test_parse_merges_a_stack_into_one_device():
    kit = get_kit("sg13g2")
    _, ring_sizes, buffer_sizes, _ = design.load("sg13g2")
    stacked = replace(ring_sizes, nmos=replace(ring_sizes.nmos, stack=3))
    parsed = ring.parse(netlist.render("kick_ring", "sg13g2", ring=stacked, buffer=buffer_sizes), kit)
    pulldown = [t for t in parsed.ring[0].transistors if t.kind == "nmos"]
    assert len(pulldown) == 1
    assert (pulldown[0].stack, pulldown[0].drain, pulldown[0].source) == (3, "n1", "vss")


def test_parse_refuses_a_garbled_line_and_a_foreign_device():
    text = netlist.render("kick_ring", "sky130")
    with pytest.raises(ring.ModelError, match="cannot read"):
        ring.parse(text.replace("Xs0_n_0 ", "Xs0_n_0", 1), KIT)
    with pytest.raises(ring.ModelError, match="no device of kit sky130"):
        ring.parse(text.replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8", 1), KIT)
    with pytest.raises(ring.ModelError, match="no ring stage"):
        ring.parse(".subckt kick_ring vin vss ck ckb\n.ends kick_ring\n", KIT)


def test_parse_refuses_fingers_that_differ():
    text = netlist.render("kick_ring", "sky130")
    line = next(line for line in text.splitlines() if line.startswith("Xs0_n_1 "))
    with pytest.raises(ring.ModelError, match="fingers of s0_n differ"):
        ring.parse(text.replace(line, line.replace("w=5", "w=4.5")), KIT)


def test_a_buffer_that_leads_back_into_itself_fails():
    # the stage that drives ck drives the ring node n0 that feeds b0 in its place
    text = netlist.render("kick_ring", "sky130")
    driver = "X%s_" % ring._buffer_chain(ring.parse(text, KIT))[-1].name
    looped = "\n".join(line.replace(" ck ", " n0 ") if line.startswith(driver) else line for line in text.splitlines())
    with pytest.raises(ring.ModelError, match="no chain of buffer stages"):
        ring._buffer_chain(ring.parse(looped, KIT))


# the nodal solver

def test_inverter_rails_and_residual(typical):
    stage = committed_netlist().ring[0]
    model = ring.StageModel(stage, ring.table_models(typical))
    supply = np.array([0.2, 0.2])
    output = model.transfer(supply, np.array([0.0, 0.2]))
    assert output[0] > 0.19 and output[1] < 0.01
    voltages = np.array([[0.2, 0.0, 0.0] + [0.1] * len(model.open.free)])
    solved = model.open.solve(voltages[:, :3], voltages[:, 3:])
    current, _ = model.open.evaluate(solved)
    assert np.max(np.abs(current[:, 3:])) < 1e-15


def test_stack_of_two_equals_two_devices_in_series(typical):
    device = typical.device("nmos", 1.0)
    stacked = circuit.StackedDevice(device, 2)
    pair = circuit.Circuit([circuit.Transistor("upper", "nmos", 5.0, 1.0, 1, "d", "g", "k", "b"),
                            circuit.Transistor("lower", "nmos", 5.0, 1.0, 1, "k", "g", "s", "b")],
                           ("d", "g", "s", "b"), lambda *key: device)
    solved = pair.solve(np.array([[0.2, 0.2, 0.0, 0.0]]), np.array([[0.1]]))
    current, _ = pair.channel_currents(solved)
    grid = circuit.DeviceSet([stacked])
    ours = grid.current(np.array([0]), np.array([0.2]), np.array([0.2]), np.array([0.0]))[0]
    assert ours[0] == pytest.approx(current[0, 0], rel=0.02)
    assert ours[0] < device.current(0.2, 0.2, 0.0)


def test_slopes_match_differences(typical):
    parsed = committed_netlist()
    model = ring.StageModel(parsed.ring[0], ring.table_models(typical))
    voltages = np.random.default_rng(5).uniform(0.0, 0.2, (3, len(model.open.nodes)))
    current, jacobian = model.open.evaluate(voltages)
    for node in range(len(model.open.nodes)):
        moved = voltages.copy()
        moved[:, node] += 1e-6
        numeric = (model.open.evaluate(moved)[0] - current) / 1e-6
        assert np.allclose(numeric, jacobian[:, :, node], rtol=1e-3, atol=1e-15)


# minimum supply

def test_committed_ring_starts_and_swings_at_200_mv(typical):
    model = ring.RingModel(committed_netlist(), typical, "tt")
    swing, starts, _ = model.clock_swing(np.array([0.2]))
    assert starts[0] and swing[0] > 0.95
    assert 0.05 < model.minimum_supply() < 0.2


def test_ring_that_never_starts_has_an_infinite_minimum_supply():
    # At fs a plain inverter whose pull-up is five times wider and eleven times shorter than
    # its pull-down has a gain far under one at every supply, so the ring never starts.
    leaky = tables.load("sky130", "fs", root=BUILT)
    _, ring_sizes, buffer_sizes, _ = design.load("sky130")
    dead = design.RingSizes("inverter", 11, replace(ring_sizes.nmos, fingers=1, l=4.0),
                            replace(ring_sizes.pmos, fingers=8, l=0.35))
    parsed = ring.parse(netlist.render("kick_ring", "sky130", ring=dead, buffer=buffer_sizes), KIT)
    model = ring.RingModel(parsed, leaky, "fs")
    swing, starts, gain = model.clock_swing(np.array([0.2, 0.4]))
    assert not starts.any() and np.all(np.abs(gain) < 1)
    assert math.isinf(model.minimum_supply())
    assert math.isinf(model.timed_minimum_supply(1e-12))


@pytest.mark.parametrize("supply, cap", [
    (0.2, 22e-3),
    (0.4, 22e-3 * 2 * math.exp(-0.2 / 0.060)),
    (0.12, 22e-3 * 0.6 * math.exp(0.08 / 0.036)),
])
def test_time_cap_is_the_ring_bench_cap(supply, cap):
    assert ring.time_cap(supply) == pytest.approx(cap, rel=1e-9)


def test_dead_ring_stops_at_the_cap_without_a_clock():
    leaky = tables.load("sky130", "fs", root=BUILT)
    _, ring_sizes, buffer_sizes, _ = design.load("sky130")
    dead = design.RingSizes("inverter", 11, replace(ring_sizes.nmos, fingers=1, l=4.0),
                            replace(ring_sizes.pmos, fingers=8, l=0.35))
    parsed = ring.parse(netlist.render("kick_ring", "sky130", ring=dead, buffer=buffer_sizes), KIT)
    with pytest.raises(ring.NoClock, match=r"0 of 5 rising edges of ck in the 0\.022\d* s run at 0\.2 V"):
        ring.run_cell(parsed, leaky, 0.2, 1e-12)


def test_edge_counter_stops_at_its_count_or_its_cap():
    counter = ring._EdgeCounter(0, 0.1, 2, cap=1.0)
    assert not counter(0.0, [0.0]) and not counter(0.1, [0.2]) and not counter(0.2, [0.0])
    assert counter(0.3, [0.2]) and counter.times == pytest.approx([0.05, 0.25])
    late = ring._EdgeCounter(0, 0.1, 2, cap=1.0)
    assert not late(0.999, [0.0]) and late(1.0, [0.0]) and late.times == []


def test_clock_stop_ends_a_run_whose_ring_runs_on_without_the_clock():
    stop = ring._ClockStop(ring._EdgeCounter(0, 0.1, 2), ring._EdgeCounter(1, 0.1, 2))
    steps = [[0.0, 0.0], [0.0, 0.2], [0.0, 0.0], [0.0, 0.2]]
    assert [stop(0.1 * index, values) for index, values in enumerate(steps)] == [False, False, False, True]
    assert stop.times == []
    ticking = ring._ClockStop(ring._EdgeCounter(0, 0.1, 2), ring._EdgeCounter(1, 0.1, 3))
    steps = [[0.0, 0.0], [0.2, 0.2], [0.0, 0.0], [0.2, 0.2]]
    assert [ticking(0.1 * index, values) for index, values in enumerate(steps)] == [False, False, False, True]
    assert ticking.times == pytest.approx([0.05, 0.25])


class TimedSwing:
    """Stands in for run_cell, with a swing of 0.95 of VIN at and above a threshold supply and
    of 0.5 below it."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.supplies = []

    def __call__(self, netlist, corner_tables, supply, clock_load, counted=None):
        self.supplies.append(supply)
        return 10.0, 0.95 if supply >= self.threshold else 0.5, 100.0


@pytest.mark.parametrize("static, threshold, expected, runs", [
    # from 72 to 200 mV five halvings leave 4 mV, with thresholds just below 92 and above 96 mV
    (0.072, 0.092 - 1e-6, 0.092, 7),
    (0.072, 0.096 + 1e-6, 0.100, 7),
    # the swing falls short at 200 mV as well, so the halvings leave 6.25 mV of 200 to 400 mV
    (0.150, 0.300 + 1e-6, 0.30625, 8),
])
def test_timed_minimum_supply_halves_its_bracket_five_times(typical, monkeypatch, static, threshold, expected, runs):
    timed = TimedSwing(threshold)
    monkeypatch.setattr(ring, "run_cell", timed)
    model = ring.RingModel(committed_netlist(), typical, "tt")
    assert model.timed_minimum_supply(1e-12, static) == pytest.approx(expected, abs=1e-9)
    assert len(timed.supplies) == runs


class TimedSwings:
    """Stands in for run_cells, with the swing of TimedSwing at each corner's own threshold, and a
    ConvergenceError from a corner's run in the round that failing gives for it."""

    def __init__(self, thresholds, failing=None):
        self.thresholds, self.failing = thresholds, failing or {}
        self.rounds = []

    def __call__(self, netlist, corner_tables, supplies, clock_load, counted=None):
        self.rounds.append([(tables.corner, supply) for tables, supply in zip(corner_tables, supplies)])
        return [ring.ConvergenceError("no run at %s" % tables.corner)
                if self.failing.get(tables.corner) == len(self.rounds)
                else TimedSwing(self.thresholds[tables.corner])(netlist, tables, supply, clock_load)
                for tables, supply in zip(corner_tables, supplies)]


@pytest.fixture(scope="module")
def three_corners():
    parsed = committed_netlist()
    return [ring.RingModel(parsed, tables.load("sky130", corner, root=BUILT), corner) for corner in ("tt", "ss", "sf")]


# Static minimum supplies with the three ends of the bracket: the swing holds at the static
# minimum at tt, reaches 0.90 below 200 mV at ss and only above it at sf.
STATICS = {"tt": 0.072, "ss": 0.072, "sf": 0.150}
THRESHOLDS = {"tt": 0.05, "ss": 0.092 - 1e-6, "sf": 0.300 + 1e-6}


def hold_statics(models, monkeypatch):
    for model in models:
        monkeypatch.setattr(model, "minimum_supply", lambda corner=model.corner: STATICS[corner])


def test_corners_side_by_side_take_the_supplies_of_one_corner_at_a_time(three_corners, monkeypatch):
    hold_statics(three_corners, monkeypatch)
    batched = TimedSwings(THRESHOLDS)
    monkeypatch.setattr(ring, "run_cells", batched)
    found = ring.timed_minimum_supplies(three_corners, 1e-12)
    assert found == pytest.approx([0.072, 0.092, 0.30625], abs=1e-9)

    # each corner asks for the supplies that its own bisection asks for, one a round
    for model, supply in zip(three_corners, found):
        alone = TimedSwing(THRESHOLDS[model.corner])
        monkeypatch.setattr(ring, "run_cell", alone)
        assert model.timed_minimum_supply(1e-12, STATICS[model.corner]) == supply
        assert [asked for run in batched.rounds for corner, asked in run if corner == model.corner] == alone.supplies
    assert [len(run) for run in batched.rounds] == [3, 2, 2, 2, 2, 2, 2, 1]


def test_corners_side_by_side_count_a_run_without_a_clock_as_failing(three_corners, monkeypatch):
    # the same bisections when every run that falls short at sf gives no clock rather than a short one
    hold_statics(three_corners, monkeypatch)
    swings = TimedSwings(THRESHOLDS)

    def dead_at_sf(netlist, corner_tables, supplies, clock_load, counted=None):
        found = swings(netlist, corner_tables, supplies, clock_load)
        return [ring.NoClock("no edges") if tables.corner == "sf" and figures[1] < 0.9 else figures
                for tables, figures in zip(corner_tables, found)]

    monkeypatch.setattr(ring, "run_cells", dead_at_sf)
    assert ring.timed_minimum_supplies(three_corners, 1e-12) == pytest.approx([0.072, 0.092, 0.30625], abs=1e-9)


@pytest.mark.parametrize("failing, rounds", [
    # ss fails in the first round and sf in its last, then ss in its last and sf in the first
    ({"ss": 1, "sf": 8}, 8),
    ({"ss": 7, "sf": 1}, 7),
])
def test_corners_side_by_side_raise_the_first_corner_that_fails(three_corners, monkeypatch, failing, rounds):
    hold_statics(three_corners, monkeypatch)
    batched = TimedSwings(THRESHOLDS, failing)
    monkeypatch.setattr(ring, "run_cells", batched)
    with pytest.raises(ring.ConvergenceError, match="no run at ss"):
        ring.timed_minimum_supplies(three_corners, 1e-12)
    assert len(batched.rounds) == rounds


@pytest.mark.parametrize("threshold, expected", [
    # six halvings of the 5 mV between 90 and 95 mV leave 78.125 uV, around the point at 91.25 mV
    (0.09125 - 1e-9, 0.09125),
    (0.09125 + 1e-9, 0.091328125),
])
def test_refinement_halves_the_grid_step_six_times(typical, monkeypatch, threshold, expected):
    model = ring.RingModel(committed_netlist(), typical, "tt")
    judged = []

    def passes(supply):
        judged.append(len(supply))
        return np.asarray(supply) >= threshold

    monkeypatch.setattr(model, "passes", passes)
    assert model.minimum_supply() == pytest.approx(expected, abs=1e-12)
    # the grid, then every midpoint of the refinement in one batch
    assert judged == [75, 63]


def test_points_solve_alike_alone_and_beside_others_at_another_corner(typical):
    fast = tables.load("sky130", "ff", root=BUILT)
    stage = committed_netlist().ring[0]
    both = circuit.Circuit(stage.transistors, ("vin", "vss", "n0"), [ring.table_models(typical),
                                                                    ring.table_models(fast)])
    alone = circuit.Circuit(stage.transistors, ("vin", "vss", "n0"), ring.table_models(fast))
    fixed = np.array([[0.2, 0.0, 0.05], [0.15, 0.0, 0.1], [0.2, 0.0, 0.12]])
    guess = np.full((3, len(both.free)), 0.1)
    together = both.solve(fixed, guess, sets=np.array([0, 1, 1]))
    assert np.array_equal(together[1:], alone.solve(fixed[1:], guess[1:]))
    assert np.array_equal(together[2:], alone.solve(fixed[2:], guess[2:]))
    assert not np.array_equal(together[:1], alone.solve(fixed[:1], guess[:1]))


def test_timed_runs_side_by_side_equal_the_runs_alone(typical):
    parsed = committed_netlist()
    fast = tables.load("sky130", "ff", root=BUILT)
    together = ring.run_cells(parsed, [typical, fast], [0.2, 0.15], 1e-12)
    assert together == [ring.run_cell(parsed, typical, 0.2, 1e-12), ring.run_cell(parsed, fast, 0.15, 1e-12)]
