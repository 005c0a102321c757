"""Correction tests"""

import math

import pytest

from waimon.correction import (
    IREF_TOLERANCE,
    LOG_SLOPE_MAX_V,
    LOG_SLOPE_MIN_V,
    RATIO_NOMINAL,
    RATIO_TOLERANCE,
    RT_WINDOW_MAX_OHM,
    RT_WINDOW_MIN_OHM,
    CalibrationError,
    OutOfRangeError,
    calibrate,
    calibrate_log,
    calibrate_three_point,
    correct,
    correct_log,
)

VREF = 1.2
RT = 50e3
OFFSET = 3e-3
BAD_READINGS = [None, float("nan"), float("inf"), -float("inf"), "1.2", True, [1.2]]
LINEAR_FITS = [calibrate, calibrate_three_point]

# Log range at typical: 59.5 mV per decade, 1.60 V at 10 nA
LOG_SLOPE = 0.0595
LOG_AT_10N = 1.60


def readings(rt=RT, offset=OFFSET, i_low=100e-9, i_high=10e-6):
    base = VREF + offset
    return base, base + i_low * rt, base + i_high * rt


def log_level(current, slope=LOG_SLOPE):
    return LOG_AT_10N + slope * math.log10(current / 10e-9)


# Two-point fit
def test_known_channel_gives_offset_and_transimpedance():
    print("correction: two-point fit of a 50 kOhm channel with 3 mV of offset")
    calibration = calibrate(*readings(), vref=VREF)
    assert calibration.rt_ohm == pytest.approx(RT, rel=1e-9)
    assert calibration.intercept_v == pytest.approx(VREF + OFFSET, abs=1e-12)
    assert calibration.offset_v == pytest.approx(OFFSET, abs=1e-12)
    assert calibration.zero_v == pytest.approx(VREF + OFFSET, abs=1e-12)


def test_offset_needs_vref():
    print("correction: no offset without VREF")
    assert calibrate(*readings()).offset_v is None
    assert calibrate_three_point(*readings()).offset_v is None


def test_negative_offset_keeps_its_sign():
    print("correction: a negative offset stays negative")
    calibration = calibrate(*readings(offset=-4e-3), vref=VREF)
    assert calibration.offset_v == pytest.approx(-4e-3, abs=1e-12)


@pytest.mark.parametrize("iph", [5e-9, 20e-9, 200e-9, 2e-6, 20e-6])
def test_correction_returns_the_photocurrent(iph):
    print(f"correction: {iph:g} A read back through the two-point fit")
    calibration = calibrate(*readings(rt=47e3), vref=VREF)
    reading = VREF + OFFSET + iph * 47e3
    assert correct(calibration, reading) == pytest.approx(iph, rel=1e-9)


def test_intercept_comes_from_the_fit_not_test_zero():
    print("correction: the two-point intercept ignores test zero")
    zero, low, high = readings()
    calibration = calibrate(zero - 0.1e-3, low, high, vref=VREF)
    assert calibration.intercept_v == pytest.approx(VREF + OFFSET, abs=1e-12)
    assert calibration.offset_v == pytest.approx(OFFSET - 0.1e-3, abs=1e-12)


def test_two_point_carries_the_low_injector_error_to_5n():
    print("correction: a 100 nA injector 5 % high puts 5 nA 101 % low in the two-point fit")
    calibration = calibrate(*readings(i_low=105e-9))
    assert calibration.intercept_v == pytest.approx(1.2032525253, abs=1e-9)
    assert correct(calibration, VREF + OFFSET + 5e-9 * RT) / 5e-9 - 1 == pytest.approx(-1.0101061, abs=1e-6)


# Three-point fit
def test_three_point_known_channel():
    print("correction: three-point fit of a 47 kOhm channel with 3 mV of offset")
    calibration = calibrate_three_point(*readings(rt=47e3), vref=VREF)
    assert calibration.rt_ohm == pytest.approx(47e3, rel=1e-9)
    assert calibration.intercept_v == pytest.approx(1.203, abs=1e-12)
    assert calibration.zero_v == pytest.approx(1.203, abs=1e-12)
    assert calibration.offset_v == pytest.approx(3e-3, abs=1e-12)


