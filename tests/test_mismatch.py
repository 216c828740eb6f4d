import math
from pathlib import Path

import pytest

from ganlay import mismatch
from ganlay.errors import KitError, ParameterError

CASES = Path(__file__).parent / "cases"
NMOS = mismatch.MosMismatch(vt=0.007, mobility=0.005, width=0.003, length=0.003)
PMOS = mismatch.MosMismatch(vt=0.0045, mobility=0.004, width=0.003, length=0.003)
RHIGH = mismatch.ResistorMismatch(sheet=1360, widen=-0.04, xw=-0.04, head=80, rsh=5, w=0.01, l=0.01)


# kit data
def test_mos_data_from_the_kit():
    assert mismatch.mos_mismatch("n") == pytest.approx(NMOS)
    assert mismatch.mos_mismatch("p") == pytest.approx(PMOS)


def test_resistor_data_from_the_kit():
    assert mismatch.resistor_mismatch("rhigh") == RHIGH
    rppd = mismatch.resistor_mismatch("rppd")
    assert (rppd.sheet, rppd.widen, rppd.xw, rppd.head) == pytest.approx((260, 0.006, 0.006, 35))
    assert (rppd.rsh, rppd.w, rppd.l, rppd.effective) == (1.5, 0.01, 0.01, False)


@pytest.mark.parametrize("call", [
    lambda missing: mismatch.mos_mismatch("n", path=missing),
    lambda missing: mismatch.mos_mismatch("n", model_path=missing),
    lambda missing: mismatch.resistor_mismatch("rhigh", path=missing),
    lambda missing: mismatch.resistor_mismatch("rppd", corner_path=missing),
])
def test_missing_model_file_fails(tmp_path, call):
    with pytest.raises(KitError, match="not found"):
        call(tmp_path / "absent.lib")


def test_garbled_threshold_sigma_fails():
    with pytest.raises(KitError, match="no number for sg13g2_hv_nmos_delvto_mm"):
        mismatch.mos_mismatch("n", path=CASES / "mismatch_garbled_moshv.lib")


def test_negative_mobility_sigma_fails():
    with pytest.raises(KitError, match="factuo_mm .* not positive"):
        mismatch.mos_mismatch("p", path=CASES / "mismatch_negative_moshv.lib")


def test_other_area_scaling_fails():
    with pytest.raises(KitError, match="does not apply sg13g2_hv_nmos_delvto_mm"):
        mismatch.mos_mismatch("n", model_path=CASES / "mismatch_scaling_moshv_mod.lib")


def test_resistor_without_mismatch_switch_fails():
    with pytest.raises(KitError, match="sw_mman=1"):
        mismatch.resistor_mismatch("rhigh", path=CASES / "mismatch_unswitched_resistors.lib")


def test_garbled_resistor_sigma_fails():
    with pytest.raises(KitError, match="no number for smm_rsh"):
        mismatch.resistor_mismatch("rppd", path=CASES / "mismatch_garbled_resistors.lib")


def test_unknown_device_fails():
    with pytest.raises(ParameterError, match="kind"):
        mismatch.mos_mismatch("lv")
    with pytest.raises(ParameterError, match="model"):
        mismatch.resistor_mismatch("rsil")


# MOS sigmas against the formulas
def test_finger_sigmas_by_hand():
    vt, beta = mismatch.finger_sigmas(NMOS, 2.0, 1.0)
    assert vt == pytest.approx(0.007 / math.sqrt(2))
    # mobility 0.005^2 / 2, width (0.003 / 2)^2, length (0.003 / 1)^2
    assert beta == pytest.approx(math.sqrt(12.5e-6 + 2.25e-6 + 9e-6))


def test_finger_sigmas_with_simulated_slopes():
    point = mismatch.OperatingPoint(10.0, width_slope=-0.04, length_slope=0.5)
    _, beta = mismatch.finger_sigmas(NMOS, 2.0, 1.0, point)
    # 10 x 0.04 x 0.003 and 10 x 0.5 x 0.003
    assert beta == pytest.approx(math.sqrt(12.5e-6 + 0.0012 ** 2 + 0.015 ** 2))


