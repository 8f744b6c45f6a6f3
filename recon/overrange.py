"""Overload measurement of the modulator (R6): a negative over-range input,
the under-range flag UNDER, and the windows that the tag would keep.

The tag reads SPIKE and UNDER at the falling CLK edge of each cycle (R5); a
level above half supply there is a spike (or a flag) of the rising edge k
that began the cycle.  VINT and VRST are taken just before each rising edge,
as the comparators sample them.

Windows follow recon.windows: window i runs between spikes k_i and k_(i+1),
shifted by the mode's nominal tau_r and tau_g in the basic mode, and from
crossing to crossing, from the first crossing on, in the charge-subtracting
mode.  It is marked when UNDER was high at any edge k with
k_i < k <= k_(i+1) (the encoder puts the marker word before the word of
spike k_(i+1)).  On the clean windows before the overload the pedestal P and
threshold theta (input-referred, V and V s) are fitted by least squares to

    P (b_i - a_i) + integral of sig over [a_i, b_i] = theta,

and a window misses when its left side differs from theta by more than one
clock cycle's worth of input at its end, (P + sig(b_i)) T: its end is off by
more than one cycle (the clock alone puts it within half a cycle).  In the
charge-subtracting mode both ends are crossings placed by the clock, so each
end gets its own cycle: the tolerance is (P + sig(a_i)) T + (P + sig(b_i)) T.

Figures:
    under_missed            edges with VINT < VRST - 50 mV and no UNDER
    under_false             edges with UNDER and VINT at or above VRST
    unmarked_wrong_windows  unmarked windows that miss
    wrong_windows           windows that miss, marked or not
    must_mark_windows       windows holding an edge with VINT below
                            VRST - 50 mV, which UNDER must mark
    worst_miss_ratio        the largest error over tolerance among the
                            unmarked windows (below 1 for none wrong)
    recovery_cycles         cycles from the first clock edge after the
                            overload (sig back above -0.25 V) to the spike
                            that closes the first unmarked window starting
                            after it that does not miss (the tag's first
                            good word)
    fit_windows             clean windows before the overload in the fit
    marked_windows          windows that UNDER marked
"""

import numpy as np

from .measure import _series, rising_edges, spike_indices
from .windows import first_crossing, sub_windows_from_edges, windows_from_edges

OVERLOAD_LEVEL = -0.25   # V: the overload is where sig lies below this (sine: +-0.1 V)
MISSED_BELOW = 0.05      # V below VRST: UNDER must be high there
SAMPLE_LEAD = 5e-9       # s before the rising CLK edge at which VINT is taken
MIN_FIT_WINDOWS = 3      # two unknowns and one more to check them


def sampled_at_edges(t, clk, vsup, T, *signals):
    """Rising-edge indices k = round(t_rise / T) and each signal taken
    SAMPLE_LEAD before those edges.  Edges within SAMPLE_LEAD of the record's
    start are left out."""
    t, clk, vsup = _series(t, clk, vsup)
    t_rise = rising_edges(t, clk, 0.5 * vsup)
    t_rise = t_rise[t_rise - SAMPLE_LEAD >= t[0]]
    if t_rise.size == 0:
        raise ValueError("no rising clock edge")
    k = np.round(t_rise / T)
    if np.any(np.abs(t_rise / T - k) > 0.25):
        raise ValueError("clock does not rise at k T")
    if np.any(np.diff(k) != 1):
        raise ValueError("rising clock edges missing or repeated")
    ts = t_rise - SAMPLE_LEAD
    values = [np.interp(ts, t, _series(t, s)[1]) for s in signals]
    return k.astype(int), values


