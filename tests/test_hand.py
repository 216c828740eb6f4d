import math
from pathlib import Path

import pytest

from ganlay import hand
from ganlay.errors import KitError, ParameterError

CASES = Path(__file__).parent / "cases"
MODEL = hand.RhighModel(narrowing=0.08, head=80.0, tc1=-2300e-6, tc2=2.1e-6)


# kit data
def test_sheet_resistance_of_each_corner():
    assert hand.sheet_resistance("typ") == 1360
    assert hand.sheet_resistance("bcs") < hand.sheet_resistance("typ") < hand.sheet_resistance("wcs")


def test_rhigh_model_from_the_kit():
    model = hand.rhigh_model()
    assert model.narrowing == pytest.approx(0.08)
    assert model.head == pytest.approx(80.0)
    assert model.tc1 == pytest.approx(-2300e-6)


def test_unknown_resistor_corner_fails():
    with pytest.raises(KitError, match="res_nokit"):
        hand.sheet_resistance("nokit")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(KitError, match="not found"):
        hand.rhigh_model(tmp_path / "resistors_mod.lib")


def test_garbled_model_file_fails():
    with pytest.raises(KitError, match="no number"):
        hand.sheet_resistance("typ", CASES / "garbled_cornerRES.lib")


def test_negative_sheet_resistance_fails():
    with pytest.raises(KitError, match="not positive"):
        hand.sheet_resistance("typ", CASES / "negative_cornerRES.lib")


# resistance
def test_rhigh_resistance_by_hand():
    # 1360 * 6 / 0.92 + 2 * 80 / 1
    assert hand.rhigh_resistance(1.0, 6.0, 1360, MODEL) == pytest.approx(9029.57, abs=0.01)


def test_rhigh_resistance_falls_with_temperature():
    delta = 125 - 27
    factor = 1 - 2300e-6 * delta + 2.1e-6 * delta ** 2
    cold = hand.rhigh_resistance(1.0, 6.0, 1360, MODEL)
    assert hand.rhigh_resistance(1.0, 6.0, 1360, MODEL, temp=125) == pytest.approx(cold * factor)


def test_width_just_past_the_narrowing_fails():
    hand.rhigh_resistance(0.085, 1.0, 1360, MODEL)
    with pytest.raises(ParameterError, match="narrowing"):
        hand.rhigh_resistance(0.08, 1.0, 1360, MODEL)


@pytest.mark.parametrize("arguments", [dict(l=0), dict(l=-1.0), dict(sheet=0), dict(temp=-273.15)])
def test_bad_resistor_arguments_fail(arguments):
    values = dict(w=1.0, l=6.0, sheet=1360, model=MODEL) | arguments
    with pytest.raises(ParameterError):
        hand.rhigh_resistance(**values)


# extremes
def test_extremes_in_both_orders():
    assert hand.extremes([2.0, 1.0]) == (1.0, 2.0)
    assert hand.extremes([1.0, 2.0]) == (1.0, 2.0)


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_extremes_of_nothing_or_nan_fail(values):
    with pytest.raises(ValueError):
        hand.extremes(values)


# segment bands
def test_band_at_tt_is_the_sizing_rule():
    (r_low, r_high), (s_low, s_high) = hand.segment_band(9000.0, 9000.0, (1.0, 1.0))
    assert (s_low, s_high) == pytest.approx((0.45, 0.55))
    assert (r_low, r_high) == pytest.approx((9000 / 0.55, 9000 / 0.45))


def test_band_takes_the_spread_in_either_order():
    assert hand.segment_band(9000.0, 8000.0, (1.0, 2.5)) == hand.segment_band(9000.0, 8000.0, (2.5, 1.0))


def test_band_at_a_slow_corner():
    (r_low, r_high), (s_low, s_high) = hand.segment_band(1000.0, 1000.0, (1.0, 2.5))
    assert r_high == pytest.approx(1000 + 2.5 * 1000 * 0.55 / 0.45)
    assert s_low == pytest.approx(0.45)
    assert s_high == pytest.approx(2.5 * 0.55 / 0.45 / (1 + 2.5 * 0.55 / 0.45))


def test_tolerance_just_past_its_limit_fails():
    hand.segment_band(1000.0, 1000.0, (1.0, 1.0), tolerance=0.499)
    with pytest.raises(ParameterError, match="tolerance"):
        hand.segment_band(1000.0, 1000.0, (1.0, 1.0), tolerance=0.5)


@pytest.mark.parametrize("arguments", [(0.0, 1000.0, (1.0, 1.0)), (1000.0, -1.0, (1.0, 1.0)), (1000.0, 1000.0, (0.0, 1.0))])
def test_bad_band_arguments_fail(arguments):
    with pytest.raises(ParameterError):
        hand.segment_band(*arguments)


def test_outward_rounding():
    assert hand.outward(16.4137, 20.0613, 0.01) == (16.41, 20.07)
    assert hand.outward(0.45, 0.55, 0.001) == (0.45, 0.55)


def test_outward_of_a_reversed_band_fails():
    with pytest.raises(ParameterError, match="least exceeds greatest"):
        hand.outward(2.0, 1.0, 0.01)
