import math
from dataclasses import replace

import pytest

from kumo_kick import chain_acceptance as acceptance
from kumo_kick import design
from kumo_kick.chain_acceptance import Comparison, Figures

INF = math.inf


def figures(trip_ms=INF, vcp_v=0.4, ck_high_v=0.180, ck_low_v=0.0, freq_khz=5.0):
    return Figures(trip_ms, vcp_v, ck_high_v, ck_low_v, freq_khz)


def comparison(model, ngspice=None, name="case", error="", model_error=""):
    return Comparison(name, "tt", ngspice or figures(trip_ms=10.0), model, error, model_error)


def test_time_just_inside_and_just_past_15_percent():
    assert comparison(figures(trip_ms=11.49)).agrees
    assert comparison(figures(trip_ms=8.51)).agrees
    assert not comparison(figures(trip_ms=11.51)).agrees
    assert not comparison(figures(trip_ms=8.49)).agrees
    assert comparison(figures(trip_ms=11.51)).reasons() == ["time over 15 %"]


def test_ck_high_9_mv_off_agrees_and_11_mv_off_does_not():
    for sign in (1, -1):
        assert comparison(figures(trip_ms=10.0, ck_high_v=0.180 + sign * 0.009)).agrees
        off = comparison(figures(trip_ms=10.0, ck_high_v=0.180 + sign * 0.011))
        assert not off.agrees
        assert off.reasons() == ["ck high over 10 mV"]


def test_ck_low_9_mv_off_agrees_and_11_mv_off_does_not():
    for sign in (1, -1):
        assert comparison(figures(trip_ms=10.0, ck_low_v=0.020 + sign * 0.009),
                          figures(trip_ms=10.0, ck_low_v=0.020)).agrees
        off = comparison(figures(trip_ms=10.0, ck_low_v=0.020 + sign * 0.011), figures(trip_ms=10.0, ck_low_v=0.020))
        assert off.reasons() == ["ck low over 10 mV"]


@pytest.mark.parametrize("kind, small, large", [
    ("time", figures(trip_ms=10.5), figures(trip_ms=7.0)),
    ("ck high", figures(trip_ms=10.0, ck_high_v=0.185), figures(trip_ms=10.0, ck_high_v=0.150)),
    ("ck low", figures(trip_ms=10.0, ck_low_v=0.004), figures(trip_ms=10.0, ck_low_v=0.030)),
])
def test_largest_of_unequal_errors_in_either_order(kind, small, large):
    small, large = comparison(small, name="small"), comparison(large, name="large")
    assert acceptance.largest([small, large], kind) is large
    assert acceptance.largest([large, small], kind) is large


def test_largest_vcp_error_in_either_order():
    reference = figures(vcp_v=0.40)
    small = comparison(figures(vcp_v=0.42), reference, "small")
    large = comparison(figures(vcp_v=0.30), reference, "large")
    assert acceptance.largest([small, large], "VCP") is large
    assert acceptance.largest([large, small], "VCP") is large


def test_largest_of_nothing_is_an_error():
    with pytest.raises(acceptance.AcceptanceError, match="nothing was compared"):
        acceptance.largest([], "time")
    with pytest.raises(acceptance.AcceptanceError, match="no kind of disagreement 'swing'"):
        acceptance.largest([comparison(figures(trip_ms=10.0))], "swing")


def test_neither_reaching_compares_final_vcp():
    reference = figures(vcp_v=0.40)
    inside = comparison(figures(vcp_v=0.40 * 1.149), reference)
    past = comparison(figures(vcp_v=0.40 * 0.849), reference)
    assert inside.compared == past.compared == "vcp_v"
    assert inside.time_error is None
    assert inside.agrees
    assert not past.agrees
    assert past.reasons() == ["VCP over 15 %"]
    assert acceptance.largest([inside, past], "time") is None


def test_one_reaching_and_the_other_not_disagrees_both_ways():
    # equal VCP and clock levels, so only the reach can fail them
    only_ngspice = comparison(figures(vcp_v=0.5), figures(trip_ms=19.0, vcp_v=0.5))
    only_model = comparison(figures(trip_ms=19.0, vcp_v=0.5), figures(vcp_v=0.5))
    for item, who in ((only_ngspice, "ngspice"), (only_model, "the model")):
        assert item.compared == "reach"
        assert not item.agrees
        assert item.reasons() == ["only %s reaches 0.52 V" % who]
        assert item.time_error is None and item.vcp_error is None


