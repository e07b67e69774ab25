import csv
import math
import re
from dataclasses import replace

import pytest

from kumo_kick import kits, ngspice, transfer
from kumo_kick.kits import CORNERS

from conftest import CASES

A, B = transfer.PUMPS
NMOS = transfer.candidate_named("nmos_isolated")
CROSS = transfer.candidate_named("cross_coupled")
HALF = transfer.candidate_named("cross_coupled_half")
COMPLEMENTARY = transfer.candidate_named("complementary_half")

CLOCK_CASE = CASES / "chain_clocks_short.csv"
LOADED = {"sky130": CLOCK_CASE}
CASE_CLOCKS = transfer.loaded_clocks(CLOCK_CASE)
IDEAL = A.ideal_clock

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


def runs(kit="sky130", vcp=0.6, t_half=8.0, candidates=transfer.CANDIDATES, **changes):
    """Every run of the candidates on a kit at one figure, on the case's loaded clocks on SKY130
    and the ideal ones elsewhere, with changes keyed by (candidate, pump, corner) holding the
    fields that differ."""
    made = []
    for candidate in candidates:
        for pump in transfer.PUMPS:
            for corner in CORNERS:
                clock = CASE_CLOCKS[corner] if kit == "sky130" else pump.ideal_clock
                run = transfer.Run(kit, candidate.name, pump.name, corner, vcp, t_half, vcp >= 0.5, 0.45, 0.3, 10.0,
                                   clock=clock)
                fields = changes.get("%s_%s_%s" % (candidate.name, pump.name, corner))
                made.append(replace(run, **fields) if fields else run)
    return made


def test_read_figures_takes_a_run_that_never_reaches_the_level():
    values = transfer.read_figures(dict(GOOD, vcp_v=0.4999, t_half_ms=20.0, reached=0.0), "run", A, IDEAL)
    assert values["reached"] == 0.0
    assert values["t_half_ms"] == 20.0


@pytest.mark.parametrize("name", transfer.FIGURES)
def test_read_figures_fails_on_a_missing_figure(name):
    figures = dict(GOOD)
    del figures[name]
    with pytest.raises(transfer.TransferError, match="printed no %s" % name):
        transfer.read_figures(figures, "run", A, IDEAL)


def test_read_figures_fails_on_a_garbled_line():
    text = "vcp_v = 0.6.1\nt_half_ms = 8.4\nreached = 1\ntop_low_v = 0.48\nmiddle_low_v = 0.3\n"
    with pytest.raises(transfer.TransferError, match="printed no vcp_v"):
        transfer.read_figures(ngspice.parse_figures(text), "run", A, IDEAL)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.6", True])
def test_read_figures_fails_on_a_value_that_is_not_a_finite_number(value):
    with pytest.raises(transfer.TransferError, match="not a finite number"):
        transfer.read_figures(dict(GOOD, vcp_v=value), "run", A, IDEAL)


def test_read_figures_fails_on_a_flag_that_is_neither_0_nor_1():
    with pytest.raises(transfer.TransferError, match="neither 0 nor 1"):
        transfer.read_figures(dict(GOOD, reached=0.5), "run", A, IDEAL)


def test_read_figures_holds_the_time_inside_the_run():
    assert transfer.read_figures(dict(GOOD, t_half_ms=20.0), "run", A, IDEAL)["t_half_ms"] == 20.0
    with pytest.raises(transfer.TransferError, match="outside the run"):
        transfer.read_figures(dict(GOOD, t_half_ms=20.001), "run", A, IDEAL)
    with pytest.raises(transfer.TransferError, match="outside the run"):
        transfer.read_figures(dict(GOOD, t_half_ms=0.0), "run", A, IDEAL)


def test_read_figures_fails_on_a_missed_level_with_a_short_time():
    with pytest.raises(transfer.TransferError, match="not the run length"):
        transfer.read_figures(dict(GOOD, vcp_v=0.4, t_half_ms=19.999, reached=0.0), "run", A, IDEAL)


def test_read_figures_fails_on_a_missed_level_with_vcp_at_the_level():
    with pytest.raises(transfer.TransferError, match="at or above"):
        transfer.read_figures(dict(GOOD, vcp_v=0.5, t_half_ms=20.0, reached=0.0), "run", A, IDEAL)