def test_three_point_intercept_is_test_zero():
    print("correction: the three-point intercept follows test zero, not test low")
    zero, low, high = readings()
    calibration = calibrate_three_point(zero - 0.1e-3, low, high, vref=VREF)
    assert calibration.intercept_v == pytest.approx(1.2029, abs=1e-12)
    assert calibration.rt_ohm == pytest.approx(50010.0, rel=1e-9)
    assert calibration.offset_v == pytest.approx(2.9e-3, abs=1e-12)


def test_three_point_ignores_the_low_injector_error():
    print("correction: a 100 nA injector 5 % high leaves the three-point 5 nA reading exact")
    calibration = calibrate_three_point(*readings(i_low=105e-9))
    assert calibration.intercept_v == pytest.approx(1.203, abs=1e-12)
    assert correct(calibration, VREF + OFFSET + 5e-9 * RT) == pytest.approx(5e-9, rel=1e-9)


@pytest.mark.parametrize("e2, expected", [(0.01, 4.950495e-9), (-0.01, 5.050505e-9)])
def test_three_point_scales_with_the_high_injector_error(e2, expected):
    print(f"correction: a 10 uA injector off by {e2:+.0%} scales the three-point reading")
    calibration = calibrate_three_point(*readings(i_high=10e-6 * (1 + e2)))
    assert correct(calibration, VREF + OFFSET + 5e-9 * RT) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("iph", [5e-9, 200e-9, 20e-6])
def test_three_point_returns_the_photocurrent(iph):
    print(f"correction: {iph:g} A read back through the three-point fit")
    calibration = calibrate_three_point(*readings(rt=53e3, offset=-2e-3), vref=VREF)
    assert correct(calibration, VREF - 2e-3 + iph * 53e3) == pytest.approx(iph, rel=1e-9)


# Order of the readings
@pytest.mark.parametrize("fit", LINEAR_FITS)
def test_tm0_tm1_crossed_is_refused(fit):
    print(f"correction: {fit.__name__} refuses test low and high swapped")
    zero, low, high = readings()
    with pytest.raises(CalibrationError, match="do not rise"):
        fit(zero, high, low, vref=VREF)


@pytest.mark.parametrize("fit", LINEAR_FITS)
def test_iref_missing_is_refused(fit):
    print(f"correction: {fit.__name__} refuses three equal readings")
    level = VREF + OFFSET
    with pytest.raises(CalibrationError, match="do not rise"):
        fit(level, level, level, vref=VREF)


@pytest.mark.parametrize("fit", LINEAR_FITS)
def test_zero_above_low_is_refused(fit):
    print(f"correction: {fit.__name__} refuses test zero above test low")
    zero, low, high = readings()
    with pytest.raises(CalibrationError, match="do not rise"):
        fit(low + 1e-3, low, high)


# Transimpedance window
def test_window_is_the_row_widened_by_the_iref_tolerance():
    print("correction: 44 to 56 kOhm widened by 2 % is 43.12 to 57.12 kOhm")
    assert IREF_TOLERANCE == pytest.approx(0.02, abs=1e-12)
    assert RT_WINDOW_MIN_OHM == pytest.approx(43120.0, abs=1e-6)
    assert RT_WINDOW_MAX_OHM == pytest.approx(57120.0, abs=1e-6)


@pytest.mark.parametrize("fit", LINEAR_FITS)
def test_iref_at_half_is_refused(fit):
    print(f"correction: {fit.__name__} refuses IREF at half as 25 kOhm")
    zero, low, high = readings(i_low=50e-9, i_high=5e-6)
    with pytest.raises(CalibrationError, match="25.00 kOhm"):
        fit(zero, low, high, vref=VREF)


