import csv
import math
import re
from dataclasses import replace

import pytest

from kumo_kick import kits, ngspice, transfer
from kumo_kick.kits import CORNERS

A, B = transfer.PUMPS
NMOS = transfer.candidate_named("nmos_isolated")
CROSS = transfer.candidate_named("cross_coupled")
HALF = transfer.candidate_named("cross_coupled_half")

GOOD = {"vcp_v": 0.61, "t_half_ms": 8.4, "reached": 1.0, "top_low_v": 0.48, "middle_low_v": 0.3}

# stand-ins for kick_pump, with the nodes that the bench probes on pump a of nmos_isolated
DEAD_PUMP = """.subckt kick_pump vin vss ck ckb vcp
R1 vin p3 1k
R2 p3 p6 1k
R3 p6 vcp 1k
R4 vcp vss 1meg
.ends kick_pump
"""
LIVE_PUMP = """.subckt kick_pump vin vss ck ckb vcp
R1 vin p3 1k
R2 p3 p6 1k
E1 vcp vss vin vss 3
.ends kick_pump
"""


def runs(kit="sky130", vcp=0.6, t_half=8.0, **changes):
    """Every run of every candidate on a kit at one figure, with changes keyed by
    (candidate, pump, corner) holding the fields that differ."""
    made = []
    for candidate in transfer.CANDIDATES:
        for pump in transfer.PUMPS:
            for corner in CORNERS:
                run = transfer.Run(kit, candidate.name, pump.name, corner, vcp, t_half, vcp >= 0.5, 0.45, 0.3, 10.0)
                fields = changes.get("%s_%s_%s" % (candidate.name, pump.name, corner))
                made.append(replace(run, **fields) if fields else run)
    return made


def test_read_figures_takes_a_run_that_never_reaches_the_level():
    values = transfer.read_figures(dict(GOOD, vcp_v=0.4999, t_half_ms=20.0, reached=0.0), "run", A)
    assert values["reached"] == 0.0
    assert values["t_half_ms"] == 20.0


@pytest.mark.parametrize("name", transfer.FIGURES)
def test_read_figures_fails_on_a_missing_figure(name):
    figures = dict(GOOD)
    del figures[name]
    with pytest.raises(transfer.TransferError, match="printed no %s" % name):
        transfer.read_figures(figures, "run", A)


def test_read_figures_fails_on_a_garbled_line():
    text = "vcp_v = 0.6.1\nt_half_ms = 8.4\nreached = 1\ntop_low_v = 0.48\nmiddle_low_v = 0.3\n"
    with pytest.raises(transfer.TransferError, match="printed no vcp_v"):
        transfer.read_figures(ngspice.parse_figures(text), "run", A)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.6", True])
def test_read_figures_fails_on_a_value_that_is_not_a_finite_number(value):
    with pytest.raises(transfer.TransferError, match="not a finite number"):
        transfer.read_figures(dict(GOOD, vcp_v=value), "run", A)


def test_read_figures_fails_on_a_flag_that_is_neither_0_nor_1():
    with pytest.raises(transfer.TransferError, match="neither 0 nor 1"):
        transfer.read_figures(dict(GOOD, reached=0.5), "run", A)


def test_read_figures_holds_the_time_inside_the_run():
    assert transfer.read_figures(dict(GOOD, t_half_ms=20.0), "run", A)["t_half_ms"] == 20.0
    with pytest.raises(transfer.TransferError, match="outside the run"):
        transfer.read_figures(dict(GOOD, t_half_ms=20.001), "run", A)
    with pytest.raises(transfer.TransferError, match="outside the run"):
        transfer.read_figures(dict(GOOD, t_half_ms=0.0), "run", A)


def test_read_figures_fails_on_a_missed_level_with_a_short_time():
    with pytest.raises(transfer.TransferError, match="not the run length"):
        transfer.read_figures(dict(GOOD, vcp_v=0.4, t_half_ms=19.999, reached=0.0), "run", A)