def test_read_figures_holds_levels_inside_the_reach_of_an_ideal_pump():
    ceiling = transfer.VIN + A.stages * IDEAL.swing_v
    assert transfer.read_figures(dict(GOOD, vcp_v=ceiling), "run", A, IDEAL)["vcp_v"] == ceiling
    with pytest.raises(transfer.TransferError, match="reach of an ideal 6-stage pump"):
        transfer.read_figures(dict(GOOD, vcp_v=ceiling + 1e-6), "run", A, IDEAL)
    with pytest.raises(transfer.TransferError, match="top_low_v"):
        transfer.read_figures(dict(GOOD, top_low_v=-transfer.CLOCK_SWING - 1e-6), "run", A, IDEAL)


def test_a_switched_pump_may_pass_one_swing_a_stage_but_not_two():
    single = transfer.VIN + A.stages * IDEAL.swing_v
    double = transfer.VIN + 2 * A.stages * IDEAL.swing_v
    assert transfer.read_figures(dict(GOOD, vcp_v=single + 0.03), "run", A, IDEAL, switched=True)["vcp_v"] == \
        pytest.approx(single + 0.03)
    assert transfer.read_figures(dict(GOOD, vcp_v=double), "run", A, IDEAL, switched=True)["vcp_v"] == double
    with pytest.raises(transfer.TransferError, match="reach of an ideal 6-stage pump"):
        transfer.read_figures(dict(GOOD, vcp_v=double + 1e-6), "run", A, IDEAL, switched=True)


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
    deck = transfer.deck_text(kits.get_kit("sky130"), "ss", DEAD_PUMP, NMOS, A, IDEAL)
    assert ".lib" in deck and " ss" in deck
    assert "CLOAD vcp 0 15p" in deck
    assert ".param period = 0.0002" in deck
    assert ".param low = 0\n.param high = 0.186\n" in deck
    assert "set num_threads = 1" in deck


def test_deck_clock_sources_take_the_levels_of_the_corner():
    clock = CASE_CLOCKS["ss"]
    deck = transfer.deck_text(kits.get_kit("sky130"), "ss", DEAD_PUMP, NMOS, B, clock)
    assert ".param period = 0.000800647\n" in deck
    assert ".param low = 0.000680808\n.param high = 0.197917\n" in deck
    assert "VCK ck 0 pulse({low} {high} 0 {edge} {edge} {period / 2 - edge} {period})" in deck
    assert "VCKB ckb 0 pulse({low} {high} {period / 2} {edge} {edge} {period / 2 - edge} {period})" in deck
    assert "1.24899 kHz from 0.000680808 to 0.197917 V" in deck.splitlines()[0]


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
                    cross_coupled_half_a_ss={"vcp_v": 0.40, "t_half_ms": 20.0, "reached": False},
                    complementary_half_b_sf={"vcp_v": 0.39, "t_half_ms": 20.0, "reached": False})
    assert transfer.choose(nmos_low, "sky130")[0].name == "pmos_well"
    pmos_low = runs(nmos_isolated_b_fs={"vcp_v": 0.42, "t_half_ms": 20.0, "reached": False},
                    pmos_well_a_ff={"vcp_v": 0.41, "t_half_ms": 20.0, "reached": False},
                    cross_coupled_half_a_ss={"vcp_v": 0.40, "t_half_ms": 20.0, "reached": False},
                    complementary_half_b_sf={"vcp_v": 0.39, "t_half_ms": 20.0, "reached": False})
    candidate, worst_run = transfer.choose(pmos_low, "sky130")
    assert candidate.name == "nmos_isolated"
    assert (worst_run.pump, worst_run.corner, worst_run.vcp_v) == ("b", "fs", 0.42)


def test_choose_skips_a_candidate_just_below_on_one_corner():
    table = runs(nmos_isolated_a_tt={"vcp_v": 0.5999}, pmos_well_b_sf={"vcp_v": 0.5998},
                 cross_coupled_half_b_fs={"vcp_v": 0.5997}, complementary_half_a_ff={"vcp_v": 0.5996})
    assert transfer.choose(table, "sky130")[0].name == "nmos_isolated"
    table = runs(nmos_isolated_a_tt={"vcp_v": 0.5996}, pmos_well_b_sf={"vcp_v": 0.5998},
                 cross_coupled_half_b_fs={"vcp_v": 0.5997}, complementary_half_a_ff={"vcp_v": 0.5999})
    assert transfer.choose(table, "sky130")[0].name == "complementary_half"


