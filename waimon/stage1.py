"""Stage 1 closed form"""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Stage1:
    """Weak-inversion parameters of the input stage and its load.

    The pair, its cross-coupled pair and the diode loads follow the Park
    analysis (Analysis of an operational trans-conductance amplifier with
    positive feedback, section 2). Two parts are this design's own: sinks of
    sink_a on each diode load, which add to M7 and M8 but not to M5 and M6,
    and the output mirrors, which give x the current mirror_p * iD7 less
    mirror_n * iD8.
    """

    n: float
    vt: float
    ia: float
    ib: float
    load_ratio: float
    sink_a: float
    mirror_p: float
    mirror_n: float


def pair_x(stage, vid):
    """x = exp(Vd / n VT), the physical root of the quadratic (17), as (18)."""
    e = np.exp(np.asarray(vid, dtype=float) / (stage.n * stage.vt))
    b = (stage.ia + stage.ib) * (e - 1)
    return (np.sqrt(b * b + 4 * stage.ib**2 * e) - b) / (2 * stage.ib)


def pair_currents(stage, vid):
    """iD1 and iD2 by (8) and (9), with iD1 / iD2 = x."""
    x = pair_x(stage, vid)
    total = stage.ia + 2 * stage.ib
    return total * x / (1 + x), total / (1 + x)


def pair_difference(stage, vid):
    """iod1 = iD1 - iD2 = (IA + 2 IB)(x - 1) / (x + 1), (19)."""
    x = pair_x(stage, vid)
    return (stage.ia + 2 * stage.ib) * (x - 1) / (x + 1)


def pair_difference_tanh(stage, vid):
    """(19) in its tanh form, Vd = vid / 2 - n VT asinh(((IA + IB) / IB) sinh(vid / 2 n VT))."""
    vid = np.asarray(vid, dtype=float)
    nvt = stage.n * stage.vt
    vd = vid / 2 - nvt * np.arcsinh((stage.ia + stage.ib) / stage.ib * np.sinh(vid / (2 * nvt)))
    return (stage.ia + 2 * stage.ib) * np.tanh(vd / (2 * nvt))


def pair_gm(stage):
    """Gm at vid = 0 by (20), -(IA / 2 n VT)(IA + 2 IB) / 2 IB."""
    return -stage.ia / (2 * stage.n * stage.vt) * (stage.ia + 2 * stage.ib) / (2 * stage.ib)


def load_currents(stage, vid):
    """iD7 and iD8 by (30) and (31), each diode carrying its sink as well.

    At d1, iD7 + k iD8 = iD1 + IL, and at d2, iD8 + k iD7 = iD2 + IL, with
    k = IS5 / IS7 the load ratio.
    """
    id1, id2 = pair_currents(stage, vid)
    k = stage.load_ratio
    feed1 = id1 + stage.sink_a
    feed2 = id2 + stage.sink_a
    return (feed1 - k * feed2) / (1 - k * k), (feed2 - k * feed1) / (1 - k * k)


def load_difference(stage, vid):
    """iod2 = iD7 - iD8 = iod1 / (1 - k), (32); the sinks cancel."""
    return pair_difference(stage, vid) / (1 - stage.load_ratio)


def output_current(stage, vid):
    """Current that stage 1 drives into x, held at its operating voltage."""
    id7, id8 = load_currents(stage, vid)
    return stage.mirror_p * id7 - stage.mirror_n * id8


def output_gm(stage):
    """Small-signal transconductance into x at vid = 0."""
    step = 1e-6 * stage.n * stage.vt
    return float((output_current(stage, step) - output_current(stage, -step)) / (2 * step))


def sweep_error(predicted, swept):
    """Worst difference between the closed form and a sweep, as a share of the sweep's largest current."""
    predicted = np.asarray(predicted, dtype=float)
    swept = np.asarray(swept, dtype=float)
    if predicted.shape != swept.shape or swept.size == 0:
        raise ValueError(f"closed form of {predicted.shape} points against a sweep of {swept.shape}")
    full_scale = float(np.max(np.abs(swept)))
    if not np.all(np.isfinite(swept)) or not np.all(np.isfinite(predicted)) or full_scale <= 0:
        raise ValueError("the sweep or the closed form holds no usable current")
    return float(np.max(np.abs(predicted - swept))) / full_scale
