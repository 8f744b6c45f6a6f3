"""Settling of the OTA's output current after power-up or a FAST change,
seen on the integrating capacitor in the basic mode.

The OTA's output current is not observable inside ifm_top, so it is taken
from the ramp of VINT between resets.  A window runs from RST falling to RST
rising; its current is C_INT times the slope of a straight line fitted to
VINT from VRST + 10% to VRST + 40% of VTH - VRST, early in the ramp.  That
is the net current into C_int with the switch open: the OTA's output at zero
input less the switch's leakage.  A segment of windows has a final current,
the median of its last N_FINAL windows, which must agree within FINAL_TOL,
or the record is too short to say.  A window is settled when it and every
later window of its segment lie within SETTLED of the final current.
"""

import numpy as np

from .measure import _series, falling_edges, rising_edges

C_INT = 20e-12        # F, nominal; settling uses ratios only
BAND = (0.10, 0.40)   # fraction of VTH - VRST over which the slope is fitted
SETTLED = 0.01
FINAL_TOL = 0.003
N_FINAL = 3


def supply_settled_time(t, vsup):
    """First time the supply reaches 99% of its final value."""
    t, vsup = _series(t, vsup)
    vfin = vsup[-1]
    if vfin < 1.0:
        raise ValueError(f"supply ends at {vfin:.3g} V: not a powered record")
    return float(t[np.argmax(vsup >= 0.99 * vfin)])


def pin_edges(t, pin, vsup, t_on):
    """Changes of a static pin after t_on: list of (time, +1 rising or -1
    falling), at half the supply."""
    t, pin, vsup = _series(t, pin, vsup)
    keep = t >= t_on
    x = pin[keep] - 0.5 * vsup[keep]
    tt = t[keep]
    edges = [(float(u), 1) for u in rising_edges(tt, x, 0.0)]
    edges += [(float(d), -1) for d in falling_edges(tt, x, 0.0)]
    return sorted(edges)


def one_edge(t, pin, vsup, t_on, name):
    """(time, sense) of the one change of a pin after t_on."""
    edges = pin_edges(t, pin, vsup, t_on)
    if len(edges) != 1:
        raise ValueError(f"{len(edges)} {name} changes after power-up, 1 expected")
    return edges[0]


def windows(t, vint, rst, vsup, vrst, vth):
    """Integration windows: dicts with start, end, the fit band's times and
    the fitted slope (V/s), None where VINT does not ramp through the band."""
    t, vint, rst, vsup, vrst, vth = _series(t, vint, rst, vsup, vrst, vth)
    x = rst - 0.5 * vsup
    falls = falling_edges(t, x, 0.0)
    rises = rising_edges(t, x, 0.0)
    out = []
    for t0 in falls:
        later = rises[rises > t0]
        if later.size == 0:
            break                       # the record ends inside this window
        t1 = float(later[0])
        sel = (t >= t0) & (t <= t1)
        ts, vs = t[sel], vint[sel]
        if ts.size < 4:
            raise ValueError(f"window at {t0:.6g} s holds {ts.size} samples")
        low, high = np.median(vrst[sel]), np.median(vth[sel])
        lo = rising_edges(ts, vs, low + BAND[0] * (high - low))
        hi = rising_edges(ts, vs, low + BAND[1] * (high - low))
        if lo.size == 0 or hi.size == 0 or hi[0] <= lo[0]:
            out.append({"start": float(t0), "end": t1, "slope": None})
            continue
        ta, tb = float(lo[0]), float(hi[0])
        grid = np.linspace(ta, tb, 64)
        slope = np.polyfit(grid, np.interp(grid, ts, vs), 1)[0]
        out.append({"start": float(t0), "end": t1, "band": (ta, tb), "slope": float(slope)})
    return out


def settled_index(ws):
    """Index of the first settled window of a segment, and the final slope."""
    if len(ws) < N_FINAL + 1:
        raise ValueError(f"{len(ws)} windows in a segment, at least {N_FINAL + 1} needed")
    missing = [w["start"] for w in ws if w["slope"] is None]
    if missing:
        raise ValueError(f"window at {missing[0]:.6g} s has no ramp through the fit band")
    s = np.array([w["slope"] for w in ws])
    if np.any(s <= 0):
        raise ValueError("a window's ramp falls: no net charging current")
    last = s[-N_FINAL:]
    final = float(np.median(last))
    if np.max(np.abs(last / final - 1)) > FINAL_TOL:
        raise ValueError("the last windows disagree by more than "
                         f"{FINAL_TOL:.1%}: the record ends before the current settles")
    off = np.abs(s / final - 1) > SETTLED
    k = int(np.flatnonzero(off)[-1]) + 1 if off.any() else 0
    return k, final


def powerup_figures(t, vint, rst, spike, vsup, vrst, vth):
    """powerup_ms: from t = 0 to the first spike that ends a settled window;
    i_final_na: the final current on the nominal C_int."""
    t_on = supply_settled_time(t, vsup)
    ws = [w for w in windows(t, vint, rst, vsup, vrst, vth) if w["start"] >= t_on]
    # the first windows may lack a ramp while VINT still rises from 0 V
    while ws and ws[0]["slope"] is None:
        ws.pop(0)
    k, final = settled_index(ws)
    spikes = rising_edges(t, np.asarray(spike, dtype=float) - 0.5 * np.asarray(vsup, dtype=float), 0.0)
    after = spikes[spikes > ws[k]["band"][1]]
    if after.size == 0:
        raise ValueError("no spike ends the first settled window")
    return {"powerup_ms": float(after[0]) * 1e3, "i_final_na": C_INT * final * 1e9}


def fast_change_figures(t, vint, rst, fast, vsup, vrst, vth):
    """fast_settle_ms: from the FAST edge to the end of the fitted part of
    the first settled window after it (an upper bound: the current was
    within 1% by then); fast_edge: +1 rising, -1 falling; i_final_na."""
    t_on = supply_settled_time(t, vsup)
    t_edge, sense = one_edge(t, fast, vsup, t_on, "FAST")
    ws = [w for w in windows(t, vint, rst, vsup, vrst, vth) if w["start"] > t_edge]
    k, final = settled_index(ws)
    return {
        "fast_settle_ms": (ws[k]["band"][1] - t_edge) * 1e3,
        "fast_edge": sense,
        "i_final_na": C_INT * final * 1e9,
    }