def test_choose_ignores_the_double_capacitance_candidate():
    table = [replace(run, vcp_v=0.9) if run.candidate == "cross_coupled" else run
             for run in runs(vcp=0.5, pmos_well_a_tt={"vcp_v": 0.49}, cross_coupled_half_b_ss={"vcp_v": 0.48},
                             complementary_half_a_ss={"vcp_v": 0.47})]
    assert transfer.choose(table, "sky130")[0].name == "nmos_isolated"
    assert "cross_coupled, with twice the capacitance, is shown for comparison only" in transfer.choice_text(
        table, "sky130")


def test_choose_on_one_pump_can_differ_from_both():
    table = runs(cross_coupled_half_b_fs={"vcp_v": 0.08, "t_half_ms": 20.0, "reached": False},
                 nmos_isolated_a_fs={"vcp_v": 0.35, "t_half_ms": 20.0, "reached": False},
                 pmos_well_a_ff={"vcp_v": 0.2, "t_half_ms": 20.0, "reached": False},
                 complementary_half_a_sf={"vcp_v": 0.1, "t_half_ms": 20.0, "reached": False})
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
              for name in ("nmos_isolated", "pmos_well", "cross_coupled_half", "complementary_half")}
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
    source = transfer.Source("kick transfer --kit sky130 --workers 4", 600.0, 4)
    text = transfer.page_text(table, ["sky130"], {"sky130": source}, LOADED)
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
    transfer.write_csv(table, path, {"sky130": "kick transfer --kit sky130 --workers 4"})
    lines = path.read_text().splitlines()
    assert lines[0].endswith("; sky130 rows by `kick transfer --kit sky130 --workers 4`")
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
    figures = ngspice.run(transfer.deck_text(kit, "tt", DEAD_PUMP, NMOS, A, IDEAL), tmp_path, kit)
    values = transfer.read_figures(figures, tmp_path, A, IDEAL)
    assert values["reached"] == 0
    assert values["t_half_ms"] == transfer.RUN_MS
    assert values["vcp_v"] == pytest.approx(0.2, abs=0.002)
    assert values["top_low_v"] == pytest.approx(0.2, abs=0.002)


def test_a_live_pump_prints_its_time_to_the_level(tmp_path):
    kit = kits.get_kit("sky130")
    figures = ngspice.run(transfer.deck_text(kit, "tt", LIVE_PUMP, NMOS, A, IDEAL), tmp_path, kit)
    values = transfer.read_figures(figures, tmp_path, A, IDEAL)
    assert values["reached"] == 1
    assert values["vcp_v"] == pytest.approx(0.6, abs=0.001)
    # VIN rises over one 2 us clock edge, so VCP = 3 VIN passes 0.5 V at 1.67 us
    assert 1.6e-3 <= values["t_half_ms"] <= 2.7e-3


# loaded clocks

def test_loaded_clock_of_a_corner_comes_from_the_chosen_design_at_200_mv():
    assert CASE_CLOCKS["sf"] == transfer.Clock(0.548317, -4.66439e-05, 0.190473)
    assert CASE_CLOCKS["ss"] == transfer.Clock(1.24899, 0.000680808, 0.197917)
    assert list(CASE_CLOCKS) == list(CORNERS)


def test_loaded_clocks_give_both_pumps_the_corner_clock_and_other_kits_the_ideal_one():
    clocks = transfer.kit_clocks("sky130", LOADED)
    assert clocks["a", "ff"] == clocks["b", "ff"] == CASE_CLOCKS["ff"]
    ideal = transfer.kit_clocks("sg13g2", LOADED)
    assert ideal["a", "ff"] == transfer.Clock(5.0, 0.0, transfer.CLOCK_SWING)
    assert ideal["b", "tt"] == transfer.Clock(2.0, 0.0, transfer.CLOCK_SWING)


def test_loaded_clocks_fail_on_a_missing_corner():
    with pytest.raises(transfer.TransferError, match="holds no row of design chosen at fs"):
        transfer.loaded_clocks(CASES / "chain_clocks_missing_corner.csv")


def test_loaded_clocks_fail_on_a_garbled_number():
    with pytest.raises(transfer.TransferError, match="line 4: ngspice_freq_khz = '1.248.99' is not a number"):
        transfer.loaded_clocks(CASES / "chain_clocks_garbled.csv")


