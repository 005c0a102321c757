#!/usr/bin/env python3
"""Log transfer bench figures"""

import os
import sys
from pathlib import Path

# Put the project root on the path, since signoff runs this file by name from benches/.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from waimon.measure import (  # noqa: E402
    MeasurementError,
    log_dark_current,
    log_run_end,
    log_transfer_figures,
    read_log_stair_source,
    read_text,
)

# The run's end and stop time are echoed to six digits
END_MATCH = 1e-5


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("log_transfer_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        # Check that the staircase ran to its end
        log = read_text(Path(run_dir) / "run.log")
        end, stop = log_run_end(log)
        if not end >= stop * (1 - END_MATCH):
            raise MeasurementError(f"log transfer: the run ended at {end:g} s, before {stop:g} s")

        # Read the dark current and the staircase
        dark = log_dark_current(log, sweeps=1)
        print(f"log_transfer_post: dark current {dark:.4g} A", file=sys.stderr)
        path = Path(run_dir) / "log_transfer.txt"
        print(f"log_transfer_post: reading {path}", file=sys.stderr)
        whole, vout, vsource = read_log_stair_source(path, dark)

        # List the levels, then the figures
        for current, out, source in zip(whole, vout, vsource):
            print(
                f"log_transfer_post: {current:.4g} A, OUT {out:.6f} V, I Rs {(out - source) * 1e3:.4f} mV",
                file=sys.stderr,
            )
        figures = log_transfer_figures(whole, vout, vsource)
    except MeasurementError as error:
        print(f"log_transfer_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
