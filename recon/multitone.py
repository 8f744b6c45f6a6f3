"""The multi-tone record: three in-band tones of unequal amplitude.

    x(t) = 50 mV sin(2 pi f_sig t)
         + 30 mV sin(2 pi f_sig t / sqrt(2))
         + 20 mV sin(2 pi (sqrt(2) - 1) f_sig t)

Every tone lies inside the band of the sinc basis (B = 1.05 f_sig), the
frequencies are in irrational ratios, so the record never repeats, and the
peaks sum to the test tone's 100 mV, so the OTA stays inside its linear
range.  benches/multitone.sp drives the same tones on transistors.
"""

import math
from dataclasses import dataclass

import numpy as np

from .score import score_edges, scored_grid

# (amplitude in V, frequency over f_sig), the fundamental first
TONES = (
    (0.050, 1.0),
    (0.030, 1.0 / math.sqrt(2.0)),
    (0.020, math.sqrt(2.0) - 1.0),
)
PEAK = 0.1  # V, the test tone's peak


@dataclass(frozen=True)
class MultiTone:
    """x(t) = pedestal + sum of amp sin(2 pi f t), tones as (amp, f) in V and Hz."""

    pedestal: float
    tones: tuple

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        return self.pedestal + sum(a * np.sin(2 * np.pi * f * t) for a, f in self.tones)

    def primitive(self, t):
        t = np.asarray(t, dtype=float)
        return self.pedestal * t - sum(a / (2 * np.pi * f) * np.cos(2 * np.pi * f * t) for a, f in self.tones)

    @property
    def minimum(self):
        return self.pedestal - sum(abs(a) for a, _ in self.tones)

    def window_integrals(self, start, end):
        """integral of x over each window [start_i, end_i]."""
        return self.primitive(np.asarray(end)) - self.primitive(np.asarray(start))


def check_tones(tones, band, peak=PEAK):
    """tones as a tuple of (amp, f); each amplitude above zero, each
    frequency above zero and inside the band, the fundamental (the first)
    the highest, and the peaks summing to at most `peak`."""
    try:
        tones = tuple((float(a), float(f)) for a, f in tones)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"tones: not a list of (amplitude, frequency) pairs ({exc})") from None
    if not tones:
        raise ValueError("tones: none given")
    for a, f in tones:
        if not (math.isfinite(a) and math.isfinite(f) and a > 0 and f > 0):
            raise ValueError(f"tone ({a!r} V, {f!r} Hz): amplitude and frequency must be above zero")
        if f > band:
            raise ValueError(f"tone at {f:g} Hz lies outside the band of {band:g} Hz")
    if any(f > tones[0][1] for _, f in tones[1:]):
        raise ValueError("tones: the first must be the fundamental, the highest frequency")
    if len({f for _, f in tones}) != len(tones):
        raise ValueError("tones: two share a frequency")
    if sum(a for a, _ in tones) > peak * (1 + 1e-9):
        raise ValueError(f"tones: peaks sum to {sum(a for a, _ in tones):g} V, above {peak:g} V")
    return tones


def tones_for(mode, tones=TONES):
    """The record's tones in the mode as (amp in V, f in Hz), checked."""
    return check_tones([(a, r * mode.f_sig) for a, r in tones], mode.band)


def score_tones(k, mode, tones, periods, scored, reset="basic"):
    """SER of the spikes at clock-edge indices k against the sum of tones,
    on the central `scored` of `periods` periods of the fundamental (the
    first tone), reconstructed as the tag does in the reset mode."""
    tones = check_tones(tones, mode.band)
    grid = scored_grid(tones[0][1], periods, scored)
    return score_edges(k, mode, grid, MultiTone(0.0, tones)(grid), reset=reset)
