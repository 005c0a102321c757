"""Long model records"""

import argparse
import json
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from waimon.correction import CalibrationError, calibrate, correct
from waimon.model import Channel, Injectors, Noise, Ota, Resistor, endpoint_nonlinearity

CORNERS = ["typical", "slow_cold", "fast_hot"]
TRANSFER_POINTS = 1000
LOWEST = 5e-9
HIGHEST = 20e-6
DRAWS = 5000
DRAW_SEED = 20261225
ERROR_CURRENTS = np.geomspace(LOWEST, HIGHEST, 37)
TABLE_CURRENTS = [5e-9, 20e-9, 200e-9, 2e-6, 20e-6]
RUN = re.compile(r"^(?P<corner>[a-z_]+?)(_sample_(?P<seed>\d+))?$")


class RecordError(ValueError):
    """A model file that is missing, garbled or incomplete."""


def load_channel(path):
    """The channel model that one model bench run wrote."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no model file {path}")
    try:
        record = json.loads(path.read_text())
        channel = Channel(
            resistor=Resistor(**record["resistor"]),
            ota=Ota(**record["ota"]),
            injectors=Injectors(**record["injectors"]),
            noise=Noise(**record["noise"]),
            temp_c=float(record["temp_c"]),
        )
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RecordError(f"{path} is not a model file: {error!r}") from error
    numbers = [
        channel.resistor.r0,
        channel.ota.offset,
        channel.ota.gain,
        channel.injectors.low_error,
        channel.injectors.high_error,
        channel.noise.total_vrms,
    ]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise RecordError(f"{path} holds a figure that is not a finite number")
    if channel.resistor.r0 <= 0 or channel.resistor.segments < 1 or channel.noise.total_vrms < 0:
        raise RecordError(f"{path} holds a resistor or noise figure out of range")
    return channel


def collect(folder):
    """Nominal and mismatch runs of each corner, with the runs that left no model file."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"no run folder {folder}")
    runs = {corner: {"nominal": None, "seeds": [], "failed": []} for corner in CORNERS}
    for run in sorted(folder.iterdir()):
        match = RUN.match(run.name)
        if not run.is_dir() or not match or match["corner"] not in runs:
            continue
        entry = runs[match["corner"]]
        try:
            channel = load_channel(run / "model.json")
        except RecordError as error:
            entry["failed"].append(f"{run.name}: {error}")
            continue
        if match["seed"] is None:
            entry["nominal"] = channel
        else:
            entry["seeds"].append(channel)
    return runs


# Transfer and nonlinearity

def transfer_record(channel):
    currents = np.geomspace(LOWEST, HIGHEST, TRANSFER_POINTS)
    outputs = channel.transfer(currents)
    return {
        "currents": currents,
        "outputs": outputs,
        "nonlinearity_v": endpoint_nonlinearity(currents, outputs, 20e-9, HIGHEST),
        "nonlinearity_5n_v": endpoint_nonlinearity(currents, outputs, LOWEST, HIGHEST),
        "rt_ohm": (outputs[-1] - np.interp(20e-9, currents, outputs)) / (HIGHEST - 20e-9),
    }


# Corrected error over draws

def spread(values):
    values = np.asarray(values, dtype=float)
    return float(np.mean(values)), float(np.std(values, ddof=1)) if len(values) > 1 else 0.0


