#!/usr/bin/env python3
"""Log calibration bench figures"""

import os
import sys
from pathlib import Path

# Put the project root on the path, since signoff runs this file by name from benches/.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from waimon.correction import CalibrationError, calibrate_zero_high, source_resistance  # noqa: E402
from waimon.measure import (  # noqa: E402
    MeasurementError,
    log_calibration_error_pct,
    log_dark_current,
    log_run_end,
    parse_linear_tests,
    parse_log_calibration,
    read_log_stair,
    read_text,
)
from waimon.model import VREF  # noqa: E402

# Levels of the normal staircase, quarter decades from 100 nA to 20 pA
NORMAL_LEVELS = 16

# The run's end and stop time are echoed to six digits
END_MATCH = 1e-5


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not run_dir or not temp:
        print("log_calibration_post: SIGNOFF_DIR or SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1

    try:
        # Find Rs from the linear test zero and test high readings
        log = read_text(Path(run_dir) / "run.log")
        v_zero, v_high_linear = parse_linear_tests(log)
        linear = calibrate_zero_high(v_zero, v_high_linear)
        rs_ohm = source_resistance(linear)
        print(
            f"log_calibration_post: linear test zero {v_zero:.6f} V, test high {v_high_linear:.6f} V, "
            f"transimpedance {linear.rt_ohm / 1e3:.4f} kOhm, Rs {rs_ohm / 1e3:.3f} kOhm",
            file=sys.stderr,
        )

        # Read the log test readings and the normal staircase
        v_low, v_high = parse_log_calibration(log)
        print(f"log_calibration_post: log test low {v_low:.6f} V, test high {v_high:.6f} V", file=sys.stderr)
        end, stop = log_run_end(log)
        if not end >= stop * (1 - END_MATCH):
            raise MeasurementError(f"log calibration: the staircase ended at {end:g} s, before {stop:g} s")
        dark = log_dark_current(log, sweeps=1)
        whole, vout = read_log_stair(Path(run_dir) / "log_normal.txt", dark, min_levels=NORMAL_LEVELS)

        # Correct the normal readings
        error = log_calibration_error_pct(whole, vout, v_low, v_high, float(temp), VREF, rs_ohm)
    except (MeasurementError, CalibrationError, ValueError) as error:
        print(f"log_calibration_post: {error}", file=sys.stderr)
        return 1

    print(f"error_pct = {error:.6g}")
    print(f"rs_kohm = {rs_ohm / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
