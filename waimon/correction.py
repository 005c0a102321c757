"""Test-reading correction"""

import math
import numbers
from dataclasses import dataclass

from waimon.constants import (
    I_HIGH_A,
    I_LOG_HIGH_A,
    I_LOG_LOW_A,
    I_LOG_REF_A,
    I_LOW_A,
    RF_SEGMENTS,
    RF_SWITCH_OHM,
    RS_SEGMENTS,
    ZERO_C_K,
    rppd_ratio,
    thermal_voltage,
)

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

# Newton steps in log10 I, and the step in decades at which the root is taken
LOG_SOLVE_ITERATIONS = 200
LOG_SOLVE_TOLERANCE = 1e-12

# Fixed-point steps for the temperature of a field pair, and the change in
# kelvin at which it is taken
FIELD_ITERATIONS = 50
FIELD_TOLERANCE_K = 1e-9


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
    """Log-range law at the calibration temperature temp_c.

    OUT - I rs_ohm = intercept_v + slope_v log10(I / 1 A)
                   = vref_v + fixed_v + slope_v log10(I / I_LOG_REF_A)
    """

    intercept_v: float
    slope_v: float
    fixed_v: float
    temp_c: float
    vref_v: float
    rs_ohm: float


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


def _check_transimpedance(rt):
    if not RT_WINDOW_MIN_OHM <= rt <= RT_WINDOW_MAX_OHM:
        raise CalibrationError(
            f"transimpedance {rt / 1e3:.2f} kOhm is outside "
            f"{RT_WINDOW_MIN_OHM / 1e3:.2f} to {RT_WINDOW_MAX_OHM / 1e3:.2f} kOhm "
            f"(the function row widened by the {IREF_TOLERANCE:.0%} IREF tolerance)"
        )


def _linear_checks(v_zero, v_low, v_high, rt):
    _check_transimpedance(rt)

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


def calibrate_zero_high(v_zero, v_high, vref=None):
    """Intercept from test zero and transimpedance from test high, without the test low reading.

    This is the three-point fit less its ratio check, for a part whose
    linear readings serve only to find Rs beside a log calibration.
    """
    v_zero = _reading("test zero", v_zero)
    v_high = _reading("test high", v_high)
    if vref is not None:
        vref = _reading("VREF", vref)

    # Check the order
    if not v_zero < v_high:
        raise CalibrationError(
            f"readings do not rise from test zero to high ({v_zero:.6f} V, {v_high:.6f} V), "
            f"so the mode pins or the reference current are wrong"
        )

    # Fit the zero and high points
    rt = (v_high - v_zero) / I_HIGH_A
    _check_transimpedance(rt)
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


