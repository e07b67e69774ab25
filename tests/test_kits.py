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
