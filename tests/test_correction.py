"""Correction tests"""

import math
import os
import re
from pathlib import Path

import pytest

from waimon.constants import RF_SWITCH_OHM, RPPD_TC1, RPPD_TC2, RPPD_TNOM_C, RS_SEGMENTS, rppd_ratio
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
    calibrate_zero_high,
    correct,
    correct_log,
    log_current,
    log_state,
    source_resistance,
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


def log_fit(v_low, v_high, temp_c=27.0, vref=VREF, rs_ohm=0.0):
    return calibrate_log(v_low, v_high, temp_c, vref, rs_ohm)


# Log range over temperature: 0.4 V of fixed intercept, 59.5 mV per decade
# at 27 C and a 250 kOhm source resistor
FIXED = 0.4
RS = 250e3


def law(current, temp_c, fixed=FIXED, rs_ohm=RS, slope=LOG_SLOPE, cal_c=27.0):
    ratio = rppd_ratio(temp_c, cal_c)
    slope_t = slope * (temp_c + 273.15) / (cal_c + 273.15)
    return VREF + fixed + slope_t * math.log10(current * ratio / 10e-9) + current * rs_ohm * ratio


def law_fit(fixed=FIXED, rs_ohm=RS, cal_c=27.0):
    return calibrate_log(
        law(10e-9, cal_c, fixed, rs_ohm, cal_c=cal_c), law(100e-9, cal_c, fixed, rs_ohm, cal_c=cal_c), cal_c, VREF, rs_ohm
    )


def field_pair(temp_c, fixed=FIXED, rs_ohm=RS):
    return law(10e-9, temp_c, fixed, rs_ohm), law(100e-9, temp_c, fixed, rs_ohm)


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
    calibration = log_fit(LOG_AT_10N, LOG_AT_10N + LOG_SLOPE)
    assert calibration.slope_v == pytest.approx(0.0595, rel=1e-9)
    assert calibration.intercept_v == pytest.approx(2.076, abs=1e-9)
    assert calibration.fixed_v == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("current", [20e-12, 500e-12, 1e-9, 10e-9, 37e-9, 100e-9])
def test_log_correction_returns_the_photocurrent(current):
    print(f"correction: {current:g} A read back through the log fit")
    calibration = log_fit(log_level(10e-9), log_level(100e-9))
    assert correct_log(calibration, log_level(current), temp_c=27.0) == pytest.approx(current, rel=1e-9)


def test_log_correction_known_reading():
    print("correction: 1.522589 V reads 500 pA on the typical line")
    calibration = log_fit(1.60, 1.6595)
    assert correct_log(calibration, 1.5225887, temp_c=27.0) == pytest.approx(500e-12, rel=1e-5)


@pytest.mark.parametrize("slope", [0.0463, 0.0595, 0.0715, 0.0417, 0.0781])
def test_log_slope_inside_the_window_is_accepted(slope):
    print(f"correction: log slope {slope * 1e3:.1f} mV per decade accepted")
    assert log_fit(1.60, 1.60 + slope).slope_v == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("slope", [0.0045, 0.0415, 0.0783, 0.12])
def test_log_slope_outside_the_window_is_refused(slope):
    print(f"correction: log slope {slope * 1e3:.1f} mV per decade refused")
    with pytest.raises(CalibrationError, match="41.6 to 78.2 mV"):
        log_fit(1.60, 1.60 + slope)


def test_log_readings_swapped_are_refused():
    print("correction: log readings that fall are refused")
    with pytest.raises(CalibrationError, match="fall instead of rising"):
        log_fit(1.6595, 1.60)


def test_log_readings_equal_are_refused():
    print("correction: equal log readings, as with no reference current, are refused")
    with pytest.raises(CalibrationError, match="fall instead of rising"):
        log_fit(2.9, 2.9)