def test_read_figures_fails_on_a_missed_level_with_vcp_at_the_level():
    with pytest.raises(transfer.TransferError, match="at or above"):
        transfer.read_figures(dict(GOOD, vcp_v=0.5, t_half_ms=20.0, reached=0.0), "run", A)


def test_read_figures_holds_levels_inside_the_reach_of_an_ideal_pump():
    ceiling = transfer.VIN + A.stages * transfer.CLOCK_SWING
    assert transfer.read_figures(dict(GOOD, vcp_v=ceiling), "run", A)["vcp_v"] == ceiling
    with pytest.raises(transfer.TransferError, match="reach of an ideal 6-stage pump"):
        transfer.read_figures(dict(GOOD, vcp_v=ceiling + 1e-6), "run", A)
    with pytest.raises(transfer.TransferError, match="top_low_v"):
        transfer.read_figures(dict(GOOD, top_low_v=-transfer.CLOCK_SWING - 1e-6), "run", A)


def test_cross_coupled_candidates_carry_twice_and_equal_capacitance():
    assert NMOS.total_pf(A) == 60 and NMOS.equal_capacitance(A)
    assert CROSS.total_pf(A) == 120 and not CROSS.equal_capacitance(A)
    assert HALF.total_pf(B) == 40 and HALF.equal_capacitance(B)
    assert HALF.sizes(B).flying_pf == 2.5


def test_probed_nodes_are_the_middle_and_top_stage():
    assert NMOS.nodes(A) == ("p3", "p6")
    assert NMOS.nodes(B) == ("p4", "p8")
    assert CROSS.nodes(A) == ("c2_a", "c5_a")


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("candidate", transfer.CANDIDATES, ids=lambda candidate: candidate.name)
def test_every_candidate_renders_with_its_nodes_and_flying_capacitors(kit_name, candidate):
    text = transfer.netlist_text(kit_name, candidate, B)
    assert text.count(" %s " % kits.get_kit(kit_name).mim_cap) == B.stages * candidate.capacitors_per_stage


def test_a_netlist_with_a_hold_capacitor_fails(monkeypatch):
    text = transfer.netlist_text("sky130", NMOS, A)
    hold = "Xhold vcp vss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6\n.ends kick_pump"
    monkeypatch.setattr(transfer.netlist, "render", lambda *args, **kw: text.replace(".ends kick_pump", hold))
    with pytest.raises(transfer.TransferError, match="holds 7 capacitors, not the 6 flying ones"):
        transfer.netlist_text("sky130", NMOS, A)


def test_a_netlist_without_a_probed_node_fails(monkeypatch):
    text = transfer.netlist_text("sky130", NMOS, A)
    monkeypatch.setattr(transfer.netlist, "render", lambda *args, **kw: re.sub(r"\bp6\b", "q6", text))
    with pytest.raises(transfer.TransferError, match="has no node p6"):
        transfer.netlist_text("sky130", NMOS, A)


def test_deck_has_the_conditions():
    deck = transfer.deck_text(kits.get_kit("sky130"), "ss", DEAD_PUMP, NMOS, A)
    assert ".lib" in deck and " ss" in deck
    assert "CLOAD vcp 0 15p" in deck
    assert ".param period = 0.0002" in deck
    assert "pulse(0 {swing} {period / 2}" in deck
    assert "set num_threads = 1" in deck


def test_worst_is_the_least_vcp_in_either_order():
    low = transfer.Run("sky130", "nmos_isolated", "a", "fs", 0.45, 20.0, False, 0.3, 0.2)
    high = transfer.Run("sky130", "nmos_isolated", "a", "sf", 0.77, 3.0, True, 0.6, 0.4)
    assert transfer.worst([low, high]) is low
    assert transfer.worst([high, low]) is low


def test_worst_counts_an_error_below_any_figure_in_either_order():
    low = transfer.Run("sky130", "nmos_isolated", "a", "fs", 0.01, 20.0, False, 0.0, 0.0)
    failed = transfer.Run("sky130", "nmos_isolated", "a", "sf", error="ngspice failed")
    assert transfer.worst([low, failed]) is failed
    assert transfer.worst([failed, low]) is failed


