import math

import pytest

from kumo_kick import design, pump_size
from kumo_kick.kits import CORNERS

SIZES = design.PumpSizes("nmos_isolated", 8, 5.0, 5.0, nmos=design.Size(10.0, 0.5, 8))


def outcome(first_ms=10.0, open_v=0.8, area=20000.0, slow_corner="sf", slow_ms=None, slow_open=None):
    corners = []
    for corner in CORNERS:
        slow = corner == slow_corner
        corners.append(pump_size.CornerResult(
            corner, 1.0, 0.186, slow_open if slow and slow_open is not None else open_v,
            slow_ms if slow and slow_ms is not None else first_ms, 1.0))
    return pump_size.Outcome(SIZES, area, tuple(corners))


def test_outcome_inside_every_limit_misses_nothing():
    assert outcome(first_ms=15.0, open_v=0.65, area=40000.0).missed() == []


def test_first_pulse_just_past_the_limit_is_missed():
    assert outcome(slow_ms=15.01).missed() == ["first pulse at sf 15.01 ms"]
    assert outcome(slow_ms=math.inf).missed() == ["first pulse at sf never"]


def test_open_circuit_just_under_the_limit_is_missed():
    assert outcome(slow_corner="fs", slow_open=0.649).missed() == ["open circuit at fs 0.649 V"]


def test_capacitor_area_just_past_the_limit_is_missed():
    assert outcome(area=40001.0).missed() == ["capacitor area 40001 um2"]


def test_worst_first_pulse_is_the_greatest_in_either_corner():
    assert outcome(first_ms=5.0, slow_corner="tt", slow_ms=12.0).worst_first_pulse_ms == 12.0
    assert outcome(first_ms=5.0, slow_corner="fs", slow_ms=12.0).worst_first_pulse_ms == 12.0


def test_best_takes_the_earliest_worst_first_pulse_in_either_order():
    early, late = outcome(slow_ms=11.0), outcome(slow_ms=13.0)
    assert pump_size.best([early, late]) is early
    assert pump_size.best([late, early]) is early


def test_best_breaks_a_tie_on_area_in_either_order():
    small, large = outcome(area=20000.0), outcome(area=30000.0)
    assert pump_size.best([small, large]) is small
    assert pump_size.best([large, small]) is small


def test_best_skips_an_outcome_that_misses():
    fast_but_open_low = outcome(first_ms=2.0, slow_open=0.6)
    slower = outcome(first_ms=9.0)
    assert pump_size.best([fast_but_open_low, slower]) is slower
    assert pump_size.best([fast_but_open_low]) is None


def test_detector_budget_is_a_tenth_of_the_current_at_the_trip():
    result = pump_size.CornerResult("tt", 7.4, 0.2, 0.88, 13.8, 0.57)
    assert result.budget_na == pytest.approx(0.057)


def test_closest_misses_fewest_then_reaches_first_in_either_order():
    one_miss = outcome(first_ms=9.0, slow_ms=16.0)
    two_misses = outcome(first_ms=9.0, slow_ms=16.0, slow_open=0.6)
    assert pump_size.closest([one_miss, two_misses]) is one_miss
    assert pump_size.closest([two_misses, one_miss]) is one_miss
    early, late = outcome(slow_ms=16.0), outcome(slow_ms=18.0)
    assert pump_size.closest([late, early]) is early
    assert pump_size.closest([early, late]) is early
    assert pump_size.closest([outcome(area=40001.0)]) is None


def copied_designs(folder):
    for name in ("sky130.toml", "sg13g2.toml"):
        (folder / name).write_text((design.DESIGNS / name).read_text())
    return folder


def test_chosen_pump_is_written_to_the_design_file(tmp_path):
    path = pump_size.write_design("sg13g2", SIZES, copied_designs(tmp_path))
    assert path == tmp_path / "sg13g2.toml"
    assert design.load_pump("sg13g2", path) == SIZES
    assert design.load("sg13g2", path)[1:3] == design.load("sg13g2")[1:3]


def test_no_design_file_is_written_on_a_joint_sized_kit(tmp_path):
    committed = copied_designs(tmp_path) / "sky130.toml"
    before = committed.read_text()
    assert pump_size.write_design("sky130", SIZES, tmp_path) is None
    assert committed.read_text() == before


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no design file"):
        pump_size.write_design("sg13g2", SIZES, tmp_path)


def test_page_says_where_the_sizes_go():
    chosen = outcome()
    needed = {corner: 1.0 for corner in CORNERS}
    written = pump_size.page("sg13g2", chosen, chosen, needed, 48, 1.0, 1)
    assert "are written to designs/sg13g2.toml" in written
    kept = " ".join(pump_size.page("sky130", chosen, chosen, needed, 48, 1.0, 1).split())
    assert "writes no design file" in kept and "written to designs" not in kept
    assert "designs/sky130_dickson.toml" in kept