def test_loaded_clocks_fail_on_a_missing_file(tmp_path):
    with pytest.raises(transfer.TransferError, match="no chain acceptance file"):
        transfer.loaded_clocks(tmp_path / "chain_acceptance_sky130.csv")
    with pytest.raises(transfer.TransferError, match="no chain acceptance file"):
        transfer.kit_clocks("sky130", {"sky130": tmp_path / "chain_acceptance_sky130.csv"})


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def edited_case(tmp_path, old, new):
    return edited(tmp_path, CLOCK_CASE, old, new)


def test_loaded_clocks_fail_on_a_missing_column(tmp_path):
    path = edited_case(tmp_path, "ngspice_ck_low_v", "ngspice_ck_bottom_v")
    with pytest.raises(transfer.TransferError, match="has no column ngspice_ck_low_v"):
        transfer.loaded_clocks(path)


def test_loaded_clocks_fail_on_a_corner_held_twice(tmp_path):
    path = edited_case(tmp_path, "smaller_buffer,sf,", "chosen,sf,")
    with pytest.raises(transfer.TransferError, match="holds design chosen at sf twice"):
        transfer.loaded_clocks(path)


def test_loaded_clocks_fail_on_a_short_line(tmp_path):
    path = edited_case(tmp_path, "0.000293856,20.3281,", "0.000293856,")
    with pytest.raises(transfer.TransferError, match="line 5 does not hold one value per column"):
        transfer.loaded_clocks(path)


def test_loaded_clocks_fail_on_a_failed_run(tmp_path):
    path = edited_case(tmp_path, "11.4726,vcp_v,yes,,", "11.4726,vcp_v,yes,ngspice failed: timestep too small,")
    with pytest.raises(transfer.TransferError, match="run of design chosen at fs failed"):
        transfer.loaded_clocks(path)


@pytest.mark.parametrize("value", ["inf", "nan"])
def test_loaded_clocks_fail_on_a_value_that_is_not_finite(tmp_path, value):
    path = edited_case(tmp_path, "0.190473,-4.66439e-05,", "0.190473,%s," % value)
    with pytest.raises(transfer.TransferError, match="ngspice_ck_low_v = '%s' is not a finite number" % value):
        transfer.loaded_clocks(path)


def test_loaded_clocks_fail_on_a_dead_clock(tmp_path):
    path = edited_case(tmp_path, "0.000680808,1.24899,", "0.000680808,0,")
    with pytest.raises(transfer.TransferError, match="clock at ss runs at 0 kHz"):
        transfer.loaded_clocks(path)


def test_loaded_clocks_fail_on_a_high_level_at_the_low_one(tmp_path):
    path = edited_case(tmp_path, "0.198792,0.000842958,", "0.198792,0.198792,")
    with pytest.raises(transfer.TransferError, match="at tt has its high level 0.198792 V at or under"):
        transfer.loaded_clocks(path)


# the complementary candidate

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_complementary_candidate_renders_its_diodes(kit_name):
    text = transfer.netlist_text(kit_name, COMPLEMENTARY, A)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    diodes = [name for name in names if re.fullmatch(r"Xt\d+_d[ab]_\d+", name)]
    assert len(diodes) == A.stages * 2 * 8
    assert len([name for name in names if re.fullmatch(r"Xt\d+_p[ab]_\d+", name)]) == A.stages * 2
    assert len([name for name in names if re.fullmatch(r"Xt\d+_n[ab]_\d+", name)]) == A.stages * 2 * 8
    pmos = kits.get_kit(kit_name).pmos.name
    assert all(kits.get_kit(kit_name).nmos.name in line for line in text.splitlines()
               if re.match(r"Xt\d+_d[ab]_\d+ ", line))
    assert all(pmos in line for line in text.splitlines() if re.match(r"Xt\d+_p[ab]_\d+ ", line))


def test_complementary_candidate_carries_the_dickson_capacitance_on_two_capacitors_a_stage():
    assert COMPLEMENTARY.capacitors_per_stage == 2
    assert COMPLEMENTARY.total_pf(A) == 60 and COMPLEMENTARY.equal_capacitance(A)
    assert COMPLEMENTARY.nodes(B) == ("c3_a", "c7_a")
    sizes = COMPLEMENTARY.sizes(A)
    assert sizes.pmos == transfer.design.Size(3.36, 2.0, 1)
    assert sizes.nmos == sizes.diode == transfer.DEVICE


