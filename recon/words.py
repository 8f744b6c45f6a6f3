"""The tag's words after a start or a change of the SUB pin, at a constant
input: which windows it keeps, and whether each is right.

The tag reads SPIKE and UNDER at the falling CLK edges (spike_indices).
Windows follow recon.windows: in the SUB mode from crossing to crossing,
from the first spike that follows a quiet cycle; in the basic mode from the
cycle after each spike's reset to the next crossing.  Only spikes after the
start or the change count, so the word that spans a change is dropped.  A
window is marked when UNDER was high at an edge k with k_i < k <= k_(i+1),
and the tag drops it too.

At a constant input every window holds the same charge, so every right
window has one length L0 up to the clock, which moves each end by at most
half a cycle.  L0 is taken as the mean of the record's last N_REF windows,
which is within T / N_REF of it because only the two ends of their span are
quantized.  A window is wrong when its length differs from that mean by more
than T (1 + 1 / N_REF).  The tag's first good word is the spike that closes
the first unmarked window that is not wrong.
"""

import numpy as np

from .overrange import window_marks
from .windows import first_crossing, sub_windows_from_edges, windows_from_edges

N_REF = 3


def crossing_index(k, k_before=None):
    """Index into k of the first spike after a quiet cycle; k_before is the
    last spike ahead of k, if any, so that a spike right after it is none."""
    k = np.asarray(k)
    if k_before is None:
        return first_crossing(k)
    quiet = np.diff(np.concatenate([[k_before], k])) >= 2
    if not np.any(quiet):
        raise ValueError("edge indices: every spike follows a spike, so none is a crossing")
    return int(np.argmax(quiet))


def word_figures(k_spike, k_under, mode, reset, t_from, n_ref=N_REF):
    """Figures of the words that follow time t_from (s): valid_word_ms (to
    the edge of the first good word's closing spike), unmarked_wrong_windows,
    marked_windows, words, burst_spikes (SUB mode: spikes before the first
    crossing) and ref_cycles (L0 / T).

    Fails when the record holds no good word, or when the first good word
    is one of the last n_ref windows, so that no settled windows follow it.
    """
    T = mode.T
    k_spike = np.asarray(k_spike, dtype=int)
    k_under = np.asarray(k_under, dtype=int)
    before = k_spike[k_spike * T <= t_from]
    k = k_spike[k_spike * T > t_from]
    if k.size < 2:
        raise ValueError(f"{k.size} spikes after {t_from:.6g} s: no word")
    if reset == "sub":
        i0 = crossing_index(k, before[-1] if before.size else None)
        k = k[i0:]
        if k.size < n_ref + 2:
            raise ValueError(f"{k.size - 1} windows from the first crossing, "
                             f"at least {n_ref + 1} needed")
        start, end = sub_windows_from_edges(k, T, mode.tau_g)
    elif reset == "basic":
        i0 = 0
        if k.size < n_ref + 2:
            raise ValueError(f"{k.size - 1} windows, at least {n_ref + 1} needed")
        start, end = windows_from_edges(k, T, mode.tau_r, mode.tau_g)
    else:
        raise ValueError(f"reset mode {reset!r}: 'basic' or 'sub'")
    length = end - start
    marked = window_marks(k, k_under)
    if np.any(marked[-n_ref:]):
        raise ValueError("UNDER marks a reference window at the record's end")
    ref = float(np.mean(length[-n_ref:]))
    wrong = np.abs(length - ref) > T * (1 + 1 / n_ref)
    good = np.flatnonzero(~marked & ~wrong)
    if good.size == 0:
        raise ValueError("no unmarked window is right")
    if good[0] >= length.size - n_ref:
        raise ValueError("the first good word is a reference window: the record ends too soon to show it settled")
    return {
        "valid_word_ms": (k[good[0] + 1] * T - t_from) * 1e3,
        "unmarked_wrong_windows": int(np.count_nonzero(~marked & wrong)),
        "marked_windows": int(np.count_nonzero(marked)),
        "words": int(length.size),
        "burst_spikes": int(i0),
        "ref_cycles": ref / T,
    }
