import pytest

from kumo_kick import sweep
from kumo_kick.kits import CORNERS

A = sweep.Point(5, 1, 8, 0.5, 0.5, 4, 24)
B = sweep.Point(5, 1, 8, 0.45, 0.5, 4, 24)


def row(swing=1.0, freq=5.0, current=10.0, **corners):
    figures = {corner: {"swing_frac": swing, "freq_khz": freq, "iin_na": current} for corner in CORNERS}
    for corner, values in corners.items():
        figures[corner] = dict(figures[corner], **values)
    return figures


def test_worst_swing_is_the_least_in_either_order():
    assert sweep.worst_swing(row(sf={"swing_frac": 0.91}, fs={"swing_frac": 0.95})) == 0.91
    assert sweep.worst_swing(row(sf={"swing_frac": 0.95}, fs={"swing_frac": 0.91})) == 0.91


def test_slowest_clock_counts_a_short_swing_as_dead():
    assert sweep.slowest_clock(row(sf={"freq_khz": 0.5}, ss={"freq_khz": 1.2})) == 0.5
    assert sweep.slowest_clock(row(sf={"freq_khz": 1.2}, ss={"freq_khz": 0.5})) == 0.5
    assert sweep.slowest_clock(row(tt={"swing_frac": 0.899})) == 0.0


def test_greatest_current_in_either_order():
    assert sweep.greatest_current(row(ff={"iin_na": 70.0}, fs={"iin_na": 160.0})) == 160.0
    assert sweep.greatest_current(row(ff={"iin_na": 160.0}, fs={"iin_na": 70.0})) == 160.0


def test_choose_prefers_the_faster_slowest_corner_in_either_order():
    slow = row(sf={"freq_khz": 0.5})
    fast = row(sf={"freq_khz": 0.9})
    assert sweep.choose({A: slow, B: fast}) == B
    assert sweep.choose({A: fast, B: slow}) == A


def test_choose_drops_a_point_just_under_the_swing_and_margin():
    assert sweep.choose({A: row(fs={"swing_frac": 0.9199}, sf={"freq_khz": 9.0}), B: row()}) == B
    assert sweep.choose({A: row(fs={"swing_frac": 0.92})}) == A
    assert sweep.choose({A: row(fs={"swing_frac": 0.9199})}) is None
    assert sweep.choose({A: row(fs={"swing_frac": 0.8999})}, margin=0) is None
    assert sweep.choose({A: row(fs={"swing_frac": 0.90})}, margin=0) == A


def test_choose_breaks_a_clock_tie_on_the_larger_least_swing():
    thin = row(sf={"swing_frac": 0.93, "freq_khz": 0.52})
    wide = row(sf={"swing_frac": 0.97, "freq_khz": 0.50})
    assert sweep.choose({A: thin, B: wide}) == B
    assert sweep.choose({A: wide, B: thin}) == A


def test_choose_drops_a_point_just_over_the_current():
    assert sweep.choose({A: row(fs={"iin_na": 1000.1})}) is None
    assert sweep.choose({A: row(fs={"iin_na": 1000.0})}) == A


def test_csv_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    sweep.write_csv({A: row(sf={"freq_khz": 0.5})}, path)
    table = sweep.read_csv(path)
    assert table[A.folder()]["sf"]["freq_khz"] == 0.5
    assert set(table[A.folder()]) == set(CORNERS)


def test_csv_garbled_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("point,corner,swing_frac,freq_khz,iin_na\nx,tt,0.9,abc,1\n")
    with pytest.raises(ValueError, match="not a number"):
        sweep.read_csv(path)
    path.write_text("point,corner,swing\n")
    with pytest.raises(ValueError, match="columns"):
        sweep.read_csv(path)
    path.write_text("point,corner,swing_frac,freq_khz,iin_na\nx,tt,0.9\n")
    with pytest.raises(ValueError, match="3 fields"):
        sweep.read_csv(path)


def test_missing_corner_fails():
    figures = row()
    del figures["fs"]
    with pytest.raises(KeyError):
        sweep.worst_swing(figures)