@pytest.mark.parametrize("fit", LINEAR_FITS)
@pytest.mark.parametrize("rt", [43.0e3, 43.1e3, 57.15e3, 57.3e3, 100e3])
def test_transimpedance_outside_the_window_is_refused(fit, rt):
    print(f"correction: {fit.__name__} refuses {rt / 1e3:g} kOhm")
    with pytest.raises(CalibrationError, match="43.12 to 57.12 kOhm"):
        fit(*readings(rt=rt))


@pytest.mark.parametrize("fit", LINEAR_FITS)
@pytest.mark.parametrize("rt", [43.14e3, 43.5e3, 56.5e3, 57.1e3])
def test_transimpedance_inside_the_window_is_accepted(fit, rt):
    print(f"correction: {fit.__name__} accepts {rt / 1e3:g} kOhm")
    assert fit(*readings(rt=rt)).rt_ohm == pytest.approx(rt, rel=1e-9)


@pytest.mark.parametrize("fit", LINEAR_FITS)
def test_good_part_with_iref_2_percent_high_is_accepted(fit):
    print(f"correction: {fit.__name__} accepts 55.53 kOhm read with IREF 2 % high as 56.64 kOhm")
    calibration = fit(*readings(rt=55.53e3, i_low=102e-9, i_high=10.2e-6))
    assert calibration.rt_ohm == pytest.approx(56640.6, rel=1e-6)


@pytest.mark.parametrize("fit", LINEAR_FITS)
def test_good_part_with_iref_2_percent_low_is_accepted(fit):
    print(f"correction: {fit.__name__} accepts 44.1 kOhm read with IREF 2 % low as 43.22 kOhm")
    calibration = fit(*readings(rt=44.1e3, i_low=98e-9, i_high=9.8e-6))
    assert calibration.rt_ohm == pytest.approx(43218.0, rel=1e-6)


@pytest.mark.parametrize("fit", LINEAR_FITS)
def test_part_beyond_the_row_with_iref_2_percent_high_is_refused(fit):
    print(f"correction: {fit.__name__} refuses 56.1 kOhm read with IREF 2 % high as 57.22 kOhm")
    with pytest.raises(CalibrationError, match="57.22 kOhm"):
        fit(*readings(rt=56.1e3, i_low=102e-9, i_high=10.2e-6))


# Ratio window
def test_ratio_nominal_and_window():
    print("correction: ratio 0.0100 within 8.12 %")
    assert RATIO_NOMINAL == pytest.approx(0.0100, rel=1e-12)
    assert RATIO_TOLERANCE == pytest.approx(0.08121, abs=1e-5)


@pytest.mark.parametrize("e1, e2, expected", [(0.02, -0.01, 49484.848), (-0.02, 0.01, 50515.152)])
def test_injector_extremes_are_accepted(e1, e2, expected):
    print(f"correction: injectors at {e1:+.0%} and {e2:+.0%} accepted by both fits")
    zero, low, high = readings(i_low=100e-9 * (1 + e1), i_high=10e-6 * (1 + e2))
    assert calibrate(zero, low, high, vref=VREF).rt_ohm == pytest.approx(expected, rel=1e-7)
    assert calibrate_three_point(zero, low, high).rt_ohm == pytest.approx(50e3 * (1 + e2), rel=1e-9)


@pytest.mark.parametrize("fit", LINEAR_FITS)
@pytest.mark.parametrize("e1, e2, noise", [(0.02, -0.01, 250e-6), (-0.02, 0.01, -250e-6)])
def test_injector_extremes_with_three_sigma_noise_are_accepted(fit, e1, e2, noise):
    print(f"correction: {fit.__name__} accepts the injector extremes with {noise * 1e6:+.0f} uV on test low")
    zero, low, high = readings(i_low=100e-9 * (1 + e1), i_high=10e-6 * (1 + e2))
    fit(zero, low + noise, high)