def test_failed_run_disagrees_and_is_counted():
    failed = comparison(figures(trip_ms=10.0), acceptance.FAILED, error="ngspice failed: timestep too small")
    assert failed.compared == "failed"
    assert not failed.agrees
    assert acceptance.largest([failed], "ck high") is None
    lines = []
    disagreeing = acceptance.report([failed, comparison(figures(trip_ms=10.0))], lines.append)
    assert disagreeing == [failed]
    assert "failed runs: 1" in lines
    assert any("ngspice failed: timestep too small" in line for line in lines)
    assert lines[-1] == "1 of 2 cases agree"


def test_failed_model_run_disagrees():
    item = comparison(acceptance.FAILED, model_error="a time step at tt did not converge")
    assert item.compared == "failed"
    assert not item.agrees


def test_report_names_the_largest_of_each_kind():
    lines = []
    items = [comparison(figures(trip_ms=10.5), name="near"), comparison(figures(trip_ms=13.0), name="far")]
    acceptance.report(items, lines.append)
    assert lines[0].startswith("largest time error: far")
    assert lines[3] == "largest VCP error: no case is judged on it"


def made_up_rows():
    rows = []
    for number, (simulated, model, error) in enumerate([
            (figures(trip_ms=10.0), figures(trip_ms=11.0), ""),
            (figures(vcp_v=0.4), figures(vcp_v=0.3), ""),
            (acceptance.FAILED, figures(trip_ms=12.0), "ngspice failed: timestep too small")]):
        rows.append(acceptance.Row("0123456789ab", "ba9876543210",
                                   Comparison("design%d" % number, "sf", simulated, model, error)))
    return rows


def written(tmp_path):
    path = acceptance.write_rows(made_up_rows(), tmp_path / "chain.csv", "sky130")
    return path, path.read_text().splitlines()


def test_rows_read_back_as_written(tmp_path):
    path, lines = written(tmp_path)
    assert lines[0].startswith("# generated by `kick chain-accept --kit sky130`")
    rows = acceptance.read_rows(path)
    assert rows[:2] == made_up_rows()[:2]
    assert [row.comparison.compared for row in rows] == ["trip_ms", "vcp_v", "failed"]
    assert [row.comparison.agrees for row in rows] == [True, False, False]
    assert rows[2].comparison.error == "ngspice failed: timestep too small"
    assert math.isnan(rows[2].comparison.ngspice.vcp_v)


def test_committed_file_reads_back_with_every_case():
    path = acceptance.csv_path("sky130")
    rows = acceptance.read_rows(path)
    acceptance.check_cases("sky130", rows, path)
    assert path.read_text().startswith("# generated by `kick chain-accept --kit sky130`")


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(acceptance.AcceptanceError, match="no chain acceptance file .*run kick chain-accept"):
        acceptance.read_rows(tmp_path / "none.csv")


def test_file_without_rows_is_an_error(tmp_path):
    path, lines = written(tmp_path)
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(acceptance.AcceptanceError, match="holds no rows"):
        acceptance.read_rows(path)


@pytest.mark.parametrize("line, column, value, message", [
    (2, "ngspice_trip_ms", "soon", "ngspice_trip_ms = 'soon' is not a number"),
    (2, "model_vcp_v", "nan", "model_vcp_v is nan on a run that names no error"),
    (4, "ngspice_vcp_v", "0.4", "ngspice_vcp_v is 0.4 on a failed run"),
    (2, "ngspice_ck_high_v", "inf", "ngspice_ck_high_v is inf"),
    (2, "ngspice_trip_ms", "-inf", "ngspice_trip_ms is -inf"),
    (2, "corner", "tf", "no corner 'tf'"),
    (2, "compared", "swing", "compared is 'swing'"),
    (2, "agrees", "maybe", "agrees is 'maybe'"),
    (3, "agrees", "yes", "compared vcp_v and agrees yes do not follow from its figures"),
    (2, "compared", "vcp_v", "compared vcp_v and agrees yes do not follow"),
    (2, "netlist_hash", "", "no netlist_hash"),
])
def test_garbled_row_is_an_error(tmp_path, line, column, value, message):
    path, lines = written(tmp_path)
    header = lines[1].split(",")
    values = lines[line].split(",")
    values[header.index(column)] = value
    lines[line] = ",".join(values)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(acceptance.AcceptanceError, match=message):
        acceptance.read_rows(path)


def test_short_line_and_wrong_columns_are_errors(tmp_path):
    path, lines = written(tmp_path)
    path.write_text("\n".join(lines[:2] + [lines[2].rsplit(",", 1)[0]]) + "\n")
    with pytest.raises(acceptance.AcceptanceError, match="holds 19 values, not 20"):
        acceptance.read_rows(path)
    path.write_text("\n".join([lines[0], lines[1].replace("bench_hash", "hash")] + lines[2:]) + "\n")
    with pytest.raises(acceptance.AcceptanceError, match="has the columns"):
        acceptance.read_rows(path)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(acceptance.AcceptanceError, match="does not start with a comment line"):
        acceptance.read_rows(path)


