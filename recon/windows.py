"""Integration windows from spikes.

Clocked (this architecture): spike i fires at rising clock edge k_i.  The
integrator is held from the crossing until (k_i + 1) T + tau_r, then
integrates until the next crossing, which lies in the cycle before edge
k_(i+1) and is taken mid-bin:

    a_i = (k_i + 1) T + tau_r - tau_g
    b_i = k_(i+1) T - T/2     - tau_g

The OTA's output lags its input by tau_g, so both ends move earlier by it.

Charge-subtracting (SUB pin high): nothing is held.  A packet equal to theta
is removed in the cycle after each firing edge, between two crossings, so
the windows run from crossing to crossing, each taken mid-bin:

    a_i = k_i T     - T/2 - tau_g
    b_i = k_(i+1) T - T/2 - tau_g

Windows that end on the edges instead delay the whole reconstruction by T/2.
The balance needs a true crossing at each end, and a spike is one only when
the cycle before it was seen without a spike.  A record that starts with
VINT far above VTH (a burst of spikes on consecutive edges) is therefore
taken from the first spike that follows a quiet cycle.

Unclocked (ideal integrate-and-fire): a_i = t_i + tau_r, b_i = t_(i+1).

In each, integral of x(t) over [a_i, b_i] = theta.
"""

import numpy as np

MIN_SPIKES = 3  # two windows: the least that a reconstruction can solve


def _check_sequence(values, what):
    """Return values as a float array after rejecting what no spike list is."""
    try:
        arr = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{what}: not a list of numbers ({exc})") from None
    if arr.ndim != 1:
        raise ValueError(f"{what}: expected a flat list, got shape {arr.shape}")
    if arr.size == 0:
        raise ValueError(f"{what}: empty spike list")
    if arr.size < MIN_SPIKES:
        raise ValueError(f"{what}: {arr.size} spikes, at least {MIN_SPIKES} needed")
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"{what}: non-finite value at index {int(np.argmin(np.isfinite(arr)))}")
    steps = np.diff(arr)
    if np.any(steps <= 0):
        i = int(np.argmax(steps <= 0))
        raise ValueError(f"{what}: not increasing at index {i + 1} ({arr[i]!r} then {arr[i + 1]!r})")
    return arr


def _check_windows(start, end):
    length = end - start
    if np.any(length <= 0):
        i = int(np.argmax(length <= 0))
        raise ValueError(f"window {i} has length {length[i]:.3e} s, not above zero")
    return start, end


def _check_edges(k, T, tau_g):
    arr = _check_sequence(k, "edge indices")
    if np.any(arr != np.round(arr)):
        raise ValueError("edge indices: not integers")
    if not (T > 0 and np.isfinite(T)):
        raise ValueError(f"clock period {T!r} is not positive")
    if not np.isfinite(tau_g):
        raise ValueError(f"tau_g {tau_g!r} not valid")
    return arr


def windows_from_edges(k, T, tau_r, tau_g=0.0):
    """Windows (start, end) in s from the clock-edge indices k of the spikes."""
    arr = _check_edges(k, T, tau_g)
    if not (tau_r >= 0 and np.isfinite(tau_r)):
        raise ValueError(f"tau_r {tau_r!r} not valid")
    start = (arr[:-1] + 1.0) * T + tau_r - tau_g
    end = arr[1:] * T - 0.5 * T - tau_g
    return _check_windows(start, end)


def first_crossing(k):
    """Index into k of the first spike that follows a quiet cycle."""
    arr = np.asarray(k)
    quiet_before = np.concatenate([[arr[0] >= 1], np.diff(arr) >= 2])
    if not np.any(quiet_before):
        raise ValueError("edge indices: every spike follows a spike, so none is a crossing")
    return int(np.argmax(quiet_before))


def sub_windows_from_edges(k, T, tau_g=0.0):
    """Charge-subtracting windows (start, end) in s from the clock-edge
    indices k of the spikes, from the first crossing on."""
    arr = _check_edges(k, T, tau_g)
    arr = _check_sequence(arr[first_crossing(arr):], "edge indices from the first crossing")
    start = arr[:-1] * T - 0.5 * T - tau_g
    end = arr[1:] * T - 0.5 * T - tau_g
    return _check_windows(start, end)


def windows_from_times(t, tau_r):
    """Windows (start, end) in s from continuous spike times t (unclocked IF)."""
    arr = _check_sequence(t, "spike times")
    if not (tau_r >= 0 and np.isfinite(tau_r)):
        raise ValueError(f"tau_r {tau_r!r} is not valid")
    return _check_windows(arr[:-1] + tau_r, arr[1:])