@pytest.mark.parametrize("fit", LINEAR_FITS)
@pytest.mark.parametrize("low_scale", [1.5, 0.5, 1.09, 0.91])
def test_ratio_far_off_is_refused(fit, low_scale):
    print(f"correction: {fit.__name__} refuses the 100 nA injector at {low_scale} of nominal")
    zero, low, high = readings(i_low=100e-9 * low_scale)
    with pytest.raises(CalibrationError, match="ratio"):
        fit(zero, low, high)


@pytest.mark.parametrize("fit", LINEAR_FITS)
@pytest.mark.parametrize("low_scale", [1.075, 0.925])
def test_ratio_inside_the_window_is_accepted(fit, low_scale):
    print(f"correction: {fit.__name__} accepts the 100 nA injector at {low_scale} of nominal")
    fit(*readings(i_low=100e-9 * low_scale))


# Log fit
def test_log_window_known_values():
    print("correction: log slope window 41.64 to 78.17 mV per decade")
    assert LOG_SLOPE_MIN_V == pytest.approx(0.9 * 0.0462620, abs=1e-6)
    assert LOG_SLOPE_MAX_V == pytest.approx(1.1 * 0.0710646, abs=1e-6)


def test_log_fit_known_line():
    print("correction: 59.5 mV per decade through 1.60 V at 10 nA")
    calibration = calibrate_log(LOG_AT_10N, LOG_AT_10N + LOG_SLOPE)
    assert calibration.slope_v == pytest.approx(0.0595, rel=1e-9)
    assert calibration.intercept_v == pytest.approx(2.076, abs=1e-9)


@pytest.mark.parametrize("current", [20e-12, 500e-12, 1e-9, 10e-9, 37e-9, 100e-9])
def test_log_correction_returns_the_photocurrent(current):
    print(f"correction: {current:g} A read back through the log fit")
    calibration = calibrate_log(log_level(10e-9), log_level(100e-9))
    assert correct_log(calibration, log_level(current)) == pytest.approx(current, rel=1e-9)


def test_log_correction_known_reading():
    print("correction: 1.522589 V reads 500 pA on the typical line")
    calibration = calibrate_log(1.60, 1.6595)
    assert correct_log(calibration, 1.5225887) == pytest.approx(500e-12, rel=1e-5)


@pytest.mark.parametrize("slope", [0.0463, 0.0595, 0.0715, 0.0417, 0.0781])
def test_log_slope_inside_the_window_is_accepted(slope):
    print(f"correction: log slope {slope * 1e3:.1f} mV per decade accepted")
    assert calibrate_log(1.60, 1.60 + slope).slope_v == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("slope", [0.0045, 0.0415, 0.0783, 0.12])
def test_log_slope_outside_the_window_is_refused(slope):
    print(f"correction: log slope {slope * 1e3:.1f} mV per decade refused")
    with pytest.raises(CalibrationError, match="41.6 to 78.2 mV"):
        calibrate_log(1.60, 1.60 + slope)


def test_log_readings_swapped_are_refused():
    print("correction: log readings that fall are refused")
    with pytest.raises(CalibrationError, match="fall instead of rising"):
        calibrate_log(1.6595, 1.60)


def test_log_readings_equal_are_refused():
    print("correction: equal log readings, as with no reference current, are refused")
    with pytest.raises(CalibrationError, match="fall instead of rising"):
        calibrate_log(2.9, 2.9)


# Range of later readings
def test_linear_reading_below_the_21_ua_level_is_corrected():
    print("correction: 20.9 uA is read, as 1.203 V + 20.9 uA at 50 kOhm")
    calibration = calibrate(*readings())
    assert correct(calibration, 2.248) == pytest.approx(20.9e-6, rel=1e-9)


def test_linear_reading_above_the_21_ua_level_is_refused():
    print("correction: 21.1 uA is refused as beyond the linear range")
    calibration = calibrate(*readings())
    with pytest.raises(OutOfRangeError, match="2.2530 V"):
        correct(calibration, 2.258)


