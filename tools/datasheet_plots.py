#!/usr/bin/env python3
"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc" / "img"


def columns(bench, name, run="typical"):
    """Columns of a wrdata file from one typical run of a bench."""
    path = RUNS / f"waimon.sim.{bench}" / "spec" / bench / run / name
    print(f"datasheet_plots: reading {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or len(data) < 2:
        raise SystemExit(f"datasheet_plots: {path} holds no curve")
    return data


def save(figure, name):
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / name
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}")


def loop():
    # Loop gain magnitude and phase at three photocurrents
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    for run, label in (("typical_iph_20n", "20 nA"), ("typical_iph_2u", "2 uA"), ("typical_iph_20u", "20 uA")):
        data = columns("loop", "loop.txt", run)
        upper.semilogx(data[:, 0], data[:, 1], label=label)
        lower.semilogx(data[:, 0], data[:, 3], label=label)
    upper.set_ylabel("loop gain (dB)")
    upper.grid(True, which="both")
    upper.legend()
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, which="both")
    save(figure, "loop.png")


def closed():
    # Closed-loop response from iph to OUT at both bandwidth points
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for run, label in (("typical_iph_200n", "200 nA"), ("typical_iph_20u", "20 uA")):
        data = columns("closed", "closed.txt", run)
        axes.semilogx(data[:, 0], data[:, 1], label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("OUT / iph (dB Ohm)")
    axes.grid(True, which="both")
    axes.legend()
    save(figure, "closed.png")


def noise():
    # Output noise density at 2 uA
    data = columns("noise", "noise.txt", "typical_iph_2u")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.loglog(data[:, 0], data[:, 1] * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.grid(True, which="both")
    save(figure, "noise.png")


def main():
    loop()
    closed()
    noise()
    return 0


if __name__ == "__main__":
    sys.exit(main())
