"""Model benches"""

import argparse
import json
import math
import sys
from dataclasses import asdict

import numpy as np

from waimon import blocks, drift, stage1
from waimon.model import Channel
from waimon.spice import SimulationError


def figure(name, value):
    if not math.isfinite(value):
        raise SimulationError(f"figure {name} is not finite: {value}")
    print(f"{name} = {value:.6g}", flush=True)


def stage1_check(corner):
    """Closed form of stage 1 against its own DC sweep."""
    levels = blocks.core_levels(corner)
    nodes, vid, current = blocks.stage1_sweep(corner, levels)
    stage, raw = blocks.stage1_devices(corner, levels, nodes)
    predicted = stage1.output_current(stage, vid)

    # Worst difference over the sweep, as a share of the largest current
    error_pct = stage1.sweep_error(predicted, current) * 100
    full_scale = float(np.max(np.abs(current)))
    centre = int(np.argmin(np.abs(vid)))
    swept_gm = float(np.gradient(current, vid)[centre])

    record = {
        "corner": corner.name,
        "stage": asdict(stage),
        "devices": raw,
        "levels": levels,
        "nodes": nodes,
        "vid": vid.tolist(),
        "swept": current.tolist(),
        "predicted": predicted.tolist(),
    }
    (corner.folder / "stage1.json").write_text(json.dumps(record, indent=1))
    print(f"stage1: n {stage.n:.4f}, IA {stage.ia * 1e9:.2f} nA, IB {stage.ib * 1e9:.2f} nA, "
          f"k {stage.load_ratio:.4f}, sink {stage.sink_a * 1e9:.1f} nA", flush=True)
    figure("fit_error_pct", error_pct)
    figure("gm_ratio", stage1.output_gm(stage) / swept_gm)
    figure("pair_boost", (stage.ia + 2 * stage.ib) / (2 * stage.ib))
    figure("full_scale_na", full_scale * 1e9)


def build_channel(corner):
    """The channel model from its block runs at one corner."""
    resistor, rf_raw = blocks.rf_block(corner)
    switch_ohm, switch_raw = blocks.switch_block(corner)
    ota, core_raw = blocks.core_block(corner)
    injectors, injector_raw = blocks.testgen_block(corner)
    noise, noise_raw = blocks.noise_block(corner)
    channel = Channel(
        resistor=resistor, ota=ota, injectors=injectors, noise=noise, temp_c=corner.temp, switch_ohm=switch_ohm
    )
    raw = {"rf": rf_raw, "switch": switch_raw, "core": core_raw, "injectors": injector_raw, "noise": noise_raw}
    return channel, raw


def channel_record(channel, corner, raw):
    return {
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp_c": corner.temp,
        "resistor": asdict(channel.resistor),
        "ota": asdict(channel.ota),
        "injectors": asdict(channel.injectors),
        "noise": asdict(channel.noise),
        "switch_ohm": channel.switch_ohm,
        "raw": raw,
    }


def agreement(corner):
    """Model OUT against the channel's at 20 nA, 2 uA and 20 uA.

    The OTA's input error is fitted at currents that bracket these three
    without meeting them, Rf is one segment's law summed over the drawn
    string, and the switches, injectors and decoder are in the channel but
    in no block run. Agreement therefore shows that the quadratic input
    error holds between its fit points, that the segment law gives the
    drawn string's Rf, and that what the channel adds around the core
    moves OUT by less than the deviation. It says nothing of the injector
    currents, which normal mode does not use, or of the noise.
    """
    channel, raw = build_channel(corner)
    currents = blocks.AGREEMENT_CURRENTS
    simulated = blocks.channel_points(corner, currents)
    predicted = channel.transfer(currents)
    deviation = np.abs(predicted - simulated)
    for current, sim, model in zip(currents, simulated, predicted):
        print(f"model: {current * 1e9:8.1f} nA  channel {sim:.6f} V  model {model:.6f} V  "
              f"difference {(model - sim) * 1e6:+.1f} uV", flush=True)

    record = channel_record(channel, corner, raw)
    record["agreement"] = {"currents": currents, "channel": simulated.tolist(), "model": predicted.tolist()}
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1))

    figure("deviation_mv", float(np.max(deviation)) * 1e3)
    figure("rf_kohm", channel.resistor.drop(1.2, 1.2, corner.temp) / 1e3)
    figure("rf_tc1_ppm", channel.resistor.tc1 * 1e6)
    figure("input_offset_mv", channel.ota.offset * 1e3)
    figure("ota_gain_db", 20 * math.log10(channel.ota.gain))
    figure("low_error_pct", channel.injectors.low_error * 100)
    figure("high_error_pct", channel.injectors.high_error * 100)
    figure("noise_uvrms", channel.noise.total_vrms * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description="waimon model benches")
    parser.add_argument("bench", choices=["stage1", "agreement", "drift"])
    arguments = parser.parse_args(argv)
    try:
        corner = blocks.corner_from_environment()
        print(f"model: {arguments.bench} at {corner.name}", flush=True)
        if arguments.bench == "stage1":
            stage1_check(corner)
        elif arguments.bench == "drift":
            drift.run_drift(corner, figure)
        else:
            agreement(corner)
    except (SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