# Log range over temperature
def test_rppd_coefficients_are_the_kit_values():
    print("correction: rppd at 170 ppm/K and 0.4 ppm/K2, 1.0112056 at 85 C and 0.9904056 at -40 C")
    assert RPPD_TC1 == pytest.approx(170e-6, rel=1e-12)
    assert RPPD_TC2 == pytest.approx(0.4e-6, rel=1e-12)
    assert rppd_ratio(85.0, 27.0) == pytest.approx(1.0112056, rel=1e-12)
    assert rppd_ratio(-40.0, 27.0) == pytest.approx(0.9904056, rel=1e-12)
    assert rppd_ratio(85.0, -40.0) == pytest.approx(1.0112056 / 0.9904056, rel=1e-12)


def test_log_fit_removes_i_rs():
    print("correction: 1.6025 V and 1.6845 V with 250 kOhm give 59.5 mV per decade and 0.4 V fixed")
    calibration = calibrate_log(1.6025, 1.6845, 27.0, VREF, RS)
    assert calibration.slope_v == pytest.approx(0.0595, rel=1e-9)
    assert calibration.fixed_v == pytest.approx(0.4, abs=1e-12)
    assert calibration.intercept_v == pytest.approx(2.076, abs=1e-12)
    assert calibration.rs_ohm == RS
    assert calibration.temp_c == 27.0
    assert calibration.vref_v == VREF


def test_log_fit_without_rs_reads_i_rs_as_slope():
    print("correction: the same readings without Rs read 82 mV per decade, outside the window")
    with pytest.raises(CalibrationError, match="82.00 mV per decade"):
        calibrate_log(1.6025, 1.6845, 27.0, VREF, 0.0)


def test_fixed_part_follows_vref():
    print("correction: the fixed part is taken against the VREF applied")
    assert calibrate_log(1.6025, 1.6845, 27.0, 1.19, RS).fixed_v == pytest.approx(0.41, abs=1e-12)


@pytest.mark.parametrize("temp_c", [-40.0, 0.0, 27.0, 60.0, 85.0])
@pytest.mark.parametrize("current", [20e-12, 100e-12, 1e-9, 10e-9, 100e-9])
def test_law_read_back_with_the_die_temperature(temp_c, current):
    print(f"correction: {current:g} A at {temp_c:g} C read back with the die temperature")
    calibration = law_fit()
    assert correct_log(calibration, law(current, temp_c), temp_c=temp_c) == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("temp_c", [-40.0, 0.0, 27.0, 60.0, 85.0])
@pytest.mark.parametrize("current", [20e-12, 100e-12, 1e-9, 10e-9, 100e-9])
def test_law_read_back_with_a_field_pair(temp_c, current):
    print(f"correction: {current:g} A at {temp_c:g} C read back with a field pair")
    calibration = law_fit()
    assert correct_log(calibration, law(current, temp_c), field=field_pair(temp_c)) == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("temp_c, v_out, expected", [
    (85.0, 1.55, 1.92336927358e-9),
    (-40.0, 1.55, 8.27808294446e-10),
    (-40.0, 1.70, 1.73379847432e-7),
])
def test_known_readings_over_temperature(temp_c, v_out, expected):
    print(f"correction: {v_out} V at {temp_c:g} C reads {expected:.6g} A")
    assert log_current(law_fit(), v_out, temp_c=temp_c) == pytest.approx(expected, rel=1e-9)


def test_intercept_current_follows_r1():
    print("correction: OUT at VREF + C reads Iref(T), 9.889186 nA at 85 C and 10.096873 nA at -40 C")
    calibration = law_fit(rs_ohm=0.0)
    assert correct_log(calibration, 1.6, temp_c=85.0) == pytest.approx(9.88918574027e-9, rel=1e-10)
    assert correct_log(calibration, 1.6, temp_c=-40.0) == pytest.approx(10.0968734426e-9, rel=1e-10)


def test_slope_scales_in_kelvin():
    print("correction: at -40 C one decade below Iref is 46.218 mV below VREF + C")
    calibration = law_fit(rs_ohm=0.0)
    state = log_state(calibration, temp_c=-40.0)
    assert state.slope_v == pytest.approx(0.0462183075129, rel=1e-11)
    assert correct_log(calibration, 1.6 - 0.0462183075129, temp_c=-40.0) == pytest.approx(1.00968734426e-9, rel=1e-9)


