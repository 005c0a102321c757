"""Channel model of errors and noise"""

import warnings
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import newton

from waimon.constants import I_HIGH_A, I_LOW_A, photodiode_leakage

VREF = 1.2

# A draw counts as solved when its balance is within 1 nV. The balance's
# slope against OUT is about 1, so this is also the error in OUT.
BALANCE_TOLERANCE_V = 1e-9


class ModelError(ValueError):
    """A model output that could not be solved."""


def solve(balance, start):
    """Root of balance near start, element by element, refused unless every element is solved.

    scipy's newton returns an array with unsolved elements and only a
    warning, so each element's balance is checked at the returned root.
    """
    start = np.asarray(start, dtype=float)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        try:
            root = newton(balance, start, tol=1e-13, maxiter=50)
        except (RuntimeError, ZeroDivisionError) as error:
            raise ModelError(f"OUT was not solved: {error}") from error
    root = np.asarray(root, dtype=float)
    with np.errstate(invalid="ignore", over="ignore"):
        residual = np.abs(np.asarray(balance(root), dtype=float))
    unsolved = ~np.isfinite(root) | ~(residual <= BALANCE_TOLERANCE_V)
    if np.any(unsolved):
        worst = np.nanmax(np.where(np.isfinite(residual), residual, np.inf))
        raise ModelError(
            f"OUT was not solved for {int(np.count_nonzero(unsolved))} of {unsolved.size} draws "
            f"(balance off by up to {worst:.3g} V)"
        )
    return root if root.ndim else float(root)


@dataclass(frozen=True)
class Resistor:
    """Rf as a string of equal rppd segments.

    R(v, T) = r0 (1 + vc1 (v - VREF)) (1 + tc1 (T - t0) + tc2 (T - t0)^2)
    for each segment, with v its mean voltage to the body at VSS.
    """

    r0: float
    vc1: float
    tc1: float
    tc2: float
    t0: float
    segments: int

    def segment(self, v, temp_c):
        dt = temp_c - self.t0
        return self.r0 * (1 + self.vc1 * (v - VREF)) * (1 + self.tc1 * dt + self.tc2 * dt * dt)

    def drop(self, v_low, v_high, temp_c):
        """Total resistance with the string spread evenly from v_low to v_high."""
        total = 0.0
        for index in range(self.segments):
            share = (index + 0.5) / self.segments
            total = total + self.segment(v_low + share * (v_high - v_low), temp_c)
        return total


@dataclass(frozen=True)
class Ota:
    """Input error vinp - vinn = offset + (vo - VREF) / gain + curvature (vo - VREF)^2.

    The offset is referred to the input, so a positive offset lowers OUT.
    """

    offset: float
    gain: float
    curvature: float = 0.0

    def error(self, vo):
        dv = vo - VREF
        return self.offset + dv / self.gain + self.curvature * dv * dv


@dataclass(frozen=True)
class Injectors:
    """Test currents as ratios to their nominal 100 nA and 10 uA."""

    low_error: float
    high_error: float

    def low(self):
        return I_LOW_A * (1 + self.low_error)

    def high(self):
        return I_HIGH_A * (1 + self.high_error)


@dataclass(frozen=True)
class Noise:
    """Output noise, 10 Hz to 100 kHz, in V rms, with each device group's share of the power."""

    total_vrms: float
    groups: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Channel:
    resistor: Resistor
    ota: Ota
    injectors: Injectors
    noise: Noise
    temp_c: float
    vref: float = VREF
    switch_ohm: float = 0.0

    def out(self, current):
        """OUT for a current drawn from inn, the photodiode's leakage added.

        OUT = vinn + I (Rf(vinn, OUT) + Rs), with vinn = VREF - e(OUT) and Rs
        the closed Rf T, which both ends hold near VREF. Currents and
        the OTA's and injectors' figures may be arrays of draws.
        """
        current = np.asarray(current, dtype=float) + photodiode_leakage(self.temp_c)

        def balance(vo):
            vinn = self.vref - self.ota.error(vo)
            return vo - vinn - current * (self.resistor.drop(vinn, vo, self.temp_c) + self.switch_ohm)

        start = self.vref + current * (self.resistor.drop(self.vref, self.vref, self.temp_c) + self.switch_ohm)
        figures = (start, self.ota.offset, self.ota.gain, self.ota.curvature)
        shape = np.broadcast_shapes(*(np.shape(figure) for figure in figures))
        return solve(balance, start + np.zeros(shape))

    def transfer(self, currents):
        return np.asarray(self.out(np.asarray(currents, dtype=float)))

    def reading(self, mode, current=0.0):
        """OUT in each mode; the test modes park the photodiode, whose leakage then leaves inn."""
        injected = {"normal": None, "zero": 0.0, "low": self.injectors.low(), "high": self.injectors.high()}
        if mode not in injected:
            raise ValueError(f"unknown mode {mode!r}")
        if injected[mode] is None:
            return self.out(current)
        return self.out(injected[mode] - photodiode_leakage(self.temp_c))


def endpoint_nonlinearity(currents, outputs, low, high):
    """Largest deviation from the line through the outputs at low and high, in V."""
    currents = np.asarray(currents, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    inside = (currents >= low * (1 - 1e-9)) & (currents <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError("fewer than two points between the endpoints")
    i_in = currents[inside]
    v_in = outputs[inside]
    first, last = np.argmin(i_in), np.argmax(i_in)
    slope = (v_in[last] - v_in[first]) / (i_in[last] - i_in[first])
    return float(np.max(np.abs(v_in - v_in[first] - slope * (i_in - i_in[first]))))