def test_linear_level_follows_the_calibration():
    print("correction: at 57 kOhm the 21 uA level is 2.4 V")
    calibration = calibrate_three_point(*readings(rt=57e3))
    assert correct(calibration, 2.39) == pytest.approx(20.824561e-6, rel=1e-6)
    with pytest.raises(OutOfRangeError, match="2.4000 V"):
        correct(calibration, 2.41)


@pytest.mark.parametrize("v_out", [2.6, 3.0, 3.4, 0.95, 0.0])
def test_linear_reading_near_a_rail_is_refused(v_out):
    print(f"correction: OUT at {v_out} V refused as near a rail")
    calibration = calibrate(*readings(rt=57e3))
    with pytest.raises(OutOfRangeError, match="near a rail"):
        correct(calibration, v_out)


def test_linear_reading_at_the_floor_is_corrected():
    print("correction: OUT at 1.05 V is read as a negative current, not refused")
    calibration = calibrate(*readings())
    assert correct(calibration, 1.05) == pytest.approx(-3.06e-6, rel=1e-9)


def test_log_reading_below_the_115_na_level_is_corrected():
    print("correction: 110 nA is read in the log range")
    calibration = calibrate_log(log_level(10e-9), log_level(100e-9))
    assert correct_log(calibration, log_level(110e-9)) == pytest.approx(110e-9, rel=1e-9)


@pytest.mark.parametrize("current", [120e-9, 1e-6])
def test_log_reading_above_the_115_na_level_is_refused(current):
    print(f"correction: {current:g} A is refused as beyond the log range")
    calibration = calibrate_log(log_level(10e-9), log_level(100e-9))
    with pytest.raises(OutOfRangeError, match="1.6631 V"):
        correct_log(calibration, log_level(current))


@pytest.mark.parametrize("v_out", [0.95, 2.55, 3.3])
def test_log_reading_near_a_rail_is_refused(v_out):
    print(f"correction: log OUT at {v_out} V refused as near a rail")
    calibration = calibrate_log(1.90, 1.90 + 0.0780)
    with pytest.raises(OutOfRangeError, match="near a rail"):
        correct_log(calibration, v_out)


def test_out_of_range_is_a_calibration_error():
    print("correction: an out-of-range reading is a refusal like the others")
    assert issubclass(OutOfRangeError, CalibrationError)


# Bad inputs
@pytest.mark.parametrize("fit", LINEAR_FITS)
@pytest.mark.parametrize("bad", BAD_READINGS)
@pytest.mark.parametrize("position", [0, 1, 2])
def test_bad_reading_is_refused(fit, bad, position):
    values = list(readings())
    values[position] = bad
    with pytest.raises(CalibrationError, match="reading"):
        fit(*values)


@pytest.mark.parametrize("fit", LINEAR_FITS)
@pytest.mark.parametrize("bad", [float("nan"), "1.2"])
def test_bad_vref_is_refused(fit, bad):
    with pytest.raises(CalibrationError, match="VREF"):
        fit(*readings(), vref=bad)


@pytest.mark.parametrize("bad", BAD_READINGS)
@pytest.mark.parametrize("position", [0, 1])
def test_bad_log_reading_is_refused(bad, position):
    values = [1.60, 1.6595]
    values[position] = bad
    with pytest.raises(CalibrationError, match="log test"):
        calibrate_log(*values)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "1.3"])
def test_bad_later_reading_is_refused(bad):
    print(f"correction: later reading {bad!r} refused in both ranges")
    with pytest.raises(CalibrationError, match="output reading"):
        correct(calibrate(*readings()), bad)
    with pytest.raises(CalibrationError, match="output reading"):
        correct_log(calibrate_log(1.60, 1.6595), bad)


def test_missing_readings_are_refused():
    print("correction: a fit called with a reading left out fails")
    with pytest.raises(TypeError):
        calibrate_three_point(1.203, 1.208)
    with pytest.raises(TypeError):
        calibrate_log(1.60)


def test_refusal_is_a_value_error():
    assert issubclass(CalibrationError, ValueError)
