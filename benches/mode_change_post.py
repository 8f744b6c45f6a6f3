"""mode_change post script: power-up and FAST-change settling of the OTA's
output current, seen on the integrating capacitor.

Reads $SIGNOFF_DIR/mode_change.dat (wrdata: time vint rst spike fast vsup
vth vrst).  The OTA's output current is not observable inside ifm_top, so it
is taken from the ramp of VINT between resets: a window runs from RST
falling to RST rising; its current is C_INT times the slope of a straight
line fitted to VINT over the first part of the ramp, from VRST + 10% to
VRST + 40% of (VTH - VRST).  That is the net current into C_int with the
switch open: the OTA's output (pedestal and signal path, at zero input)
less the switch's leakage.  Each segment (before and after the FAST edge)
has its final current, the median of its last 3 windows, which must agree
within FINAL_TOL, else the record is too short to say.  A window is settled
when it and every later window of its segment lie within 1% of the final.

Figures:
  powerup_ms      from the start of the supply ramp (t = 0) to the first
                  spike that ends a settled window of the first segment
  fast_settle_ms  from the FAST edge to the end of the fitted part of the
                  first settled window of the second segment (an upper
                  bound: the current was within 1% by then)
  fast_edge       1 when FAST rose (into fast mode), -1 when it fell
  i_final_na      the second segment's final current, C_int = 20 pF nominal
Exits non-zero when a figure can't be measured.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from recon.measure import read_wrdata  # noqa: E402

C_INT = 20e-12        # F, nominal (16 MIM units); settling uses ratios only
BAND = (0.10, 0.40)   # fraction of VTH - VRST over which the slope is fitted
SETTLED = 0.01        # within 1% of the final current
FINAL_TOL = 0.003     # the last 3 windows of a segment agree within 0.3%
N_FINAL = 3
COLUMNS = ["vint", "rst", "spike", "fast", "vsup", "vth", "vrst"]


def _crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation)."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.flatnonzero((a < 0) & (b >= 0)) if rising else np.flatnonzero((a >= 0) & (b < 0))
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def supply_settled_time(t, vsup):
    """First time the supply reaches 99% of its final value."""
    vfin = vsup[-1]
    if vfin < 1.0:
        raise ValueError(f"supply ends at {vfin:.3g} V: not a powered record")
    return float(t[np.argmax(vsup >= 0.99 * vfin)])


def fast_edge(t, fast, vsup, t_on):
    """(time, +1 rising / -1 falling) of the one FAST change after power-up."""
    keep = t >= t_on
    tt, x = t[keep], fast[keep] - 0.5 * vsup[keep]
    up = _crossings(tt, x, 0.0, True)
    down = _crossings(tt, x, 0.0, False)
    edges = sorted([(float(u), 1) for u in up] + [(float(d), -1) for d in down])
    if len(edges) != 1:
        raise ValueError(f"{len(edges)} FAST changes after power-up, 1 expected")
    return edges[0]


def windows(t, vint, rst, vsup, vrst, vth):
    """Integration windows: list of dicts with start, end, fit band times and
    the fitted slope (V/s).  A window runs from RST falling to RST rising."""
    half = 0.5 * vsup
    x = rst - half
    falls = _crossings(t, x, 0.0, False)
    rises = _crossings(t, x, 0.0, True)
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
        lo_v = np.median(vrst[sel]) + BAND[0] * (np.median(vth[sel]) - np.median(vrst[sel]))
        hi_v = np.median(vrst[sel]) + BAND[1] * (np.median(vth[sel]) - np.median(vrst[sel]))
        lo = _crossings(ts, vs, lo_v, True)
        hi = _crossings(ts, vs, hi_v, True)
        if lo.size == 0 or hi.size == 0 or hi[0] <= lo[0]:
            out.append({"start": float(t0), "end": t1, "slope": None})
            continue
        ta, tb = float(lo[0]), float(hi[0])
        grid = np.linspace(ta, tb, 64)
        slope = np.polyfit(grid, np.interp(grid, ts, vs), 1)[0]
        out.append({"start": float(t0), "end": t1, "band": (ta, tb), "slope": float(slope)})
    return out


def settled_index(ws):
    """Index of the first settled window of a segment (list of windows, all
    measured), and the final current's slope."""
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


def measure(d):
    """Figures from a record (dict of columns, with 'time')."""
    t = np.asarray(d["time"], dtype=float)
    vsup = np.asarray(d["vsup"], dtype=float)
    t_on = supply_settled_time(t, vsup)
    t_edge, sense = fast_edge(t, d["fast"], vsup, t_on)
    ws = windows(t, d["vint"], d["rst"], vsup, d["vrst"], d["vth"])
    # the first segment: windows that start after power-up and end before the
    # edge; the first ones may lack a ramp (VINT still rising from 0 V)
    seg1 = [w for w in ws if w["end"] < t_edge]
    while seg1 and seg1[0]["slope"] is None:
        seg1.pop(0)
    seg2 = [w for w in ws if w["start"] > t_edge]
    k1, _ = settled_index(seg1)
    k2, final2 = settled_index(seg2)
    w1 = seg1[k1]
    spikes = _crossings(t, d["spike"] - 0.5 * vsup, 0.0, True)
    after = spikes[spikes > w1["band"][1]]
    if after.size == 0 or after[0] > t_edge:
        raise ValueError("no spike ends the first settled window before the FAST edge")
    return {
        "powerup_ms": float(after[0]) * 1e3,
        "fast_settle_ms": (seg2[k2]["band"][1] - t_edge) * 1e3,
        "fast_edge": sense,
        "i_final_na": C_INT * final2 * 1e9,
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise ValueError("SIGNOFF_DIR not set")
    d = read_wrdata(os.path.join(run_dir, "mode_change.dat"), ["time"] + COLUMNS, scale="time")
    for name, value in measure(d).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"mode_change_post: {exc}", file=sys.stderr)
        sys.exit(1)
