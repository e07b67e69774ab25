import math

import numpy as np
import pandas as pd
import pytest

from kumo_kick import design, kits, pump, tables

SLOPE_V = 0.04
SATURATION_A = 1e-15


class Stub:
    """Transfer and device tables of one element, with no device capacitance."""

    def __init__(self, element):
        self._element = element

    def element(self, transfer, length):
        return self._element

    def device(self, kind, length):
        return self

    width = 10.0

    def capacitance(self, vgs, vds, vsb):
        return 0.0, 0.0, 0.0


def diode(leaky=False):
    """An ideal exponential diode of one finger, 10 um wide, that conducts nothing backwards
    unless leaky."""
    voltages = tables.TRANSFER_VOLTAGES
    currents = SATURATION_A * np.expm1(voltages / SLOPE_V)
    if not leaky:
        currents = np.where(voltages < 0, 0.0, currents)
    return tables.TransferElement("nmos_isolated", 10.0, 0.5, voltages, currents)


def sizes(stages=4, flying_pf=1000.0):
    return design.PumpSizes("nmos_isolated", stages, flying_pf, 5.0, nmos=design.Size(10.0, 0.5, 1))


def model(stages=4, flying_pf=1000.0, leaky=False, extra_node_f=0.0):
    kit = kits.get_kit("sky130")
    found = pump.Pump(kit, sizes(stages, flying_pf), Stub(diode(leaky)), Stub(diode(leaky)), 0.2, extra_node_f)
    # an ideal pump has no well junction
    found.well_f = 0.0
    found.parasitic_f = found.parasitic_f * 0 + extra_node_f
    found.output_parasitic_f = 0.0
    return found


def test_open_circuit_of_an_ideal_pump_is_vin_plus_n_swings():
    # no drop at zero current and no parasitic: 0.2 + 4 x 0.186 V
    assert model().open_circuit(pump.Clock(1e5, 0.186)) == pytest.approx(0.944, abs=1e-6)


def test_stage_equation_takes_the_drop_at_twice_the_current():
    # 1 pA out of a 1 nF pump: the charge moved is far below a slope voltage, so each of the five
    # elements drops 0.04 ln(1 + 2000) = 0.30404 V, and each of four stages loses
    # 1e-12 / (1e5 x 1e-9) = 1e-8 V to the ripple.
    found = model().output(pump.Clock(1e5, 0.186), 1e-12)
    expected = 0.2 + 4 * 0.186 - 5 * 0.04 * math.log(1 + 2000)
    assert found == pytest.approx(expected, abs=2e-4)

    # the drop at the output current itself would read 5 x 0.04 ln 2 = 0.1386 V higher
    assert abs(found - (0.2 + 4 * 0.186 - 5 * 0.04 * math.log(1 + 1000))) > 0.1


def test_parasitic_scales_the_swing_by_the_divider():
    # 1000 pF flying over 250 pF of node parasitic passes 0.8 of the swing
    found = model(extra_node_f=250e-12)
    assert found.ratio == pytest.approx(np.full(4, 0.8), rel=1e-4)
    assert found.open_circuit(pump.Clock(1e5, 0.186)) == pytest.approx(0.2 + 4 * 0.8 * 0.186, abs=1e-5)


def test_output_falls_with_current_and_rises_with_swing():
    found = model(flying_pf=5.0)
    clock = pump.Clock(1e4, 0.186)
    assert found.output(clock, 1e-10) < found.output(clock, 1e-11)
    assert found.output(pump.Clock(1e4, 0.2), 1e-11) > found.output(clock, 1e-11)


def test_leakage_lowers_the_output():
    clock = pump.Clock(1e3, 0.186)
    assert model(flying_pf=5.0, leaky=True).output(clock, 0.0) < model(flying_pf=5.0).output(clock, 0.0)


def test_current_at_a_voltage_inverts_the_output():
    found = model(flying_pf=5.0)
    clock = pump.Clock(1e4, 0.186)
    current = found.current_at(clock, 0.5)
    assert current > 0
    assert found.output(clock, current) == pytest.approx(0.5, abs=1e-3)

    # just above the open-circuit output nothing is left
    assert found.current_at(clock, found.open_circuit(clock) + 1e-3) == 0.0


def test_charging_approaches_the_open_circuit_and_counts_periods():
    found = model(stages=2, flying_pf=5.0)
    clock = pump.Clock(1e4, 0.186)
    load = pump.Load(15e-12)
    early = found.level_after(clock, load, 20)
    late = found.level_after(clock, load, 400)
    assert 0 < early < late <= found.open_circuit(clock) + 1e-3
    first = found.first_pulse(clock, load, 0.9 * late, 400)
    assert 0 < first < 400 / clock.freq_hz
    assert found.first_pulse(clock, load, found.open_circuit(clock) + 0.01, 100) == math.inf


