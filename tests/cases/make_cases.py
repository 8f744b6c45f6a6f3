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

from recon import Tone, if_clocked, mode_for  # noqa: E402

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


def main_record(fast=False, c_int=15e-12, vsup=1.8, i_idle=20e-9, i_pulse=10e-6,
                spike_high=None, spikes=True):
    """Columns of a main-bench record from an ideal clocked IF, and its truth.

    The integrator sees the input lagged by the mode's tau_g, as through the
    OTA.  Per cycle n the grid holds nT, nT+e (clock high, spike of the last
    cycle), nT+3e (spike of this cycle), nT+T/2, nT+T/2+e (clock low).  The
    supply draws i_idle plus a triangle of i_pulse peak over [nT, nT+3e].
    """
    mode = mode_for(fast)
    T, f = mode.T, mode.f_sig
    n_cyc = int(round(2.0 / (f * T)))
    e = 2e-5 * T
    x = Tone(PEDESTAL, AMP, f, phase=-2 * np.pi * f * mode.tau_g)
    theta = c_int * SWING / GM[fast]
    k = if_clocked(x, theta, T, mode.tau_r, n_cyc * T) if spikes else np.array([], dtype=int)
    state = np.zeros(n_cyc + 1)
    state[k[k <= n_cyc]] = 1.0
    prev = np.concatenate([[0.0], state[:-1]])
    high = vsup if spike_high is None else spike_high

    n = np.arange(n_cyc)
    t = np.column_stack([n * T, n * T + e, n * T + 3 * e, n * T + T / 2, n * T + T / 2 + e]).ravel()
    clk = np.tile([0.0, vsup, vsup, vsup, 0.0], n_cyc)
    spk = np.column_stack([prev[n], prev[n], state[n], state[n], state[n]]).ravel() * high
    isup = np.tile([-i_idle, -(i_idle + i_pulse), -i_idle, -i_idle, -i_idle], n_cyc)
    t = np.append(t, n_cyc * T)
    clk = np.append(clk, 0.0)
    spk = np.append(spk, state[n_cyc] * high)
    isup = np.append(isup, -i_idle)
    cols = {
        "time": t,
        "clk": clk,
        "spike": spk,
        "fast": np.full(t.shape, vsup if fast else 0.0),
        "isup": isup,
        "sig": AMP * np.sin(2 * np.pi * f * t),
        "vsup": np.full(t.shape, vsup),
    }
    t0, t1 = 0.5 / f, 1.5 / f
    truth = {
        "mode": mode,
        "k": k,
        # 500 whole triangles of area i_pulse * 3e / 2 in the central period
        "power_nw": vsup * (i_idle + i_pulse * 1.5 * e / T) * 1e9,
        "spikes_per_period": int(np.count_nonzero((k * T >= t0) & (k * T < t1))),
    }
    return cols, truth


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


if __name__ == "__main__":
    write_committed()