def test_rs_follows_its_coefficient():
    print("correction: Rs at 85 C is 252.8014 kOhm")
    state = log_state(law_fit(), temp_c=85.0)
    assert state.rs_ohm == pytest.approx(252801.4, rel=1e-9)
    assert state.iref_a == pytest.approx(9.88918574027e-9, rel=1e-10)


@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_fixed_offset_is_not_scaled(offset):
    print(f"correction: {offset * 1e3:+.0f} mV of fixed offset stays fixed at -40 C and 85 C")
    calibration = law_fit(fixed=FIXED + offset)
    for temp_c in (-40.0, 85.0):
        v_out = law(20e-12, temp_c, fixed=FIXED + offset)
        assert correct_log(calibration, v_out, temp_c=temp_c) == pytest.approx(20e-12, rel=1e-9)


def test_wrong_die_temperature_costs_the_expected_error():
    print("correction: 1 K too warm at 27 C reads 20 pA 2.07 % high")
    calibration = law_fit(rs_ohm=0.0)
    read = correct_log(calibration, law(20e-12, 27.0, rs_ohm=0.0), temp_c=28.0)
    slope_ratio = 300.15 / 301.15
    expected = 10e-9 / rppd_ratio(28.0, 27.0) * (20e-12 / 10e-9) ** slope_ratio
    assert read == pytest.approx(expected, rel=1e-10)
    assert read / 20e-12 - 1 == pytest.approx(0.020677, abs=1e-6)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_field_pair_gives_the_temperature(temp_c):
    print(f"correction: a field pair at {temp_c:g} C gives that temperature, Rs removed")
    state = log_state(law_fit(), field=field_pair(temp_c))
    assert state.temp_c == pytest.approx(temp_c, abs=1e-7)
    assert state.rs_ohm == pytest.approx(RS * rppd_ratio(temp_c, 27.0), rel=1e-9)


def test_field_pair_known_slope():
    print("correction: a field pair 46.2183 mV apart without Rs reads -40 C")
    calibration = law_fit(rs_ohm=0.0)
    state = log_state(calibration, field=(1.6, 1.6 + 0.0462183075129))
    assert state.temp_c == pytest.approx(-40.0, abs=1e-8)


# Limits of the log range over temperature
def test_die_temperature_window_known_values():
    print("correction: 59.5 mV at 27 C allows die temperatures from -63.117 to 121.187 C")
    calibration = law_fit()
    for temp_c in (-63.11, 121.18):
        log_state(calibration, temp_c=temp_c)
    for temp_c in (-63.13, 121.20):
        with pytest.raises(CalibrationError, match="scales the calibrated slope"):
            log_state(calibration, temp_c=temp_c)


@pytest.mark.parametrize("temp_c", [-273.15, -273.16, -300.0])
def test_temperature_below_absolute_zero_is_refused(temp_c):
    print(f"correction: a die temperature of {temp_c} C is refused")
    with pytest.raises(CalibrationError, match="absolute zero"):
        correct_log(law_fit(), 1.5, temp_c=temp_c)
    with pytest.raises(CalibrationError, match="absolute zero"):
        calibrate_log(1.6025, 1.6845, temp_c, VREF, RS)


def test_temperature_just_above_absolute_zero_is_out_of_the_window():
    print("correction: a die temperature of -273 C is above absolute zero but far outside the window")
    with pytest.raises(CalibrationError, match="scales the calibrated slope"):
        correct_log(law_fit(), 1.5, temp_c=-273.0)


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_calibration_temperature_at_the_window_edge_is_accepted(temp_c):
    print(f"correction: calibration at {temp_c:g} C accepted")
    calibration = law_fit(cal_c=temp_c)
    assert calibration.temp_c == temp_c
    assert calibration.fixed_v == pytest.approx(FIXED, abs=1e-12)


@pytest.mark.parametrize("temp_c", [-40.1, 85.1])
def test_calibration_temperature_outside_the_window_is_refused(temp_c):
    print(f"correction: calibration at {temp_c:g} C refused")
    with pytest.raises(CalibrationError, match="calibration temperature"):
        calibrate_log(1.6025, 1.6845, temp_c, VREF, RS)


def test_reading_at_85_c_below_the_115_na_level_is_corrected():
    print("correction: 110 nA is read at 85 C")
    assert correct_log(law_fit(), law(110e-9, 85.0), temp_c=85.0) == pytest.approx(110e-9, rel=1e-9)


