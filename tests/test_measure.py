"""Measurement and post-script tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from waimon.correction import CalibrationError
from waimon.measure import (
    MeasurementError,
    calibration_figures,
    final_value,
    parse_calibration,
    parse_startup,
    read_waveform,
    settle_time,
    startup_settle_us,
    tail_movement,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CAL_READINGS = {"vref": 1.2, "zero": 1.203, "low": 1.208, "high": 1.703}


def cal_lines(mode, iph, vout):
    return f"cal: {mode} {iph}\nreading = {vout}\n"


CAL_HEAD = "".join(cal_lines(mode, 0, vout) for mode, vout in CAL_READINGS.items())


def normal_line(iph, error):
    return cal_lines("normal", f"{iph:e}", f"{1.203 + iph * (1 + error) * 50e3:.9e}")


def run_post(script, tmp_path, files):
    for source, target in files.items():
        shutil.copy(CASES / source, tmp_path / target)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def exponential_start(t0=10e-6, tau=10e-6, final=1.3, step=0.1e-6, stop=200e-6):
    time = np.arange(0, stop + step / 2, step)
    value = np.where(time > t0, final * (1 - np.exp(-(time - t0) / tau)), 0.0)
    return time, value


# Calibration lines
def test_parse_reads_every_float_format():
    text = "Circuit: x\nnote: cal: ignored\n" + CAL_HEAD.replace("1.703", "1.70300E+00") + cal_lines("normal", "2e-6", "1.303")
    readings = parse_calibration(text)
    assert readings["high"] == [(0.0, 1.703)]
    assert readings["normal"] == [(2e-6, 1.303)]


@pytest.mark.parametrize(
    "bad",
    [
        "cal: normal 2e-6\n",
        "cal: normal 2e-6 1.303\n",
        "cal: normal 2e-6\nvalue = 1.303\n",
        "cal: normal 2e-6\nreading = 1.303 V\n",
        cal_lines("normal", "2e-6", "1.3o3"),
        cal_lines("normal", "2e-6", "nan"),
        cal_lines("bright", "2e-6", "1.303"),
        cal_lines("normal", "0", "1.203"),
        cal_lines("high", "0", "1.703"),
    ],
)
def test_parse_refuses_a_garbled_line(bad):
    with pytest.raises(MeasurementError):
        parse_calibration(CAL_HEAD + normal_line(2e-6, 0) + bad)


@pytest.mark.parametrize("mode", ["vref", "zero", "low", "high"])
def test_parse_refuses_a_missing_mode(mode):
    text = "".join(cal_lines(other, 0, vout) for other, vout in CAL_READINGS.items() if other != mode)
    with pytest.raises(MeasurementError, match=mode):
        parse_calibration(text + normal_line(2e-6, 0))


def test_parse_refuses_no_normal_reading():
    with pytest.raises(MeasurementError, match="normal"):
        parse_calibration(CAL_HEAD)


# Calibration figures
def test_three_point_leaves_the_low_injector_out_of_the_intercept():
    # Test low reads 1 % of its 5 mV step high: the two-point intercept takes it, the three-point fit does not
    text = CAL_HEAD.replace("1.208", "1.20805") + normal_line(5e-9, 0) + normal_line(2e-6, 0)
    figures = calibration_figures(parse_calibration(text))
    rt = (1.703 - 1.20805) / (10e-6 - 100e-9)
    intercept = 1.20805 - 100e-9 * rt
    two_point = abs((1.203 + 5e-9 * 50e3 - intercept) / rt / 5e-9 - 1) * 100
    assert two_point == pytest.approx(20.2, abs=0.1)
    assert figures["error_5n_pct"] == pytest.approx(two_point, rel=1e-6)
    assert figures["three_point_5n_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["three_point_pct"] == pytest.approx(0.0, abs=1e-6)


def test_figures_known_answer():
    text = CAL_HEAD + normal_line(5e-9, 0.04) + normal_line(2e-7, -0.005) + normal_line(2e-6, 0.01)
    figures = calibration_figures(parse_calibration(text + normal_line(2e-5, 0.0025)))
    assert figures["error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["error_5n_pct"] == pytest.approx(4.0, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_worst_in_either_order(order):
    lines = [normal_line(2e-7, 0.01), normal_line(2e-6, -0.015), normal_line(2e-5, 0.002)]
    figures = calibration_figures(parse_calibration(CAL_HEAD + "".join(lines[::order])))
    assert figures["error_pct"] == pytest.approx(1.5, abs=1e-6)
    assert "error_5n_pct" not in figures


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_worst_at_5n_in_either_order(order):
    lines = [normal_line(5e-9, -0.02), normal_line(5e-9, 0.07)]
    figures = calibration_figures(parse_calibration(CAL_HEAD + normal_line(2e-6, 0) + "".join(lines[::order])))
    assert figures["error_5n_pct"] == pytest.approx(7.0, abs=1e-6)


def test_figures_keep_band_edges_and_ignore_outside():
    lines = [normal_line(2e-7, 0.005), normal_line(2e-5, 0.008), normal_line(2e-8, 0.5), normal_line(3e-5, 0.5)]
    figures = calibration_figures(parse_calibration(CAL_HEAD + "".join(lines)))
    assert figures["error_pct"] == pytest.approx(0.8, abs=1e-6)


def test_figures_refuse_no_reading_in_band():
    with pytest.raises(MeasurementError, match="200 nA"):
        calibration_figures(parse_calibration(CAL_HEAD + normal_line(5e-9, 0) + normal_line(3e-5, 0)))


def test_figures_refuse_swapped_modes():
    swapped = dict(CAL_READINGS, low=1.703, high=1.208)
    text = "".join(cal_lines(mode, 0, vout) for mode, vout in swapped.items())
    with pytest.raises(CalibrationError, match="do not rise"):
        calibration_figures(parse_calibration(text + normal_line(2e-6, 0)))


# Start-up log
def test_startup_log_known_values():
    values = parse_startup((CASES / "startup.log").read_text())
    assert values == {"iph": 2e-6, "vref": 1.2, "t0": 1e-5}


@pytest.mark.parametrize(
    "bad",
    ["startup: t0\n", "startup: t0 1e-5 s\n", "startup: t0 ten\n", "startup: tzero 1e-5\n", "startup: vref 1.2\n"],
)
def test_startup_log_refuses_garbled_lines(bad):
    with pytest.raises(MeasurementError):
        parse_startup("startup: iph 2e-6\nstartup: vref 1.2\nstartup: t0 1e-5\n" + bad)


def test_startup_log_refuses_a_missing_line():
    with pytest.raises(MeasurementError, match="t0"):
        parse_startup((CASES / "startup_no_t0.log").read_text())


# Waveform files
def test_waveform_two_columns():
    time, value = read_waveform(CASES / "startup_settled.txt")
    assert len(time) == 401
    assert time[-1] == pytest.approx(200e-6)
    assert value[-1] == pytest.approx(1.3, abs=1e-6)


def test_waveform_takes_the_first_vector_of_two():
    time, value = read_waveform(CASES / "startup_two_vectors.txt")
    assert value[-1] == pytest.approx(1.3, abs=1e-6)
    assert np.max(value) < 1.31


def test_waveform_skips_a_header(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n" + "".join(f"{k * 1e-6:e} {k * 0.1:e}\n" for k in range(20)))
    time, value = read_waveform(path)
    assert value[3] == pytest.approx(0.3)


@pytest.mark.parametrize(
    "body",
    [
        "",
        "time v(out)\n",
        "".join(f"{k}e-6 1.0 2.0\n" for k in range(20)),
        "".join(f"{k}e-6 1.0\n" for k in range(20)) + "1e-5\n",
        "".join(f"{k}e-6 1.0\n" for k in range(20)) + "2e-5 nan\n",
        "".join(f"{20 - k}e-6 1.0\n" for k in range(20)),
        "".join(f"{k}e-6 1.0 {k + 1}e-6 2.0\n" for k in range(20)),
        "0 0\n1e-6 1\n",
    ],
)
def test_waveform_refuses_garbled_files(tmp_path, body):
    path = tmp_path / "wave.txt"
    path.write_text(body)
    with pytest.raises(MeasurementError):
        read_waveform(path)


def test_waveform_refuses_garbled_case():
    with pytest.raises(MeasurementError, match="line 41"):
        read_waveform(CASES / "startup_garbled.txt")


def test_waveform_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_waveform(tmp_path / "startup.txt")


# Settling
def test_settle_known_exponential():
    time, value = exponential_start()
    expected = 10e-6 * math.log(1.3 / 1e-3) + 10e-6
    assert settle_time(time, value, 1.3) == pytest.approx(expected, abs=2e-9)


def test_settle_from_the_ramp_start():
    time, value = exponential_start(t0=30e-6)
    settle_us = startup_settle_us(time, value, iph=2e-6, vref=1.2, t0=30e-6)
    assert settle_us == pytest.approx(10 * math.log(1300), abs=2e-3)


def test_settle_before_the_supply_is_up_reads_zero():
    time, value = exponential_start(t0=10e-6)
    assert startup_settle_us(time, value, iph=2e-6, vref=1.2, t0=150e-6) == 0.0


def test_settle_refuses_a_record_without_start_up():
    time = np.arange(0, 200e-6, 0.1e-6)
    value = 1.3 + 0.5e-3 * np.exp(-time / 20e-6)
    with pytest.raises(MeasurementError, match="no start-up"):
        settle_time(time, value, 1.3)
    with pytest.raises(MeasurementError, match="no start-up"):
        startup_settle_us(time, value, iph=2e-6, vref=1.2, t0=10e-6)


def test_settle_falling_edge():
    time, value = exponential_start()
    falling = 2.2 - value
    assert settle_time(time, falling, 0.9) == pytest.approx(10e-6 * math.log(1300) + 10e-6, abs=2e-9)


@pytest.mark.parametrize("sizes", [(5e-3, 2e-3), (2e-3, 5e-3)])
def test_settle_takes_the_last_excursion_in_either_order(sizes):
    time, value = exponential_start()
    first, second = sizes
    value = value + np.where((time > 100e-6) & (time < 105e-6), first, 0.0)
    value = value + np.where((time > 120e-6) & (time < 125e-6), second, 0.0)
    assert settle_time(time, value, 1.3) == pytest.approx(125e-6, abs=0.1e-6)


def test_final_value_is_the_mean_of_the_last_two_percent():
    value = np.concatenate([np.zeros(98), [1.0, 3.0]])
    assert final_value(value) == pytest.approx(2.0)


@pytest.mark.parametrize("final", [1.2 + 2e-6 * 44e3 - 21e-3, 1.2 + 2e-6 * 56e3 + 21e-3])
def test_startup_refuses_a_final_value_outside_the_row(final):
    time, value = exponential_start(final=final)
    with pytest.raises(MeasurementError, match="settles at"):
        startup_settle_us(time, value, iph=2e-6, vref=1.2, t0=10e-6)


@pytest.mark.parametrize("final, expected_us", [(1.269, 71.4598), (1.331, 71.9369)])
def test_startup_accepts_a_final_value_inside_the_row(final, expected_us):
    time, value = exponential_start(final=final)
    assert startup_settle_us(time, value, iph=2e-6, vref=1.2, t0=10e-6) == pytest.approx(expected_us, abs=2e-3)


def test_tail_movement_takes_only_the_last_50_us():
    time = np.arange(0, 200e-6 + 0.05e-6, 0.1e-6)
    value = 1.3 + np.where(time < 140e-6, 2e-3, 0.0) + np.where(time > 170e-6, 30e-6, 0.0)
    assert tail_movement(time, value) == pytest.approx(30e-6, abs=1e-9)


@pytest.mark.parametrize("step, settled", [(40e-6, True), (60e-6, False)])
def test_startup_judges_the_last_50_us(step, settled):
    time, value = exponential_start()
    value = value + np.where(time > 180e-6, step, 0.0)
    if settled:
        # The final value is 40 uV above 1.3 V, so the band is met 0.96 mV below 1.3 V.
        expected_us = 10 * math.log(1.3 / 0.96e-3)
        assert startup_settle_us(time, value, iph=2e-6, vref=1.2, t0=10e-6) == pytest.approx(expected_us, abs=2e-3)
    else:
        with pytest.raises(MeasurementError, match="not settled"):
            startup_settle_us(time, value, iph=2e-6, vref=1.2, t0=10e-6)


def test_tail_movement_refuses_a_short_record():
    time = np.arange(0, 40e-6, 0.1e-6)
    with pytest.raises(MeasurementError, match="shorter"):
        tail_movement(time, np.ones_like(time))


def test_startup_refuses_a_moving_tail():
    time, value = exponential_start(tau=40e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        startup_settle_us(time, value, iph=2e-6, vref=1.2, t0=10e-6)


# Calibration post script
def test_calibration_post_good(tmp_path):
    result, figures = run_post("calibration_post.py", tmp_path, {"calibration_good.log": "run.log"})
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["error_pct", "error_5n_pct", "three_point_pct", "three_point_5n_pct", "offset_mv"]
    assert figures["error_pct"] == pytest.approx(1.0, abs=1e-4)
    assert figures["error_5n_pct"] == pytest.approx(4.0, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("case", ["calibration_worst_first.log", "calibration_worst_last.log"])
def test_calibration_post_worst_in_either_order(tmp_path, case):
    result, figures = run_post("calibration_post.py", tmp_path, {case: "run.log"})
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"error_pct": 1.5, "three_point_pct": 1.5, "offset_mv": 3.0}, abs=1e-4)


@pytest.mark.parametrize(
    "case, reason",
    [
        ("calibration_swapped.log", "do not rise"),
        ("calibration_missing_mode.log", "no 'high' reading"),
        ("calibration_garbled.log", "not a number"),
        ("calibration_no_band.log", "200 nA"),
        (None, "cannot read"),
    ],
)
def test_calibration_post_fails(tmp_path, case, reason):
    result, figures = run_post("calibration_post.py", tmp_path, {case: "run.log"} if case else {})
    assert result.returncode != 0
    assert figures == {}
    assert reason in result.stderr


# Start-up post script
@pytest.mark.parametrize("case", ["startup_settled.txt", "startup_two_vectors.txt"])
def test_startup_post_settled(tmp_path, case):
    result, figures = run_post("startup_post.py", tmp_path, {"startup.log": "run.log", case: "startup.txt"})
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(10 * math.log(1300), abs=0.01)


@pytest.mark.parametrize(
    "files, reason",
    [
        ({"startup.log": "run.log", "startup_latched.txt": "startup.txt"}, "settles at"),
        ({"startup.log": "run.log", "startup_drifting.txt": "startup.txt"}, "not settled"),
        ({"startup.log": "run.log", "startup_flat.txt": "startup.txt"}, "no start-up"),
        ({"startup.log": "run.log", "startup_garbled.txt": "startup.txt"}, "not numeric"),
        ({"startup.log": "run.log"}, "cannot read"),
        ({"startup_no_t0.log": "run.log", "startup_settled.txt": "startup.txt"}, "t0"),
        ({"startup_settled.txt": "startup.txt"}, "cannot read"),
    ],
)
def test_startup_post_fails(tmp_path, files, reason):
    result, figures = run_post("startup_post.py", tmp_path, files)
    assert result.returncode != 0
    assert figures == {}
    assert reason in result.stderr


# Log range
def log_sweep(
    tmp_path, name, dark=5e-12, slope=0.0595, bend=0.0, step=0.1, garble=None, drift=0.0, drop=None, rs=None,
    source_drift=0.0,
):
    """A wrdata file of a log staircase with a known law, VS = 1.2 + slope log10(I / 1 fA) plus a bend.

    OUT is VS, or VS + I rs with a third pair of columns for VS where rs is
    given. Each level holds five samples, with a ramp sample between levels,
    and OUT moves by drift (VS by source_drift) over each level's last half.
    """
    from waimon.measure import LOG_LIGHT_HIGH_A, LOG_LIGHT_LOW_A

    bottom = math.log10(LOG_LIGHT_LOW_A / LOG_LIGHT_HIGH_A)
    count = math.ceil(-bottom / step - 1e-6) + 1
    decades = [max(bottom, -level * step) for level in range(count)]
    lines = []
    time = 0.0
    for level, decade in enumerate(decades):
        if level == drop:
            continue
        whole = LOG_LIGHT_HIGH_A * 10**decade + dark
        source = 1.2 + slope * np.log10(whole / 1e-15) + bend * np.log10(whole / 1e-8) ** 2
        out = source + whole * (rs or 0.0)

        def row(time, decade, out, source):
            columns = f"{time:.9e} {decade:.12e} {time:.9e} {out:.12e}"
            return columns if rs is None else f"{columns} {time:.9e} {source:.12e}"

        if level:
            time += 1e-6
            lines.append(row(time, decade + step / 2, out, source))
        for sample in range(5):
            time += 1e-4
            share = max(0.0, sample - 2) / 2
            lines.append(row(time, decade, out + drift * share, source + source_drift * share))
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_log_conformance_known_answers(tmp_path):
    from waimon.measure import LOG_LIGHT_HIGH_A, LOG_LIGHT_LOW_A, log_conformance_pct, log_line, read_log_stair

    print("measure: an exact log law conforms, a bent one reads its known error")
    whole, vout = read_log_stair(log_sweep(tmp_path, "exact.txt"), 5e-12)
    assert len(whole) == 38
    assert whole[0] == pytest.approx(LOG_LIGHT_LOW_A + 5e-12, rel=1e-9)
    assert whole[-1] == pytest.approx(LOG_LIGHT_HIGH_A + 5e-12, rel=1e-9)
    intercept, slope = log_line(whole, vout)
    assert slope == pytest.approx(0.0595, rel=1e-6)
    assert log_conformance_pct(whole, vout) == pytest.approx(0.0, abs=1e-6)

    # A bend of 0.2 mV per decade squared misses 20 pA (2.7 decades below 10 nA) by a known amount
    whole, vout = read_log_stair(log_sweep(tmp_path, "bent.txt", bend=2e-4), 5e-12)
    low = math.log10(whole[0] / 1e-8)
    line_slope = 0.0595 + 2e-4 * 1
    expected = abs(10 ** ((2e-4 * low * low - 2e-4 * low) / line_slope) - 1) * 100
    assert log_conformance_pct(whole, vout) == pytest.approx(expected, rel=1e-3)
    assert expected > 1


def test_log_stair_refuses_unsettled_levels(tmp_path):
    from waimon.measure import read_log_stair

    print("measure: a level moving 16 uV over its last fifth is read, one moving 24 uV is refused")
    # OUT moves by drift over the last two samples of a 0.4 ms hold, so its
    # last fifth (0.08 ms) sees 0.4 drift
    whole, vout = read_log_stair(log_sweep(tmp_path, "slow.txt", drift=40e-6), 5e-12)
    assert len(whole) == 38
    with pytest.raises(MeasurementError, match="last fifth"):
        read_log_stair(log_sweep(tmp_path, "moving.txt", drift=60e-6), 5e-12)
    with pytest.raises(MeasurementError, match="last fifth"):
        read_log_stair(log_sweep(tmp_path, "falling.txt", drift=-60e-6), 5e-12)


def test_log_transfer_refuses_garbled_short_or_falling_sweeps(tmp_path):
    from waimon.measure import log_line, read_log_stair

    with pytest.raises(MeasurementError):
        read_log_stair(log_sweep(tmp_path, "garbled.txt", garble=50), 5e-12)
    with pytest.raises(MeasurementError, match="levels"):
        read_log_stair(log_sweep(tmp_path, "short.txt", drop=20), 5e-12)
    with pytest.raises(MeasurementError, match="levels run"):
        read_log_stair(log_sweep(tmp_path, "no_bottom.txt", drop=37), 5e-12, min_levels=37)
    with pytest.raises(MeasurementError, match="levels run"):
        read_log_stair(log_sweep(tmp_path, "no_top.txt", drop=0), 5e-12, min_levels=37)
    with pytest.raises(MeasurementError):
        read_log_stair(tmp_path / "missing.txt", 5e-12)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError):
        read_log_stair(tmp_path / "empty.txt", 5e-12)
    whole, vout = read_log_stair(log_sweep(tmp_path, "falling_out.txt", slope=-0.0595), 5e-12)
    with pytest.raises(MeasurementError):
        log_line(whole, vout)


def test_log_transfer_figures_on_the_source_voltage(tmp_path):
    from waimon.measure import log_conformance_pct, log_transfer_figures, read_log_stair_source

    print("measure: VS = OUT - I Rs conforms to an exact law that OUT, carrying 25 mV at 100 nA, does not")
    whole, vout, vsource = read_log_stair_source(log_sweep(tmp_path, "rs.txt", rs=250e3), 5e-12)
    assert len(whole) == 38
    assert vout[-1] - vsource[-1] == pytest.approx((100e-9 + 5e-12) * 250e3, rel=1e-6)
    figures = log_transfer_figures(whole, vout, vsource)
    assert figures["conformance_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["slope_mv"] == pytest.approx(59.5, rel=1e-6)
    assert figures["source_drop_mv"] == pytest.approx(25.00125, rel=1e-6)
    assert figures["out_low_v"] == pytest.approx(vout[0])
    assert figures["out_high_v"] == pytest.approx(vout[-1])
    assert log_conformance_pct(whole, vout) > 5

    # No drop across Rs without it
    whole, vout, vsource = read_log_stair_source(log_sweep(tmp_path, "no_rs.txt", rs=0.0), 5e-12)
    assert log_transfer_figures(whole, vout, vsource)["source_drop_mv"] == pytest.approx(0.0, abs=1e-9)


def test_log_transfer_refuses_unsettled_or_misread_source(tmp_path):
    from waimon.measure import log_transfer_figures, read_log_stair, read_log_stair_source

    with pytest.raises(MeasurementError, match="VS moves"):
        read_log_stair_source(log_sweep(tmp_path, "moving.txt", rs=250e3, source_drift=60e-6), 5e-12)
    with pytest.raises(MeasurementError, match="columns"):
        read_log_stair_source(log_sweep(tmp_path, "four.txt"), 5e-12)
    with pytest.raises(MeasurementError, match="columns"):
        read_log_stair(log_sweep(tmp_path, "six.txt", rs=250e3), 5e-12)

    # A time column that differs from the first
    path = log_sweep(tmp_path, "times.txt", rs=250e3)
    lines = path.read_text().splitlines()
    fields = lines[7].split()
    fields[4] = "9.0e-3"
    lines[7] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="time columns"):
        read_log_stair_source(path, 5e-12)

    # VS above OUT, or columns of unequal length
    whole, vout, vsource = read_log_stair_source(log_sweep(tmp_path, "rs.txt", rs=250e3), 5e-12)
    with pytest.raises(MeasurementError, match="VS above OUT"):
        log_transfer_figures(whole, vsource, vout)
    with pytest.raises(MeasurementError, match="length"):
        log_transfer_figures(whole, vout, vsource[1:])


def test_log_run_end_lines():
    from waimon.measure import log_run_end

    line = "log_transfer: run ended at 0.757286 s of 0.757286 s\n"
    assert log_run_end(line) == pytest.approx((0.757286, 0.757286))
    for bad in ("", line * 2, "log_transfer: run ended at 0.75 s of x s\n", "log_transfer: run ended at 0.75 s\n"):
        with pytest.raises(MeasurementError):
            log_run_end(bad)


def test_log_dark_current_lines():
    from waimon.measure import log_dark_current

    line = "log_transfer: dark current 5.7e-12 A\n"
    assert log_dark_current(line * 2) == pytest.approx(5.7e-12)
    assert log_dark_current(line, sweeps=1) == pytest.approx(5.7e-12)
    for bad in (line, line + "log_transfer: dark current 6e-12 A\n", "log_transfer: dark current x A\n" * 2):
        with pytest.raises(MeasurementError):
            log_dark_current(bad)


def test_log_calibration_known_answer(tmp_path):
    from waimon.measure import log_calibration_error_pct, parse_log_calibration, read_log_stair

    print("measure: the log fit through exact test readings reads the law back")
    slope = 0.0595
    v_low = 1.2 + slope * 7
    v_high = 1.2 + slope * 8
    text = f"logcal: test 1\nreading = {v_low:.12e}\nlogcal: test 2\nreading = {v_high:.12e}\n"
    assert parse_log_calibration(text) == pytest.approx((v_low, v_high))
    whole, vout = read_log_stair(log_sweep(tmp_path, "normal.txt", step=0.25), 5e-12, min_levels=16)
    assert len(whole) == 16
    assert log_calibration_error_pct(whole, vout, v_low, v_high, 27.0, 1.2, 0.0) == pytest.approx(0.0, abs=1e-6)

    # Test high read 1 mV high: the slope error grows towards 20 pA
    error = log_calibration_error_pct(whole, vout, v_low, v_high + 1e-3, 27.0, 1.2, 0.0)
    low = math.log10(whole[0] / 1e-8)
    expected = abs(10 ** (low * (slope / (slope + 1e-3)) - low) - 1) * 100
    assert error == pytest.approx(expected, rel=1e-3)


def test_linear_test_readings_of_the_log_calibration():
    from waimon.measure import parse_linear_tests, parse_log_calibration

    text = (
        "lincal: test 3\nreading = 1.203\nlincal: test 2\nreading = 1.703\n"
        "logcal: test 1\nreading = 1.6\nlogcal: test 2\nreading = 1.66\n"
    )
    assert parse_linear_tests(text) == pytest.approx((1.203, 1.703))
    assert parse_log_calibration(text) == pytest.approx((1.6, 1.66))
    for bad in (
        "lincal: test 3\nreading = 1.203\n",
        "lincal: test 3\nreading = 1.203\nlincal: test 1\nreading = 1.3\nlincal: test 2\nreading = 1.7\n",
        "lincal: test 3\nreading = 1.203\nlincal: test 2\n",
    ):
        with pytest.raises(MeasurementError):
            parse_linear_tests(bad)


@pytest.mark.parametrize(
    "text",
    [
        "logcal: test 1\nreading = 1.6\n",
        "logcal: test 1\nreading = 1.6\nlogcal: test 2\n",
        "logcal: test 1\nreading = 1.6\nlogcal: test 2\nreading = 1.6x\n",
        "logcal: test 1\nreading = 1.6\nlogcal: test 1\nreading = 1.7\nlogcal: test 2\nreading = 1.8\n",
        "logcal: test 3\nreading = 1.6\n",
    ],
)
def test_log_calibration_refuses_missing_or_garbled(text):
    from waimon.measure import parse_log_calibration

    with pytest.raises(MeasurementError):
        parse_log_calibration(text)