def overload_span(t, sig, level=OVERLOAD_LEVEL):
    """(start, end) in s of the one interval where sig < level; it must lie
    inside the record."""
    t, sig = _series(t, sig)
    below = sig < level
    if not np.any(below):
        raise ValueError(f"no overload: sig never below {level} V")
    if below[0] or below[-1]:
        raise ValueError("the overload touches the record's start or end")
    starts = np.flatnonzero(~below[:-1] & below[1:]) + 1
    ends = np.flatnonzero(below[:-1] & ~below[1:])
    if starts.size != 1 or ends.size != 1:
        raise ValueError(f"{starts.size} overloads in the record, one expected")
    i, j = starts[0], ends[0]

    def cross(a, b):
        return t[a] + (t[b] - t[a]) * (level - sig[a]) / (sig[b] - sig[a])

    return cross(i - 1, i), cross(j, j + 1)


def window_marks(k_spike, k_under):
    """For each window (k_i, k_(i+1)]: whether any UNDER edge lies in it."""
    k_spike = np.asarray(k_spike)
    k_under = np.asarray(k_under)
    lo, hi = k_spike[:-1], k_spike[1:]
    return np.array([np.any((k_under > a) & (k_under <= b)) for a, b in zip(lo, hi)], dtype=bool)


def window_integrals(t, sig, start, end):
    """Integral of sig over each [start_i, end_i] (trapezoid on the record's
    grid, which the windows must lie in)."""
    t, sig = _series(t, sig)
    start = np.asarray(start, dtype=float)
    end = np.asarray(end, dtype=float)
    if np.any(start < t[0]) or np.any(end > t[-1]):
        raise ValueError("a window reaches beyond the record")
    prim = np.concatenate([[0.0], np.cumsum(0.5 * (sig[1:] + sig[:-1]) * np.diff(t))])

    def at(x):
        # primitive at x: the grid's primitive plus the part of the last interval
        i = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
        dx = x - t[i]
        slope = (sig[i + 1] - sig[i]) / (t[i + 1] - t[i])
        return prim[i] + sig[i] * dx + 0.5 * slope * dx * dx

    return at(end) - at(start)


def fit_pedestal_theta(length, integral):
    """Least-squares P (V) and theta (V s) of P L_i + X_i = theta."""
    length = np.asarray(length, dtype=float)
    integral = np.asarray(integral, dtype=float)
    if length.size < MIN_FIT_WINDOWS:
        raise ValueError(f"{length.size} clean windows before the overload, at least {MIN_FIT_WINDOWS} needed")
    if np.ptp(length) <= 0:
        raise ValueError("clean windows all of one length: pedestal and threshold not separable")
    a = np.column_stack([length, -np.ones_like(length)])
    (p, theta), *_ = np.linalg.lstsq(a, -integral, rcond=None)
    if not (p > 0 and theta > 0):
        raise ValueError(f"fit gives pedestal {p:.3g} V and threshold {theta:.3g} V s: not both positive")
    return p, theta


def miss_ratio(length, integral, sig_end, p, theta, T, sig_start=None):
    """Each window's |P L + X - theta| over its tolerance: one cycle's worth
    of input at its end, (P + sig_end) T, plus one at its start when
    sig_start is given (charge-subtracting windows).  A window whose net
    input at an end that the clock placed is not positive could not have
    ended there: its ratio is infinite."""
    rate = p + np.asarray(sig_end, dtype=float)
    tol = rate * T
    stalled = rate <= 0
    if sig_start is not None:
        rate_start = p + np.asarray(sig_start, dtype=float)
        tol = tol + rate_start * T
        stalled = stalled | (rate_start <= 0)
    err = p * np.asarray(length, dtype=float) + np.asarray(integral, dtype=float) - theta
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.abs(err) / tol
    return np.where(stalled, np.inf, ratio)


def misses(length, integral, sig_end, p, theta, T, sig_start=None):
    """Whether each window differs from theta by more than its tolerance
    (miss_ratio above 1)."""
    return miss_ratio(length, integral, sig_end, p, theta, T, sig_start) > 1.0