def test_worst_fails_on_a_run_without_a_figure():
    with pytest.raises(transfer.TransferError, match="holds no VCP"):
        transfer.worst([transfer.Run("sky130", "nmos_isolated", "a", "fs")])


def test_choose_takes_the_highest_worst_corner_in_either_order():
    nmos_low = runs(nmos_isolated_b_fs={"vcp_v": 0.41, "t_half_ms": 20.0, "reached": False},
                    pmos_well_a_ff={"vcp_v": 0.42, "t_half_ms": 20.0, "reached": False},
                    cross_coupled_half_a_ss={"vcp_v": 0.40, "t_half_ms": 20.0, "reached": False})
    assert transfer.choose(nmos_low, "sky130")[0].name == "pmos_well"
    pmos_low = runs(nmos_isolated_b_fs={"vcp_v": 0.42, "t_half_ms": 20.0, "reached": False},
                    pmos_well_a_ff={"vcp_v": 0.41, "t_half_ms": 20.0, "reached": False},
                    cross_coupled_half_a_ss={"vcp_v": 0.40, "t_half_ms": 20.0, "reached": False})
    candidate, worst_run = transfer.choose(pmos_low, "sky130")
    assert candidate.name == "nmos_isolated"
    assert (worst_run.pump, worst_run.corner, worst_run.vcp_v) == ("b", "fs", 0.42)


def test_choose_skips_a_candidate_just_below_on_one_corner():
    table = runs(nmos_isolated_a_tt={"vcp_v": 0.5999}, pmos_well_b_sf={"vcp_v": 0.5998},
                 cross_coupled_half_b_fs={"vcp_v": 0.5997})
    assert transfer.choose(table, "sky130")[0].name == "nmos_isolated"


def test_choose_ignores_the_double_capacitance_candidate():
    table = [replace(run, vcp_v=0.9) if run.candidate == "cross_coupled" else run
             for run in runs(vcp=0.5, pmos_well_a_tt={"vcp_v": 0.49}, cross_coupled_half_b_ss={"vcp_v": 0.48})]
    assert transfer.choose(table, "sky130")[0].name == "nmos_isolated"
    assert "cross_coupled, with twice the capacitance, is shown for comparison only" in transfer.choice_text(
        table, "sky130")


def test_choose_on_one_pump_can_differ_from_both():
    table = runs(cross_coupled_half_b_fs={"vcp_v": 0.08, "t_half_ms": 20.0, "reached": False},
                 nmos_isolated_a_fs={"vcp_v": 0.35, "t_half_ms": 20.0, "reached": False},
                 pmos_well_a_ff={"vcp_v": 0.2, "t_half_ms": 20.0, "reached": False})
    assert transfer.choose(table, "sky130")[0].name == "nmos_isolated"
    assert transfer.choose(table, "sky130", (A,))[0].name == "cross_coupled_half"
    text = transfer.choice_text(table, "sky130")
    assert "On SKY130 we take nmos_isolated. At its worst run it reaches 0.350 V at fs with pump a" in text
    assert "On pump a alone we would take cross_coupled_half" in text
    assert "On pump b alone" not in text


def test_choose_passes_over_a_candidate_with_an_error():
    table = runs(nmos_isolated_b_fs={"vcp_v": math.nan, "error": "could not find a valid modelname"},
                 pmos_well_a_tt={"vcp_v": 0.3})
    assert transfer.choose(table, "sky130")[0].name == "cross_coupled_half"


def test_choose_gives_none_when_every_candidate_failed():
    failed = {"%s_a_tt" % name: {"error": "ngspice failed"}
              for name in ("nmos_isolated", "pmos_well", "cross_coupled_half")}
    assert transfer.choose(runs(**failed), "sky130") is None
    assert "we take none" in transfer.choice_text(runs(**failed), "sky130")


def test_choose_fails_on_a_missing_corner():
    table = [run for run in runs() if run.key != ("sky130", "pmos_well", "b", "sf")]
    with pytest.raises(transfer.TransferError, match="no run of sky130 pmos_well pump b at sf"):
        transfer.choose(table, "sky130")