def chosen_design(pmos_fingers, nmos_fingers, taper, flying_pf, transfer="nmos_isolated", stages=8):
    pmos = design.Size(3.36, 0.5, pmos_fingers)
    buffer = design.StageSizes("schmitt_p", design.Size(5, 0.5, nmos_fingers), pmos, pmos, taper=taper)
    if transfer == "nmos_isolated":
        pump = design.PumpSizes("nmos_isolated", stages, flying_pf, 2.0, design.Size(10, 0.5, 8))
    else:
        pump = design.PumpSizes(transfer, stages, flying_pf, 2.0, design.Size(10, 0.5, 8), design.Size(3.36, 2, 1),
                                design.Size(10, 0.5, 8))
    return acceptance.Design("chosen", None, buffer, pump)


def test_neighbours_are_the_next_smaller_buffer_and_flying_capacitance():
    smaller, lighter = acceptance.neighbours(chosen_design(56, 108, 3, 3.0))
    assert (smaller.name, smaller.buffer.pmos.fingers, smaller.buffer.feedback.fingers,
            smaller.buffer.nmos.fingers, smaller.buffer.taper, smaller.pump.flying_pf) == \
        ("smaller_buffer", 48, 48, 108, 3, 3.0)
    assert (lighter.name, lighter.buffer.pmos.fingers, lighter.pump.flying_pf) == ("lighter_pump", 56, 2.0)


def test_neighbours_of_a_switched_pump_keep_its_stage_type_and_count():
    smaller, lighter = acceptance.neighbours(chosen_design(64, 108, 3, 8.0, "complementary", 3))
    assert (smaller.buffer.pmos.fingers, smaller.buffer.nmos.fingers) == (56, 108)
    assert (lighter.pump.transfer, lighter.pump.stages, lighter.pump.flying_pf) == ("complementary", 3, 5.0)
    # the wider-NMOS buffer's smaller neighbour takes fewer of both
    smaller, _ = acceptance.neighbours(chosen_design(48, 144, 3, 8.0, "complementary", 4))
    assert (smaller.buffer.pmos.fingers, smaller.buffer.nmos.fingers) == (48, 108)


def test_the_smallest_flying_capacitance_takes_the_next_larger():
    _, other = acceptance.neighbours(chosen_design(56, 108, 3, 5.0, "complementary", 3))
    assert (other.name, other.pump.flying_pf) == ("heavier_pump", 8.0)


def test_the_chosen_design_runs_again_at_400_mv_on_a_shorter_run():
    case = acceptance.Design("chosen_400mv", None, None, design.PumpSizes("complementary", 3, 8.0, 2.0), vin=0.4)
    assert case.stop_s == pytest.approx(acceptance.STOP_S * acceptance.HIGH_VIN_SHARE)
    start, stop = acceptance.case_window(case)
    full_start, full_stop = acceptance.levels_window()
    assert (start, stop) == pytest.approx((full_start * acceptance.HIGH_VIN_SHARE, full_stop * acceptance.HIGH_VIN_SHARE))
    params = acceptance.bench_params(case)
    assert float(params["period"]) * float(params["periods"]) == pytest.approx(case.stop_s)


def test_a_buffer_sized_apart_takes_the_joint_buffer_as_its_neighbour():
    joint_buffer = chosen_design(56, 108, 3, 5.0).buffer
    chosen = chosen_design(56, 170, 1, 5.0, "complementary", 3)
    chosen = replace(chosen, buffer=replace(chosen.buffer, driver=joint_buffer.tapered(), opposite=joint_buffer))
    beside, other = acceptance.neighbours(chosen, joint_buffer)
    assert (beside.name, beside.buffer, beside.pump) == ("joint_buffer", joint_buffer, chosen.pump)
    assert (other.name, other.buffer, other.pump.flying_pf) == ("heavier_pump", chosen.buffer, 8.0)
    with pytest.raises(acceptance.AcceptanceError, match="no joint buffer"):
        acceptance.neighbours(chosen)


@pytest.mark.parametrize("chosen", [chosen_design(48, 108, 3, 3.0), chosen_design(40, 108, 3, 3.0),
                                    chosen_design(56, 108, 3, 5.0, "complementary", 6)])
def test_a_design_without_neighbours_on_the_grid_fails(chosen):
    with pytest.raises(acceptance.AcceptanceError, match="neighbour"):
        acceptance.neighbours(chosen)


@pytest.mark.parametrize("text, seconds", [("2.2m", 2.2e-3), ("1.8ms", 1.8e-3), ("500u", 5e-4), ("1meg", 1e6),
                                           ("3e-3", 3e-3)])
