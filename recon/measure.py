"""Waveform measurements of the benches: ngspice wrdata files, spike edge
indices, supply power, and the OTA's DC transfer (gm flatness, HD3, offset).

Every function raises ValueError when its input cannot give the figure.
"""

import os

import numpy as np

# ---------------------------------------------------------------- wrdata


def read_wrdata(path, names, scale=None):
    """Columns `names` of an ngspice wrdata file (set wr_singlescale, set
    wr_vecnames): a header line of column names, then rows of floats.
    The column `scale` (default: the file's first, the sweep or time) must
    increase strictly.  Returns {name: array}."""
    names = list(names)
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0].split()
    if _all_floats(header):
        raise ValueError(f"{path}: first line is numbers, not column names (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column name in {header}")
    scale = header[0] if scale is None else scale
    missing = [n for n in names + [scale] if n not in header]
    if missing:
        raise ValueError(f"{path}: no column {missing[0]!r} (has {header})")
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{lineno}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise ValueError(f"{path}:{lineno}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise ValueError(f"{path}:{lineno}: non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    out = {n: data[:, header.index(n)] for n in set(names + [scale])}
    bad = np.flatnonzero(np.diff(out[scale]) <= 0)
    if bad.size:
        raise ValueError(f"{path}: {scale} not increasing at data row {bad[0] + 2}")
    return {n: out[n] for n in names}


def _all_floats(fields):
    try:
        [float(f) for f in fields]
    except ValueError:
        return False
    return True


def _series(t, *ys):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("need a flat time array of two points or more")
    out = [t]
    for y in ys:
        y = np.broadcast_to(np.asarray(y, dtype=float), t.shape)
        out.append(y)
    if not all(np.all(np.isfinite(a)) for a in out):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time (or sweep) not increasing")
    return out


# ---------------------------------------------------------------- spikes

CLOCK_TOLERANCE = 0.01  # measured period within 1% of T


def falling_edges(t, v, level):
    """Times where v falls through level (linear interpolation)."""
    t, v, level = _series(t, v, level)
    d = v - level
    i = np.flatnonzero((d[:-1] > 0) & (d[1:] <= 0))
    return t[i] + (t[i + 1] - t[i]) * d[i] / (d[i] - d[i + 1])


def rising_edges(t, v, level):
    """Times where v rises through level (linear interpolation)."""
    t, v, level = _series(t, v, level)
    d = v - level
    i = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0))
    return t[i] + (t[i + 1] - t[i]) * d[i] / (d[i] - d[i + 1])


DECISION_LEAD = 5e-9   # s: the input is sampled this long before the edge
DECISION_TOL = 1e-3    # V: a decision within this of the threshold is no error


def bad_decisions(t, clk, fire, vint, vth, vsup, lead=DECISION_LEAD, tol=DECISION_TOL):
    """Clocked decisions that contradict their sampled input.

    Each rising CLK edge (crossing vsup/2) decides VINT > VTH; the decision
    is FIRE at the next falling CLK edge, and the input is VINT - VTH taken
    `lead` before the edge.  An edge is bad when FIRE is high with the input
    below -tol, or low with it above +tol.  Edges with no falling edge after
    them within the record, or no sample `lead` before them, are not judged.
    Returns (bad, judged); fails when no edge can be judged.
    """
    t, clk, fire, vint, vth, vsup = _series(t, clk, fire, vint, vth, vsup)
    half = 0.5 * vsup
    rise = rising_edges(t, clk, half)
    fall = falling_edges(t, clk, half)
    bad = judged = 0
    for i, te in enumerate(rise):
        nxt = rise[i + 1] if i + 1 < rise.size else np.inf
        after = fall[(fall > te) & (fall < nxt)]
        if after.size == 0 or te - lead < t[0]:
            continue
        tf = after[0]
        dv = np.interp(te - lead, t, vint) - np.interp(te - lead, t, vth)
        fired = np.interp(tf, t, fire) > np.interp(tf, t, half)
        judged += 1
        if (fired and dv < -tol) or (not fired and dv > tol):
            bad += 1
    if judged == 0:
        raise ValueError("no clock edge with a decision to judge")
    return bad, judged


def refractory_delays(t, fire, rst, vsup):
    """FIRE falling to the next RST falling, one a spike (s), at vsup/2.

    Every spike but the record's last must see RST fall before FIRE rises
    again; the last may be cut off by the record's end.
    """
    t, fire, rst, vsup = _series(t, fire, rst, vsup)
    half = 0.5 * vsup
    f_fall = falling_edges(t, fire, half)
    f_rise = rising_edges(t, fire, half)
    r_fall = falling_edges(t, rst, half)
    delays = []
    for i, tf in enumerate(f_fall):
        later = f_rise[f_rise > tf]
        limit = later[0] if later.size else np.inf
        r = r_fall[(r_fall > tf) & (r_fall < limit)]
        if r.size == 0:
            if i == f_fall.size - 1 and not np.isfinite(limit):
                continue
            raise ValueError(f"FIRE fell at {tf:.6e} s and RST did not fall before the next spike")
        delays.append(r[0] - tf)
    if not delays:
        raise ValueError("no spike with a refractory delay in the record")
    return np.array(delays)