def test_longest_runs_come_first():
    clocks = {("sky130",) + key: clock for key, clock in transfer.kit_clocks("sky130", LOADED).items()}
    queue = sorted(transfer.jobs(["sky130"], clocks), key=transfer.effort, reverse=True)
    assert [(job[1].name, job[2].name, job[3]) for job in queue[:2]] == [
        ("complementary_half", "b", "ff"), ("cross_coupled", "b", "ff")]
    assert queue[-1][1].name in ("nmos_isolated", "pmos_well") and queue[-1][3] == "sf"


# the table and the rows of kits that a command did not run

def test_csv_reads_back_as_written_with_its_clocks(tmp_path):
    table = runs() + runs("sg13g2", candidates=transfer.CANDIDATES[:4], pmos_well_b_ff={"error": "ngspice failed",
                                                                                        "vcp_v": math.nan})
    path = tmp_path / "pump_transfer.csv"
    commands = {"sky130": "kick transfer --kit sky130 --workers 2", "sg13g2": "kick transfer --kit sg13g2 --workers 4"}
    transfer.write_csv(table, path, commands)
    read, read_commands = transfer.read_csv(path)
    assert read_commands == commands
    assert [run.key for run in read] == [run.key for run in table]
    assert read[0].clock == CASE_CLOCKS["tt"]
    ideal = {run.clock for run in read if run.kit == "sg13g2" and run.pump == "b"}
    assert len(ideal) == 1
    assert ideal.pop() == transfer.Clock(2.0, 0.0, pytest.approx(transfer.CLOCK_SWING))
    assert [run.key for run in read if run.error] == [("sg13g2", "pmos_well", "b", "ff")]


def test_csv_without_clock_levels_reads_as_ideal_clocks():
    read, commands = transfer.read_csv(CASES / "pump_transfer_ideal.csv")
    assert commands == {kit_name: "python -m kumo_kick.transfer --kit sky130 sg13g2 --workers 4"
                        for kit_name in ("sky130", "sg13g2")}
    assert [run.clock for run in read] == [A.ideal_clock, B.ideal_clock, A.ideal_clock]
    assert read[1].vcp_v == 0.508 and read[1].t_half_ms == 17.31


def test_carried_rows_keep_the_other_kit_and_check_its_clock(tmp_path):
    kept, commands = transfer.carried_runs(CASES / "pump_transfer_ideal.csv", ["sky130"], LOADED)
    assert [run.kit for run in kept] == ["sg13g2", "sg13g2"]
    assert commands == {"sg13g2": "python -m kumo_kick.transfer --kit sky130 sg13g2 --workers 4"}
    with pytest.raises(transfer.TransferError, match="sky130 run of nmos_isolated pump a at tt on another clock"):
        transfer.carried_runs(CASES / "pump_transfer_ideal.csv", ["sg13g2"], LOADED)
    assert transfer.carried_runs(tmp_path / "pump_transfer.csv", ["sky130"], LOADED) == ([], {})


def edited_table(tmp_path, old, new):
    return edited(tmp_path, CASES / "pump_transfer_ideal.csv", old, new)


def test_csv_fails_on_a_garbled_number(tmp_path):
    path = edited_table(tmp_path, ",0.5080,17.31,", ",0.50.80,17.31,")
    with pytest.raises(transfer.TransferError, match="line 4: vcp_v = '0.50.80' is not a number"):
        transfer.read_csv(path)


def test_csv_fails_on_a_row_unlike_the_one_the_study_writes(tmp_path):
    path = edited_table(tmp_path, "sg13g2,pmos_well,pmos_well,b,8,5,40,", "sg13g2,pmos_well,pmos_well,b,7,5,40,")
    with pytest.raises(transfer.TransferError, match="line 4: stages is '7', where the study writes '8'"):
        transfer.read_csv(path)


def test_csv_fails_on_an_unknown_kit(tmp_path):
    path = edited_table(tmp_path, "sg13g2,pmos_well,", "nokit,pmos_well,")
    with pytest.raises(transfer.TransferError, match="no kit 'nokit'"):
        transfer.read_csv(path)


def test_csv_fails_without_a_command(tmp_path):
    path = edited_table(tmp_path, "(kumo_kick.transfer)", "(another module)")
    with pytest.raises(transfer.TransferError, match="names no command for its sky130 rows"):
        transfer.read_csv(path)