def test_mirror_sigma_by_hand():
    # one reference finger and four output fingers of 2 x 1 um at gm/Id = 6 /V
    per_finger = math.sqrt((6 * 0.007 / math.sqrt(2)) ** 2 + 23.75e-6)
    expected = per_finger * math.sqrt(1 + 1 / 4)
    assert mismatch.mirror_sigma(NMOS, 2.0, 1.0, 1, 4, mismatch.OperatingPoint(6.0)) == pytest.approx(expected)
    assert expected == pytest.approx(0.033648, abs=1e-6)


def test_mirror_sigma_is_symmetric_in_its_devices():
    point = mismatch.OperatingPoint(6.0)
    assert mismatch.mirror_sigma(NMOS, 2.0, 1.0, 1, 4, point) == mismatch.mirror_sigma(NMOS, 2.0, 1.0, 4, 1, point)


def test_offset_sigma_by_hand():
    # four fingers of 3 x 0.5 um a device at gm/Id = 8 /V
    vt2 = 0.0045 ** 2 / 1.5
    beta2 = 0.004 ** 2 / 1.5 + (0.003 / 3) ** 2 + (0.003 / 0.5) ** 2
    expected = math.sqrt(2 / 4 * (vt2 + beta2 / 64))
    assert mismatch.offset_sigma(PMOS, 3.0, 0.5, 4, mismatch.OperatingPoint(8.0)) == pytest.approx(expected)
    assert expected == pytest.approx(2.6688e-3, rel=1e-4)


# resistor sigmas against the formulas
def test_resistor_sigma_by_hand():
    # rhigh 1 x 4 um: model width 0.96, effective 0.92, body 1360 x 4 / 0.92, heads 2 x 80
    spread = math.sqrt((0.05 / math.sqrt(0.96 * 4)) ** 2 + (0.01 / 2 / 0.92) ** 2 + (0.01 / math.sqrt(0.96) / 4) ** 2)
    body = 1360 * 4 / 0.92
    assert mismatch.resistor_sigma(RHIGH, 1.0, 4.0) == pytest.approx(spread * body / (body + 160))
    assert mismatch.resistor_sigma(RHIGH, 1.0, 4.0) == pytest.approx(0.02552, abs=1e-5)


def test_width_just_past_the_narrowing_fails():
    mismatch.resistor_sigma(RHIGH, 0.085, 1.0)
    with pytest.raises(ParameterError, match="narrowing"):
        mismatch.resistor_sigma(RHIGH, 0.08, 1.0)


def test_tap_sigma_by_hand():
    assert mismatch.tap_sigma(0.01, 1, 4) == pytest.approx(0.01 * math.sqrt(3 / 64))
    assert mismatch.normalised_tap_sigma(0.01, 1, 4) == pytest.approx(0.01 * math.sqrt(3 / 64) * 4)
    assert mismatch.normalised_tap_sigma(0.01, 2, 4) == pytest.approx(0.01 / 2)


def test_tap_sigma_is_symmetric_about_the_middle():
    assert mismatch.tap_sigma(0.01, 1, 8) == pytest.approx(mismatch.tap_sigma(0.01, 7, 8))
    assert mismatch.tap_sigma(0.01, 3, 8) > mismatch.tap_sigma(0.01, 1, 8)


# parameter limits
@pytest.mark.parametrize("parameter, call", [
    ("w", lambda value: mismatch.finger_sigmas(NMOS, value, 1.0)),
    ("l", lambda value: mismatch.finger_sigmas(NMOS, 1.0, value)),
    ("w", lambda value: mismatch.resistor_sigma(RHIGH, value + 0.08, value)),
])
def test_size_just_past_zero(parameter, call):
    call(0.005)
    for value in (0, -1.0):
        with pytest.raises(ParameterError) as raised:
            call(value)
        assert raised.value.parameter in ("w", "l")