def correction_record(nominal, seeds, draws=DRAWS, seed=DRAW_SEED, reading_noise=True):
    """Corrected error from 5 nA to 20 uA over draws of injector error, offset and reading noise.

    Offset and injector errors are drawn from normal laws with the mean and
    spread of the mismatch runs' block figures. Every reading carries its
    own noise, the channel's rms output noise from 10 Hz to 100 kHz.
    """
    if len(seeds) < 2:
        raise RecordError("fewer than two mismatch runs, so there is no spread to draw from")
    generator = np.random.default_rng(seed)
    offset = spread([channel.ota.offset for channel in seeds])
    low = spread([channel.injectors.low_error for channel in seeds])
    high = spread([channel.injectors.high_error for channel in seeds])
    sigma_noise = nominal.noise.total_vrms if reading_noise else 0.0

    drawn = replace(
        nominal,
        ota=replace(nominal.ota, offset=generator.normal(offset[0], offset[1], draws)),
        injectors=Injectors(
            low_error=generator.normal(low[0], low[1], draws),
            high_error=generator.normal(high[0], high[1], draws),
        ),
    )

    # Noiseless levels of every draw
    zero = drawn.reading("zero")
    low_level = drawn.reading("low")
    high_level = drawn.reading("high")
    levels = np.array([drawn.out(current) for current in ERROR_CURRENTS])

    # Calibrate and correct each draw with the product's code
    errors = np.full((len(ERROR_CURRENTS), draws), np.nan)
    refused = []
    for index in range(draws):
        noisy = generator.normal(0, sigma_noise, 3)
        try:
            calibration = calibrate(
                zero[index] + noisy[0], low_level[index] + noisy[1], high_level[index] + noisy[2], vref=nominal.vref
            )
        except CalibrationError as error:
            refused.append(str(error))
            continue
        readings = levels[:, index] + generator.normal(0, sigma_noise, len(ERROR_CURRENTS))
        for point, current in enumerate(ERROR_CURRENTS):
            errors[point, index] = correct(calibration, readings[point]) / current - 1
    kept = errors[:, ~np.isnan(errors[0])]
    if kept.shape[1] == 0:
        raise RecordError("every draw was refused by the calibration")
    return {
        "currents": ERROR_CURRENTS,
        "mean": kept.mean(axis=1),
        "sigma": kept.std(axis=1, ddof=1),
        "worst": np.max(np.abs(kept), axis=1),
        "quantile": np.quantile(np.abs(kept), 0.9973, axis=1),
        "draws": draws,
        "refused": refused,
        "inputs": {"offset": offset, "low": low, "high": high, "noise_vrms": sigma_noise, "seeds": len(seeds)},
    }


# Report

def percent(value):
    return f"{value * 100:.3f}"


