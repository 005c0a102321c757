"""Bench measurements"""

import math
from pathlib import Path

import numpy as np

from waimon.correction import (
    RT_MAX_OHM,
    RT_MIN_OHM,
    calibrate,
    calibrate_log,
    calibrate_three_point,
    correct,
    correct_log,
)

CAL_MODES = ("vref", "zero", "low", "high", "normal")
STARTUP_KEYS = ("iph", "vref", "t0")

# Error bands
BAND_MIN_A = 200e-9
BAND_MAX_A = 20e-6
STRETCH_A = 5e-9

# Start-up
SETTLE_BAND_V = 1e-3
FINAL_FRACTION = 0.02
TAIL_S = 50e-6
TAIL_MOVEMENT_V = 50e-6

# Widen the final-value window by 20 mV, since the OTA's offset moves OUT as a whole.
OTA_OFFSET_ALLOWANCE_V = 20e-3

# Match printed currents to their nominal within this fraction.
CURRENT_MATCH = 1e-6


class MeasurementError(ValueError):
    """A bench output that is missing or cannot be read."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not finite")
    return value


def read_text(path):
    """Whole text of a bench output file."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


def _tagged_lines(text, tag):
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields and fields[0] == tag:
            yield number, fields[1:]


def parse_calibration(text):
    """Readings by mode from the run log's 'cal: MODE IPH' lines.

    ngspice's echo keeps six digits, too few for a 0.25 mV step at 5 nA, so
    each tag line is followed by the full-precision 'reading = VOUT' line of
    ngspice's print.
    """
    readings = {mode: [] for mode in CAL_MODES}
    lines = text.splitlines()

    # Collect the tag and reading pairs
    for number, fields in _tagged_lines(text, "cal:"):
        where = f"line {number}"
        if len(fields) != 2:
            raise MeasurementError(f"{where}: expected 'cal: MODE IPH', got {fields}")
        mode, iph = fields
        if mode not in readings:
            raise MeasurementError(f"{where}: unknown mode {mode!r}")
        following = lines[number].split() if number < len(lines) else []
        if len(following) != 3 or following[:2] != ["reading", "="]:
            raise MeasurementError(f"line {number + 1}: expected 'reading = VOUT' after the '{mode}' tag")
        readings[mode].append((_number(iph, where), _number(following[2], f"line {number + 1}")))

    # Check each mode
    for mode in CAL_MODES:
        count = len(readings[mode])
        if count == 0:
            raise MeasurementError(f"no '{mode}' reading")
        if mode != "normal" and count > 1:
            raise MeasurementError(f"{count} '{mode}' readings, expected one")
    for iph, _ in readings["normal"]:
        if iph <= 0:
            raise MeasurementError(f"normal reading at {iph} A, expected a positive photocurrent")

    return readings


def _relative_error_pct(calibration, iph, vout):
    return abs(correct(calibration, vout) - iph) / iph * 100


def _fit_errors(calibration, normal, prefix):
    """Worst corrected error in the band and at 5 nA for one fit."""

    # Pick the worst in the band
    slack = 1 + CURRENT_MATCH
    band = [
        _relative_error_pct(calibration, iph, vout)
        for iph, vout in normal
        if BAND_MIN_A / slack <= iph <= BAND_MAX_A * slack
    ]
    if not band:
        raise MeasurementError("no normal reading between 200 nA and 20 uA")
    figures = {f"{prefix}_pct": max(band)}

    # Pick the worst at 5 nA
    stretch = [
        _relative_error_pct(calibration, iph, vout)
        for iph, vout in normal
        if abs(iph / STRETCH_A - 1) <= CURRENT_MATCH
    ]
    if stretch:
        figures[f"{prefix}_5n_pct"] = max(stretch)
    return figures


def calibration_figures(readings):
    """Corrected errors of the two-point and three-point fits, and offset_mv, from parsed readings.

    error_pct and error_5n_pct (if read at 5 nA) come from the two-point fit,
    three_point_pct and three_point_5n_pct from the three-point fit.
    """
    vref = readings["vref"][0][1]
    zero = readings["zero"][0][1]
    low = readings["low"][0][1]
    high = readings["high"][0][1]

    # Calibrate both ways
    figures = _fit_errors(calibrate(zero, low, high, vref=vref), readings["normal"], "error")
    figures.update(_fit_errors(calibrate_three_point(zero, low, high, vref=vref), readings["normal"], "three_point"))

    figures["offset_mv"] = (zero - vref) * 1e3
    return figures


