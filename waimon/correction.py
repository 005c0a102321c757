"""Two-point correction"""

import math
import numbers
from dataclasses import dataclass

# Test currents
I_LOW_A = 100e-9
I_HIGH_A = 10e-6

# Function row
RT_MIN_OHM = 44e3
RT_MAX_OHM = 56e3

# Low-to-high ratio
RATIO_NOMINAL = I_LOW_A / I_HIGH_A

# The window adds the worst injector ratio error (e1 of 2 % against e2 of 1 %, 1.02 / 0.99)
# to three sigma of a 5 mV low step read twice with 60 uV rms each, 8.1 % in all.
RATIO_TOLERANCE = (1.02 / 0.99 - 1) + 3 * math.sqrt(2) * 60e-6 / 5e-3


class CalibrationError(ValueError):
    """Readings that cannot come from a working channel."""


@dataclass(frozen=True)
class Calibration:
    zero_v: float
    intercept_v: float
    rt_ohm: float
    offset_v: float | None = None


def _reading(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CalibrationError(f"{name} reading is missing or not a number: {value!r}")
    if not math.isfinite(value):
        raise CalibrationError(f"{name} reading is not finite: {value!r}")
    return float(value)


def calibrate(v_zero, v_low, v_high, vref=None):
    """Offset and transimpedance from the test zero, low and high readings."""

    # Check every reading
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

    # Fit the two points
    rt = (v_high - v_low) / (I_HIGH_A - I_LOW_A)
    intercept = v_low - I_LOW_A * rt

    # Check the transimpedance
    if not RT_MIN_OHM <= rt <= RT_MAX_OHM:
        raise CalibrationError(
            f"transimpedance {rt / 1e3:.2f} kOhm is outside "
            f"{RT_MIN_OHM / 1e3:.0f} to {RT_MAX_OHM / 1e3:.0f} kOhm"
        )

    # Check the ratio
    ratio = (v_low - v_zero) / (v_high - v_zero)
    if abs(ratio / RATIO_NOMINAL - 1) > RATIO_TOLERANCE:
        raise CalibrationError(
            f"low-to-high ratio {ratio:.5f} is away from {RATIO_NOMINAL:.4f} "
            f"by more than {RATIO_TOLERANCE:.1%}, so an injector is wrong"
        )

    offset = None if vref is None else v_zero - vref
    return Calibration(zero_v=v_zero, intercept_v=intercept, rt_ohm=rt, offset_v=offset)


def correct(calibration, v_out):
    """Photocurrent in A from a later reading."""
    v_out = _reading("output", v_out)
    return (v_out - calibration.intercept_v) / calibration.rt_ohm