def _temperature(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CalibrationError(f"{name} is missing or not a number: {value!r}")
    if not math.isfinite(value):
        raise CalibrationError(f"{name} is not finite: {value!r}")
    if value <= -ZERO_C_K:
        raise CalibrationError(f"{name} of {value:g} C is at or below absolute zero")
    return float(value)


def _resistance(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CalibrationError(f"{name} is missing or not a number: {value!r}")
    if not math.isfinite(value) or value < 0:
        raise CalibrationError(f"{name} must be a finite resistance of 0 ohm or more, not {value!r}")
    return float(value)


def _check_log_slope(slope, what):
    if not LOG_SLOPE_MIN_V <= slope <= LOG_SLOPE_MAX_V:
        raise CalibrationError(
            f"{what} {slope * 1e3:.2f} mV per decade is outside {LOG_SLOPE_MIN_V * 1e3:.1f} to "
            f"{LOG_SLOPE_MAX_V * 1e3:.1f} mV, which UT ln 10 allows from {LOG_TEMP_MIN_C:.0f} to "
            f"{LOG_TEMP_MAX_C:.0f} C, so the part is not in the log range or an injector is wrong"
        )


def source_resistance(calibration, switch_ohm=RF_SWITCH_OHM, segments=RS_SEGMENTS):
    """Rs of the log element from the linear calibration, by the segment ratio to Rf.

    The linear transimpedance holds Rf and the closed Rf T, whose share is
    taken from its block run (RF_SWITCH_OHM at typical).
    """
    if not isinstance(calibration, Calibration):
        raise CalibrationError(f"a linear calibration is needed for Rs, not {calibration!r}")
    switch_ohm = _resistance("Rf T resistance", switch_ohm)
    if isinstance(segments, bool) or not isinstance(segments, numbers.Integral) or segments < 0:
        raise CalibrationError(f"Rs segment count must be a whole number of 0 or more, not {segments!r}")

    rf = calibration.rt_ohm - switch_ohm
    if not rf > 0:
        raise CalibrationError(
            f"the Rf T's {switch_ohm:.0f} ohm leaves nothing of the {calibration.rt_ohm:.0f} ohm transimpedance"
        )
    return rf * segments / RF_SEGMENTS


def calibrate_log(v_low, v_high, temp_c, vref, rs_ohm):
    """Log-range law from the log test low (10 nA) and log test high (100 nA) readings.

    temp_c is the temperature at calibration, vref the VREF applied and
    rs_ohm the log element's source resistance (source_resistance).
    """
    v_low = _reading("log test low", v_low)
    v_high = _reading("log test high", v_high)
    temp_c = _temperature("calibration temperature", temp_c)
    vref = _reading("VREF", vref)
    rs_ohm = _resistance("Rs", rs_ohm)

    # Check the calibration temperature
    if not LOG_TEMP_MIN_C <= temp_c <= LOG_TEMP_MAX_C:
        raise CalibrationError(
            f"calibration temperature {temp_c:g} C is outside {LOG_TEMP_MIN_C:.0f} to "
            f"{LOG_TEMP_MAX_C:.0f} C, the window of the log slope check"
        )

    # Check the order
    if not v_low < v_high:
        raise CalibrationError(
            f"log readings fall instead of rising from test low to test high "
            f"({v_low:.6f} V, {v_high:.6f} V), so the mode pins or the reference current are wrong"
        )

    # Fit the line with I Rs removed
    decades = math.log10(I_LOG_HIGH_A / I_LOG_LOW_A)
    slope = ((v_high - I_LOG_HIGH_A * rs_ohm) - (v_low - I_LOG_LOW_A * rs_ohm)) / decades
    intercept = v_low - I_LOG_LOW_A * rs_ohm - slope * math.log10(I_LOG_LOW_A)
    _check_log_slope(slope, "log slope")

    # Keep the intercept's fixed part
    fixed = intercept - vref + slope * math.log10(I_LOG_REF_A)
    return LogCalibration(
        intercept_v=intercept, slope_v=slope, fixed_v=fixed, temp_c=temp_c, vref_v=vref, rs_ohm=rs_ohm
    )


@dataclass(frozen=True)
class LogState:
    """The law at the die temperature: slope b(T), intercept current Iref(T) and Rs(T)."""

    temp_c: float
    slope_v: float
    iref_a: float
    rs_ohm: float


def _state_at(calibration, temp_c, slope):
    ratio = rppd_ratio(temp_c, calibration.temp_c)
    return LogState(temp_c=temp_c, slope_v=slope, iref_a=I_LOG_REF_A / ratio, rs_ohm=calibration.rs_ohm * ratio)


def _field_state(calibration, field):
    if isinstance(field, (str, bytes)) or not hasattr(field, "__len__") or len(field) != 2:
        raise CalibrationError(f"a field pair is two readings, log test low and high, not {field!r}")
    v_low = _reading("field log test low", field[0])
    v_high = _reading("field log test high", field[1])
    if not v_low < v_high:
        raise CalibrationError(
            f"field pair falls instead of rising from log test low to high "
            f"({v_low:.6f} V, {v_high:.6f} V), so the mode pins or the reference current are wrong"
        )

    # Solve for the temperature, at which Rs(T) is removed from the pair
    # Rs(T) moves the slope by about 0.02 of what the temperature does,
    # so the steps shrink fast.
    kelvin_cal = calibration.temp_c + ZERO_C_K
    decades = math.log10(I_LOG_HIGH_A / I_LOG_LOW_A)
    temp_c = calibration.temp_c
    for _ in range(FIELD_ITERATIONS):
        rs = calibration.rs_ohm * rppd_ratio(temp_c, calibration.temp_c)
        slope = ((v_high - I_LOG_HIGH_A * rs) - (v_low - I_LOG_LOW_A * rs)) / decades
        _check_log_slope(slope, "field pair slope")
        following = kelvin_cal * slope / calibration.slope_v - ZERO_C_K
        if abs(following - temp_c) < FIELD_TOLERANCE_K:
            return _state_at(calibration, following, slope)
        temp_c = following
    raise CalibrationError(f"the field pair gave no temperature within {FIELD_ITERATIONS} steps")


def log_state(calibration, temp_c=None, field=None):
    """The law at the die temperature, from temp_c in C or from a field pair (log test low, log test high)."""
    if not isinstance(calibration, LogCalibration):
        raise CalibrationError(f"a log calibration is needed, not {calibration!r}")
    if (temp_c is None) == (field is None):
        raise CalibrationError(
            "give either the die temperature or a field pair of log test readings, exactly one of the two"
        )
    if field is not None:
        return _field_state(calibration, field)

    # Scale the slope to the die temperature
    temp_c = _temperature("die temperature", temp_c)
    slope = calibration.slope_v * (temp_c + ZERO_C_K) / (calibration.temp_c + ZERO_C_K)
    if not LOG_SLOPE_MIN_V <= slope <= LOG_SLOPE_MAX_V:
        raise CalibrationError(
            f"die temperature {temp_c:g} C scales the calibrated slope to {slope * 1e3:.2f} mV per decade, "
            f"outside the {LOG_SLOPE_MIN_V * 1e3:.1f} to {LOG_SLOPE_MAX_V * 1e3:.1f} mV that the log range allows"
        )
    return _state_at(calibration, temp_c, slope)


def log_level(calibration, state, current):
    """OUT for a current under the law of one state."""
    fixed = calibration.vref_v + calibration.fixed_v
    return fixed + state.slope_v * math.log10(current / state.iref_a) + current * state.rs_ohm


def _solve(calibration, state, v_out):
    # Newton in log10 I from the root without Rs
    # The balance rises and is convex in log10 I, and the start lies at or
    # above the root, so the steps fall towards it without overshoot.
    target = v_out - calibration.vref_v - calibration.fixed_v
    floor = math.log10(state.iref_a)
    decade = floor + target / state.slope_v
    for _ in range(LOG_SOLVE_ITERATIONS):
        try:
            current = 10**decade
        except OverflowError:
            raise CalibrationError(f"OUT at {v_out:.4f} V gives no current under the log law") from None
        balance = state.slope_v * (decade - floor) + current * state.rs_ohm - target
        step = balance / (state.slope_v + math.log(10) * current * state.rs_ohm)
        decade -= step
        if abs(step) < LOG_SOLVE_TOLERANCE:
            return 10**decade
    raise CalibrationError(f"OUT at {v_out:.4f} V was not solved in {LOG_SOLVE_ITERATIONS} steps")


def log_current(calibration, v_out, temp_c=None, field=None):
    """Current in A that the law gives for a reading, without the range checks of correct_log."""
    v_out = _reading("output", v_out)
    return _solve(calibration, log_state(calibration, temp_c, field), v_out)


def correct_log(calibration, v_out, temp_c=None, field=None):
    """Photocurrent in A from a later reading in the log range.

    Give either the die temperature temp_c in C or a field pair of log test
    low and high readings taken at the same temperature, never both.
    """
    v_out = _reading("output", v_out)
    _check_rails(v_out)
    state = log_state(calibration, temp_c, field)
    current = _solve(calibration, state, v_out)

    # Check the level
    top = LOG_FULL_SCALE_A * (1 + LOG_OVER_RANGE)
    if current > top:
        ceiling = log_level(calibration, state, top)
        raise OutOfRangeError(
            f"OUT at {v_out:.4f} V is above {ceiling:.4f} V, the level of "
            f"{top * 1e9:.0f} nA at {state.temp_c:.1f} C, so the log range is exceeded"
        )
    return current
