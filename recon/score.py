"""Signal-to-error ratio of a reconstruction.

    SER = 10 log10( sum (ref - mean ref)^2 / sum (ref - est)^2 )

on a dense uniform grid over the central periods of a record: the central
period [0.5, 1.5] / f_sig of a two-period record (the main bench), or the
central 14 of 16 (the model's long record), so that the record's ends,
where the windows stop, are left out.  ser_fit_db first fits a est + b to
ref by least squares (the gain and offset that the tag applies in use).
"""

import numpy as np

from .sinc import reconstruct
from .windows import sub_windows_from_edges, windows_from_edges

GRID_POINTS = 2001
RESET_MODES = ("basic", "sub")  # reset to VRST, or a packet subtracted (SUB pin)


def central_grid(f_sig, n=GRID_POINTS):
    """Uniform grid over the central period of a two-period record."""
    return scored_grid(f_sig, 2, 1, n)


def scored_grid(f_sig, periods, scored, n=None):
    """Uniform grid over the central `scored` periods of a record of
    `periods` signal periods from t = 0: [(periods - scored) / 2,
    (periods + scored) / 2] / f_sig, with GRID_POINTS - 1 steps a scored
    period unless n is given."""
    if not (f_sig > 0 and np.isfinite(f_sig)):
        raise ValueError(f"signal frequency {f_sig!r} is not positive")
    if int(periods) != periods or int(scored) != scored or not 0 < scored <= periods:
        raise ValueError(f"scored periods {scored!r} not a whole number within the record's {periods!r}")
    if n is None:
        n = (GRID_POINTS - 1) * int(scored) + 1
    lead = 0.5 * (periods - scored)
    return np.linspace(lead / f_sig, (lead + scored) / f_sig, n)


def _pair(ref, est):
    ref = np.asarray(ref, dtype=float)
    est = np.asarray(est, dtype=float)
    if ref.ndim != 1 or ref.shape != est.shape or ref.size < 3:
        raise ValueError("ref and est must be equal flat arrays of 3 points or more")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(est))):
        raise ValueError("ref or est not finite")
    return ref, est


def ser_db(ref, est):
    """SER in dB with no fit."""
    ref, est = _pair(ref, est)
    signal = np.sum((ref - ref.mean()) ** 2)
    error = np.sum((ref - est) ** 2)
    if signal <= 0:
        raise ValueError("reference has no signal")
    if error == 0:
        return np.inf
    return 10 * np.log10(signal / error)


def ser_fit_db(ref, est):
    """SER in dB after the least-squares fit of a est + b to ref."""
    ref, est = _pair(ref, est)
    a = np.column_stack([est, np.ones_like(est)])
    coef, *_ = np.linalg.lstsq(a, ref, rcond=None)
    return ser_db(ref, a @ coef)


def score_edges(k, mode, grid, ref, reset="basic"):
    """SER with fit of the reconstruction from clock-edge indices k, as the
    tag makes it: nominal T, tau_r and tau_g of the mode, theta = 1, mid-bin
    crossings, the windows of the reset mode; ref is the input on grid."""
    if reset == "basic":
        start, end = windows_from_edges(k, mode.T, mode.tau_r, mode.tau_g)
    elif reset == "sub":
        start, end = sub_windows_from_edges(k, mode.T, mode.tau_g)
    else:
        raise ValueError(f"reset mode {reset!r} not one of {RESET_MODES}")
    x_hat = reconstruct(start, end, 1.0, mode.band)
    return ser_fit_db(ref, x_hat(grid))
