"""Long model records"""

import argparse
import json
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from waimon.correction import CalibrationError, OutOfRangeError, calibrate, calibrate_three_point, correct
from waimon.model import Channel, Injectors, ModelError, Noise, Ota, Resistor, endpoint_nonlinearity

CORNERS = ["typical", "slow_cold", "fast_hot"]
TRANSFER_POINTS = 1000
LOWEST = 5e-9
HIGHEST = 20e-6
DRAWS = 5000
DRAW_SEED = 20261225
ERROR_CURRENTS = np.geomspace(LOWEST, HIGHEST, 37)
TABLE_CURRENTS = [5e-9, 20e-9, 200e-9, 2e-6, 20e-6]
RUN = re.compile(r"^(?P<corner>[a-z_]+?)(_sample_(?P<seed>\d+))?$")
FITS = {"two_point": calibrate, "three_point": calibrate_three_point}
FIT_TITLES = {"two_point": "Two-point", "three_point": "Three-point"}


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
            switch_ohm=float(record["switch_ohm"]),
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

def draw_inputs(seeds, draws, generator):
    """Offset, low and high injector errors of each draw, from one normal law of the three.

    The law has the mean and covariance of the mismatch runs' block figures.
    The three are drawn jointly because the two-point error at 5 nA moves by
    -20 per unit of e1 and +19 per unit of e2, which makes it depend on how
    the two move together.
    """
    figures = np.array(
        [[channel.ota.offset, channel.injectors.low_error, channel.injectors.high_error] for channel in seeds]
    )
    mean = figures.mean(axis=0)
    covariance = np.cov(figures, rowvar=False)
    drawn = generator.multivariate_normal(mean, covariance, size=draws)
    return drawn[:, 0], drawn[:, 1], drawn[:, 2], mean, covariance


def correlation(covariance, first, second):
    """Correlation of two drawn figures, or None when either has no spread."""
    product = covariance[first, first] * covariance[second, second]
    return float(covariance[first, second] / math.sqrt(product)) if product > 0 else None


def error_statistics(errors, accepted, refused, flagged, draws):
    kept = errors[:, accepted]
    if kept.shape[1] == 0:
        raise RecordError("every draw was refused by the calibration")
    magnitude = np.abs(kept)
    return {
        "mean": np.nanmean(kept, axis=1),
        "sigma": np.nanstd(kept, axis=1, ddof=1),
        "worst": np.nanmax(magnitude, axis=1),
        "quantile": np.nanquantile(magnitude, 0.9973, axis=1),
        "draws": draws,
        "refused": refused,
        "flagged": flagged,
    }


