import math
from dataclasses import replace

import pytest

from kumo_kick import design, joint

MET = joint.CornerResult("tt", 5.0, 0.19, 0.0, 0.95, 10.0, 0.6, 0.8, 100.0)


@pytest.mark.parametrize("change, figure", [
    ({"trip_ms": 15.01}, "time to the trip"),
    ({"open_circuit_v": 0.649}, "open-circuit output"),
    ({"swing": 0.899}, "clock swing"),
    ({"iin_na": 1000.1}, "input current"),
])
def test_a_figure_just_past_its_limit_misses_and_binds(change, figure):
    result = replace(MET, **change)
    assert result.missed() == [figure]
    assert result.binding() == figure


def test_figures_at_their_limits_are_met():
    result = replace(MET, trip_ms=15.0, open_circuit_v=0.65, swing=0.90, iin_na=1000.0)
    assert result.missed() == []


def test_binding_is_the_least_margin_in_either_order():
    swing_first = replace(MET, swing=0.91, iin_na=950.0)
    current_first = replace(MET, swing=0.95, iin_na=995.0)
    assert swing_first.binding() == "clock swing"
    assert current_first.binding() == "input current"


def test_a_corner_never_reaching_the_trip_misses_the_time():
    assert "time to the trip" in replace(MET, trip_ms=math.inf).missed()


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(joint.JointError, match="not a number"):
        replace(MET, swing=math.nan).binding()


def outcome(swing, trip_ms, area=1000.0):
    return joint.Outcome(None, area, (replace(MET, swing=swing, trip_ms=trip_ms), replace(MET, corner="sf")))


def test_best_ranks_the_swing_first_in_either_order():
    holds = outcome(0.91, math.inf)
    fast = outcome(0.89, 5.0)
    assert joint.best([holds, fast]) is holds
    assert joint.best([fast, holds]) is holds


def test_best_takes_the_earlier_worst_trip_in_either_order():
    early, late = outcome(0.95, 11.0), outcome(0.95, 12.0)
    assert joint.best([early, late]) is early
    assert joint.best([late, early]) is early
    assert joint.best([]) is None


def test_best_takes_the_fewer_trip_misses_then_the_higher_lowest_vcp_in_either_order():
    def missing(vcp_v, corners=1):
        late = replace(MET, corner="sf", trip_ms=math.inf, vcp_v=vcp_v)
        return joint.Outcome(None, 1000.0, (late,) * corners + (MET,))
    closer, farther = missing(0.40), missing(0.30)
    assert joint.best([closer, farther]) is closer
    assert joint.best([farther, closer]) is closer
    fewer = missing(0.10)
    more = missing(0.45, corners=2)
    assert joint.best([fewer, more]) is fewer
    assert joint.best([more, fewer]) is fewer


def test_capacitor_area_past_its_limit_misses():
    assert outcome(0.95, 10.0, joint.CAPACITOR_AREA_UM2 + 1).missed() == ["capacitor area"]
    assert outcome(0.95, 10.0, joint.CAPACITOR_AREA_UM2).missed() == []


def test_osc_window_is_three_to_six_periods(tmp_path):
    bench = tmp_path / "osc.sp"
    bench.write_text("* osc\n.param period = 2.2m\n")
    assert joint.osc_window(bench) == pytest.approx((6.6e-3, 13.2e-3))


@pytest.mark.parametrize("text", ["* osc\n", "* osc\n.param period = {1/f}\n", "* osc\n.param period = 2.2k\n"])
def test_osc_window_without_a_readable_period_fails(tmp_path, text):
    bench = tmp_path / "osc.sp"
    bench.write_text(text)
    with pytest.raises(joint.JointError, match="period"):
        joint.osc_window(bench)


READING = ".param skip_cycles = 2\n.param charging = 20m\n.param trip = 0.52\n"


def test_bench_reading_is_the_skipped_cycles_the_cap_and_the_trip(tmp_path):
    bench = tmp_path / "osc.sp"
    bench.write_text("* osc\n.param period = 2.2m\n" + READING)
    skip_cycles, cap, trip = joint.bench_reading(bench)
    assert skip_cycles == 2 and isinstance(skip_cycles, int)
    assert (cap, trip) == pytest.approx((20e-3, 0.52))


def test_committed_bench_reads_from_the_third_cycle_to_the_trip_or_20_ms():
    assert joint.bench_reading() == pytest.approx((2, 20e-3, joint.TRIP_V))


@pytest.mark.parametrize("text, name", [
    (READING.replace(".param skip_cycles = 2\n", ""), "skip_cycles"),
    (READING.replace(".param charging = 20m\n", ""), "charging"),
    (READING.replace(".param trip = 0.52\n", ""), "trip"),
    (READING + ".param skip_cycles = 3\n", "skip_cycles"),
    (READING + ".param charging = 30m\n", "charging"),
    (READING + ".param trip = 0.45\n", "trip"),
    (READING.replace("skip_cycles = 2", "skip_cycles = two"), "skip_cycles"),
    (READING.replace("skip_cycles = 2", "skip_cycles = 2.5"), "whole count"),
    (READING.replace("charging = 20m", "charging = 20k"), "charging"),
    (READING.replace("charging = 20m", "charging = 0"), "positive"),
    (READING.replace("trip = 0.52", "trip = {vdd * 2.6}"), "trip"),
])
def test_bench_reading_missing_twice_or_garbled_fails(tmp_path, text, name):
    bench = tmp_path / "osc.sp"
    bench.write_text("* osc\n" + text)
    with pytest.raises(joint.JointError, match=name):
        joint.bench_reading(bench)


def test_joint_design_is_on_the_grid():
    grid = list(joint.candidates("sky130"))
    assert len(grid) == len(joint.RINGS) * len(joint.BUFFERS) * len(joint.SWITCHED_PUMPS)
    _, ring_sizes, buffer_sizes, _ = design.load("sky130", joint.pick_path("sky130"))
    chosen = joint.Candidate(ring_sizes, buffer_sizes, design.load_pump("sky130", joint.pick_path("sky130")))
    assert chosen.label() in {item.label() for item in grid}


@pytest.mark.parametrize("change, figure", [
    ({"high_open_circuit_v": 1.801}, "open-circuit output at 400 mV"),
    ({"high_peak_v": 0.651}, "trip and overshoot at 400 mV"),
])
def test_a_400_mv_figure_just_past_its_limit_misses_and_binds(change, figure):
    inside = replace(MET, high_open_circuit_v=1.5, high_peak_v=0.55)
    assert inside.missed() == []
    result = replace(inside, **change)
    assert result.missed() == [figure]
    assert result.binding() == figure


def test_400_mv_figures_at_their_limits_are_met():
    assert replace(MET, high_open_circuit_v=1.8, high_peak_v=0.65).missed() == []


def test_label_names_each_buffer_stage_sized_apart():
    _, ring, buffer, _ = design.load("sky130")
    label = joint.Candidate(ring, buffer, design.load_pump("sky130")).label()
    assert "buffer b1 p 19 n 36 b2 p 56 n 150 b3 p 44 n 130," in label
