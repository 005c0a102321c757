"""Log drift over temperature"""

import re
from pathlib import Path

import numpy as np

from waimon import spice
from waimon.blocks import OPTRAN
from waimon.constants import CAL_TEMP_C
from waimon.correction import (
    CalibrationError,
    calibrate,
    calibrate_log,
    correct_log,
    log_current,
    log_state,
    source_resistance,
)
from waimon.measure import CURRENT_MATCH, MeasurementError, read_log_stair
from waimon.model import VREF

# Decks by name: the calibration temperature and the two of the figures
TEMPERATURES = {"cal": CAL_TEMP_C, "cold": -40.0, "hot": 85.0}
READ_AT = ("cold", "hot")

# Light of the normal readings
LIGHTS_A = (20e-12, 100e-12, 1e-9, 10e-9, 100e-9)

# Quarter decades, as in the log calibration bench, which settle at every
# corner where half decades left a level still moving
STAIR_STEP = 0.25
STAIR_LEVELS = 16

# Temperatures seen by the devices must be the deck's own within this
TEMP_MATCH_C = 1e-6

# Test modes by (TM1, TM0) code, each read after its own start-up as in the
# calibration benches: mode changes within one transient stopped at VREF
# ("timestep too small") in the linear and in the log range at 27 C
LINEAR_MODES = {"zero": 3, "low": 1, "high": 2}
LOG_MODES = {"low": 1, "high": 2}

# Linear readings: 50 us after the start-up, OUT and x within 50 uV over it
LINEAR_STOP = 50e-6
LINEAR_SETTLED_V = 50e-6

# Log test readings: 3 ms after the start-up, OUT within 20 uV over the last 1 ms
LOG_STOP = 3e-3
LOG_WINDOW = 1e-3
LOG_SETTLED_V = 20e-6

# The staircase runs on past its last level, since the tran line takes its
# stop time from a parameter printed to six digits
RUN_ON = 100e-6