def correction_record(nominal, seeds, draws=DRAWS, seed=DRAW_SEED, reading_noise=True):
    """Corrected error from 5 nA to 20 uA over draws of injector error, offset and reading noise.

    Every reading carries its own noise, the channel's rms output noise from
    10 Hz to 100 kHz. The two-point and three-point corrections, both the
    product's own code, calibrate from the same readings of each draw.
    """
    if len(seeds) < 2:
        raise RecordError("fewer than two mismatch runs, so there is no spread to draw from")
    generator = np.random.default_rng(seed)
    offset, low, high, mean, covariance = draw_inputs(seeds, draws, generator)
    sigma_noise = nominal.noise.total_vrms if reading_noise else 0.0
    drawn = replace(
        nominal,
        ota=replace(nominal.ota, offset=offset),
        injectors=Injectors(low_error=low, high_error=high),
    )

    # Noiseless levels of every draw
    zero = drawn.reading("zero")
    low_level = drawn.reading("low")
    high_level = drawn.reading("high")
    levels = np.array([drawn.out(current) for current in ERROR_CURRENTS])

    # Calibrate and correct each draw with each fit
    errors = {name: np.full((len(ERROR_CURRENTS), draws), np.nan) for name in FITS}
    accepted = {name: np.zeros(draws, dtype=bool) for name in FITS}
    refused = {name: [] for name in FITS}
    flagged = {name: [] for name in FITS}
    for index in range(draws):
        noisy = generator.normal(0, sigma_noise, 3)
        tests = (zero[index] + noisy[0], low_level[index] + noisy[1], high_level[index] + noisy[2])
        readings = levels[:, index] + generator.normal(0, sigma_noise, len(ERROR_CURRENTS))
        for name, fit in FITS.items():
            try:
                calibration = fit(*tests, vref=nominal.vref)
            except CalibrationError as error:
                refused[name].append(str(error))
                continue
            accepted[name][index] = True
            for point, current in enumerate(ERROR_CURRENTS):
                try:
                    errors[name][point, index] = correct(calibration, readings[point]) / current - 1
                except OutOfRangeError as error:
                    flagged[name].append(f"{current * 1e9:g} nA: {error}")

    record = {
        "currents": ERROR_CURRENTS,
        "inputs": {
            "offset": (float(mean[0]), math.sqrt(covariance[0, 0])),
            "low": (float(mean[1]), math.sqrt(covariance[1, 1])),
            "high": (float(mean[2]), math.sqrt(covariance[2, 2])),
            "low_high_correlation": correlation(covariance, 1, 2),
            "noise_vrms": sigma_noise,
            "seeds": len(seeds),
        },
    }
    for name in FITS:
        record[name] = error_statistics(errors[name], accepted[name], refused[name], flagged[name], draws)
    return record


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
        "The draws take offset and both injector errors from one normal law with the mean",
        "and covariance of the mismatch runs. With reading noise, each of the three calibration",
        "readings and each later reading is a single sample with the channel's rms output",
        "noise from 10 Hz to 100 kHz at 2 uA. Both corrections are the product's own code and",
        "calibrate from the same readings: the two-point fit through test low and test high,",
        "and the three-point fit with its intercept from test zero and its transimpedance from",
        "test high against test zero. The tables give the 99.73 % quantile of the error's",
        "magnitude, over the readings that the correction did not refuse as out of range.",
    ]
    for fit in FITS:
        for title, key in (("with reading noise", "noisy"), ("without reading noise", "quiet")):
            lines += [
                "",
                f"### {FIT_TITLES[fit]} fit, {title}",
                "",
                "| Corner | "
                + " | ".join(f"{current * 1e9:g} nA" for current in TABLE_CURRENTS)
                + " | Refused draws | Readings out of range |",
                "|---|" + "---|" * (len(TABLE_CURRENTS) + 2),
            ]
            for corner in CORNERS:
                record = corrections.get(corner, {}).get(key)
                if record is None:
                    lines.append(f"| {corner} | " + " | ".join("not made" for _ in TABLE_CURRENTS) + " | | |")
                    continue
                statistics = record[fit]
                cells = [
                    percent(np.interp(current, record["currents"], statistics["quantile"])) + " %"
                    for current in TABLE_CURRENTS
                ]
                lines.append(
                    f"| {corner} | " + " | ".join(cells)
                    + f" | {len(statistics['refused'])} of {statistics['draws']} | {len(statistics['flagged'])} |"
                )

    lines += [
        "",
        "| Corner | Input offset (mV) | Low injector error e1 (%) | High injector error e2 (%) "
        "| Correlation of e1 and e2 | Reading noise (uV rms) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        if corner not in corrections:
            continue
        inputs = corrections[corner]["noisy"]["inputs"]
        correlation_cell = "no spread" if inputs["low_high_correlation"] is None else f"{inputs['low_high_correlation']:+.3f}"
        lines.append(
            f"| {corner} | {inputs['offset'][0] * 1e3:.3f} +- {inputs['offset'][1] * 1e3:.3f} "
            f"| {inputs['low'][0] * 100:.3f} +- {inputs['low'][1] * 100:.3f} "
            f"| {inputs['high'][0] * 100:.3f} +- {inputs['high'][1] * 100:.3f} "
            f"| {correlation_cell} | {inputs['noise_vrms'] * 1e6:.2f} |"
        )
    for corner, pair in corrections.items():
        for fit in FITS:
            reasons = pair["noisy"][fit]["refused"] + pair["noisy"][fit]["flagged"]
            for reason in sorted(set(reasons))[:3]:
                lines.append(f"\nRefused at {corner}, {FIT_TITLES[fit].lower()} fit: {reason}")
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
        currents = pair["noisy"]["currents"]
        line = axes.loglog(currents, pair["noisy"]["two_point"]["quantile"] * 100, label=f"{corner}")
        color = line[0].get_color()
        axes.loglog(currents, pair["quiet"]["two_point"]["quantile"] * 100, linestyle="--", color=color)
        axes.loglog(currents, pair["quiet"]["three_point"]["quantile"] * 100, linestyle=":", color=color)
    axes.axhline(3, color="k", linestyle="--", linewidth=0.8)
    axes.axhline(10, color="k", linestyle=":", linewidth=0.8)
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("corrected error, 99.73 % (%)")
    axes.set_title("two-point, solid: single noisy readings, dashed: noiseless; three-point, dotted: noiseless", fontsize=8)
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
            except (RecordError, ModelError) as error:
                entry["failed"].append(f"corrected error: {error}")
        write_report(runs, transfers, corrections, arguments.report, arguments.runs)
        if arguments.plots:
            plot(transfers, corrections, arguments.plots)
        print(f"records: wrote {arguments.report}", flush=True)
        if not transfers:
            print("records: no corner had a model", file=sys.stderr)
            return 1
    except (RecordError, ModelError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