LAG_STEPS = (-20, 30)   # lag grid of group_delay, in clock periods
FINE_STEPS = 50         # then steps of T / FINE_STEPS within a period of the best


def group_delay(t, vint, release, fire, sig, vsup, T):
    """The OTA's group delay as the whole modulator shows it (s).

    Each integration window runs from the fall of `release` to the next FIRE
    rising: RST in the basic mode, where the switch lets VINT go, and FIRE
    itself in the charge-subtracting mode, where the sink stops.  VINT's rise
    from T/4 after that fall to 3T/4 before FIRE rises (both between clock
    edges, away from the switch's or the sink's charge and the comparators'
    kickback), over that time, is the window's mean current up
    to the factor C_int: a mean over time, whatever the solver's time grid.
    For each lag L on a grid of whole clock periods (LAG_STEPS), the mean of
    sig over the window moved L earlier is regressed against those slopes
    (gain and offset free); the lag of least residual, searched again in
    steps of T / FINE_STEPS within a period of it, is the delay: positive
    when VINT's current lags sig.  Fails with fewer than 6 windows, or a best lag at the grid's edge.
    """
    t, vint, release, fire, sig, vsup = _series(t, vint, release, fire, sig, vsup)
    if not T > 0:
        raise ValueError(f"clock period {T!r} not positive")
    half = 0.5 * vsup
    r_fall = falling_edges(t, release, half)
    f_rise = rising_edges(t, fire, half)
    lags = np.arange(LAG_STEPS[0], LAG_STEPS[1] + 1) * T
    prim = np.concatenate([[0.0], np.cumsum(0.5 * (sig[1:] + sig[:-1]) * np.diff(t))])
    starts, ends = [], []
    for a in r_fall:
        later = f_rise[f_rise > a]
        if later.size == 0:
            continue
        a0, b0 = a + T / 4, later[0] - 3 * T / 4
        if b0 - a0 < 2 * T or a0 - lags[-1] < t[0] or b0 - lags[0] > t[-1]:
            continue
        starts.append(a0)
        ends.append(b0)
    starts, ends = np.array(starts), np.array(ends)
    slopes = (np.interp(ends, t, vint) - np.interp(starts, t, vint)) / (ends - starts)
    if len(slopes) < 6:
        raise ValueError(f"{len(slopes)} integration windows, at least 6 needed for the group delay")
    def residual(lag):
        x = (np.interp(ends - lag, t, prim) - np.interp(starts - lag, t, prim)) / (ends - starts)
        a = np.column_stack([np.ones_like(x), x])
        coef, *_ = np.linalg.lstsq(a, slopes, rcond=None)
        return np.sum((a @ coef - slopes) ** 2)

    rss = np.array([residual(lag) for lag in lags])
    i = int(np.argmin(rss))
    if i == 0 or i == lags.size - 1:
        raise ValueError(f"best lag {lags[i]:.3e} s at the edge of the grid: delay not found")
    fine = lags[i] + np.linspace(-1.0, 1.0, 2 * FINE_STEPS + 1) * T
    return float(fine[int(np.argmin([residual(lag) for lag in fine]))])


def spike_indices(t, clk, spike, vsup, T):
    """Rising-edge indices k of the spikes.

    The clock rises at k T and falls at k T + T/2; SPIKE is sampled at each
    falling edge of CLK (crossing vsup/2) and a level above vsup/2 there is a
    spike at edge k = floor(t_fall / T).  vsup: a scalar or one a sample.
    """
    t, clk, spike, vsup = _series(t, clk, spike, vsup)
    if not T > 0:
        raise ValueError(f"clock period {T!r} not positive")
    half = 0.5 * vsup
    t_fall = falling_edges(t, clk, half)
    if t_fall.size == 0:
        raise ValueError("no falling clock edge")
    if t_fall.size < 2:
        raise ValueError("one falling clock edge: period not measurable")
    period = np.diff(t_fall)
    worst = int(np.argmax(np.abs(period - T)))
    if abs(period[worst] - T) > CLOCK_TOLERANCE * T:
        raise ValueError(f"clock period {period[worst]:.4e} s at {t_fall[worst]:.4e} s, expected {T:.4e} s")
    k = np.floor(t_fall / T)
    phase = t_fall / T - k
    if np.any(np.abs(phase - 0.5) > 0.25):
        raise ValueError("clock does not fall mid-cycle: it must rise at k T")
    sampled = np.interp(t_fall, t, spike) > np.interp(t_fall, t, half)
    return k[sampled].astype(int)