def test_spice_numbers(text, seconds):
    assert acceptance.spice_number(text) == pytest.approx(seconds)


def test_osc_period_must_be_one_plain_number(tmp_path):
    bench = tmp_path / "osc.sp"
    bench.write_text("* osc\n.param period = 2m\n.param settle = {3 * period}\n")
    assert acceptance.levels_window(bench) == pytest.approx((6e-3, 12e-3))
    bench.write_text("* osc\n.param period = {2 * slow}\n")
    with pytest.raises(acceptance.AcceptanceError, match="is not a plain number"):
        acceptance.osc_period(bench)
    bench.write_text("* osc\n.param settle = 1m\n")
    with pytest.raises(acceptance.AcceptanceError, match="holds 0 .param period lines"):
        acceptance.osc_period(bench)
    bench.write_text("* osc\n.param period = 4m\n")
    with pytest.raises(acceptance.AcceptanceError, match="after the 0.02 s run"):
        acceptance.levels_window(bench)
    with pytest.raises(acceptance.AcceptanceError, match="no osc bench"):
        acceptance.osc_period(tmp_path / "none.sp")


FIGURES = {"vcp_v": 0.45, "trip_ms": 20.0, "reached": 0.0, "early_ms": 20.0, "early_reached": 0.0, "freq_khz": 5.0,
           "ck_high_v": 0.18, "ck_low_v": 0.01}


@pytest.fixture
def bench_runs(monkeypatch):
    """Stands in for the pump bench and counts its runs; a pump text holding 'fails' stops it."""
    from kumo_kick import ngspice, pump_bench
    runs = []

    def run(kit_name, corner, folder, params, ring_text, pump_text):
        runs.append(pump_text)
        (folder / "bench.sp").write_text(pump_bench.bench_text(params))
        if "fails" in pump_text:
            raise ngspice.SimulationError("ngspice failed in %s: timestep too small" % folder)
        return dict(FIGURES)

    monkeypatch.setattr(pump_bench, "run", run)
    return runs


def test_run_folder_resumes_and_reruns_changed_sizes(tmp_path, bench_runs):
    params = {"trip": 0.52, "hold": "5p"}
    folder = tmp_path / "chosen" / "sf"
    assert acceptance.simulate("sky130", "sf", folder, params, "ring", "pump 8 fingers") == FIGURES
    assert acceptance.simulate("sky130", "sf", folder, params, "ring", "pump 8 fingers") == FIGURES
    assert len(bench_runs) == 1
    acceptance.simulate("sky130", "sf", folder, params, "ring", "pump 9 fingers")
    acceptance.simulate("sky130", "sf", folder, params, "ring with more pull-up", "pump 9 fingers")
    acceptance.simulate("sky130", "sf", folder, {**params, "hold": "8p"}, "ring with more pull-up", "pump 9 fingers")
    assert len(bench_runs) == 4
    assert (folder / acceptance.PUMP_FILE).read_text() == "pump 9 fingers"


def test_failed_run_is_kept_and_not_rerun(tmp_path, bench_runs):
    params = {"trip": 0.52}
    for _ in range(2):
        result = acceptance.simulate("sky130", "sf", tmp_path / "run", params, "ring", "pump that fails")
        assert result == "ngspice failed: timestep too small"
    assert len(bench_runs) == 1


def test_stopped_run_is_rerun(tmp_path, bench_runs):
    params = {"trip": 0.52}
    folder = tmp_path / "run"
    acceptance.simulate("sky130", "sf", folder, params, "ring", "pump")
    (folder / acceptance.RESULT).write_text("vcp_v = 0.45\n")
    acceptance.simulate("sky130", "sf", folder, params, "ring", "pump")
    assert len(bench_runs) == 2


def test_bench_figures_of_a_run_that_never_trips():
    assert acceptance.bench_figures(FIGURES).trip_ms == INF
    assert acceptance.bench_figures(FIGURES).early_ms == INF
    reaching = acceptance.bench_figures({**FIGURES, "reached": 1.0, "trip_ms": 12.5, "early_reached": 1.0,
                                         "early_ms": 10.5})
    assert (reaching.trip_ms, reaching.early_ms) == (12.5, 10.5)


# Cases of the committed file held again with the model at sf, the slowest clock and so the
# cheapest corner to run.
SF_CASES = ["chosen", "joint_buffer", "heavier_pump"]


@pytest.mark.parametrize("name", SF_CASES)
def test_model_agrees_with_committed_ngspice_at_sf(name):
    rows = acceptance.read_rows(acceptance.csv_path("sky130"))
    found = [row for row in rows if (row.comparison.design, row.comparison.corner) == (name, "sf")]
    assert len(found) == 1
    compared = acceptance.compare("sky130", found)[0]
    assert compared.agrees, compared.reasons()