def parse_startup(text):
    """iph, vref and t0 from the 'startup: KEY VALUE' lines of a run log."""
    values = {}
    for number, fields in _tagged_lines(text, "startup:"):
        where = f"line {number}"
        if len(fields) != 2 or fields[0] not in STARTUP_KEYS:
            raise MeasurementError(f"{where}: expected 'startup: KEY VALUE', got {fields}")
        key, value = fields
        if key in values:
            raise MeasurementError(f"{where}: '{key}' given twice")
        values[key] = _number(value, where)

    missing = [key for key in STARTUP_KEYS if key not in values]
    if missing:
        raise MeasurementError(f"no 'startup:' line for {', '.join(missing)}")
    return values


def _is_numeric(fields):
    try:
        for field in fields:
            float(field)
    except ValueError:
        return False
    return True


def read_waveform(path):
    """Time and value of the first vector in an ngspice wrdata file."""
    lines = [
        (number, line.split())
        for number, line in enumerate(read_text(path).splitlines(), start=1)
        if line.strip()
    ]

    # Skip a header of vector names, which wrdata writes when wr_vecnames is set.
    if lines and not _is_numeric(lines[0][1]):
        lines = lines[1:]

    # Parse the rows
    rows = []
    for number, fields in lines:
        if not _is_numeric(fields):
            raise MeasurementError(f"{path}, line {number}: not numeric: {' '.join(fields)!r}")
        rows.append([float(field) for field in fields])

    # Check the shape
    if not rows:
        raise MeasurementError(f"{path}: no samples")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasurementError(f"{path}: rows have {sorted(widths)} columns")
    width = widths.pop()
    if width % 2:
        raise MeasurementError(f"{path}: {width} columns, expected time and value pairs")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not finite")
    if len(data) < 10:
        raise MeasurementError(f"{path}: only {len(data)} samples")

    # Check the time columns
    time = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], time):
            raise MeasurementError(f"{path}: time column {column + 1} differs from the first")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError(f"{path}: time does not increase")

    return time, data[:, 1]


def final_value(value):
    """Mean of the last 2 % of the samples."""
    count = max(1, int(round(len(value) * FINAL_FRACTION)))
    return float(np.mean(value[-count:]))


def tail_movement(time, value):
    """Peak-to-peak of the value over the last 50 us of the record."""
    if time[-1] - time[0] < TAIL_S:
        raise MeasurementError(f"the record is shorter than {TAIL_S * 1e6:g} us")
    tail = value[time >= time[-1] - TAIL_S]
    return float(np.max(tail) - np.min(tail))


