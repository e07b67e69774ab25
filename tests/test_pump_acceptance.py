import math

import pytest

from kumo_kick import design
from kumo_kick import pump_acceptance as acceptance

from conftest import ROOT

# Cases that the model misses, each listed as a kick:miss row in signoff/pending.
MISSES = {
    ("sky130", "five_stages_loaded", "fs"): "kick:miss:pump_loaded_sky130",
    ("sky130", "ring_committed", "sf"): "kick:miss:pump_ring_load_sky130",
    ("sky130", "ring_committed", "fs"): "kick:miss:pump_ring_load_sky130",
    ("sg13g2", "ring_committed", "sf"): "kick:miss:pump_ring_load_sg13g2",
    ("sg13g2", "ring_light", "sf"): "kick:miss:pump_ring_load_sg13g2",
    ("sg13g2", "ring_committed", "fs"): "kick:miss:pump_ring_fs_sg13g2",
    ("sg13g2", "ring_light", "fs"): "kick:miss:pump_ring_fs_sg13g2",
}

KITS = ("sky130", "sg13g2")


@pytest.fixture(scope="module")
def comparisons():
    cache = {}

    def compared(kit_name):
        if kit_name not in cache:
            rows = acceptance.read_rows(acceptance.csv_path(kit_name))
            acceptance.check_cases(kit_name, rows, acceptance.csv_path(kit_name))
            found = acceptance.compare(kit_name, rows, workers=2)
            print("largest pump model error, %s: %s" % (kit_name, acceptance.describe(acceptance.largest(found))))
            cache[kit_name] = {(item.case, item.corner): item for item in found}
        return cache[kit_name]

    return compared


def cases():
    for kit_name in KITS:
        for case, corner in acceptance.jobs(kit_name):
            reason = MISSES.get((kit_name, case.name, corner))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            yield pytest.param(kit_name, case.name, corner, marks=marks, id="%s-%s-%s" % (kit_name, case.name, corner))


@pytest.mark.parametrize("kit_name, case, corner", cases())
def test_model_within_15_percent_of_ngspice(comparisons, kit_name, case, corner):
    item = comparisons(kit_name)[(case, corner)]
    assert item.agrees, acceptance.describe(item)


def comparison(predicted, simulated):
    return acceptance.Comparison("case", "tt", predicted, simulated)


def test_tolerance_holds_both_ways_just_inside_and_just_past():
    assert comparison(0.5 * 1.149, 0.5).agrees
    assert comparison(0.5 * 0.851, 0.5).agrees
    assert not comparison(0.5 * 1.151, 0.5).agrees
    assert not comparison(0.5 * 0.849, 0.5).agrees


def test_model_at_twice_the_simulated_output_disagrees():
    assert not comparison(1.0, 0.5).agrees
    assert not comparison(0.25, 0.5).agrees


def test_dead_or_missing_figures_never_agree():
    assert not comparison(0.5, 0.0).agrees
    assert not comparison(math.nan, 0.5).agrees
    assert not comparison(math.inf, 0.5).agrees


def test_largest_error_in_either_order():
    small, large = comparison(0.51, 0.5), comparison(0.4, 0.5)
    assert acceptance.largest([small, large]) is large
    assert acceptance.largest([large, small]) is large
    with pytest.raises(acceptance.AcceptanceError, match="nothing was compared"):
        acceptance.largest([])


def committed_lines(kit_name="sky130"):
    return acceptance.csv_path(kit_name).read_text().splitlines()


def test_committed_file_reads_back_with_every_case():
    rows = acceptance.read_rows(acceptance.csv_path("sky130"))
    acceptance.check_cases("sky130", rows, "committed")
    assert {row.kind for row in rows} == {"charge", "steady", "ring"}
    assert {row.stages for row in rows} >= {2, 3, 4, 5, 6}


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(acceptance.AcceptanceError, match="no pump acceptance file"):
        acceptance.read_rows(tmp_path / "none.csv")


@pytest.mark.parametrize("column, value, message", [
    ("simulated_v", "high", "simulated_v = 'high' is not a number"),
    ("simulated_v", "nan", "simulated_v is nan"),
    ("corner", "tf", "no corner 'tf'"),
    ("kind", "guess", "kind 'guess'"),
    ("stages", "4.5", "stages = '4.5' is not a number"),
])
def test_garbled_row_is_an_error(tmp_path, column, value, message):
    lines = committed_lines()
    header = lines[1].split(",")
    values = lines[2].split(",")
    values[header.index(column)] = value
    lines[2] = ",".join(values)
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(acceptance.AcceptanceError, match=message):
        acceptance.read_rows(path)


def test_missing_case_is_an_error(tmp_path):
    lines = committed_lines()
    path = tmp_path / "short.csv"
    path.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    rows = acceptance.read_rows(path)
    with pytest.raises(acceptance.AcceptanceError, match="holds no case two_stages at tt"):
        acceptance.check_cases("sky130", rows, path)


def test_row_of_another_netlist_is_an_error(tmp_path):
    lines = committed_lines()
    header = lines[1].split(",")
    values = lines[2].split(",")
    values[header.index("netlist_hash")] = "000000000000"
    lines[2] = ",".join(values)
    path = tmp_path / "stale.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(acceptance.AcceptanceError, match="on another netlist"):
        acceptance.check_cases("sky130", acceptance.read_rows(path), path)


def test_file_names_its_generator():
    assert committed_lines()[0].startswith("# generated by `kick pump-accept --kit sky130`")
    assert (ROOT / "doc" / "pump_acceptance_sg13g2.csv").read_text().startswith(
        "# generated by `kick pump-accept --kit sg13g2`")


def test_stage_equation_against_ngspice_at_a_settled_load():
    # The steady output with 1 nA drawn, at tt on SKY130, where the ngspice run has settled. The
    # detector budget is a tenth of the current that this equation gives at the trip.
    from kumo_kick import pump
    row = next(row for row in acceptance.read_rows(acceptance.csv_path("sky130"))
               if (row.case, row.corner) == ("five_stages_loaded", "tt"))
    case = next(case for case in acceptance.CASES if case.name == row.case)
    model = pump.corner_pump("sky130", acceptance.case_pump("sky130", case), row.corner)
    found = model.output(pump.Clock(row.freq_khz * 1e3, row.swing_v), row.load_na * 1e-9, row.load_pf * 1e-12)
    assert comparison(found, row.simulated_v).agrees, (found, row.simulated_v)


def test_sky130_cases_stand_on_the_dickson_design_alone(tmp_path, monkeypatch):
    # with only the base design in the designs folder, the committed rows still hold their netlists
    (tmp_path / "sky130_dickson.toml").write_text((design.DESIGNS / "sky130_dickson.toml").read_text())
    monkeypatch.setattr(design, "DESIGNS", tmp_path)
    rows = acceptance.read_rows(acceptance.csv_path("sky130"))
    acceptance.check_cases("sky130", rows, "committed")
    ring_case = next(case for case in acceptance.RING_CASES if case.name == "ring_committed")
    sizes = acceptance.case_pump("sky130", ring_case)
    assert (sizes.transfer, sizes.stages, sizes.hold_pf) == ("nmos_isolated", 8, 5)


def test_missing_base_design_fails(monkeypatch):
    monkeypatch.setitem(acceptance.BASE_DESIGNS, "sky130", "absent.toml")
    with pytest.raises(design.DesignError, match="no design file"):
        acceptance.case_pump("sky130", acceptance.CASES[0])


def test_kit_without_a_base_design_fails():
    with pytest.raises(ValueError, match="nokit"):
        acceptance.base_design("nokit")