def deck(corner, name, temp_c, linear):
    """One temperature's deck: the linear test readings if asked, the log test readings and the staircase.

    optran comes from the start-up file, as signoff's [spice] init gives it
    to the deck benches. Set in the control section, it does not outlive a
    reset.
    """
    root = Path.cwd()
    lines = [
        f"* waimon log drift at {temp_c:g} C",
        f".include {corner.header}",
        f".temp {temp_c}",
        f".include {corner.netlist}",
        f".include {root / 'channel/waimon.spice'}",
        f".include {root / 'benches/fixture.inc'}",
        f".include {root / 'benches/pins.inc'}",
        f".include {root / 'benches/log_stair.inc'}",
        "",
        f".param logarithmic=1 stair_step={STAIR_STEP}",
        f".csparam stair_run={{stair_stop + {RUN_ON:.9g}}}",
        "",
        "* no sign-off shunt, as in the log benches",
        ".option rshunt=1e30 abstol=1e-15 reltol=1e-6",
        "",
        "bsupply vdd_src 0 v={vdd} * v(soft)",
        "rsupply vdd_src VDD 1",
        "xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon",
        "cload OUT 0 10p",
        "",
        "* temperature that the devices see",
        "btemper die_temp 0 v=temper",
        "rtemper die_temp 0 1k",
        "",
        ".control",
        "save v(OUT) v(decade) v(die_temp) v(xdut.xopen.xcore.x)",
        "set numdgt = 12",
    ]

    # Linear test readings
    if linear:
        lines += [
            "",
            "* linear test zero, low and high, each after its own start-up",
            "alterparam logarithmic = 0",
            *_test_modes(name, "linear", LINEAR_MODES.values(), f"tran 1u {LINEAR_STOP:.9g} 0 1u", "v(OUT) v(xdut.xopen.xcore.x)"),
            "alterparam logarithmic = 1",
        ]

    # Log test readings, then the staircase
    lines += [
        "",
        "* log test low and high, each after its own start-up",
        *_test_modes(name, "log", LOG_MODES.values(), f"tran 10u {LOG_STOP:.9g} 0 50u", "v(OUT)"),
        "",
        "* log normal: start-up with 100 nA of light, then the staircase down to 20 pA",
        "alterparam tm1 = 0",
        "alterparam tm0 = 0",
        "reset",
        "alter iphoto dc = 0",
        "tran 10u $&stair_run 0 1m",
        "let value_stair_stop = stair_stop",
        "print value_stair_stop",
        "let value_dark = @bleak[i]",
        "print value_dark",
        *_closing("stair", f"{name}_stair.txt", "v(decade) v(OUT)"),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _test_modes(name, label, modes, analysis, vectors):
    """A loop over test modes, each from its own start-up."""
    return [
        f"foreach mode {' '.join(str(mode) for mode in modes)}",
        "  let tm1 = floor($mode / 2)",
        "  let tm0 = $mode - 2 * tm1",
        "  alterparam tm1 = $&tm1",
        "  alterparam tm0 = $&tm0",
        "  reset",
        "  alter iphoto dc = 0",
        f"  {analysis}",
        *("  " + line for line in _closing(f"{label}_{{$mode}}", f"{name}_{label}_{{$mode}}.txt", vectors)),
        "end",
    ]


def _closing(label, path, vectors):
    """Lines after a transient: its end time, the temperature that the devices saw, and its data."""
    return [
        "let last = length(time) - 1",
        f"let value_{label}_end = time[last]",
        f"print value_{label}_end",
        f"let value_temper_{label} = v(die_temp)[last]",
        f"print value_temper_{label}",
        f"wrdata {path} {vectors}",
        "destroy all",
    ]


def check_temperature(log, temp_c, name):
    """Every analysis and every echo of temper in the log must be at temp_c."""
    analyses = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    echoed = [float(value) for value in re.findall(r"^value_temper_\w+ = (\S+)\s*$", log, re.MULTILINE)]
    if not analyses or not echoed:
        raise spice.SimulationError(f"{name}: the log shows no temperature of the devices")
    seen = sorted(set(analyses + echoed))
    if any(abs(value - temp_c) > TEMP_MATCH_C for value in seen):
        raise spice.SimulationError(f"{name}: the devices saw {seen} C, not {temp_c:g} C")
    return seen


def read_columns(path, columns):
    """Time and the value columns of a wrdata file of (time, value) pairs."""
    data = spice.table(path, columns)
    time = data[:, 0]
    for column in range(1, columns):
        if not np.array_equal(data[:, 2 * column], time):
            raise MeasurementError(f"{path}: time column {2 * column + 1} differs from the first")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return time, [data[:, 2 * column + 1] for column in range(columns)]


def hold_reading(time, value, end, window, limit, what):
    """Value at the end of a hold, refused unless it moved less than limit over the window before."""
    if not (time[0] <= end - window and end <= time[-1] * (1 + 1e-9)):
        raise MeasurementError(f"{what}: the run from {time[0]:g} s to {time[-1]:g} s does not hold {end:g} s")
    inside = (time >= end - window) & (time <= end * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"{what}: fewer than three samples in the last {window:g} s before {end:g} s")
    moved = float(np.max(value[inside]) - np.min(value[inside]))
    if not moved < limit:
        raise MeasurementError(
            f"{what}: moves {moved * 1e6:.2f} uV over the {window * 1e6:g} us before {end:g} s, "
            f"not less than {limit * 1e6:g} uV"
        )
    return float(np.interp(end, time, value)), moved


def pick_levels(whole, vout, dark, lights=LIGHTS_A):
    """Whole current and OUT at each light of lights, from the levels of a staircase."""
    picked = []
    for light in lights:
        found = [
            (current, out) for current, out in zip(whole, vout) if abs((current - dark) / light - 1) <= CURRENT_MATCH
        ]
        if len(found) != 1:
            raise MeasurementError(f"the staircase has {len(found)} levels at {light:g} A of light, one expected")
        picked.append(found[0])
    return picked


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = list(errors)
    if not errors:
        raise MeasurementError("no error to take the worst of")
    return max(errors, key=abs)


def reading_errors(calibration, readings, temp_c, field):
    """Error in % of the whole current of each reading, corrected with the die temperature and with the field pair."""
    rows = []
    for current, out in readings:
        by_temperature = log_current(calibration, out, temp_c=temp_c)
        by_field = log_current(calibration, out, field=field)
        rows.append(
            {
                "current": current,
                "out": out,
                "by_temperature": by_temperature,
                "by_field": by_field,
                "temperature_pct": (by_temperature / current - 1) * 100,
                "field_pct": (by_field / current - 1) * 100,
            }
        )
    return rows


def refusal(calibration, out, **condition):
    """Why correct_log refuses a reading, or None where it takes it."""
    try:
        correct_log(calibration, out, **condition)
    except CalibrationError as error:
        return str(error)
    return None


def drift_figures(rows_by_name, read_at=READ_AT):
    """Worst errors at each reading temperature and over all of them, magnitudes in %."""
    figures = {}
    for name in read_at:
        rows = rows_by_name[name]
        figures[f"drift_{name}_pct"] = abs(worst(row["temperature_pct"] for row in rows))
        figures[f"drift_field_{name}_pct"] = abs(worst(row["field_pct"] for row in rows))
    figures["drift_pct"] = max(figures[f"drift_{name}_pct"] for name in read_at)
    figures["drift_field_pct"] = max(figures[f"drift_field_{name}_pct"] for name in read_at)
    return figures


def linear_readings(folder, name):
    """Test zero, low and high, each OUT at the end of its run, where OUT and x moved less than 50 uV."""
    readings = []
    for label, mode in LINEAR_MODES.items():
        path = folder / f"{name}_linear_{mode}.txt"
        time, (out, x) = read_columns(path, 2)
        reading, _ = hold_reading(time, out, LINEAR_STOP, LINEAR_STOP, LINEAR_SETTLED_V, f"linear test {label}, OUT")
        hold_reading(time, x, LINEAR_STOP, LINEAR_STOP, LINEAR_SETTLED_V, f"linear test {label}, x")
        readings.append(reading)
    return readings


def log_readings(folder, name):
    """Log test low and high, each OUT at the end of its run, where it moved less than 20 uV over 1 ms."""
    readings = []
    for label, mode in LOG_MODES.items():
        time, (out,) = read_columns(folder / f"{name}_log_{mode}.txt", 1)
        reading, _ = hold_reading(time, out, LOG_STOP, LOG_WINDOW, LOG_SETTLED_V, f"log test {label}")
        readings.append(reading)
    return tuple(readings)


def run_drift(corner, figure):
    """Calibrate at 27 C, read at -40 C and 85 C, and print the figures through figure(name, value)."""
    folder = corner.folder / "drift"
    decks = {name: deck(corner, name, temp_c, linear=(name == "cal")) for name, temp_c in TEMPERATURES.items()}
    results = spice.run_together(decks, folder, spice.OPTRAN_FATAL, init=[OPTRAN])

    # Readings and the temperatures that the devices saw
    found = {}
    for name, temp_c in TEMPERATURES.items():
        log, cpu = results[name]
        seen = check_temperature(log, temp_c, name)
        print(f"drift: {name} deck at {temp_c:g} C, devices at {seen} C, {cpu:.1f} s of CPU", flush=True)

        # Check that every run reached its end
        stops = {f"log_{mode}_end": LOG_STOP for mode in LOG_MODES.values()}
        if name == "cal":
            stops.update({f"linear_{mode}_end": LINEAR_STOP for mode in LINEAR_MODES.values()})
        values = spice.values(log, [*stops, "stair_end", "stair_stop", "dark"], name)
        stops["stair_end"] = values["stair_stop"]
        for label, stop in stops.items():
            if not values[label] >= stop * (1 - 1e-9):
                raise spice.SimulationError(f"{name}: {label} at {values[label]:g} s, before {stop:g} s")

        field = log_readings(folder, name)
        whole, vout = read_log_stair(folder / f"{name}_stair.txt", values["dark"], min_levels=STAIR_LEVELS)
        found[name] = (field, pick_levels(whole, vout, values["dark"]), values["dark"])
        if name == "cal":
            linear_values = linear_readings(folder, name)
            print(
                "drift: linear test zero, low and high " + ", ".join(f"{value:.6f} V" for value in linear_values),
                flush=True,
            )

    # Calibrate at 27 C
    linear = calibrate(*linear_values)
    rs_ohm = source_resistance(linear)
    calibration = calibrate_log(*found["cal"][0], TEMPERATURES["cal"], VREF, rs_ohm)
    print(
        f"drift: calibration at {TEMPERATURES['cal']:g} C, transimpedance {linear.rt_ohm / 1e3:.4f} kOhm, "
        f"Rs {rs_ohm / 1e3:.3f} kOhm, slope {calibration.slope_v * 1e3:.4f} mV per decade, "
        f"fixed part {calibration.fixed_v * 1e3:.4f} mV",
        flush=True,
    )

    # Correct every temperature's readings both ways
    rows_by_name = {}
    for name, temp_c in TEMPERATURES.items():
        field, readings, dark = found[name]
        state = log_state(calibration, field=field)
        print(
            f"drift: {temp_c:g} C, field pair {field[0]:.6f} V and {field[1]:.6f} V, "
            f"slope {state.slope_v * 1e3:.4f} mV per decade, so {state.temp_c:.2f} C; dark current {dark:.4g} A",
            flush=True,
        )
        rows = reading_errors(calibration, readings, temp_c, field)
        for row in rows:
            print(
                f"drift: {temp_c:g} C, {row['current']:.4g} A, OUT {row['out']:.6f} V, "
                f"with the temperature {row['by_temperature']:.4g} A ({row['temperature_pct']:+.3f} %), "
                f"with the field pair {row['by_field']:.4g} A ({row['field_pct']:+.3f} %)",
                flush=True,
            )
            for label, condition in (("temperature", {"temp_c": temp_c}), ("field pair", {"field": field})):
                reason = refusal(calibration, row["out"], **condition)
                if reason:
                    print(f"drift: correct_log with the {label} refuses it: {reason}", flush=True)
        print(
            f"drift: {temp_c:g} C, worst {abs(worst(row['temperature_pct'] for row in rows)):.3f} % "
            f"with the temperature, {abs(worst(row['field_pct'] for row in rows)):.3f} % with the field pair",
            flush=True,
        )
        rows_by_name[name] = rows
        if name in READ_AT:
            figure(f"field_{name}_c", state.temp_c)

    for name, value in drift_figures(rows_by_name).items():
        figure(name, value)