def test_page_names_the_command_of_each_kit_and_the_loaded_clocks():
    table = runs() + runs("sg13g2", candidates=transfer.CANDIDATES[:4])
    sources = {"sky130": transfer.Source("kick transfer --kit sky130 --workers 2", 1200.0, 2),
               "sg13g2": transfer.Source("kick transfer --kit sky130 sg13g2 --workers 4")}
    text = transfer.page_text(table, ["sky130", "sg13g2"], sources, LOADED)
    flat = " ".join(text.split())
    assert "The SKY130 figures come from ``kick transfer --kit sky130 --workers 2``, whose 50 runs took 20.0 min" \
        in flat
    assert "The SG13G2 figures come from ``kick transfer --kit sky130 sg13g2 --workers 4``, whose 40 SG13G2 runs" \
        in flat
    assert "complementary_half has no SG13G2 runs here" in flat
    assert "   * - sf\n     - 0.5483 kHz\n     - -0.05 mV\n     - 190.47 mV\n" in text
    assert "   * - complementary_half\n     - 6 x 2 x 5 pF\n" in text
    assert "   * - nmos_isolated\n     - 8 x 5 pF, 2 kHz\n" in text
    assert "since SG13G2 has no chain acceptance run" in flat


def test_page_fails_on_loaded_runs_of_one_corner_on_two_clocks():
    table = [replace(run, clock=A.ideal_clock) if run.key == ("sky130", "pmos_well", "b", "ss") else run
             for run in runs()]
    source = transfer.Source("kick transfer --kit sky130 --workers 2", 1200.0, 2)
    with pytest.raises(transfer.TransferError, match="runs of pump b at ss hold 2 clocks"):
        transfer.page_text(table, ["sky130"], {"sky130": source}, LOADED)


# The test below runs ngspice on a stand-in for the pump, a second or two.

def test_clock_sources_swing_between_the_corner_levels(tmp_path, no_models):
    """The stand-in ties p6 to ck and p3 to ckb, so their low levels are the clock's low level."""
    pump = """.subckt kick_pump vin vss ck ckb vcp
R1 ck p6 1k
R2 ckb p3 1k
E1 vcp vss ck vss 1
.ends kick_pump
"""
    clock = transfer.Clock(5.0, 0.05, 0.19)
    kit = kits.get_kit("sky130")
    figures = ngspice.run(transfer.deck_text(kit, "tt", pump, NMOS, A, clock), tmp_path, kit)
    values = transfer.read_figures(figures, tmp_path, A, clock)
    assert values["top_low_v"] == pytest.approx(0.05, abs=1e-4)
    assert values["middle_low_v"] == pytest.approx(0.05, abs=1e-4)
    assert values["reached"] == 0


# a run of some candidates

def test_candidates_are_taken_in_the_study_order():
    assert transfer.candidates_named(None) == transfer.CANDIDATES
    assert transfer.candidates_named(["complementary_half", "nmos_isolated"]) == (NMOS, COMPLEMENTARY)


def test_main_fails_on_an_unknown_candidate_before_any_run():
    with pytest.raises(transfer.TransferError, match="no candidate 'nocandidate'"):
        transfer.main(["sky130"], 1, candidate_names=["nmos_isolated", "nocandidate"])


def test_main_fails_on_a_candidate_named_twice():
    with pytest.raises(transfer.TransferError, match="name a candidate twice"):
        transfer.main(["sky130"], 1, candidate_names=["pmos_well", "pmos_well"])


def test_command_names_the_candidates_it_ran():
    assert transfer.command(["sky130"], 2, ["pmos_well", "complementary_half"]) == (
        "kick transfer --kit sky130 --workers 2 --candidates pmos_well complementary_half")
    assert transfer.command(["sky130"], 2) == "kick transfer --kit sky130 --workers 2"


def test_page_of_some_candidates_names_the_ones_left_out():
    some = [candidate for candidate in transfer.CANDIDATES if candidate is not CROSS]
    command = "kick transfer --kit sky130 --workers 2 --candidates %s" % " ".join(c.name for c in some)
    table = runs(candidates=some, nmos_isolated_b_sf={"vcp_v": 0.45, "t_half_ms": 20.0, "reached": False})
    text = transfer.page_text(table, ["sky130"], {"sky130": transfer.Source(command, 1200.0, 2)}, LOADED)
    flat = " ".join(text.split())
    assert "cross_coupled has no SKY130 runs here, since ``%s`` did not run it." % command in flat
    results = text.split("\nResults\n")[1]
    assert "   * - cross_coupled\n" not in results
    assert "On SKY130 we take pmos_well." in flat
    assert "with twice the capacitance" not in flat
