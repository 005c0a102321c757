#!/usr/bin/env python3
"""Log calibration bench figures"""

import os
import sys
from pathlib import Path

# Put the project root on the path, since signoff runs this file by name from benches/.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from waimon.constants import RS_SEGMENTS  # noqa: E402
from waimon.correction import CalibrationError  # noqa: E402
from waimon.measure import (  # noqa: E402
    MeasurementError,
    log_calibration_error_pct,
    log_dark_current,
    parse_log_calibration,
    read_log_stair,
    read_text,
)
from waimon.model import VREF  # noqa: E402

# Levels of the normal staircase, quarter decades from 100 nA to 20 pA
NORMAL_LEVELS = 16


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not run_dir or not temp:
        print("log_calibration_post: SIGNOFF_DIR or SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1

    # This bench has no linear readings to take Rs from, which holds only
    # while the channel has no source resistor
    if RS_SEGMENTS:
        print("log_calibration_post: the channel has Rs, so the bench needs the linear readings", file=sys.stderr)
        return 1

    try:
        # Read the test readings and the normal sweep
        log = read_text(Path(run_dir) / "run.log")
        v_low, v_high = parse_log_calibration(log)
        dark = log_dark_current(log, sweeps=1)
        print(f"log_calibration_post: test low {v_low:.6f} V, test high {v_high:.6f} V", file=sys.stderr)
        whole, vout = read_log_stair(Path(run_dir) / "log_normal.txt", dark, min_levels=NORMAL_LEVELS)

        # Correct the normal readings
        error = log_calibration_error_pct(whole, vout, v_low, v_high, float(temp), VREF, 0.0)
    except (MeasurementError, CalibrationError, ValueError) as error:
        print(f"log_calibration_post: {error}", file=sys.stderr)
        return 1

    print(f"error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
