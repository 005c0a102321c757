"""Test-reading correction"""

import math
import numbers
from dataclasses import dataclass

from waimon.constants import I_HIGH_A, I_LOG_HIGH_A, I_LOG_LOW_A, I_LOW_A, thermal_voltage

# Function row
RT_MIN_OHM = 44e3
RT_MAX_OHM = 56e3

# IREF tolerance during calibration (waimon datasheet, Calibration)
IREF_TOLERANCE = 0.02

# Widen the function row by the IREF tolerance, because the injectors mirror
# IREF and a good part read with IREF 2 % high comes out 2 % high.
RT_WINDOW_MIN_OHM = RT_MIN_OHM * (1 - IREF_TOLERANCE)
RT_WINDOW_MAX_OHM = RT_MAX_OHM * (1 + IREF_TOLERANCE)

# Low-to-high ratio
RATIO_NOMINAL = I_LOW_A / I_HIGH_A

# The window adds the worst injector ratio error (e1 of 2 % against e2 of 1 %, 1.02 / 0.99)
# to three sigma of a 5 mV low step read twice with 60 uV rms each, 8.1 % in all.
RATIO_TOLERANCE = (1.02 / 0.99 - 1) + 3 * math.sqrt(2) * 60e-6 / 5e-3

# Log slope window
LOG_TEMP_MIN_C = -40.0
LOG_TEMP_MAX_C = 85.0

# Allow 10 % beyond UT ln 10 at either end of the temperature range, 41.6 to
# 78.2 mV per decade. The 10 nA to 100 nA decade reads up to 4 % steep from
# moderate inversion, the two injectors' spread adds 1 % and the reading noise
# 0.5 % at three sigma, while the linear range (4.5 mV per decade) or a missing
# reference (no slope) still falls far outside.
LOG_SLOPE_MARGIN = 0.10
LOG_SLOPE_MIN_V = thermal_voltage(LOG_TEMP_MIN_C) * math.log(10) * (1 - LOG_SLOPE_MARGIN)
LOG_SLOPE_MAX_V = thermal_voltage(LOG_TEMP_MAX_C) * math.log(10) * (1 + LOG_SLOPE_MARGIN)

# Range of later readings
FULL_SCALE_A = 20e-6
LOG_FULL_SCALE_A = 100e-9

# Refuse a reading more than 5 % above the 20 uA level or 15 % above the
# 100 nA level, which is each range's corrected-error limit (3 % and 10 %) with
# room for reading noise, and OUT outside 1.0 to 2.5 V, which a working channel
# never reaches (at most 2.29 V at 20 uA) while a part without IREF sits at
# 2.6 V or more.
OVER_RANGE = 0.05
LOG_OVER_RANGE = 0.15
OUT_MIN_V = 1.0
OUT_MAX_V = 2.5


class CalibrationError(ValueError):
    """Readings that cannot come from a working channel."""


class OutOfRangeError(CalibrationError):
    """A later reading outside the range that the part was calibrated for."""


@dataclass(frozen=True)
class Calibration:
    zero_v: float
    intercept_v: float
    rt_ohm: float
    offset_v: float | None = None


@dataclass(frozen=True)
class LogCalibration:
    """OUT = intercept_v + slope_v log10(I / 1 A)."""

    intercept_v: float
    slope_v: float