def test_list_reading_of_an_element_matches_its_table_inside_and_past_both_ends():
    element = diode(leaky=True)
    voltages = [-1.0, -0.7, -0.2345, 0.0, 0.0349, 0.7, 1.2]
    currents, slopes = pump._ScalarElement(element).currents_and_slopes(voltages, [0.0] * len(voltages), 3.0)
    expected_currents, expected_slopes = element.current_and_slope(np.array(voltages))
    assert currents == pytest.approx(3.0 * expected_currents, rel=1e-12)
    assert slopes == pytest.approx(3.0 * expected_slopes, rel=1e-12)


def test_list_reading_of_a_voltage_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        pump._ScalarElement(diode()).currents_and_slopes([math.nan], [0.0], 1.0)


@pytest.mark.parametrize("clock, message", [
    (pump.Clock(0.0, 0.186), "positive frequency"),
    (pump.Clock(-1e3, 0.186), "positive frequency"),
    (pump.Clock(math.nan, 0.186), "positive frequency"),
    (pump.Clock(1e3, -0.1), "swing"),
])
def test_impossible_clock_is_an_error(clock, message):
    with pytest.raises(pump.PumpError, match=message):
        model().open_circuit(clock)


def test_impossible_load_is_an_error():
    clock = pump.Clock(1e4, 0.186)
    with pytest.raises(pump.PumpError, match="output current"):
        model().output(clock, -1e-12)
    with pytest.raises(pump.PumpError, match="positive capacitance"):
        model().level_after(clock, pump.Load(0.0), 10)
    with pytest.raises(pump.PumpError, match="load current"):
        model().level_after(clock, pump.Load(1e-12, -1e-9), 10)


def test_cross_coupled_stage_is_outside_the_model():
    kit = kits.get_kit("sky130")
    cross = design.PumpSizes("cross_coupled", 4, 5.0, 5.0, nmos=design.Size(10, 0.5, 1), pmos=design.Size(10, 0.5, 1))
    with pytest.raises(pump.PumpError, match="not cross_coupled"):
        pump.Pump(kit, cross, Stub(diode()), Stub(diode()), 0.2)


def test_capacitor_area_at_the_kit_density():
    # eight 5 pF flying capacitors and a 5 pF hold capacitor at 2 fF/um2
    kit = kits.get_kit("sky130")
    assert pump.capacitor_area_um2(kit, sizes(8, 5.0)) == pytest.approx(45e3 / 2.0, rel=1e-3)
    sg13g2 = kits.get_kit("sg13g2")
    assert pump.capacitor_area_um2(sg13g2, sizes(8, 5.0)) == pytest.approx(45e3 / 1.5, rel=2e-3)


def transfer_file(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def good_frame():
    voltages = tables.TRANSFER_VOLTAGES
    return pd.DataFrame({"transfer": "nmos_isolated", "w": 10.0, "l": 0.5, "v": voltages,
                         "current": SATURATION_A * np.expm1(voltages / SLOPE_V)})


def test_transfer_table_reads_back(tmp_path):
    path = tables.transfer_path(tmp_path, "sky130", "tt", 27.0)
    tables.write_transfer(good_frame(), path, "sky130", "tt", 27.0)
    element = tables.load_transfer("sky130", "tt", root=tmp_path).element("nmos_isolated", 0.5)
    assert element.current(0.1) == pytest.approx(SATURATION_A * math.expm1(0.1 / SLOPE_V), rel=1e-3)
    assert element.current(-0.1) == pytest.approx(SATURATION_A * math.expm1(-0.1 / SLOPE_V), rel=1e-3)


def test_missing_transfer_table_is_an_error(tmp_path):
    with pytest.raises(tables.TableError, match="no transfer table"):
        tables.load_transfer("sky130", "tt", root=tmp_path)


def test_transfer_table_of_another_corner_is_an_error(tmp_path):
    tables.write_transfer(good_frame(), tables.transfer_path(tmp_path, "sky130", "tt", 27.0), "sky130", "ss", 27.0)
    with pytest.raises(tables.TableError, match="corner ss"):
        tables.load_transfer("sky130", "tt", root=tmp_path)


def test_garbled_transfer_table_is_an_error(tmp_path):
    path = tables.transfer_path(tmp_path, "sky130", "tt", 27.0)
    tables.write_transfer(good_frame(), path, "sky130", "tt", 27.0)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(",", 1)[0] + ",lots"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="line 6: current = 'lots'"):
        tables.load_transfer("sky130", "tt", root=tmp_path)


def test_truncated_transfer_table_is_an_error(tmp_path):
    path = tables.transfer_path(tmp_path, "sky130", "tt", 27.0)
    tables.write_transfer(good_frame().iloc[:-3], path, "sky130", "tt", 27.0)
    with pytest.raises(tables.TableError, match="voltage grid"):
        tables.load_transfer("sky130", "tt", root=tmp_path)


def test_element_that_the_table_lacks_is_an_error(tmp_path):
    path = tables.transfer_path(tmp_path, "sky130", "tt", 27.0)
    tables.write_transfer(good_frame(), path, "sky130", "tt", 27.0)
    with pytest.raises(tables.TableError, match="no pmos_well element"):
        tables.load_transfer("sky130", "tt", root=tmp_path).element("pmos_well", 0.5)