@pytest.mark.parametrize("current", [120e-9, 1e-6])
def test_reading_at_85_c_above_the_115_na_level_is_refused(current):
    print(f"correction: {current:g} A at 85 C refused at 1.7047 V")
    with pytest.raises(OutOfRangeError, match="1.7047 V, the level of 115 nA at 85.0 C"):
        correct_log(law_fit(), law(current, 85.0), temp_c=85.0)
    with pytest.raises(OutOfRangeError, match="at 85.0 C"):
        correct_log(law_fit(), law(current, 85.0), field=field_pair(85.0))


def test_log_current_keeps_a_reading_above_the_range():
    print("correction: log_current reads 1 uA at -40 C where correct_log refuses it")
    assert log_current(law_fit(), law(1e-6, -40.0), temp_c=-40.0) == pytest.approx(1e-6, rel=1e-9)


@pytest.mark.parametrize("v_out", [0.95, 2.55])
def test_reading_near_a_rail_is_refused_over_temperature(v_out):
    print(f"correction: OUT at {v_out} V refused at -40 C and by a field pair")
    with pytest.raises(OutOfRangeError, match="near a rail"):
        correct_log(law_fit(), v_out, temp_c=-40.0)
    with pytest.raises(OutOfRangeError, match="near a rail"):
        correct_log(law_fit(), v_out, field=field_pair(-40.0))


# Field pair limits
def test_field_pair_that_falls_is_refused():
    print("correction: a field pair that falls is refused")
    low, high = field_pair(85.0)
    with pytest.raises(CalibrationError, match="field pair falls"):
        correct_log(law_fit(), 1.5, field=(high, low))


def test_field_pair_that_is_flat_is_refused():
    print("correction: a flat field pair, as with no reference current, is refused")
    with pytest.raises(CalibrationError, match="field pair falls"):
        correct_log(law_fit(), 1.5, field=(2.9, 2.9))


@pytest.mark.parametrize("slope", [0.0415, 0.0783])
def test_field_pair_slope_outside_the_window_is_refused(slope):
    print(f"correction: a field pair {slope * 1e3:.1f} mV apart after Rs is refused")
    calibration = law_fit(rs_ohm=0.0)
    with pytest.raises(CalibrationError, match="field pair slope"):
        correct_log(calibration, 1.5, field=(1.6, 1.6 + slope))


@pytest.mark.parametrize("slope", [0.0417, 0.0781])
def test_field_pair_slope_inside_the_window_is_accepted(slope):
    print(f"correction: a field pair {slope * 1e3:.1f} mV apart is accepted")
    calibration = law_fit(rs_ohm=0.0)
    state = log_state(calibration, field=(1.6, 1.6 + slope))
    assert state.slope_v == pytest.approx(slope, rel=1e-9)
    assert state.temp_c == pytest.approx(300.15 * slope / 0.0595 - 273.15, abs=1e-6)


def test_field_pair_with_rs_uncounted_is_refused():
    print("correction: a field pair with 22.5 mV of I Rs left in reads outside the window")
    calibration = law_fit(rs_ohm=0.0)
    with pytest.raises(CalibrationError, match="field pair slope"):
        correct_log(calibration, 1.6, field=field_pair(85.0))


# Temperature and field pair given together, neither, or garbled
def test_both_temperature_and_field_pair_are_refused():
    print("correction: die temperature and field pair together are refused")
    with pytest.raises(CalibrationError, match="exactly one"):
        correct_log(law_fit(), 1.6, temp_c=27.0, field=field_pair(27.0))


def test_neither_temperature_nor_field_pair_is_refused():
    print("correction: a log reading with neither die temperature nor field pair is refused")
    with pytest.raises(CalibrationError, match="exactly one"):
        correct_log(law_fit(), 1.6)
    with pytest.raises(CalibrationError, match="exactly one"):
        log_current(law_fit(), 1.6)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "27", True, [27.0]])
def test_bad_die_temperature_is_refused(bad):
    print(f"correction: die temperature {bad!r} refused")
    with pytest.raises(CalibrationError, match="die temperature"):
        correct_log(law_fit(), 1.6, temp_c=bad)