def _reading(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CalibrationError(f"{name} reading is missing or not a number: {value!r}")
    if not math.isfinite(value):
        raise CalibrationError(f"{name} reading is not finite: {value!r}")
    return float(value)


def _linear_readings(v_zero, v_low, v_high, vref):
    v_zero = _reading("test zero", v_zero)
    v_low = _reading("test low", v_low)
    v_high = _reading("test high", v_high)
    if vref is not None:
        vref = _reading("VREF", vref)

    # Check the order
    if not v_zero < v_low < v_high:
        raise CalibrationError(
            f"readings do not rise from test zero to low to high "
            f"({v_zero:.6f} V, {v_low:.6f} V, {v_high:.6f} V), "
            f"so the mode pins or the reference current are wrong"
        )
    return v_zero, v_low, v_high, vref


def _linear_checks(v_zero, v_low, v_high, rt):
    # Check the transimpedance
    if not RT_WINDOW_MIN_OHM <= rt <= RT_WINDOW_MAX_OHM:
        raise CalibrationError(
            f"transimpedance {rt / 1e3:.2f} kOhm is outside "
            f"{RT_WINDOW_MIN_OHM / 1e3:.2f} to {RT_WINDOW_MAX_OHM / 1e3:.2f} kOhm "
            f"(the function row widened by the {IREF_TOLERANCE:.0%} IREF tolerance)"
        )

    # Check the ratio
    ratio = (v_low - v_zero) / (v_high - v_zero)
    if abs(ratio / RATIO_NOMINAL - 1) > RATIO_TOLERANCE:
        raise CalibrationError(
            f"low-to-high ratio {ratio:.5f} is away from {RATIO_NOMINAL:.4f} "
            f"by more than {RATIO_TOLERANCE:.1%}, so an injector is wrong"
        )


def calibrate(v_zero, v_low, v_high, vref=None):
    """Offset and transimpedance from the test zero, low and high readings, by the two-point fit."""
    v_zero, v_low, v_high, vref = _linear_readings(v_zero, v_low, v_high, vref)

    # Fit the low and high points
    rt = (v_high - v_low) / (I_HIGH_A - I_LOW_A)
    intercept = v_low - I_LOW_A * rt

    _linear_checks(v_zero, v_low, v_high, rt)
    offset = None if vref is None else v_zero - vref
    return Calibration(zero_v=v_zero, intercept_v=intercept, rt_ohm=rt, offset_v=offset)


def calibrate_three_point(v_zero, v_low, v_high, vref=None):
    """Intercept from test zero and transimpedance from test high, with test low as the ratio check."""
    v_zero, v_low, v_high, vref = _linear_readings(v_zero, v_low, v_high, vref)

    # Fit the zero and high points
    rt = (v_high - v_zero) / I_HIGH_A

    _linear_checks(v_zero, v_low, v_high, rt)
    offset = None if vref is None else v_zero - vref
    return Calibration(zero_v=v_zero, intercept_v=v_zero, rt_ohm=rt, offset_v=offset)


def _check_rails(v_out):
    if not OUT_MIN_V <= v_out <= OUT_MAX_V:
        raise OutOfRangeError(
            f"OUT at {v_out:.4f} V is outside {OUT_MIN_V:.1f} to {OUT_MAX_V:.1f} V, near a rail, "
            f"as with a missing reference current"
        )


def correct(calibration, v_out):
    """Photocurrent in A from a later reading in the linear range."""
    v_out = _reading("output", v_out)
    _check_rails(v_out)

    # Check the level
    ceiling = calibration.intercept_v + calibration.rt_ohm * FULL_SCALE_A * (1 + OVER_RANGE)
    if v_out > ceiling:
        raise OutOfRangeError(
            f"OUT at {v_out:.4f} V is above {ceiling:.4f} V, the level of "
            f"{FULL_SCALE_A * (1 + OVER_RANGE) * 1e6:.0f} uA, so the linear range is exceeded"
        )

    return (v_out - calibration.intercept_v) / calibration.rt_ohm


def calibrate_log(v_low, v_high):
    """Log-range line through the log test low (10 nA) and log test high (100 nA) readings."""
    v_low = _reading("log test low", v_low)
    v_high = _reading("log test high", v_high)

    # Check the order
    if not v_low < v_high:
        raise CalibrationError(
            f"log readings fall instead of rising from test low to test high "
            f"({v_low:.6f} V, {v_high:.6f} V), so the mode pins or the reference current are wrong"
        )

    # Fit the line
    decades = math.log10(I_LOG_HIGH_A / I_LOG_LOW_A)
    slope = (v_high - v_low) / decades
    intercept = v_low - slope * math.log10(I_LOG_LOW_A)

    # Check the slope
    if not LOG_SLOPE_MIN_V <= slope <= LOG_SLOPE_MAX_V:
        raise CalibrationError(
            f"log slope {slope * 1e3:.2f} mV per decade is outside {LOG_SLOPE_MIN_V * 1e3:.1f} to "
            f"{LOG_SLOPE_MAX_V * 1e3:.1f} mV, which UT ln 10 allows from {LOG_TEMP_MIN_C:.0f} to "
            f"{LOG_TEMP_MAX_C:.0f} C, so the part is not in the log range or an injector is wrong"
        )

    return LogCalibration(intercept_v=intercept, slope_v=slope)


def correct_log(calibration, v_out):
    """Photocurrent in A from a later reading in the log range."""
    v_out = _reading("output", v_out)
    _check_rails(v_out)

    # Check the level
    ceiling = calibration.intercept_v + calibration.slope_v * math.log10(LOG_FULL_SCALE_A * (1 + LOG_OVER_RANGE))
    if v_out > ceiling:
        raise OutOfRangeError(
            f"OUT at {v_out:.4f} V is above {ceiling:.4f} V, the level of "
            f"{LOG_FULL_SCALE_A * (1 + LOG_OVER_RANGE) * 1e9:.0f} nA, so the log range is exceeded"
        )

    return 10 ** ((v_out - calibration.intercept_v) / calibration.slope_v)
