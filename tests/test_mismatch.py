import pytest

from eleva.tech.mismatch import GLOBALS, KitError, mirror_sigma_pct, pelgrom_sigma, vth_coefficient

PARAMETERS = """\
.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  41A  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.0x9e-02 ;  Pmos LowVt VT
"""


@pytest.fixture
def small_kit(tmp_path):
    path = tmp_path / GLOBALS
    path.parent.mkdir(parents=True)
    path.write_text(PARAMETERS)
    return tmp_path


# KIT COEFFICIENTS

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        vth_coefficient("nfet_01v8_lvt", kit_root=tmp_path)


def test_device_the_file_lacks_is_refused(small_kit):
    with pytest.raises(KitError, match="has no sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt"):
        vth_coefficient("pfet_01v8_hvt", kit_root=small_kit)


def test_garbled_value_is_refused(small_kit):
    with pytest.raises(KitError, match="not a number"):
        vth_coefficient("pfet_01v8_lvt", kit_root=small_kit)


def test_value_is_read_past_its_comment(small_kit):
    assert vth_coefficient("nfet_01v8_lvt", kit_root=small_kit) == 5.456e-3


@pytest.mark.parametrize("device, coefficient", [("nfet_01v8_lvt", 5.456e-3), ("pfet_01v8_lvt", 1.089e-2)])
def test_coefficients_of_the_kit(device, coefficient):
    try:
        assert vth_coefficient(device) == coefficient
    except KitError as error:
        pytest.fail(str(error))


# PELGROM ESTIMATES

def test_pair_offset_by_hand():
    # 5.456 mV um * sqrt(2 / (4 um * 0.5 um * 4)) = 5.456 mV um * 0.5 / um
    assert pelgrom_sigma(5.456e-3, 4, 0.5, 4) == pytest.approx(2.728e-3, rel=1e-12)


def test_mirror_output_by_hand():
    # 100 * 20 / V * 5 mV um * sqrt(2 / (2 um * 1 um * 4)) = 100 * 20 * 2.5 mV
    assert mirror_sigma_pct(5e-3, 20, 2, 1, 4) == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("width, length, units", [(0, 1, 1), (1, -0.5, 1), (1, 1, 0), (1, float("nan"), 1)])
def test_sizes_must_be_positive(width, length, units):
    with pytest.raises(ValueError, match="must be positive"):
        pelgrom_sigma(5e-3, width, length, units)
