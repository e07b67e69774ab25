import pytest

from kumo_kick import kits


def test_unknown_kit_is_an_error():
    with pytest.raises(kits.UnknownKit, match="unknown kit 'nokit'"):
        kits.get_kit("nokit")


def test_sky130_floors():
    kit = kits.get_kit("sky130")
    assert kit.nmos.name == "sky130_fd_pr__nfet_01v8_lvt"
    assert kit.pmos.name == "sky130_fd_pr__pfet_01v8_lvt"
    assert kit.nmos.min_w_um == 0.42 and kit.pmos.min_w_um == 0.42
    assert kit.pmos.min_l_um == 0.35
    assert kit.mim_cap == "sky130_fd_pr__cap_mim_m3_1"
    assert kit.mim_density_ff_um2 == 2.0


def test_corner_sections():
    kit = kits.get_kit("sky130")
    for corner in kits.CORNERS:
        assert kit.lib_line(corner).endswith("sky130.lib.spice %s" % corner)
        assert kit.lib_line(corner, mismatch=True).endswith(" %s_mm" % corner)
    with pytest.raises(KeyError, match="no corner 'xx'"):
        kit.lib_line("xx")


def test_missing_model_library(tmp_path):
    kit = kits.get_kit("sky130")
    with pytest.raises(FileNotFoundError):
        kit.model_path(pdk_root=str(tmp_path))


def test_unknown_kit_lists_both_kits():
    with pytest.raises(kits.UnknownKit, match="known kits: sg13g2, sky130"):
        kits.get_kit("nokit")


def test_sg13g2_descriptor():
    kit = kits.get_kit("sg13g2")
    assert kit.nmos.name == "sg13_lv_nmos" and kit.pmos.name == "sg13_lv_pmos"
    assert kit.nmos.min_w_um == 0.15 and kit.pmos.min_w_um == 0.15
    assert kit.max_finger_um == 10
    assert kit.mim_cap == "cap_cmim"
    # sizes are written in metres
    assert kit.size(4) == "4e-06" and kit.size(0.5) == "5e-07" and kit.size(10) == "1e-05"
    assert kits.get_kit("sky130").size(4) == "4"


def test_sg13g2_corner_sections():
    kit = kits.get_kit("sg13g2")
    for corner in kits.CORNERS:
        assert kit.lib_line(corner).endswith("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_%s" % corner)
        assert kit.lib_line(corner, mismatch=True).endswith(" mos_%s_mismatch" % corner)
    assert kit.lib_line("ss").startswith(".lib /")
    with pytest.raises(KeyError, match="no corner 'xx'"):
        kit.lib_line("xx")


def test_sg13g2_spiceinit_expands_pdk_root():
    kit = kits.get_kit("sg13g2")
    lines = kit.spiceinit_lines(pdk_root="/kit/root")
    assert "osdi '/kit/root/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'" in lines
    assert any(line.startswith("setcs sourcepath") and "/kit/root/ihp-sg13g2/libs.tech/ngspice/models" in line
               for line in lines)
    assert not any("{" in line or "$PDK_ROOT" in line for line in lines)


def test_sg13g2_spiceinit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.UnknownKit, match="PDK_ROOT is not set"):
        kits.get_kit("sg13g2").spiceinit_lines()


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_library_lines_load_the_passives_of_the_kit(kit_name):
    kit = kits.get_kit(kit_name)
    lines = kit.library_lines("sf")
    assert lines[0] == kit.lib_line("sf")
    if kit_name == "sg13g2":
        assert [line.split()[-1] for line in lines[1:]] == ["cap_typ", "dio_tt"]
        assert kit.library_lines("ss")[-1].endswith("cornerDIO.lib dio_ss")
    else:
        assert lines == [kit.lib_line("sf")]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_isolation_junction_capacitance_against_ngspice(kit_name, tmp_path):
    # A 40 x 20 um well at 0.3 V reverse bias, by AC in ngspice, against the kit's figures
    # per area and per perimeter, which came from two other wells.
    from kumo_kick import ngspice
    kit = kits.get_kit(kit_name)
    width, length = 40.0, 20.0
    if kit_name == "sky130":
        well = "xwell 0 c %s area=%g perim=%g" % (kit.isolation, width * length, 2 * (width + length))
    else:
        well = "xwell c c 0 %s w=%s l=%s" % (kit.isolation, kit.size(width), kit.size(length))
    deck = "\n".join(["* isolation junction"] + kit.library_lines("tt") + [
        well, "vc c 0 dc 0.3 ac 1", ".control", "ac lin 1 1k 1k",
        "let farads = -imag(i(vc)) / (2 * pi * 1e3)", 'echo "farads = $&farads"', ".endc", ".end"]) + "\n"
    figures = ngspice.run(deck, tmp_path, kit, expect=("farads",))
    expected = (width * length * kit.isolation_area_ff_um2 + 2 * (width + length) * kit.isolation_perimeter_ff_um) * 1e-15
    assert figures["farads"] == pytest.approx(expected, rel=0.10)