def under_figures(t, clk, under, vint, vrst, vsup, T):
    """under_missed and under_false (a dict), UNDER read at the falling edges
    against VINT and VRST taken before the rising ones."""
    k_under = spike_indices(t, clk, under, vsup, T)
    k_edge, (v_int, v_rst) = sampled_at_edges(t, clk, vsup, T, vint, vrst)
    flagged = np.isin(k_edge, k_under)
    return {
        "under_missed": int(np.count_nonzero((v_int < v_rst - MISSED_BELOW) & ~flagged)),
        "under_false": int(np.count_nonzero((v_int >= v_rst) & flagged)),
    }


def window_figures(t, clk, spike, under, sig, vsup, mode, sub=False, k_low=()):
    """fit_windows, marked_windows, must_mark_windows, wrong_windows,
    unmarked_wrong_windows, worst_miss_ratio and recovery_cycles (a dict);
    recovery_cycles is None when no good unmarked window follows the
    overload.  sub: charge-subtracting windows.  k_low: the edges at which
    UNDER must be high."""
    T = mode.T
    k_spike = spike_indices(t, clk, spike, vsup, T)
    k_under = spike_indices(t, clk, under, vsup, T)
    t_on, t_off = overload_span(t, sig)
    if k_spike.size < MIN_FIT_WINDOWS + 1:
        raise ValueError(f"{k_spike.size} spikes in the record")
    if sub:
        k_spike = k_spike[first_crossing(k_spike):]
        if k_spike.size < MIN_FIT_WINDOWS + 1:
            raise ValueError(f"{k_spike.size} spikes from the first crossing on")
        start, end = sub_windows_from_edges(k_spike, T, mode.tau_g)
    else:
        start, end = windows_from_edges(k_spike, T, mode.tau_r, mode.tau_g)
    marked = window_marks(k_spike, k_under)
    must_mark = window_marks(k_spike, np.asarray(k_low, dtype=int))
    inside = (start >= t[0]) & (end <= t[-1])
    length = end - start
    integral = np.full(length.shape, np.nan)
    integral[inside] = window_integrals(t, sig, start[inside], end[inside])

    clean = inside & ~marked & (end < t_on)
    p, theta = fit_pedestal_theta(length[clean], integral[clean])
    ratio = np.full(length.shape, np.nan)
    ratio[inside] = miss_ratio(length[inside], integral[inside], np.interp(end[inside], t, sig), p, theta, T,
                               np.interp(start[inside], t, sig) if sub else None)
    judged = inside & ~marked
    wrong = judged & (ratio > 1.0)

    k_off = int(np.ceil(t_off / T))
    after = np.flatnonzero(judged & ~wrong & (start >= t_off))
    return {
        "fit_windows": int(np.count_nonzero(clean)),
        "marked_windows": int(np.count_nonzero(marked)),
        "must_mark_windows": int(np.count_nonzero(must_mark)),
        "wrong_windows": int(np.count_nonzero(inside & (ratio > 1.0))),
        "unmarked_wrong_windows": int(np.count_nonzero(wrong)),
        "worst_miss_ratio": float(np.max(ratio[judged])) if np.any(judged) else None,
        "recovery_cycles": int(k_spike[after[0] + 1] - k_off) if after.size else None,
    }


def under_low_edges(t, clk, vint, vrst, vsup, T):
    """The edges at which VINT lies below VRST - 50 mV: UNDER must be high."""
    k_edge, (v_int, v_rst) = sampled_at_edges(t, clk, vsup, T, vint, vrst)
    return k_edge[v_int < v_rst - MISSED_BELOW]


def overrange_figures(t, clk, spike, under, sig, vint, vrst, vsup, mode, sub=False):
    """under_figures and window_figures together (a dict)."""
    fig = under_figures(t, clk, under, vint, vrst, vsup, mode.T)
    k_low = under_low_edges(t, clk, vint, vrst, vsup, mode.T)
    fig.update(window_figures(t, clk, spike, under, sig, vsup, mode, sub, k_low))
    return fig