# ---------------------------------------------------------------- power


def power_nw(t, isup, vsup, t0, t1):
    """Mean of -isup * vsup over [t0, t1] in nW (trapezoid on the time grid).

    isup: branch current of the supply source, negative while it delivers.
    """
    t, isup, vsup = _series(t, isup, vsup)
    if not (t1 > t0 and t[0] <= t0 and t1 <= t[-1]):
        raise ValueError(f"[{t0}, {t1}] not covered by the record [{t[0]}, {t[-1]}]")
    p = -isup * vsup
    inner = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inner], [t1]])
    pp = np.interp(tt, t, p)
    mean = np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)) / (t1 - t0)
    if not mean > 0:
        raise ValueError(f"supply power {mean:.3e} W not positive")
    return mean * 1e9


# ---------------------------------------------------------------- OTA DC transfer

FIT_POINTS = 9     # local cubic over 9 samples: a smooth derivative
MAX_STEP = 5e-3    # V; a coarser sweep would smooth gm over more than 40 mV
COVER_TOL = 1e-6   # V


def _spline(vid, iout):
    from scipy.interpolate import CubicSpline  # here: main_post needs none of it

    return CubicSpline(vid, iout)


def _transfer(vid, iout):
    vid, iout = _series(vid, iout)
    if vid.size < FIT_POINTS:
        raise ValueError(f"{vid.size} sweep points, at least {FIT_POINTS} needed")
    if np.max(np.diff(vid)) > MAX_STEP:
        raise ValueError(f"sweep step {np.max(np.diff(vid)):.3g} V above {MAX_STEP} V")
    return vid, iout


def _cover(vid, vmax):
    if not vmax > 0:
        raise ValueError(f"range {vmax!r} not positive")
    if vid[0] > -vmax + COVER_TOL or vid[-1] < vmax - COVER_TOL:
        raise ValueError(f"sweep [{vid[0]}, {vid[-1]}] V does not cover +-{vmax} V")


def _slope(vid, iout, v0):
    """d iout / d vid at v0: least-squares cubic over the FIT_POINTS samples
    nearest v0 (Savitzky-Golay on any grid; exact for a cubic)."""
    near = np.sort(np.argsort(np.abs(vid - v0), kind="stable")[:FIT_POINTS])
    x = vid[near] - v0
    a = np.vander(x, 4, increasing=True)  # 1, x, x^2, x^3
    coef, *_ = np.linalg.lstsq(a, iout[near], rcond=None)
    return coef[1]


def gm_at(vid, iout, v):
    """gm (S) at the inputs v (V)."""
    vid, iout = _transfer(vid, iout)
    v = np.atleast_1d(np.asarray(v, dtype=float))
    if np.any(v < vid[0] - COVER_TOL) or np.any(v > vid[-1] + COVER_TOL):
        raise ValueError("gm asked outside the sweep")
    return np.array([_slope(vid, iout, x) for x in v])


def gm0(vid, iout):
    """gm at zero input (S); fails unless iout rises with vid there."""
    g = gm_at(vid, iout, 0.0)[0]
    if not g > 0:
        raise ValueError(f"gm at 0 V is {g:.3e} S: iout must rise with vid (sign of iout)")
    return g


def gm_dev_pct(vid, iout, vmax):
    """100 max |gm(v) / gm(0) - 1| over |v| <= vmax."""
    vid, iout = _transfer(vid, iout)
    _cover(vid, vmax)
    g0 = gm0(vid, iout)
    v = np.concatenate([[-vmax], vid[np.abs(vid) < vmax], [vmax]])
    return 100.0 * np.max(np.abs(gm_at(vid, iout, v) / g0 - 1.0))


HD3_SAMPLES = 1024


def hd3_dbc(vid, iout, amp):
    """20 log10 |H3 / H1| of iout when the transfer is driven by
    amp sin(w t): cubic-spline transfer, DFT over one period."""
    vid, iout = _transfer(vid, iout)
    _cover(vid, amp)
    v = amp * np.sin(2 * np.pi * np.arange(HD3_SAMPLES) / HD3_SAMPLES)
    spec = np.abs(np.fft.rfft(_spline(vid, iout)(v)))
    if not spec[1] > 0:
        raise ValueError("no fundamental in the output current")
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(spec[3] / spec[1]))


def offset_mv(vid, iout):
    """Input (mV, signed) where iout crosses zero; the crossing nearest 0 V."""
    vid, iout = _transfer(vid, iout)
    if not (np.any(iout < 0) and np.any(iout > 0)):
        raise ValueError("iout does not cross zero within the sweep")
    roots = _spline(vid, iout).roots(extrapolate=False)
    roots = roots[np.isfinite(roots)]
    if roots.size == 0:
        raise ValueError("iout does not cross zero within the sweep")
    return 1e3 * float(roots[np.argmin(np.abs(roots))])