@pytest.mark.parametrize("bad", [None, float("nan"), "27", True])
def test_bad_calibration_temperature_is_refused(bad):
    print(f"correction: calibration temperature {bad!r} refused")
    with pytest.raises(CalibrationError, match="calibration temperature"):
        calibrate_log(1.6025, 1.6845, bad, VREF, RS)


@pytest.mark.parametrize("bad", [None, float("nan"), "1.2"])
def test_bad_log_vref_is_refused(bad):
    with pytest.raises(CalibrationError, match="VREF"):
        calibrate_log(1.6025, 1.6845, 27.0, bad, RS)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -1.0, "250k", True])
def test_bad_rs_is_refused(bad):
    print(f"correction: Rs {bad!r} refused")
    with pytest.raises(CalibrationError, match="Rs"):
        calibrate_log(1.6025, 1.6845, 27.0, VREF, bad)


@pytest.mark.parametrize("bad", ["1.6", 1.6, (1.6,), (1.6, 1.7, 1.8), None])
def test_garbled_field_pair_is_refused(bad):
    print(f"correction: field pair {bad!r} refused")
    with pytest.raises(CalibrationError, match="field pair"):
        correct_log(law_fit(), 1.6, field=bad)


@pytest.mark.parametrize("bad", [None, float("nan"), "1.6"])
@pytest.mark.parametrize("position", [0, 1])
def test_bad_field_reading_is_refused(bad, position):
    values = list(field_pair(27.0))
    values[position] = bad
    with pytest.raises(CalibrationError, match="field log test"):
        correct_log(law_fit(), 1.6, field=tuple(values))


def test_linear_calibration_is_not_a_log_calibration():
    with pytest.raises(CalibrationError, match="log calibration"):
        correct_log(calibrate(*readings()), 1.6, temp_c=27.0)


# Rs from the linear calibration
def test_source_resistance_from_the_linear_fit():
    print("correction: 50 kOhm less the 285 ohm T, times 40 / 8, is 248.575 kOhm")
    calibration = calibrate(*readings())
    assert source_resistance(calibration, 285.0, 40) == pytest.approx(248575.0, rel=1e-12)
    assert source_resistance(calibration, 0.0, 40) == pytest.approx(250000.0, rel=1e-12)


def test_zero_high_fit_matches_the_three_point_fit():
    print("correction: test zero and test high alone give the three-point transimpedance and intercept")
    zero, low, high = readings(rt=47e3)
    calibration = calibrate_zero_high(zero, high, vref=VREF)
    assert calibration == calibrate_three_point(zero, low, high, vref=VREF)
    assert source_resistance(calibration, 285.0, 40) == pytest.approx((47e3 - 285.0) * 5, rel=1e-12)


def test_zero_high_fit_refuses_falling_or_missing_readings():
    zero, _, high = readings()
    with pytest.raises(CalibrationError, match="do not rise"):
        calibrate_zero_high(high, zero)
    with pytest.raises(CalibrationError, match="test high"):
        calibrate_zero_high(zero, None)


@pytest.mark.parametrize("rt", [40e3, 60e3])
def test_zero_high_fit_refuses_a_transimpedance_outside_the_window(rt):
    zero, _, high = readings(rt=rt)
    with pytest.raises(CalibrationError, match="outside"):
        calibrate_zero_high(zero, high)


def test_source_resistance_defaults():
    print("correction: the default Rs takes the nominal T and the channel's Rs segment count")
    calibration = calibrate(*readings())
    assert RF_SWITCH_OHM == pytest.approx(285.0)
    assert source_resistance(calibration) == pytest.approx((50e3 - RF_SWITCH_OHM) * RS_SEGMENTS / 8, abs=1e-9)


@pytest.mark.parametrize("switch_ohm", [-1.0, float("nan"), "285", None])
def test_bad_switch_resistance_is_refused(switch_ohm):
    with pytest.raises(CalibrationError, match="Rf T"):
        source_resistance(calibrate(*readings()), switch_ohm, 40)