def write_report(runs, transfers, corrections, path, source):
    lines = [
        "<!-- written by make records (waimon.records) from the model bench runs in "
        f"{source} -->",
        "",
        "# Model records",
        "",
        "The channel model is fitted at each corner from its block runs by the model bench,",
        "whose runs at the three corners, nominal and with 20 mismatch seeds, make these records.",
        "",
        "## Runs",
        "",
        "| Corner | Nominal | Mismatch runs | Failed runs |",
        "|---|---|---|---|",
    ]
    for corner, entry in runs.items():
        lines.append(
            f"| {corner} | {'yes' if entry['nominal'] else 'missing'} | {len(entry['seeds'])} | {len(entry['failed'])} |"
        )
    for corner, entry in runs.items():
        for failure in entry["failed"]:
            lines.append(f"\nFailed at {corner}: {failure}")

    lines += [
        "",
        f"## Transfer, {TRANSFER_POINTS} logarithmic points from 5 nA to 20 uA",
        "",
        "| Corner | Transimpedance, 20 nA to 20 uA (kOhm) | Nonlinearity, 20 nA to 20 uA (mV) | Nonlinearity, 5 nA to 20 uA (mV) |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        if corner not in transfers:
            lines.append(f"| {corner} | not made | not made | not made |")
            continue
        record = transfers[corner]
        lines.append(
            f"| {corner} | {record['rt_ohm'] / 1e3:.3f} | {record['nonlinearity_v'] * 1e3:.5f} "
            f"| {record['nonlinearity_5n_v'] * 1e3:.5f} |"
        )

    lines += [
        "",
        f"## Corrected error, {DRAWS} draws at each corner",
        "",
        "The draws take offset and both injector errors from normal laws with the mean and",
        "spread of the mismatch runs. With reading noise, each of the three calibration",
        "readings and each later reading is a single sample with the channel's rms output",
        "noise from 10 Hz to 100 kHz at 2 uA. The two-point correction is the product's own",
        "code. The tables give the 99.73 % quantile of the error's magnitude.",
    ]
    for title, key in (("With reading noise", "noisy"), ("Without reading noise", "quiet")):
        lines += [
            "",
            f"### {title}",
            "",
            "| Corner | " + " | ".join(f"{current * 1e9:g} nA" for current in TABLE_CURRENTS) + " | Refused |",
            "|---|" + "---|" * (len(TABLE_CURRENTS) + 1),
        ]
        for corner in CORNERS:
            record = corrections.get(corner, {}).get(key)
            if record is None:
                lines.append(f"| {corner} | " + " | ".join("not made" for _ in TABLE_CURRENTS) + " | |")
                continue
            cells = [
                percent(np.interp(current, record["currents"], record["quantile"])) + " %" for current in TABLE_CURRENTS
            ]
            lines.append(f"| {corner} | " + " | ".join(cells) + f" | {len(record['refused'])} of {record['draws']} |")

    lines += ["", "| Corner | Offset (mV) | Low injector error (%) | High injector error (%) | Reading noise (uV rms) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner not in corrections:
            continue
        inputs = corrections[corner]["noisy"]["inputs"]
        lines.append(
            f"| {corner} | {inputs['offset'][0] * 1e3:.3f} +- {inputs['offset'][1] * 1e3:.3f} "
            f"| {inputs['low'][0] * 100:.3f} +- {inputs['low'][1] * 100:.3f} "
            f"| {inputs['high'][0] * 100:.3f} +- {inputs['high'][1] * 100:.3f} "
            f"| {inputs['noise_vrms'] * 1e6:.2f} |"
        )
    for corner, pair in corrections.items():
        for reason in sorted(set(pair["noisy"]["refused"]))[:3]:
            lines.append(f"\nRefused at {corner}: {reason}")
    Path(path).write_text("\n".join(lines) + "\n")


def plot(transfers, corrections, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5))
    for corner, record in transfers.items():
        currents, outputs = record["currents"], record["outputs"]
        top.plot(currents * 1e6, outputs, label=corner)
        slope = record["rt_ohm"]
        anchor = np.interp(20e-9, currents, outputs)
        bottom.semilogx(currents, (outputs - anchor - slope * (currents - 20e-9)) * 1e6, label=corner)
    top.set_ylabel("OUT (V)")
    top.set_xlabel("photocurrent (uA)")
    bottom.set_ylabel("deviation from endpoints (uV)")
    bottom.set_xlabel("photocurrent (A)")
    top.legend()
    top.grid(True, alpha=0.3)
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_transfer.png", dpi=90)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, pair in corrections.items():
        line = axes.loglog(pair["noisy"]["currents"], pair["noisy"]["quantile"] * 100, label=f"{corner}")
        axes.loglog(pair["quiet"]["currents"], pair["quiet"]["quantile"] * 100, linestyle="--", color=line[0].get_color())
    axes.axhline(3, color="k", linestyle="--", linewidth=0.8)
    axes.axhline(10, color="k", linestyle=":", linewidth=0.8)
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("corrected error, 99.73 % (%)")
    axes.set_title("solid: single noisy readings, dashed: noiseless", fontsize=9)
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "corrected_error.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="waimon model records")
    parser.add_argument("runs", help="the model bench's run folders (spec/model of a signoff sim output)")
    parser.add_argument("report", help="Markdown file to write")
    parser.add_argument("--plots", help="folder for the PNG plots")
    arguments = parser.parse_args(argv)
    try:
        runs = collect(arguments.runs)
        transfers = {}
        corrections = {}
        for corner, entry in runs.items():
            if entry["nominal"] is None:
                print(f"records: {corner}: no nominal model, so no records", flush=True)
                continue
            print(f"records: {corner}: transfer on {TRANSFER_POINTS} points", flush=True)
            transfers[corner] = transfer_record(entry["nominal"])
            print(f"records: {corner}: corrected error over {DRAWS} draws from {len(entry['seeds'])} runs", flush=True)
            try:
                corrections[corner] = {
                    "noisy": correction_record(entry["nominal"], entry["seeds"]),
                    "quiet": correction_record(entry["nominal"], entry["seeds"], reading_noise=False),
                }
            except RecordError as error:
                entry["failed"].append(f"corrected error: {error}")
        write_report(runs, transfers, corrections, arguments.report, arguments.runs)
        if arguments.plots:
            plot(transfers, corrections, arguments.plots)
        print(f"records: wrote {arguments.report}", flush=True)
        if not transfers:
            print("records: no corner had a model", file=sys.stderr)
            return 1
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