def test_a_duplicate_run_fails():
    table = runs()
    with pytest.raises(transfer.TransferError, match="two runs"):
        transfer.choose(table + table[:1], "sky130")


def test_page_keeps_an_error_and_a_missed_level_as_rows(tmp_path):
    table = runs(pmos_well_a_fs={"vcp_v": 0.21, "t_half_ms": 20.0, "reached": False},
                 cross_coupled_b_sf={"vcp_v": math.nan, "error": "ngspice failed: could not find a valid modelname"})
    text = transfer.page_text(table, ["sky130"], "kick transfer --kit sky130 --workers 4", 600.0, 4)
    assert "``kick transfer --kit sky130 --workers 4``" in text
    assert "0.210 V, never, nodes 0.30 / 0.45 V" in text
    assert "     - error" in text
    assert "sky130 cross_coupled pump b at sf: ngspice failed: could not find a valid modelname" in text
    results = text.split("\nResults\n")[1].split("\nRuns that ngspice did not complete\n")[0]
    assert results.count("   * - cross_coupled\n") == len(transfer.PUMPS)


def test_csv_keeps_every_run_with_its_error(tmp_path):
    table = runs(cross_coupled_b_sf={"vcp_v": math.nan, "error": "ngspice failed"},
                 nmos_isolated_a_fs={"vcp_v": 0.45, "t_half_ms": 20.0, "reached": False})
    path = tmp_path / "pump_transfer.csv"
    transfer.write_csv(table, path, "kick transfer --kit sky130 --workers 4")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by `kick transfer --kit sky130 --workers 4`")
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == len(transfer.CANDIDATES) * len(transfer.PUMPS) * len(CORNERS)
    failed = [row for row in rows if row["error"]]
    assert [(row["candidate"], row["pump"], row["corner"], row["vcp_v"]) for row in failed] == [
        ("cross_coupled", "b", "sf", "")]
    missed = [row for row in rows if row["reached"] == "0"]
    assert [(row["candidate"], row["corner"], row["t_half_ms"]) for row in missed] == [("nmos_isolated", "fs", "20")]


def test_main_fails_on_an_unknown_kit():
    with pytest.raises(kits.UnknownKit, match="nokit"):
        transfer.main(["nokit"], 1)


@pytest.mark.parametrize("workers", [0, 1.5, True])
def test_main_fails_on_a_bad_worker_count(workers):
    with pytest.raises(transfer.TransferError, match="workers"):
        transfer.main(["sky130"], workers)


def test_main_fails_on_a_kit_named_twice():
    with pytest.raises(transfer.TransferError, match="twice"):
        transfer.main(["sky130", "sky130"], 1)


# The two tests below run ngspice on stand-ins for the pump, a second or two each.

def test_a_dead_pump_prints_failing_figures_and_keeps_its_run(tmp_path):
    kit = kits.get_kit("sky130")
    figures = ngspice.run(transfer.deck_text(kit, "tt", DEAD_PUMP, NMOS, A), tmp_path, kit)
    values = transfer.read_figures(figures, tmp_path, A)
    assert values["reached"] == 0
    assert values["t_half_ms"] == transfer.RUN_MS
    assert values["vcp_v"] == pytest.approx(0.2, abs=0.002)
    assert values["top_low_v"] == pytest.approx(0.2, abs=0.002)


def test_a_live_pump_prints_its_time_to_the_level(tmp_path):
    kit = kits.get_kit("sky130")
    figures = ngspice.run(transfer.deck_text(kit, "tt", LIVE_PUMP, NMOS, A), tmp_path, kit)
    values = transfer.read_figures(figures, tmp_path, A)
    assert values["reached"] == 1
    assert values["vcp_v"] == pytest.approx(0.6, abs=0.001)
    # VIN rises over one 2 us clock edge, so VCP = 3 VIN passes 0.5 V at 1.67 us
    assert 1.6e-3 <= values["t_half_ms"] <= 2.7e-3
