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
