"""Correction tests"""

import pytest

from waimon.correction import (
    I_HIGH_A,
    I_LOW_A,
    RATIO_NOMINAL,
    RATIO_TOLERANCE,
    CalibrationError,
    calibrate,
    correct,
)

VREF = 1.2
RT = 50e3
OFFSET = 3e-3


def readings(rt=RT, offset=OFFSET, i_low=I_LOW_A, i_high=I_HIGH_A):
    base = VREF + offset
    return base, base + i_low * rt, base + i_high * rt


# Known answers
def test_known_channel_gives_offset_and_transimpedance():
    calibration = calibrate(*readings(), vref=VREF)
    assert calibration.rt_ohm == pytest.approx(RT, rel=1e-9)
    assert calibration.intercept_v == pytest.approx(VREF + OFFSET, abs=1e-12)
    assert calibration.offset_v == pytest.approx(OFFSET, abs=1e-12)
    assert calibration.zero_v == pytest.approx(VREF + OFFSET, abs=1e-12)


def test_offset_needs_vref():
    assert calibrate(*readings()).offset_v is None


def test_negative_offset_keeps_its_sign():
    calibration = calibrate(*readings(offset=-4e-3), vref=VREF)
    assert calibration.offset_v == pytest.approx(-4e-3, abs=1e-12)


@pytest.mark.parametrize("iph", [5e-9, 20e-9, 200e-9, 2e-6, 20e-6])
def test_correction_returns_the_photocurrent(iph):
    calibration = calibrate(*readings(rt=47e3), vref=VREF)
    reading = VREF + OFFSET + iph * 47e3
    assert correct(calibration, reading) == pytest.approx(iph, rel=1e-9)


def test_intercept_comes_from_the_fit_not_test_zero():
    zero, low, high = readings()
    calibration = calibrate(zero - 0.1e-3, low, high, vref=VREF)
    assert calibration.intercept_v == pytest.approx(VREF + OFFSET, abs=1e-12)
    assert calibration.offset_v == pytest.approx(OFFSET - 0.1e-3, abs=1e-12)


# Order of the readings
def test_tm0_tm1_crossed_is_refused():
    zero, low, high = readings()
    with pytest.raises(CalibrationError, match="do not rise"):
        calibrate(zero, high, low, vref=VREF)


def test_iref_missing_is_refused():
    level = VREF + OFFSET
    with pytest.raises(CalibrationError, match="do not rise"):
        calibrate(level, level, level, vref=VREF)


def test_zero_above_low_is_refused():
    zero, low, high = readings()
    with pytest.raises(CalibrationError, match="do not rise"):
        calibrate(low + 1e-3, low, high)


# Transimpedance window
def test_iref_at_half_is_refused():
    zero, low, high = readings(i_low=I_LOW_A / 2, i_high=I_HIGH_A / 2)
    with pytest.raises(CalibrationError, match="25.00 kOhm"):
        calibrate(zero, low, high, vref=VREF)


@pytest.mark.parametrize("rt", [43.5e3, 56.5e3, 100e3])
def test_transimpedance_outside_the_row_is_refused(rt):
    with pytest.raises(CalibrationError, match="transimpedance"):
        calibrate(*readings(rt=rt))


@pytest.mark.parametrize("rt", [44.5e3, 55.5e3])
def test_transimpedance_inside_the_row_is_accepted(rt):
    assert calibrate(*readings(rt=rt)).rt_ohm == pytest.approx(rt, rel=1e-9)


# Ratio window
def test_ratio_nominal_and_window():
    assert RATIO_NOMINAL == pytest.approx(0.0100, rel=1e-12)
    assert 0.0103 < RATIO_NOMINAL * (1 + RATIO_TOLERANCE) < 0.0110
    assert 0.0090 < RATIO_NOMINAL * (1 - RATIO_TOLERANCE) < 0.0097


@pytest.mark.parametrize("e1, e2", [(0.02, -0.01), (-0.02, 0.01)])
def test_injector_extremes_are_accepted(e1, e2):
    zero, low, high = readings(i_low=I_LOW_A * (1 + e1), i_high=I_HIGH_A * (1 + e2))
    ratio = (low - zero) / (high - zero)
    assert ratio == pytest.approx(0.01 * (1 + e1) / (1 + e2), rel=1e-9)
    expected = RT * (I_HIGH_A * (1 + e2) - I_LOW_A * (1 + e1)) / (I_HIGH_A - I_LOW_A)
    assert calibrate(zero, low, high, vref=VREF).rt_ohm == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("e1, e2, noise", [(0.02, -0.01, 250e-6), (-0.02, 0.01, -250e-6)])
def test_injector_extremes_with_three_sigma_noise_are_accepted(e1, e2, noise):
    zero, low, high = readings(i_low=I_LOW_A * (1 + e1), i_high=I_HIGH_A * (1 + e2))
    calibrate(zero, low + noise, high)


@pytest.mark.parametrize("low_scale", [1.5, 0.5, 1.12, 0.88])
def test_ratio_far_off_is_refused(low_scale):
    zero, low, high = readings(i_low=I_LOW_A * low_scale)
    with pytest.raises(CalibrationError, match="ratio"):
        calibrate(zero, low, high)


# Bad inputs
@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -float("inf"), "1.2", True, [1.2]])
@pytest.mark.parametrize("position", [0, 1, 2])
def test_bad_reading_is_refused(bad, position):
    values = list(readings())
    values[position] = bad
    with pytest.raises(CalibrationError):
        calibrate(*values)


@pytest.mark.parametrize("bad", [float("nan"), "1.2"])
def test_bad_vref_is_refused(bad):
    with pytest.raises(CalibrationError, match="VREF"):
        calibrate(*readings(), vref=bad)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "1.3"])
def test_bad_later_reading_is_refused(bad):
    calibration = calibrate(*readings())
    with pytest.raises(CalibrationError):
        correct(calibration, bad)


def test_refusal_is_a_value_error():
    assert issubclass(CalibrationError, ValueError)
