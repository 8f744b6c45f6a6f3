"""Reconstruction by the sinc-integral method.

The input is taken as a sum of shifted sinc pulses of band B centred on the
window mid-points s_j:

    x_hat(t) = sum_j w_j h(t - s_j),   h(u) = sin(2 pi B u) / (pi u)

Each window [a_i, b_i] carries one equation, integral of x over it = theta_i:

    C_ij = integral_{a_i}^{b_i} h(t - s_j) dt
         = (Si(2 pi B (b_i - s_j)) - Si(2 pi B (a_i - s_j))) / pi

and C w = theta is solved by least squares.  Two periods of a band just
above f_sig hold only 2 B L, about 4-5, degrees of freedom against some
30-120 pulses, so C is rank-deficient: its singular values fall
geometrically, about a decade a step past the first five, to the rounding
floor (1e-15 of the largest) by the fifteenth.  lstsq with RCOND = 1e-6
drops every direction below a millionth of the largest.  On the ideal IF,
slow mode, B = 1.05 f_sig, 5-30 pF, 8 phases:

    rcond                     1e-12  1e-10  1e-8  1e-6  1e-5  1e-4
    exact theta, worst (dB)     112     99    75    73    48    46
    clocked, with fit, worst     26     26    30    33    33    33
    clocked, with fit, mean      37     38    39    41    42    42

1e-6 is the knee: below it the clock's quantization error (about 1% of a
window) is amplified through directions that nothing else sets; above it
the exact case loses the directions that it needs.
"""

import numpy as np
from scipy.special import sici

RCOND = 1e-6


def _si(x):
    return sici(x)[0]


def integral_matrix(start, end, centres, band):
    """C_ij: integral of h(t - s_j) over window i, closed form via Si."""
    w = 2.0 * np.pi * band
    a = np.asarray(start, dtype=float)[:, None] - np.asarray(centres, dtype=float)[None, :]
    b = np.asarray(end, dtype=float)[:, None] - np.asarray(centres, dtype=float)[None, :]
    return (_si(w * b) - _si(w * a)) / np.pi


def sinc_basis(t, centres, band):
    """H_kj = h(t_k - s_j) = sin(2 pi B u) / (pi u), = 2 B at u = 0."""
    u = np.asarray(t, dtype=float)[:, None] - np.asarray(centres, dtype=float)[None, :]
    return 2.0 * band * np.sinc(2.0 * band * u)  # np.sinc(x) = sin(pi x)/(pi x)


class Reconstruction:
    """x_hat(t) = sum_j w_j h(t - s_j); call it on an array of times."""

    def __init__(self, centres, weights, band, rank):
        self.centres = centres
        self.weights = weights
        self.band = band
        self.rank = rank  # singular values kept by the least-squares solve

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        return (sinc_basis(t.ravel(), self.centres, self.band) @ self.weights).reshape(t.shape)


def reconstruct(start, end, theta, band, rcond=RCOND):
    """Solve C w = theta by least squares; return the Reconstruction.

    start, end: window ends in s (from windows_from_edges / _from_times);
    theta: integral of the input over each window, a scalar or one a window;
    band: B in Hz.
    """
    start = np.asarray(start, dtype=float)
    end = np.asarray(end, dtype=float)
    if start.ndim != 1 or start.shape != end.shape or start.size < 2:
        raise ValueError("need at least two windows, as two equal flat arrays")
    if not (np.all(np.isfinite(start)) and np.all(np.isfinite(end))):
        raise ValueError("window ends not finite")
    if np.any(end - start <= 0):
        raise ValueError("a window has length not above zero")
    if not (band > 0 and np.isfinite(band)):
        raise ValueError(f"band {band!r} is not positive")
    theta = np.broadcast_to(np.asarray(theta, dtype=float), start.shape)
    if not np.all(np.isfinite(theta)):
        raise ValueError("theta not finite")
    centres = 0.5 * (start + end)
    c = integral_matrix(start, end, centres, band)
    weights, _, rank, _ = np.linalg.lstsq(c, theta, rcond=rcond)
    return Reconstruction(centres, weights, band, int(rank))
