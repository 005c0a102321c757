#!/usr/bin/env python3
"""Calibration bench figures"""

import os
import sys
from pathlib import Path

# Put the project root on the path, since signoff runs this file by name from benches/.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from waimon.correction import CalibrationError  # noqa: E402
from waimon.measure import MeasurementError, calibration_figures, parse_calibration, read_text  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("calibration_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        # Read the run log
        log = Path(run_dir) / "run.log"
        print(f"calibration_post: reading {log}", file=sys.stderr)
        readings = parse_calibration(read_text(log))
        print(f"calibration_post: normal readings: {len(readings['normal'])}", file=sys.stderr)

        # Correct the readings
        figures = calibration_figures(readings)
    except (MeasurementError, CalibrationError) as error:
        print(f"calibration_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
