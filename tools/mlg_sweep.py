#!/usr/bin/env python3
"""Log element sweep"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from waimon import spice  # noqa: E402

CORNERS = {"typical": ("mos_tt", 27.0), "slow_cold": ("mos_ss", -40.0), "fast_hot": ("mos_ff", 85.0)}
DECADES = (20e-12, 100e-12, 1e-9, 10e-9, 100e-9)


def deck(process, temp, width, length, fingers, gate, well):
    return f"""* log element sweep
.lib cornerMOShv.lib {process}
.temp {temp}
.option reltol=1e-6 abstol=1e-17 rshunt=1e30
xm inn g fb w sg13_hv_pmos w={width} l={length} ng={fingers}
vd inn 0 1.2
vg g 0 {gate}
vw w 0 {well}
vs fb 0 1.5
.control
dc vs 1.2 2.4 0.002
wrdata sweep.txt i(vd)
.endc
.end
"""


def figures(path):
    """OUT at each decade and the conformance to the line through 10 nA and 100 nA."""
    data = np.loadtxt(path)
    source, current = data[:, 0], data[:, 1]
    keep = current > 0
    decades = np.log10(current[keep])
    out = {i: float(np.interp(math.log10(i), decades, source[keep])) for i in DECADES}
    slope = out[100e-9] - out[10e-9]
    steps = [(out[b] - out[a]) * 1e3 for a, b in zip(DECADES[1:], DECADES[2:])]
    error = max(
        abs(10 ** ((out[i] - out[10e-9]) / slope) * 10e-9 / i - 1) * 100 for i in (20e-12, 100e-12, 1e-9)
    )
    return out, steps, error


def main():
    parser = argparse.ArgumentParser(description="log element sweep at the three corners")
    parser.add_argument("--size", default="48u,0.5u,6", help="width, length and fingers")
    parser.add_argument("--gate", type=float, default=1.2)
    parser.add_argument("--well", type=float, default=2.5)
    parser.add_argument("--out", default="build/mlg_sweep")
    arguments = parser.parse_args()
    width, length, fingers = arguments.size.split(",")

    # Sweep the source with the drain at VREF
    print(f"| Corner | OUT at 20 pA (V) | OUT at 100 nA (V) | mV per decade, 100 pA to 100 nA | Conformance (%) |")
    print("|---|---|---|---|---|")
    for name, (process, temp) in CORNERS.items():
        folder = Path(arguments.out) / f"{name}_{width}_{length}"
        spice.run(deck(process, temp, width, length, fingers, arguments.gate, arguments.well), folder, "sweep")
        out, steps, error = figures(folder / "sweep.txt")
        step_text = ", ".join(f"{step:.1f}" for step in steps)
        print(f"| {name} | {out[20e-12]:.3f} | {out[100e-9]:.3f} | {step_text} | {error:.1f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
