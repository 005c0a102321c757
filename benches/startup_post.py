#!/usr/bin/env python3
"""Start-up bench figure"""

import os
import sys
from pathlib import Path

# Put the project root on the path, since signoff runs this file by name from benches/.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from waimon.measure import (  # noqa: E402
    MeasurementError,
    parse_startup,
    read_text,
    read_waveform,
    startup_settle_us,
)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("startup_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        # Read the run log and waveform
        run_dir = Path(run_dir)
        print(f"startup_post: reading {run_dir / 'run.log'}", file=sys.stderr)
        values = parse_startup(read_text(run_dir / "run.log"))
        print(f"startup_post: reading {run_dir / 'startup.txt'}", file=sys.stderr)
        time, out = read_waveform(run_dir / "startup.txt")

        # Measure the settling
        settle_us = startup_settle_us(time, out, values["iph"], values["vref"], values["t0"])
    except MeasurementError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {settle_us:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