@pytest.mark.parametrize("below, accepted", [(1.0, True), (0.0, False), (-10e3, False)])
def test_switch_larger_than_the_transimpedance_is_refused(below, accepted):
    calibration = calibrate(*readings())
    switch_ohm = calibration.rt_ohm - below
    if accepted:
        assert source_resistance(calibration, switch_ohm, 40) == pytest.approx(5.0, rel=1e-6)
    else:
        with pytest.raises(CalibrationError, match="leaves nothing"):
            source_resistance(calibration, switch_ohm, 40)


@pytest.mark.parametrize("segments", [-1, 2.5, "40", True])
def test_bad_segment_count_is_refused(segments):
    with pytest.raises(CalibrationError, match="segment count"):
        source_resistance(calibrate(*readings()), 285.0, segments)


def test_source_resistance_needs_a_linear_calibration():
    with pytest.raises(CalibrationError, match="linear calibration"):
        source_resistance(law_fit(), 285.0, 40)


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
    calibration = log_fit(log_level(10e-9), log_level(100e-9))
    assert correct_log(calibration, log_level(110e-9), temp_c=27.0) == pytest.approx(110e-9, rel=1e-9)


@pytest.mark.parametrize("current", [120e-9, 1e-6])
def test_log_reading_above_the_115_na_level_is_refused(current):
    print(f"correction: {current:g} A is refused as beyond the log range")
    calibration = log_fit(log_level(10e-9), log_level(100e-9))
    with pytest.raises(OutOfRangeError, match="1.6631 V"):
        correct_log(calibration, log_level(current), temp_c=27.0)


@pytest.mark.parametrize("v_out", [0.95, 2.55, 3.3])
def test_log_reading_near_a_rail_is_refused(v_out):
    print(f"correction: log OUT at {v_out} V refused as near a rail")
    calibration = log_fit(1.90, 1.90 + 0.0780)
    with pytest.raises(OutOfRangeError, match="near a rail"):
        correct_log(calibration, v_out, temp_c=27.0)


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
        log_fit(*values)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "1.3"])
def test_bad_later_reading_is_refused(bad):
    print(f"correction: later reading {bad!r} refused in both ranges")
    with pytest.raises(CalibrationError, match="output reading"):
        correct(calibrate(*readings()), bad)
    with pytest.raises(CalibrationError, match="output reading"):
        correct_log(log_fit(1.60, 1.6595), bad, temp_c=27.0)


def test_missing_readings_are_refused():
    print("correction: a fit called with a reading left out fails")
    with pytest.raises(TypeError):
        calibrate_three_point(1.203, 1.208)
    with pytest.raises(TypeError):
        calibrate_log(1.60)
    with pytest.raises(TypeError):
        calibrate_log(1.60, 1.6595)


def test_refusal_is_a_value_error():
    assert issubclass(CalibrationError, ValueError)


# rppd coefficients against the kit
def kit_file(*parts):
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", *parts)


def model_card(text, name):
    match = re.search(rf"^\.model\s+{name}\s+\S+\s*\n((?:\+.*\n)+)", text, re.MULTILINE)
    assert match, f"no model card {name}"
    card = {}
    for line in match.group(1).splitlines():
        key, _, value = line.lstrip("+").split(";")[0].partition("=")
        card[key.strip().lower()] = value.strip()
    return card


def test_rppd_coefficients_match_the_kit_model():
    path = kit_file("ngspice", "models", "resistors_mod.lib")
    print(f"correction: rppd tc1 and tc2 against res_rppd in {path}")
    card = model_card(path.read_text(), "res_rppd")
    assert float(card["tc1"]) == pytest.approx(RPPD_TC1, rel=1e-12)
    assert float(card["tc2"]) == pytest.approx(RPPD_TC2, rel=1e-12)
    assert "tnom" not in card


def test_rppd_reference_temperature_is_the_r3_cmc_default():
    path = kit_file("verilog-a", "r3_cmc", "r3_cmc.va")
    print(f"correction: r3_cmc's default tnom in {path}")
    match = re.search(r"`MPRcc\(\s*tnom\s*,\s*([-+0-9.eE]+)\s*,", path.read_text())
    assert match, "no tnom parameter in r3_cmc"
    assert float(match.group(1)) == pytest.approx(RPPD_TNOM_C)