def settle_time(time, value, final, band=SETTLE_BAND_V):
    """Time after which the value stays within band of final."""
    error = np.abs(value - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        raise MeasurementError(
            f"the value never leaves {band * 1e3:g} mV of its final {final:.4f} V, so the record shows no start-up"
        )
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError("the value is outside the band at the end of the record")

    # Interpolate the crossing
    t1, t2 = time[last], time[last + 1]
    e1, e2 = error[last], error[last + 1]
    return float(t1 + (e1 - band) / (e1 - e2) * (t2 - t1))


def startup_settle_us(time, value, iph, vref, t0):
    """Settling time in us after VDD reaches its final value at t0, checked against VREF + iph Rt.

    On a slow ramp OUT can settle before VDD is fully up, which reads as 0.
    """

    # Check the tail is still
    movement = tail_movement(time, value)
    if movement > TAIL_MOVEMENT_V:
        raise MeasurementError(
            f"OUT moves {movement * 1e6:.1f} uV in the last {TAIL_S * 1e6:g} us of the record, so it has not settled"
        )

    # Check the final value
    final = final_value(value)
    low = vref + iph * RT_MIN_OHM - OTA_OFFSET_ALLOWANCE_V
    high = vref + iph * RT_MAX_OHM + OTA_OFFSET_ALLOWANCE_V
    if not low <= final <= high:
        raise MeasurementError(
            f"OUT settles at {final:.4f} V, outside {low:.4f} to {high:.4f} V for iph {iph:g} A"
        )

    # Measure from the ramp
    settled = settle_time(time, value, final)
    return max(0.0, settled - t0) * 1e6


# Log range transfer

LOG_LIGHT_LOW_A = 20e-12
LOG_LIGHT_HIGH_A = 100e-9
LOG_FIT_LOW_A = 10e-9
LOG_FIT_HIGH_A = 100e-9

# Levels of the light staircase: 100 nA to 20 pA in tenths of a decade
LOG_MIN_LEVELS = 38

# A level is read at its end and refused if OUT moved more than this over
# the last fifth of its hold: 20 uV is 0.08 % of current at 27 C.
LOG_SETTLED_V = 20e-6
LOG_TAIL_SHARE = 0.2

# Samples that a level needs to be read
LOG_LEVEL_SAMPLES = 3

def read_log_stair(path, dark, min_levels=LOG_MIN_LEVELS, until=None):
    """Whole photodiode current and OUT at the end of each level of a log staircase.

    The wrdata columns are time, decade, time, OUT, where decade is log10 of
    the light over LOG_LIGHT_HIGH_A. A level is a run of samples with one
    decade; the light falls from LOG_LIGHT_HIGH_A to LOG_LIGHT_LOW_A, and the
    dark current adds to it. A level still moving over the last fifth of its
    hold is refused. The result rises with the current. Samples after the
    time until, where given, are left out.
    """
    whole, (vout,) = _read_stair(path, dark, min_levels, until, 1)
    return whole, vout


def read_log_stair_source(path, dark, min_levels=LOG_MIN_LEVELS, until=None):
    """Whole current, OUT and MLG's source voltage VS at the end of each level.

    The wrdata columns are time, decade, time, OUT, time, VS, and each level
    must be settled in both.
    """
    whole, (vout, vsource) = _read_stair(path, dark, min_levels, until, 2)
    return whole, vout, vsource


def _read_stair(path, dark, min_levels, until, count):
    """Whole current and each of count value columns at the end of each level."""
    width = 2 + 2 * count
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, {width} expected")
        where = f"{path}:{number}"
        values = [_number(field, where) for field in fields]
        if any(values[column] != values[0] for column in range(2, width, 2)):
            raise MeasurementError(f"{where}: the time columns differ")
        rows.append([values[0]] + values[1::2])
    if until is not None:
        rows = [row for row in rows if row[0] <= until * (1 + 1e-12)]
    if not rows:
        raise MeasurementError(f"{path}: no samples")
    time, decade, *outputs = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise")

    # Runs of equal decade with enough samples are the levels
    levels = []
    first = 0
    for index in range(1, len(decade) + 1):
        if index < len(decade) and abs(decade[index] - decade[first]) < 1e-9:
            continue
        if index - first >= LOG_LEVEL_SAMPLES:
            levels.append((first, index - 1))
        first = index
    if len(levels) < min_levels:
        raise MeasurementError(f"{path}: {len(levels)} levels, at least {min_levels} expected")

    # Read each level at its end, once settled
    whole = []
    readings = [[] for _ in outputs]
    names = ("OUT", "VS")
    for first, last in levels:
        hold = time[last] - time[first]
        light = LOG_LIGHT_HIGH_A * 10 ** decade[first]
        for name, value, reading in zip(names, outputs, readings):
            before = float(np.interp(time[last] - LOG_TAIL_SHARE * hold, time, value))
            moved = abs(value[last] - before)
            if not moved <= LOG_SETTLED_V:
                raise MeasurementError(
                    f"{path}: {name} moves {moved * 1e6:.1f} uV over the last fifth of the level at "
                    f"{light:.4g} A, more than {LOG_SETTLED_V * 1e6:.0f} uV"
                )
            reading.append(value[last])
        whole.append(light + dark)
    whole = np.array(whole[::-1])
    readings = [np.array(reading[::-1]) for reading in readings]
    if np.any(np.diff(whole) <= 0):
        raise MeasurementError(f"{path}: the light does not fall from level to level")
    ends = (LOG_LIGHT_LOW_A + dark, LOG_LIGHT_HIGH_A + dark)
    if abs(whole[0] / ends[0] - 1) > CURRENT_MATCH or abs(whole[-1] / ends[1] - 1) > CURRENT_MATCH:
        raise MeasurementError(
            f"{path}: the levels run from {whole[0]:.4g} A to {whole[-1]:.4g} A, "
            f"not {ends[0]:.4g} A to {ends[1]:.4g} A"
        )
    return whole, readings


def log_dark_current(text, sweeps=2):
    """Dark current that a log bench printed for each of its sweeps, the same in all."""
    values = [_number(fields[2], "log transfer dark current")
              for _, fields in _tagged_lines(text, "log_transfer:") if fields[:2] == ["dark", "current"]]
    if len(values) != sweeps or len(set(values)) != 1 or not values[0] >= 0:
        raise MeasurementError(f"log transfer: dark current lines {values}, {sweeps} equal ones expected")
    return values[0]


def log_line(whole, vout, low=LOG_FIT_LOW_A, high=LOG_FIT_HIGH_A):
    """Intercept and slope per decade of OUT = a + b log10(I) through two currents on the sweep."""
    whole = np.asarray(whole, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if np.any(whole <= 0) or np.any(np.diff(whole) <= 0):
        raise MeasurementError("log transfer: the currents do not rise through positive values")
    if np.any(np.diff(vout) <= 0):
        raise MeasurementError("log transfer: OUT does not rise with the current")
    decades = np.log10(whole)
    if not (decades[0] <= math.log10(low) and math.log10(high) <= decades[-1]):
        raise MeasurementError(
            f"log transfer: the sweep from {whole[0]:.3g} A to {whole[-1]:.3g} A "
            f"does not hold {low:.3g} A and {high:.3g} A"
        )
    out_low = float(np.interp(math.log10(low), decades, vout))
    out_high = float(np.interp(math.log10(high), decades, vout))
    slope = (out_high - out_low) / (math.log10(high) - math.log10(low))
    return out_low - slope * math.log10(low), slope


def log_conformance_pct(whole, vout, low=LOG_FIT_LOW_A, high=LOG_FIT_HIGH_A):
    """Worst error of the current read through the two-point line, as a share of the whole current."""
    intercept, slope = log_line(whole, vout, low, high)
    read = np.power(10.0, (np.asarray(vout) - intercept) / slope)
    return float(np.max(np.abs(read / np.asarray(whole) - 1)) * 100)


def log_run_end(text):
    """End time and stop time of the staircase run, from 'log_transfer: run ended at END s of STOP s'."""
    found = [fields for _, fields in _tagged_lines(text, "log_transfer:") if fields[:3] == ["run", "ended", "at"]]
    if len(found) != 1:
        raise MeasurementError(f"log transfer: {len(found)} 'run ended' lines, one expected")
    fields = found[0]
    if len(fields) != 8 or fields[4:6] != ["s", "of"] or fields[7] != "s":
        raise MeasurementError(f"log transfer: garbled line {' '.join(fields)!r}")
    return _number(fields[3], "log transfer end time"), _number(fields[6], "log transfer stop time")


def log_transfer_figures(whole, vout, vsource):
    """Figures of the log transfer: OUT at both ends, and the slope and conformance of VS = OUT - I Rs."""
    whole = np.asarray(whole, dtype=float)
    vout = np.asarray(vout, dtype=float)
    vsource = np.asarray(vsource, dtype=float)
    if not len(whole) == len(vout) == len(vsource):
        raise MeasurementError("log transfer: the currents, OUT and VS differ in length")
    drop = vout - vsource
    if np.any(drop < 0):
        raise MeasurementError("log transfer: VS above OUT, so Rs would carry current out of MLG's source")
    _, slope = log_line(whole, vsource)
    return {
        "out_low_v": float(vout[0]),
        "out_high_v": float(vout[-1]),
        "slope_mv": slope * 1e3,
        "source_drop_mv": float(drop[-1]) * 1e3,
        "conformance_pct": log_conformance_pct(whole, vsource),
    }


# Log range calibration

def _test_readings(text, tag, codes, what):
    """Readings by mode code, each printed as 'TAG test CODE' and then 'reading = V'."""
    readings = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:2] != [tag, "test"]:
            continue
        if len(fields) != 3 or fields[2] not in codes:
            raise MeasurementError(f"{what}: garbled line {line!r}")
        following = lines[index + 1].split() if index + 1 < len(lines) else []
        if len(following) != 3 or following[:2] != ["reading", "="]:
            raise MeasurementError(f"{what}: no reading after {line!r}")
        if fields[2] in readings:
            raise MeasurementError(f"{what}: test {fields[2]} read twice")
        readings[fields[2]] = _number(following[2], f"{what} reading")
    missing = [name for code, name in codes.items() if code not in readings]
    if missing:
        raise MeasurementError(f"{what}: no {' or '.join(missing)} reading")
    return tuple(readings[code] for code in codes)


def parse_log_calibration(text):
    """Log test low and high readings, printed as 'logcal: test 1' or '2' and then 'reading = V'."""
    return _test_readings(text, "logcal:", {"1": "log test low", "2": "log test high"}, "log calibration")


def parse_linear_tests(text):
    """Linear test zero and high readings, printed as 'lincal: test 3' or '2' and then 'reading = V'."""
    return _test_readings(text, "lincal:", {"3": "test zero", "2": "test high"}, "log calibration")


def log_calibration_error_pct(whole, vout, v_low, v_high, temp_c, vref, rs_ohm):
    """Worst error of the log fit's reading against the whole photodiode current, read at the calibration temperature."""
    calibration = calibrate_log(v_low, v_high, temp_c, vref, rs_ohm)
    errors = [abs(correct_log(calibration, out, temp_c=temp_c) / current - 1) * 100 for current, out in zip(whole, vout)]
    if not errors:
        raise MeasurementError("log calibration: no normal reading")
    return max(errors)