@pytest.mark.parametrize("parameter, call", [
    ("reference", lambda value: mismatch.mirror_sigma(NMOS, 2.0, 1.0, value, 1, mismatch.OperatingPoint(6.0))),
    ("output", lambda value: mismatch.mirror_sigma(NMOS, 2.0, 1.0, 1, value, mismatch.OperatingPoint(6.0))),
    ("fingers", lambda value: mismatch.offset_sigma(NMOS, 2.0, 1.0, value, mismatch.OperatingPoint(6.0))),
    ("samples", lambda value: mismatch.coverage(value, 0.999)),
])
def test_count_just_past_one(parameter, call):
    call(1)
    for value in (0, 2.0, True):
        with pytest.raises(ParameterError, match=parameter):
            call(value)


def test_gm_over_id_just_past_q_over_kt():
    mismatch.OperatingPoint(38.6)
    for value in (38.7, 0, -5.0):
        with pytest.raises(ParameterError, match="gm_over_id"):
            mismatch.OperatingPoint(value)


def test_slopes_come_together():
    with pytest.raises(ParameterError, match="length_slope"):
        mismatch.OperatingPoint(8.0, width_slope=-0.04)


def test_tap_limits():
    mismatch.tap_sigma(0.01, 1, 2)
    mismatch.tap_sigma(0.01, 3, 4)
    for k, n in ((1, 1), (0, 4), (4, 4)):
        with pytest.raises(ParameterError):
            mismatch.tap_sigma(0.01, k, n)
    with pytest.raises(ParameterError, match="sigma_r"):
        mismatch.tap_sigma(-0.01, 1, 4)


# coverage over samples
def test_coverage_by_hand():
    # one sample within 2 sigma: 95.45 %
    assert mismatch.coverage(1, 0.9545) == pytest.approx(2.0, abs=1e-3)
    # 30 samples all pass with 0.999: each within (1 + 0.999^(1/30)) / 2 = 0.9999833 one-sided
    assert mismatch.coverage(30, 0.999) == pytest.approx(4.149, abs=1e-3)


def test_probability_just_past_its_limits():
    mismatch.coverage(30, 0.999999)
    for value in (0, 1, 1.5):
        with pytest.raises(ParameterError, match="probability"):
            mismatch.coverage(30, value)


# operating point from the kit's model
def test_diode_finger_operating_point():
    low = mismatch.operating_point("n", 2.0, 1.0, 5e-6)
    high = mismatch.operating_point("n", 2.0, 1.0, 20e-6)
    assert 0 < high.gm_over_id < low.gm_over_id < mismatch.GM_OVER_ID_CEILING
    assert low.width_slope < 0 < low.length_slope


def test_source_fed_finger_operating_point():
    point = mismatch.operating_point("p", 3.0, 0.5, 5e-6, gate=1.2, drain=0.0)
    assert 1 < point.gm_over_id < mismatch.GM_OVER_ID_CEILING
    assert point.width_slope < 0 < point.length_slope


def test_operating_point_arguments():
    with pytest.raises(ParameterError, match="drain"):
        mismatch.operating_point("n", 2.0, 1.0, 1e-5, gate=1.5)
    with pytest.raises(ParameterError, match="kind"):
        mismatch.operating_point("x", 2.0, 1.0, 1e-5)
    with pytest.raises(ParameterError, match="current"):
        mismatch.operating_point("n", 2.0, 1.0, 0)


def test_operating_point_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="ngspice is not on PATH"):
        mismatch.operating_point("n", 2.0, 1.0, 1e-5)


def test_garbled_operating_point_fails(monkeypatch):
    monkeypatch.setattr(mismatch, "_ngspice", lambda deck: "gm = 1e-4\nids = nothing\n")
    with pytest.raises(KitError, match="printed no operating point"):
        mismatch.operating_point("n", 2.0, 1.0, 1e-5)


def test_operating_point_off_its_current_fails(monkeypatch):
    printed = "gm = 6e-05\nids = 2e-05\nv1 = 1.0\nv2 = 1.0\nv3 = 1.0\n"
    monkeypatch.setattr(mismatch, "_ngspice", lambda deck: printed)
    with pytest.raises(KitError, match="did not reach"):
        mismatch.operating_point("n", 2.0, 1.0, 1e-5)
