"""Writes the self-made inputs of the post-script tests.

Run from the project root: python tests/cases/make_cases.py
It writes the small committed cases below tests/cases/; the tests build the
larger main-bench records with main_record() in a temporary folder.
Every number a case holds follows from the formulas here.
"""

import os
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, ROOT)

from recon import Tone, if_clocked, if_clocked_sub, mode_for  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def write_wrdata(path, columns):
    """ngspice wrdata layout (wr_singlescale, wr_vecnames): padded names,
    then rows of %.8e."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        for row in data:
            fh.write(" " + "".join(f"{v: .8e} " for v in row) + "\n")


# ---------------------------------------------------------------- main bench

PEDESTAL = 0.22     # V input-referred, I_ped / gm
AMP = 0.1           # V, 200 mVpp
SWING = 0.3         # V, VRST 0.6 -> VTH 0.9
GM = {False: 10e-9, True: 100e-9}


VTH = 0.9                # V
VRST = 0.6               # V


def main_record(fast=False, c_int=15e-12, vsup=1.8, i_idle=20e-9, i_pulse=10e-6,
                spike_high=None, spikes=True, tau_r=None, under_edges=(), tau_g=None, sub=False):
    """Columns of a main-bench record from an ideal clocked IF, and its truth.

    The integrator sees the input lagged by tau_g (default: the mode's), as
    through the OTA.  Per cycle n the grid holds nT, nT+e (clock high, spike of the last
    cycle), nT+3e (spike of this cycle), nT+2e+tau_r, nT+3e+tau_r (RST falls
    tau_r after FIRE, which falls at nT+2e), nT+T/2, nT+T/2+e (clock low).
    The supply draws i_idle plus a triangle of i_pulse peak over [nT, nT+3e].
    FIRE is SPIKE; RST is high from the spike's cycle until tau_r (default:
    the mode's) after it, when integration starts again.  VINT ramps from
    VRST by SWING a theta of input integral from each window's start up to
    nT+e of its spike's edge (past VTH once the crossing is passed), and
    sits at VRST from nT+3e until the next window starts.  UNDER is high in
    the cycles of under_edges.

    With sub, the SUB pin is high and the modulator is the ideal clocked
    SUB one: RST stays low, VINT integrates throughout, and a sink removes
    SWING at a constant rate while FIRE is high, from kT+2e to (k+1)T+2e.
    """
    mode = mode_for(fast)
    T, f = mode.T, mode.f_sig
    n_cyc = int(round(2.0 / (f * T)))
    e = 2e-5 * T
    tau_g = mode.tau_g if tau_g is None else tau_g
    tau_r = mode.tau_r if tau_r is None else tau_r
    x = Tone(PEDESTAL, AMP, f, phase=-2 * np.pi * f * tau_g)
    theta = c_int * SWING / GM[fast]
    if not spikes:
        k = np.array([], dtype=int)
    elif sub:
        k = if_clocked_sub(x, theta, T, n_cyc * T)
    else:
        k = if_clocked(x, theta, T, tau_r, n_cyc * T)
    state = np.zeros(n_cyc + 1)
    state[k[k <= n_cyc]] = 1.0
    prev = np.concatenate([[0.0], state[:-1]])
    high = vsup if spike_high is None else spike_high

    under = np.zeros(n_cyc + 1)
    under[list(under_edges)] = 1.0
    n = np.arange(n_cyc)
    t = np.column_stack([n * T, n * T + e, n * T + 3 * e, n * T + 2 * e + tau_r,
                         n * T + 3 * e + tau_r, n * T + T / 2, n * T + T / 2 + e]).ravel()
    clk = np.tile([0.0, vsup, vsup, vsup, vsup, vsup, 0.0], n_cyc)
    spk = np.column_stack([prev[n], prev[n], state[n], state[n], state[n], state[n], state[n]]).ravel()
    rst = np.column_stack([prev[n], prev[n], np.maximum(prev[n], state[n]), np.maximum(prev[n], state[n]),
                           state[n], state[n], state[n]]).ravel()
    und = np.column_stack([np.zeros(n_cyc), np.zeros(n_cyc)] + [under[n]] * 5).ravel()
    isup = np.tile([-i_idle, -(i_idle + i_pulse), -i_idle, -i_idle, -i_idle, -i_idle, -i_idle], n_cyc)
    t = np.append(t, n_cyc * T)
    clk = np.append(clk, 0.0)
    spk = np.append(spk, state[n_cyc])
    rst = np.append(rst, state[n_cyc])
    und = np.append(und, 0.0)
    isup = np.append(isup, -i_idle)
    if sub:
        rst = np.zeros_like(rst)
        removed = np.sum(np.clip((t[:, None] - k[None, :] * T - 2 * e) / T, 0.0, 1.0), axis=1)
        vint = VRST + SWING * ((x.primitive(t) - x.primitive(0.0)) / theta - removed)
    else:
        vint = np.full(t.shape, VRST)
        starts = np.concatenate([[0.0], (k + 1) * T + tau_r])
        stops = np.concatenate([k * T + 1.5 * e, [np.inf]])
        for a, b in zip(starts, stops):
            on = (t >= a) & (t <= b)
            vint[on] = VRST + SWING * (x.primitive(t[on]) - x.primitive(a)) / theta
    cols = {
        "time": t,
        "clk": clk,
        "spike": spk * high,
        "fast": np.full(t.shape, vsup if fast else 0.0),
        "isup": isup,
        "sig": AMP * np.sin(2 * np.pi * f * t),
        "vsup": np.full(t.shape, vsup),
        "under": und * vsup,
        "vint": vint,
        "vth": np.full(t.shape, VTH),
        "fire": spk * vsup,
        "rst": rst * vsup,
        "sub": np.full(t.shape, vsup if sub else 0.0),
    }
    t0, t1 = 0.5 / f, 1.5 / f
    truth = {
        "mode": mode,
        "k": k,
        # 500 whole triangles of area i_pulse * 3e / 2 in the central period
        "power_nw": vsup * (i_idle + i_pulse * 1.5 * e / T) * 1e9,
        "spikes_per_period": int(np.count_nonzero((k * T >= t0) & (k * T < t1))),
        "tau_r_us": None if sub else tau_r * 1e6,
        "false_under": sum(1 for u in under_edges if k.size and u >= k[0]),
    }
    return cols, truth


# ---------------------------------------------------------------- multi-tone record


def multitone_edges(fast=False, sub=False, periods=16, t_start=0.0, c_int=15e-12):
    """Edge indices of the ideal clocked modulator, basic or SUB, on the
    three tones of recon/multitone.py over the main record's pedestal, for
    `periods` periods of the fundamental from t_start; and the mode to score
    them with, its tau_g zero since no OTA lags the input here."""
    import dataclasses

    from recon.multitone import MultiTone, tones_for

    mode = dataclasses.replace(mode_for(fast), tau_g=0.0)
    x = MultiTone(PEDESTAL, tones_for(mode))
    theta = c_int * SWING / GM[fast]
    t_end = periods / mode.f_sig
    if sub:
        k = if_clocked_sub(x, theta, mode.T, t_end, t_start=t_start)
    else:
        k = if_clocked(x, theta, mode.T, mode.tau_r, t_end, t_start=t_start)
    return k, mode


# ---------------------------------------------------------------- OTA DC transfer

OTA_G = 10e-9      # S
OTA_A = 0.8        # 1/V^2: i = g (u - a u^3), u = vid - vos
OTA_VOS = 2e-3     # V


def ota_cubic(vos=OTA_VOS, a=OTA_A, g=OTA_G, vmax=0.2, step=1e-3):
    vid = np.linspace(-vmax, vmax, int(round(2 * vmax / step)) + 1)
    u = vid - vos
    return vid, g * (u - a * u ** 3)


def ota_cubic_truth(vos=OTA_VOS, a=OTA_A, g=OTA_G):
    """Figures of i = g (u - a u^3), u = v - vos, by hand:
    gm(v) = g (1 - 3 a (v - vos)^2); with v = A sin, H3 = g a A^3 / 4 and
    H1 = g (A - 3 a A^3 / 4 - 3 a vos^2 A); iout = 0 at v = vos."""
    g0 = g * (1 - 3 * a * vos ** 2)

    def dev(vmax):
        far = vmax + abs(vos)  # |v - vos| is largest at v = -sign(vos) vmax
        return 100 * abs(g * (1 - 3 * a * far ** 2) / g0 - 1)

    amp = 0.1
    h1 = amp - 3 * a * amp ** 3 / 4 - 3 * a * vos ** 2 * amp
    h3 = a * amp ** 3 / 4
    return {
        "gm0_ns": g0 * 1e9,
        "gm_dev_pct": dev(0.150),
        "gm_dev165_pct": dev(0.165),
        "hd3_dbc": 20 * np.log10(h3 / h1),
        "offset_mv": vos * 1e3,
    }


# ---------------------------------------------------------------- overrange bench

OVR_K = {False: 500.0, True: 5000.0}   # gm / C_int, V/(V s): 10 nS or 100 nS on 20 pF
OVR_VRST, OVR_VTH = 0.6, 0.9
OVR_FLOOR = 0.05        # V: where VINT stops in the overload (the OTA saturates)
OVR_SKEW = 0.025        # V: UNDER at VINT < VRST - skew
OVR_CYCLES = (100, 220, 305)   # overload from, to; record end (cycles), as the bench
# The OTA saturates: -0.4 V drives it as -0.29 V would, a net -0.07 V with the
# pedestal, so VINT falls 3.5 mV a cycle, as at ss_cold.
OVR_SATURATION = -0.29  # V
OVR_LEVEL = -0.4        # V, the overload
OVR_SINE = 200          # cycles a sine period, as the bench
OVR_PACKET = 0.22       # V taken off C_int by a spike in the charge-subtracting mode


def overrange_record(fast=False, vsup=1.8, under_flag=True, skew=OVR_SKEW, under_phase="fall",
                     under_at_reset=False, shift_spike=None, overloads=1, cycles=OVR_CYCLES,
                     sub=False, sine=OVR_SINE):
    """Columns of an overrange-bench record from an ideal clocked IF whose
    integrator stops at OVR_FLOOR, and its truth.

    The input: 100 mV sine of period `sine` T; OVR_LEVEL from cycles[0] to
    cycles[1] (T/10 edges); the record ends at cycles[2]. The integrator sees
    the recorded sig (linear between samples) lagged by tau_g, with the
    pedestal PEDESTAL, the input saturated at OVR_SATURATION, in steps of
    T/40; a spike resets it to VRST until
    (k + 1) T + tau_r, or with sub=True takes OVR_PACKET off it evenly over
    the cycle after the edge (the charge-subtracting mode, no reset). UNDER
    is high for the cycle of each edge with VINT < VRST - skew. Options
    plant faults: no UNDER (under_flag=False),
    UNDER only around the rising edge (under_phase="rise"), UNDER also at the
    edge after each spike (under_at_reset), spike i moved by shift_spike =
    (i, cycles) after the simulation, a second overload (overloads=2).
    Grid a cycle: nT, nT+e (clock up), nT+3e (outputs change), nT+T/4,
    nT+T/2, nT+T/2+e (clock down), nT+3T/4; and the overload's edges.
    """
    mode = mode_for(fast)
    T = mode.T
    c_on, c_off, n_cyc = cycles
    f = 1.0 / (sine * T)
    e = 2e-5 * T
    tedge = T / 10
    spans = [(c_on * T, c_off * T)]
    if overloads == 2:
        spans.append(((c_off + 40) * T, (c_off + 50) * T))

    def gate(t):
        g = np.zeros_like(t)
        for a, b in spans:
            g = np.maximum(g, np.clip((t - a) / tedge, 0, 1) * np.clip((b + tedge - t) / tedge, 0, 1))
        return g

    n = np.arange(n_cyc)
    t = np.column_stack([n * T, n * T + e, n * T + 3 * e, n * T + T / 4, n * T + T / 2,
                         n * T + T / 2 + e, n * T + 3 * T / 4]).ravel()
    extra = [x for a, b in spans for x in (a, a + tedge, b, b + tedge)]
    t = np.unique(np.concatenate([t, extra, [n_cyc * T]]))
    g = gate(t)
    sig = (1 - g) * AMP * np.sin(2 * np.pi * f * t) + g * OVR_LEVEL

    # primitive of the piecewise-linear drive (sig, saturated), lagged by tau_g
    drive = np.maximum(sig, OVR_SATURATION)
    prim = np.concatenate([[0.0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * np.diff(t))])

    def x_int(a, b):
        def at(x):
            x = x - mode.tau_g
            if x <= t[0]:
                return drive[0] * (x - t[0])
            i = min(np.searchsorted(t, x, side="right") - 1, t.size - 2)
            dx = x - t[i]
            return prim[i] + drive[i] * dx + 0.5 * (drive[i + 1] - drive[i]) / (t[i + 1] - t[i]) * dx * dx
        return at(b) - at(a)

    k_gain = OVR_K[fast]
    v_edge = np.zeros(n_cyc)
    spikes, unders = [], []
    v, t_free = OVR_VTH - 0.02, 0.0        # 20 mV below VTH, as the bench starts
    step = T / 40
    for k in range(n_cyc):
        v_edge[k] = v
        packet = 0.0
        if v > OVR_VTH:
            spikes.append(k)
            if sub:
                packet = OVR_PACKET / T
            else:
                v, t_free = OVR_VRST, (k + 1) * T + mode.tau_r
        elif v < OVR_VRST - skew:
            unders.append(k)
        s = max(k * T, t_free)
        while s < (k + 1) * T - 1e-15 * T:
            u = min(s + step, (k + 1) * T)
            v = max(OVR_FLOOR, v + k_gain * (PEDESTAL * (u - s) + x_int(s, u)) - packet * (u - s))
            s = u
    k = np.array(spikes)
    if shift_spike is not None:
        i, dk = shift_spike
        k[i] += dk
    state = np.zeros(n_cyc + 1)
    state[k[k <= n_cyc]] = 1.0
    flag = np.zeros(n_cyc + 1)
    if under_flag:
        flag[np.array(unders, dtype=int)] = 1.0
    if under_at_reset:
        flag[k[k + 1 < n_cyc] + 1] = 1.0

    def level(st, tt):
        # the cycle's state from nT + 3e, the last cycle's before it
        c = np.floor(tt / T + 1e-9).astype(int)
        frac = tt - c * T
        cur = st[np.clip(c, 0, n_cyc)]
        prev = np.where(c > 0, st[np.clip(c - 1, 0, n_cyc)], 0.0)
        return np.where(frac >= 3 * e - 1e-18, cur, prev)

    phase = np.mod(t / T + 1e-9, 1.0) - 1e-9     # rounding: nT and nT + T/2 exactly
    clk = np.where((phase > 1e-9) & (phase <= 0.5 + 1e-9), vsup, 0.0)
    spk = level(state, t) * vsup
    und = level(flag, t) * vsup
    if under_phase == "rise":
        # high only in [nT - T/8, nT + T/8]: low at every falling edge
        near = (phase < 0.125) | (phase > 0.875)
        c = np.round(t / T).astype(int)
        und = np.where(near, flag[np.clip(c, 0, n_cyc)] * vsup, 0.0)
    # VINT: the edge value at nT, and VRST after a spike's edge, linear between
    vint = np.interp(t, np.arange(n_cyc) * T, v_edge)
    cols = {
        "time": t, "clk": clk, "spike": spk, "under": und, "sig": sig, "vint": vint,
        "vth": np.full(t.shape, OVR_VTH), "vrst": np.full(t.shape, OVR_VRST),
        "fast": np.full(t.shape, vsup if fast else 0.0), "sub": np.full(t.shape, vsup if sub else 0.0),
        "vsup": np.full(t.shape, vsup),
    }
    t_off = c_off * T + tedge * (1 - (-0.25) / OVR_LEVEL)  # sig back above -0.25 V
    k_off = int(np.ceil(t_off / T))
    post = k[k * T > (spans[-1][1] + tedge)]
    edge_ok = np.arange(1, n_cyc)            # edge 0 lies before the first sample
    low = v_edge[edge_ok] < OVR_VRST - 0.05
    truth = {
        "mode": mode,
        "k": k,
        "k_under": np.array(unders, dtype=int),
        "edges_below_50mv": int(np.count_nonzero(low)),
        "edges_below_skew_not_50mv": int(np.count_nonzero(low & ~(v_edge[edge_ok] < OVR_VRST - skew))),
        "post_spikes": post,
        "k_off": k_off,
        # first good unmarked window after the overload: the second spike after it
        "recovery_cycles": int(post[1] - k_off) if post.size > 1 else None,
    }
    return cols, truth



# ---------------------------------------------------------------- runt bench

RUNT_EDGES = 26          # bisection steps, as the bench
RUNT_Q_P = 4.4e-12       # C, a whole packet: 0.22 V on 20 pF
RUNT_LEAK = 2e-17        # C an edge without a spike


def runt_edges(sub=True, trip=0.1e-3, partial=None, spike_charge=RUNT_Q_P, vsup=1.8):
    """Columns of the runt bench's edge table: the bench's bisection of a
    trip point `trip` (V above VTH) from +-4 mV, a spike where the level lies
    above it. With sub, a spike's edge draws 0.95 of its packet before the
    next edge and the whole packet after it; an edge without a spike draws
    RUNT_LEAK, and `partial` maps an edge's index to the charge it draws
    instead."""
    partial = partial or {}
    lo, hi = -4e-3, 4e-3
    rows = []
    for n in range(RUNT_EDGES):
        mid = 0.5 * (lo + hi)
        fired = mid > trip
        if fired:
            hi = mid
        else:
            lo = mid
        q_full = spike_charge if (fired and sub) else RUNT_LEAK
        q = partial.get(n, 0.95 * q_full if (fired and sub) else RUNT_LEAK)
        rows.append((n, 0.9 + mid, mid, vsup if fired else 0.0, vsup if (fired and not sub) else 0.0,
                     q, max(q_full, q), vsup, vsup if sub else 0.0))
    names = ["edge", "level", "dv", "spike", "rst_max", "charge", "charge_full", "supply", "sub_level"]
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


# ---------------------------------------------------------------- power-up and FAST change benches

MC_C_INT = 20e-12       # F
MC_VRST, MC_VTH = 0.6, 0.9
MC_I_FIN = {False: 2.2e-9, True: 22e-9}   # A, I_ped at zero input
MC_T = {False: 100e-6, True: 10e-6}       # s, clock period of each mode
MC_RAMP = 100e-6                          # s, supply ramp


def settling_record(fast_first=False, tau=(None, None), amp=(-0.9, 0.5), t_edge=None,
                       t_end=None, vsup=1.8, bumps=(), fast_edge=True, ramp=True):
    """Columns of a basic-mode record with a FAST change from an ideal
    clocked IF, and its truth.

    With ramp, the supply ramps from 0 in MC_RAMP, else it is up from t = 0.
    The first segment runs in the mode fast_first until t_edge, where FAST
    changes (unless fast_edge is False), the second in the other mode until
    t_end; t_edge = t_end gives one segment. In segment j the net current
    into C_int is I_fin (1 + amp[j] exp(-(t - t_j) / tau[j])), with t_j = 0
    and t_edge, times (1 + b) during each bump (t0, t1, b). The grid has 40
    samples a clock period; at each rising edge where VINT >= VTH, SPIKE is
    high for the cycle and RST from one sample after the edge to
    tau_r = 0.1 T after the next edge, holding VINT at VRST. Truth: the
    times at which each segment's current comes within 1% of its final
    value (None for a segment without decay), t_edge, and the final currents.
    """
    modes = (fast_first, not fast_first)
    tau = tuple(t if t is not None else (0.3e-3 if m else 2e-3) for t, m in zip(tau, modes))
    if t_edge is None:
        t_edge = 4e-3 if fast_first else 20e-3
    if t_end is None:
        t_end = t_edge + (20e-3 if fast_first else 4e-3)
    t_on = MC_RAMP if ramp else 0.0
    starts = (0.0, t_edge)
    periods = tuple(MC_T[m] for m in modes)
    grids = [np.arange(0.0, t_edge, periods[0] / 40),
             t_edge + np.arange(0.0, t_end - t_edge, periods[1] / 40)]
    t = np.concatenate(grids)

    def charge(j, ta, tb):
        """Integral of segment j's current over [ta, tb]."""
        i_fin, tj, a, tc = MC_I_FIN[modes[j]], starts[j], amp[j], tau[j]
        q = i_fin * ((tb - ta) + a * tc * (np.exp(-(ta - tj) / tc) - np.exp(-(tb - tj) / tc)))
        for b0, b1, b in bumps:
            lo, hi = max(ta, b0), min(tb, b1)
            if hi > lo:
                q += i_fin * b * (hi - lo)
        return q

    n = t.size
    sup = np.minimum(t / MC_RAMP, 1.0) * vsup if ramp else np.full(n, vsup)
    vint = np.zeros(n)
    rst = np.zeros(n)
    spike = np.zeros(n)
    fast = np.zeros(n)
    clk = np.zeros(n)
    v = MC_VRST
    rst_until = -1.0
    spike_until = -1.0
    rst_from = None
    for i in range(n):
        j = 0 if t[i] < t_edge else 1
        mode_fast = modes[j] if fast_edge else modes[0]
        fast[i] = sup[i] if mode_fast else 0.0
        T = periods[j]
        if i > 0 and t[i] > t_on:
            ta = max(t[i - 1], t_on)
            if ta < t_edge <= t[i]:
                v += (charge(0, ta, t_edge) + charge(1, t_edge, t[i])) / MC_C_INT
            else:
                v += charge(j, ta, t[i]) / MC_C_INT
        k = (t[i] - starts[j]) / T
        phase = k - np.floor(k + 1e-6)
        clk[i] = sup[i] if 0.01 < phase <= 0.5 + 1e-6 else 0.0
        on_edge = abs(k - round(k)) < 1e-6 and t[i] >= t_on
        if on_edge and t[i] >= rst_until and v >= MC_VTH:
            spike_until = t[i] + T
            rst_from = t[i] + T / 40
            rst_until = t[i] + T + 0.1 * T
        if rst_from is not None and rst_from <= t[i] < rst_until:
            v = MC_VRST
            rst[i] = sup[i]
        spike[i] = sup[i] if t[i] < spike_until and t[i] > spike_until - T else 0.0
        vint[i] = v

    def settle(j):
        a = abs(amp[j])
        return None if a <= 0.01 else starts[j] + tau[j] * np.log(100 * a)

    cols = {"time": t, "clk": clk, "vint": vint, "rst": rst, "spike": spike, "fast": fast, "vsup": sup,
            "vth": np.full(n, MC_VTH), "vrst": np.full(n, MC_VRST)}
    truth = {"t_settle": (settle(0), settle(1)), "t_edge": t_edge, "windows": periods,
             "i_final": (MC_I_FIN[modes[0]], MC_I_FIN[modes[1]]), "sense": -1 if fast_first else 1}
    return cols, truth


def powerup_record(fast=False, tau=None, amp=-0.9, t_end=None, vsup=1.8, bumps=()):
    """A basic-mode power-up record (powerup.dat): one segment from a supply
    ramp, no FAST change, zero input; truth as settling_record's."""
    if t_end is None:
        t_end = 4e-3 if fast else 20e-3
    cols, truth = settling_record(fast_first=fast, tau=(tau, None), amp=(amp, 0.0), t_edge=t_end,
                                     t_end=t_end, vsup=vsup, bumps=bumps, fast_edge=False)
    zero = np.zeros_like(cols["time"])
    cols.update({"under": zero, "sub": zero, "sig": zero})
    return cols, truth


def fast_change_record(fast_first=False, **kw):
    """A fast_change record: the supply up from t = 0, the first mode settled
    (amp 0), FAST changed at t_edge (0.4 ms slow, 40 us fast by default);
    the new mode's current settles with 0.3 ms (fast) or 0.8 ms (slow)."""
    kw.setdefault("t_edge", 40e-6 if fast_first else 0.4e-3)
    kw.setdefault("tau", (None, 0.8e-3 if fast_first else 0.3e-3))
    kw.setdefault("t_end", kw["t_edge"] + (14e-3 if fast_first else 6e-3))
    kw.setdefault("amp", (0.0, 0.5))
    return settling_record(fast_first=fast_first, ramp=False, **kw)


# ---------------------------------------------------------------- SUB start and SUB change

SW_DVP = 0.2       # V, the packet
SW_SKEW = 0.025    # V: UNDER at an edge with VINT < VRST - skew


def sub_word_record(fast=False, v0=0.0, ramp=True, n_cyc=170, sub_edges=None, amp=0.0, tau=0.5e-3,
                    bumps=(), under_forced=(), vsup=1.8, sig=0.0):
    """Columns of a powerup.dat or sub_change.dat record from an ideal clocked
    IF at a constant current, and its truth.

    With ramp, the supply ramps from 0 in MC_RAMP and nothing integrates or
    fires before it ends; else it is up from t = 0. VINT starts at v0. The
    SUB pin is high throughout when sub_edges is None, else low, high from
    sub_edges[0] to sub_edges[1] (s), low again. The net current into C_int
    is I_fin (1 + amp exp(-t / tau)), times (1 + b) during each bump
    (t0, t1, b). 40 samples a clock period. At each edge kT (after the ramp)
    with VINT >= VTH, SPIKE is high for the cycle; with SUB high a packet of
    SW_DVP is taken whole at the edge, else RST holds VINT at VRST from one
    sample after the edge to 0.1 T after the next. UNDER is high for the
    cycle of each edge with VINT < VRST - SW_SKEW, and of the edges in
    under_forced. Truth: spike and UNDER edge indices.
    """
    T = MC_T[fast]
    i_fin = MC_I_FIN[fast]
    t_on = MC_RAMP if ramp else 0.0
    n = n_cyc * 40 + 1
    t = np.arange(n) * (T / 40)
    sup = np.minimum(t / MC_RAMP, 1.0) * vsup if ramp else np.full(n, vsup)
    if sub_edges is None:
        sub_on = np.ones(n, dtype=bool)
    else:
        sub_on = (t >= sub_edges[0]) & (t < sub_edges[1])

    def rate(x):
        r = i_fin * (1 + amp * np.exp(-x / tau))
        for b0, b1, b in bumps:
            if b0 <= x < b1:
                r *= 1 + b
        return r / MC_C_INT

    vint = np.zeros(n)
    rst = np.zeros(n)
    spike = np.zeros(n)
    under = np.zeros(n)
    v = v0
    hold = (-1.0, -1.0)
    spikes, unders = [], []
    spike_cycle = under_cycle = -1
    for i in range(n):
        if i > 0 and t[i] > t_on and not (hold[0] <= t[i] < hold[1]):
            ta = max(t[i - 1], t_on)
            v += rate(0.5 * (ta + t[i])) * (t[i] - ta)
        if i % 40 == 0 and t[i] >= t_on:
            k = i // 40
            if v < MC_VRST - SW_SKEW or k in under_forced:
                unders.append(k)
                under_cycle = k
            if v >= MC_VTH and not (hold[0] <= t[i] < hold[1]):
                spikes.append(k)
                spike_cycle = k
                if sub_on[i]:
                    v -= SW_DVP
                else:
                    hold = (t[i] + T / 40, t[i] + 1.1 * T)
        if hold[0] <= t[i] < hold[1]:
            v = MC_VRST
            rst[i] = sup[i]
        j = i % 40
        cycle = i // 40 - (1 if j == 0 else 0)
        spike[i] = sup[i] if cycle == spike_cycle and j != 0 else 0.0
        under[i] = sup[i] if cycle == under_cycle and j != 0 else 0.0
        vint[i] = v
    phase = np.arange(n) % 40
    cols = {
        "time": t,
        "clk": np.where((phase >= 1) & (phase <= 20), sup, 0.0),
        "spike": spike,
        "under": under,
        "fast": sup if fast else np.zeros(n),
        "sub": np.where(sub_on, sup, 0.0),
        "vsup": sup,
        "vint": vint,
        "rst": rst,
        "vth": np.full(n, MC_VTH),
        "vrst": np.full(n, MC_VRST),
        "sig": np.full(n, sig),
    }
    return cols, {"k": np.array(spikes), "k_under": np.array(unders), "T": T}


def _write_text(name, filename, lines):
    os.makedirs(os.path.join(HERE, name), exist_ok=True)
    with open(os.path.join(HERE, name, filename), "w") as fh:
        fh.write("".join(line + "\n" for line in lines))


def write_committed():
    vid, iout = ota_cubic()
    # ngspice puts the sweep's own scale first
    write_wrdata(os.path.join(HERE, "ota_dc_cubic", "ota_dc.dat"),
                 {"v-sweep": vid, "vid": vid, "iout": iout})
    vid, iout = ota_cubic(vmax=0.1)
    write_wrdata(os.path.join(HERE, "ota_dc_narrow", "ota_dc.dat"), {"vid": vid, "iout": iout})
    _write_text("ota_dc_garbled", "ota_dc.dat", [
        " vid             iout            ",
        " -2.00000000e-01 -1.93600000e-09 ",
        " -1.99000000e-01 1.9#2e-09 ",  # not a number
        " -1.98000000e-01 -1.91640000e-09 ",
    ])
    cols, _ = main_record()
    names = list(cols)
    rows = [" " + "".join(f"{cols[n][i]: .8e} " for n in names) for i in range(12)]
    rows[6] = " " + "".join(f"{cols[n][6]: .8e} " for n in names[:4])  # cut short
    _write_text("main_garbled", "main.dat", [" " + "".join(f"{n:<16}" for n in names)] + rows)
    cols, _ = overrange_record()
    names = list(cols)
    rows = [" " + "".join(f"{cols[n][i]: .8e} " for n in names) for i in range(12)]
    rows[7] = rows[7].replace("e-", "x-", 1)  # not a number
    _write_text("overrange_garbled", "overrange.dat", [" " + "".join(f"{n:<16}" for n in names)] + rows)
    cols = runt_edges()
    names = list(cols)
    rows = [" " + "".join(f"{cols[n][i]: .15e} " for n in names) for i in range(8)]
    rows[4] = rows[4].replace("e-", "e-*", 1)  # not a number
    _write_text("runt_garbled", "runt_edges.dat", [" " + "".join(f"{n:<23}" for n in names)] + rows)
    for name, (cols, _) in [("powerup_garbled", powerup_record()),
                            ("fast_change_garbled", fast_change_record()),
                            ("sub_change_garbled", sub_word_record(ramp=False, v0=MC_VTH - 0.05,
                                                                   sub_edges=(4.5e-3, 15e-3)))]:
        names = list(cols)
        rows = [" " + "".join(f"{cols[n][i]: .8e} " for n in names) for i in range(0, 4800, 400)]
        rows[5] = rows[5].replace("e+", "E+x", 1)  # not a number
        dat = name.replace("_garbled", ".dat")
        _write_text(name, dat, [" " + "".join(f"{n:<16}" for n in names)] + rows)

if __name__ == "__main__":
    write_committed()
