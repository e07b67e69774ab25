import pytest

from kumo_kick import ngspice, pump_bench

from conftest import CASES

# 8 periods of 0.5 ms, a 4 ms run, against the 2 kHz clock of the stand-in
SHORT = {"period": "0.5m", "periods": 8}


def case(name):
    return (CASES / name).read_text()


def run_ideal(folder, pump, **params):
    return pump_bench.run("sky130", "tt", folder, {**SHORT, **params}, case("pump_ideal_clock.spice"), case(pump))


# The ramp's crossings below are worked out on 15 pF on VCP, 5 pF of hold and the 10 pF gate, so
# these tests give the hold rather than take the committed design's.
def test_trip_just_reached(tmp_path):
    # VIN settles 10 us after the step, so the ramp lags its ideal by 5 us and ends at 0.3995 V
    figures = run_ideal(tmp_path, "pump_ramp.spice", hold="5p", trip=0.398)
    assert figures["reached"] == 1
    assert figures["trip_ms"] == pytest.approx(3.985, abs=0.002)
    assert figures["vcp_v"] == pytest.approx(0.3745, abs=0.001)
    assert figures["freq_khz"] == pytest.approx(2.0, rel=0.01)


def test_trip_just_missed(tmp_path):
    # 2.25 nA at 0.3 V into 15 pF of hold and 10 pF of gate rises 0.09 V per ms and ends at
    # 0.3596 V. The bench has no default of its own for vdd, which would override the value given.
    figures = run_ideal(tmp_path, "pump_ramp.spice", vdd=0.3, hold="15p", trip=0.361)
    assert figures["reached"] == 0
    assert figures["trip_ms"] == pytest.approx(4.0, abs=1e-6)
    assert figures["vcp_v"] == pytest.approx(0.3370, abs=0.001)


def test_lower_trip_read_beside_the_trip(tmp_path):
    figures = run_ideal(tmp_path, "pump_ramp.spice", hold="5p", trip=0.5, early=0.398)
    assert (figures["reached"], figures["early_reached"]) == (0, 1)
    assert figures["trip_ms"] == pytest.approx(4.0, abs=1e-6)
    assert figures["early_ms"] == pytest.approx(3.985, abs=0.002)


def test_lower_trip_just_missed(tmp_path):
    figures = run_ideal(tmp_path, "pump_ramp.spice", hold="5p", trip=0.5, early=0.4)
    assert figures["early_reached"] == 0
    assert figures["early_ms"] == pytest.approx(4.0, abs=1e-6)


def test_first_crossing_counts(tmp_path):
    figures = run_ideal(tmp_path, "pump_twice.spice", trip=0.25)
    assert figures["reached"] == 1
    assert figures["trip_ms"] == pytest.approx(0.8333, abs=0.002)


def test_dead_pump_reads_dead(tmp_path):
    figures = run_ideal(tmp_path, "pump_dead.spice")
    assert figures["reached"] == 0
    assert figures["trip_ms"] == pytest.approx(4.0, abs=1e-6)
    assert figures["vcp_v"] < 0.01
    assert figures["freq_khz"] == pytest.approx(2.0, rel=0.01)


def test_trip_at_start(tmp_path):
    figures = run_ideal(tmp_path, "pump_dead.spice", trip=0)
    assert figures["reached"] == 1
    assert figures["trip_ms"] == 0


def test_dead_clock_reads_dead(tmp_path):
    # the committed SKY130 pump behind a clock held at vss
    figures = pump_bench.run("sky130", "tt", tmp_path, SHORT, ring_text=case("pump_dead_clock.spice"))
    assert figures["reached"] == 0
    assert figures["trip_ms"] == pytest.approx(4.0, abs=1e-6)
    assert figures["vcp_v"] < 0.5
    assert figures["freq_khz"] == 0


def test_garbled_pump_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        run_ideal(tmp_path, "pump_garbled.spice")


def test_missing_pump_fails(tmp_path):
    with pytest.raises(pump_bench.BenchError, match="no .subckt kick_pump"):
        pump_bench.run("sky130", "tt", tmp_path, SHORT, case("pump_ideal_clock.spice"), "")


def test_swapped_cells_fail(tmp_path):
    with pytest.raises(pump_bench.BenchError, match="no .subckt kick_ring"):
        pump_bench.run("sky130", "tt", tmp_path, SHORT, case("pump_ramp.spice"), case("pump_ideal_clock.spice"))


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pump_bench, "FIGURES", pump_bench.FIGURES + ("vcp_ripple_v",))
    with pytest.raises(ngspice.SimulationError, match="printed no vcp_ripple_v"):
        run_ideal(tmp_path, "pump_ramp.spice")


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(pump_bench.BenchError, match="no parameter perods"):
        run_ideal(tmp_path, "pump_ramp.spice", perods=4)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        pump_bench.run("nokit", "tt", tmp_path, SHORT)


# ck swings 0.1 to 0.2 V up to 2 ms and 0 to 0.1 V after, at 2 kHz
STEPPED_CLOCK = """* stand-in for kick_ring: a 2 kHz clock whose levels drop by 0.1 V at 2 ms
.subckt kick_ring vin vss ck ckb
VCK ck step pulse(0 0.1 0 10u 10u 240u 500u)
VSTEP step vss pwl(0 0.1 2m 0.1 2.01m 0)
VCKB ckb vss pulse(0.1 0 0 10u 10u 240u 500u)
.ends kick_ring
"""


def test_clock_read_over_late_window_by_default(tmp_path):
    figures = pump_bench.run("sky130", "tt", tmp_path, SHORT, STEPPED_CLOCK, case("pump_dead.spice"))
    assert figures["ck_high_v"] == pytest.approx(0.1, abs=0.002)
    assert figures["ck_low_v"] == pytest.approx(0.0, abs=0.002)
    assert figures["freq_khz"] == pytest.approx(2.0, rel=0.01)


def test_clock_read_over_placed_window(tmp_path):
    # the window ends before the drop, so the late levels must not reach it
    params = {**SHORT, "levels_start": "0.4m", "levels_stop": "1.9m"}
    figures = pump_bench.run("sky130", "tt", tmp_path, params, STEPPED_CLOCK, case("pump_dead.spice"))
    assert figures["ck_high_v"] == pytest.approx(0.2, abs=0.002)
    assert figures["ck_low_v"] == pytest.approx(0.1, abs=0.002)
    assert figures["freq_khz"] == pytest.approx(2.0, rel=0.01)


# A probe of 1/440 of the bench's period, about 4 us, stopped the committed SG13G2 ring with
# Timestep too small at tt. The 0.5 us probe runs it.
def test_committed_sg13g2_chain_runs_at_tt(tmp_path):
    # One sf period is long enough: the earlier probe stopped SG13G2 within 60 us.
    figures = pump_bench.run("sg13g2", "tt", tmp_path, {"period": "1.8m", "periods": 1, "levels_start": "0.9m",
                                                        "levels_stop": "1.8m"})
    assert figures["freq_khz"] > 0
    assert 0 < figures["vcp_v"] < 1
