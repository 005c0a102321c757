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
    log_transfer_figures,
    read_log_stair,
    read_text,
)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("log_transfer_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        # Read the dark current and both sweeps
        dark = log_dark_current(read_text(Path(run_dir) / "run.log"))
        print(f"log_transfer_post: dark current {dark:.4g} A", file=sys.stderr)
        sweeps = []
        for tolerance in (1, 2):
            path = Path(run_dir) / f"log_transfer_{tolerance}.txt"
            print(f"log_transfer_post: reading {path}", file=sys.stderr)
            sweeps.append(read_log_stair(path, dark))

        # Figures from the first, held against the tighter second
        figures = log_transfer_figures(*sweeps)
    except MeasurementError as error:
        print(f"log_transfer_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
