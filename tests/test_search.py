import math

import pytest

from kumo_kick import design, search
from kumo_kick.kits import CORNERS

INF = math.inf


def supplies(**values):
    table = dict.fromkeys(CORNERS, 0.10)
    table.update(values)
    return table


def result(worst_corner="sf", worst=0.15):
    ring = design.RingSizes("inverter", 11, design.Size(5, 1, 1), design.Size(3.36, 0.5, 1))
    buffer = design.StageSizes("inverter", design.Size(5, 1, 2), design.Size(3.36, 0.5, 2))
    return search.Result(search.Candidate(ring, buffer), supplies(**{worst_corner: worst}))


# worst corner: the greatest minimum supply

def test_worst_corner_is_the_greatest_in_either_order():
    assert search.worst_corner(supplies(ss=0.12, sf=0.19)) == ("sf", 0.19)
    assert search.worst_corner(supplies(ss=0.19, sf=0.12)) == ("ss", 0.19)


def test_worst_corner_of_unequal_neighbours():
    assert search.worst_corner(supplies(tt=0.101, ss=0.1)) == ("tt", 0.101)
    assert search.worst_corner(supplies(tt=0.1, ss=0.101)) == ("ss", 0.101)


def test_dead_corner_wins_placed_first_or_last():
    assert search.worst_corner(supplies(tt=INF, fs=0.19)) == ("tt", INF)
    assert search.worst_corner(supplies(tt=0.19, fs=INF)) == ("fs", INF)


def test_worst_corner_refuses_a_missing_or_garbled_figure():
    figures = supplies()
    del figures["ff"]
    with pytest.raises(search.SearchError, match="no minimum supply for corner ff"):
        search.worst_corner(figures)
    with pytest.raises(search.SearchError, match="not a number"):
        search.worst_corner(supplies(sf=math.nan))
    with pytest.raises(search.SearchError, match="not a number"):
        search.worst_corner(supplies(sf=None))


# best candidate: the least worst-corner supply

def test_best_candidate_is_the_least_worst_in_either_order():
    low, high = result("sf", 0.15), result("ss", 0.17)
    assert search.best_candidate([low, high]) is low
    assert search.best_candidate([high, low]) is low


def test_best_candidate_never_takes_a_dead_ring():
    dead, alive = result("tt", INF), result("fs", 0.199)
    assert search.best_candidate([dead, alive]) is alive
    assert search.best_candidate([alive, dead]) is alive


def test_best_candidate_of_none_is_none():
    assert search.best_candidate([]) is None


# agreement of prediction and ngspice within 20 mV

def test_agreement_just_inside_and_just_past_the_tolerance():
    assert search.agrees(0.120, 0.140, 0.020)
    assert search.agrees(0.140, 0.120, 0.020)
    assert not search.agrees(0.120, 0.1401, 0.020)
    assert not search.agrees(0.1401, 0.120, 0.020)


def test_agreement_with_a_dead_corner():
    assert search.agrees(INF, INF, 0.020)
    assert not search.agrees(INF, 0.19, 0.020)
    assert not search.agrees(0.19, INF, 0.020)
    with pytest.raises(search.SearchError):
        search.agrees(math.nan, 0.19, 0.020)


# constraints

def test_constraints_just_past_each_limit():
    limits = search.Constraints(dict.fromkeys(CORNERS, 1.5), 500.0, 5000.0, 1e-12, 0.92)

    def figures(swing=1.0, **changes):
        table = {corner: search.ring.CornerFigures(corner, 0.1, swing, 2.0, 100.0) for corner in CORNERS}
        for corner, (freq, current) in changes.items():
            table[corner] = search.ring.CornerFigures(corner, 0.1, swing, freq, current)
        return table

    assert limits.check(figures(), 4999.0) == []
    assert limits.check(figures(sf=(1.5, 100.0)), 5000.0) == []
    assert limits.check(figures(sf=(1.499, 100.0)), 5000.0) == ["clock at sf 1.5 kHz under 1.5 kHz"]
    assert limits.check(figures(fs=(2.0, 500.1)), 5000.0) == ["current at fs 500.1 nA over 500 nA"]
    assert limits.check(figures(), 5000.1) == ["area 5000 um2 over 5000 um2"]
    assert limits.check(figures(swing=0.92), 5000.0) == []
    short = figures()
    short["sf"] = search.ring.CornerFigures("sf", 0.1, 0.9189, 2.0, 100.0)
    assert limits.check(short, 5000.0) == ["swing at sf 0.919 under 0.920"]


def test_floors_carry_the_clock_margin():
    limits = search.constraints("sky130")
    assert limits.floors_khz["sf"] == pytest.approx(1.5 * search.CLOCK_MARGIN["sky130"])
    assert limits.floors_khz["ss"] == pytest.approx(2.8 * search.CLOCK_MARGIN["sky130"])


def test_grid_rings_load_as_designs():
    for kit_name in ("sky130", "sg13g2"):
        candidates = search.ring_grid(kit_name)
        assert candidates
        for candidate in candidates[:: max(1, len(candidates) // 7)]:
            assert "subckt kick_ring" in candidate.netlist(kit_name)
