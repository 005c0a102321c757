"""Drift bench tests"""

import math

import numpy as np
import pytest

from waimon import drift
from waimon.blocks import Corner
from waimon.constants import rppd_ratio
from waimon.correction import calibrate_log
from waimon.measure import MeasurementError
from waimon.spice import SimulationError

VREF = 1.2
SLOPE = 0.0595


def law(current, temp_c, fixed=0.4, slope=SLOPE):
    ratio = rppd_ratio(temp_c, 27.0)
    return VREF + fixed + slope * (temp_c + 273.15) / 300.15 * math.log10(current * ratio / 10e-9)


def calibration():
    return calibrate_log(law(10e-9, 27.0), law(100e-9, 27.0), 27.0, VREF, 0.0)


def row(temperature_pct, field_pct):
    return {"temperature_pct": temperature_pct, "field_pct": field_pct}


# Deck
def corner(tmp_path):
    return Corner("typical", 3.3, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_deck_sets_its_own_temperature_after_the_header(tmp_path):
    print("drift: the deck's .temp follows the header's, and temper is echoed after each run")
    text = drift.deck(corner(tmp_path), "cold", -40.0, linear=False)
    lines = text.splitlines()
    assert lines.index(f".include {corner(tmp_path).header}") < lines.index(".temp -40.0")
    assert "btemper die_temp 0 v=temper" in lines
    assert "  print value_temper_log_{$mode}" in lines
    assert "print value_temper_stair" in lines
    assert ".option rshunt=1e30 abstol=1e-15 reltol=1e-6" in lines


def test_deck_leaves_optran_to_the_start_up_file(tmp_path):
    lines = drift.deck(corner(tmp_path), "cold", -40.0, linear=False).splitlines()
    assert not [line for line in lines if line.strip().startswith("optran")]


def test_each_test_mode_has_its_own_start_up(tmp_path):
    print("drift: a reset before each log test run and before the staircase")
    lines = drift.deck(corner(tmp_path), "hot", 85.0, linear=False).splitlines()
    assert "foreach mode 1 2" in lines
    assert "linear" not in "\n".join(lines)
    assert [line.strip() for line in lines].count("reset") == 2
    assert "  wrdata hot_log_{$mode}.txt v(OUT)" in lines
    assert "tran 10u $&stair_run 0 1m" in lines


def test_only_the_calibration_deck_has_the_linear_readings(tmp_path):
    text = drift.deck(corner(tmp_path), "cal", 27.0, linear=True)
    assert "foreach mode 3 1 2" in text
    assert "alterparam logarithmic = 0" in text
    assert "  wrdata cal_linear_{$mode}.txt v(OUT) v(xdut.xopen.xcore.x)" in text
    assert text.index("cal_linear_") < text.index("cal_log_") < text.index("cal_stair.txt")


# Temperature in the log
def test_temperature_seen_by_the_devices():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nvalue_temper_log = -4.00000000000e+01\n"
    assert drift.check_temperature(log, -40.0, "cold") == [-40.0]


@pytest.mark.parametrize(
    "log",
    [
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvalue_temper_log = -4.0e+01\n",
        "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nvalue_temper_log = 2.7e+01\n",
        "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n",
        "value_temper_log = -4.0e+01\n",
        "",
    ],
)
def test_wrong_or_missing_temperature_is_refused(log):
    with pytest.raises(SimulationError):
        drift.check_temperature(log, -40.0, "cold")


# Hold readings
def hold(moved):
    time = np.linspace(0.0, 3e-3, 301)
    value = 1.6 + moved * (time - 2e-3) / 1e-3 * (time > 2e-3)
    return time, value


def test_hold_reading_just_settled():
    print("drift: a hold that moved 19.9 uV over its last 1 ms is read")
    time, value = hold(19.9e-6)
    reading, moved = drift.hold_reading(time, value, 3e-3, 1e-3, 20e-6, "test")
    assert reading == pytest.approx(1.6 + 19.9e-6, abs=1e-12)
    assert moved == pytest.approx(19.9e-6, rel=1e-6)


@pytest.mark.parametrize("moved", [20.1e-6, -20.1e-6, 1e-3])
def test_hold_reading_still_moving_is_refused(moved):
    print(f"drift: a hold that moved {moved * 1e6:g} uV over its last 1 ms is refused")
    time, value = hold(moved)
    with pytest.raises(MeasurementError, match="moves"):
        drift.hold_reading(time, value, 3e-3, 1e-3, 20e-6, "test")


def test_hold_reading_outside_the_run_is_refused():
    time, value = hold(0.0)
    with pytest.raises(MeasurementError, match="does not hold"):
        drift.hold_reading(time, value, 3.1e-3, 1e-3, 20e-6, "test")
    with pytest.raises(MeasurementError, match="does not hold"):
        drift.hold_reading(time, value, 0.5e-3, 1e-3, 20e-6, "test")


def test_read_columns_refuses_a_short_or_garbled_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1.2 0 1.0\n1e-6 1.3 1e-6 1.1\n")
    time, (first, second) = drift.read_columns(path, 2)
    assert list(first) == [1.2, 1.3] and list(second) == [1.0, 1.1]
    path.write_text("0 1.2 0 1.0\n1e-6 nan 1e-6 1.1\n")
    with pytest.raises(SimulationError):
        drift.read_columns(path, 2)
    path.write_text("0 1.2 0 1.0\n1e-6 1.3 2e-6 1.1\n")
    with pytest.raises(MeasurementError, match="time column"):
        drift.read_columns(path, 2)
    with pytest.raises(SimulationError):
        drift.read_columns(tmp_path / "missing.txt", 2)


# Levels of the staircase
def test_pick_levels_finds_each_light():
    dark = 320e-12
    lights = [20e-12 * 10 ** (k / 4) for k in range(16)]
    whole = [light + dark for light in lights]
    vout = list(range(16))
    picked = drift.pick_levels(whole, vout, dark, lights=(lights[0], lights[4]))
    assert picked == [(whole[0], 0), (whole[4], 4)]


def test_pick_levels_refuses_a_missing_light():
    with pytest.raises(MeasurementError, match="0 levels at 1e-09 A"):
        drift.pick_levels([20e-12, 100e-12], [1.4, 1.45], 0.0, lights=(1e-9,))


def test_read_log_stair_reads_to_the_end(tmp_path):
    from waimon.measure import read_log_stair

    bottom = math.log10(20e-12 / 100e-9)
    rows = [(time, 0.0, 1.7) for time in np.linspace(0, 1e-3, 10, endpoint=False)]
    rows += [(time, bottom, 1.5) for time in np.linspace(1e-3, 3e-3, 10)]
    path = tmp_path / "stair.txt"
    path.write_text("".join(f"{t:.12e} {d:.12e} {t:.12e} {v:.12e}\n" for t, d, v in rows))
    whole, vout = read_log_stair(path, 0.0, min_levels=2)
    assert list(vout) == [1.5, 1.7]


def write_run(path, time, *columns):
    path.write_text("".join(" ".join(f"{t:.12e} {c[i]:.12e}" for c in columns) + "\n" for i, t in enumerate(time)))


def log_runs(tmp_path, low=1.62, high=1.68, moving=0.0):
    time = np.linspace(0.0, 3e-3, 61)
    write_run(tmp_path / "hot_log_1.txt", time, low + moving * time)
    write_run(tmp_path / "hot_log_2.txt", time, np.full_like(time, high))


def test_log_readings_at_the_end_of_each_run(tmp_path):
    print("drift: log test low and high read at 3 ms")
    log_runs(tmp_path)
    assert drift.log_readings(tmp_path, "hot") == pytest.approx((1.62, 1.68), abs=1e-12)


def test_log_test_still_moving_is_refused(tmp_path):
    log_runs(tmp_path, moving=21e-6 / 1e-3)
    with pytest.raises(MeasurementError, match="log test low"):
        drift.log_readings(tmp_path, "hot")


def test_missing_log_test_run_is_refused(tmp_path):
    log_runs(tmp_path)
    (tmp_path / "hot_log_2.txt").unlink()
    with pytest.raises(SimulationError, match="hot_log_2"):
        drift.log_readings(tmp_path, "hot")


def linear_runs(tmp_path, x_moving=0.0):
    time = np.linspace(0.0, 50e-6, 51)
    for mode, level in ((3, 1.2015), (1, 1.2065), (2, 1.7012)):
        write_run(tmp_path / f"cal_linear_{mode}.txt", time, np.full_like(time, level), 2.5 + x_moving * time)


def test_linear_readings_in_zero_low_high_order(tmp_path):
    linear_runs(tmp_path)
    assert drift.linear_readings(tmp_path, "cal") == pytest.approx([1.2015, 1.2065, 1.7012], abs=1e-12)


def test_linear_run_with_x_moving_is_refused(tmp_path):
    linear_runs(tmp_path, x_moving=51e-6 / 50e-6)
    with pytest.raises(MeasurementError, match="linear test zero, x"):
        drift.linear_readings(tmp_path, "cal")


# Worst errors
@pytest.mark.parametrize("errors, expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 2.0, 1.0], -3.0), ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_worst_keeps_the_largest_magnitude(errors, expected):
    assert drift.worst(errors) == expected


def test_worst_of_nothing_is_refused():
    with pytest.raises(MeasurementError):
        drift.worst([])


@pytest.mark.parametrize("cold, hot", [(4.0, 7.0), (7.0, 4.0)])
def test_drift_figures_take_the_worse_temperature(cold, hot):
    print(f"drift: worst of {cold} % cold and {hot} % hot is 7 %")
    rows = {
        "cold": [row(-cold, 1.0), row(0.5, -2.0)],
        "hot": [row(0.1, 3.0), row(hot, -0.5)],
        "cal": [row(50.0, 50.0)],
    }
    figures = drift.drift_figures(rows)
    assert figures["drift_pct"] == 7.0
    assert figures["drift_cold_pct"] == cold
    assert figures["drift_hot_pct"] == hot
    assert figures["drift_field_pct"] == 3.0
    assert figures["drift_field_cold_pct"] == 2.0
    assert figures["drift_field_hot_pct"] == 3.0


def test_drift_figures_need_every_reading_temperature():
    with pytest.raises(KeyError):
        drift.drift_figures({"cold": [row(1.0, 1.0)]})


# Errors of the corrected readings
@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_reading_errors_of_the_law_are_zero(temp_c):
    print(f"drift: readings on the law at {temp_c:g} C correct to the whole current both ways")
    readings = [(current, law(current, temp_c)) for current in drift.LIGHTS_A]
    field = (law(10e-9, temp_c), law(100e-9, temp_c))
    for entry in drift.reading_errors(calibration(), readings, temp_c, field):
        assert entry["temperature_pct"] == pytest.approx(0.0, abs=1e-7)
        assert entry["field_pct"] == pytest.approx(0.0, abs=1e-7)


def test_reading_errors_of_an_intercept_drift():
    print("drift: 10 mV of intercept drift at 85 C reads 10^(10 / 70.998) - 1, 38.3 % high")
    readings = [(1e-9, law(1e-9, 85.0) + 0.01)]
    field = (law(10e-9, 85.0), law(100e-9, 85.0))
    (entry,) = drift.reading_errors(calibration(), readings, 85.0, field)
    expected = (10 ** (0.01 / (SLOPE * 358.15 / 300.15)) - 1) * 100
    assert entry["temperature_pct"] == pytest.approx(expected, rel=1e-9)
    assert entry["field_pct"] == pytest.approx(expected, rel=1e-6)


def test_refusal_names_the_reason():
    assert drift.refusal(calibration(), law(1e-9, 85.0), temp_c=85.0) is None
    assert "log range is exceeded" in drift.refusal(calibration(), law(1e-6, 85.0), temp_c=85.0)
