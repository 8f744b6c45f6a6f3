"""Main bench post script: spikes -> reconstruction -> SER, power, spikes.

Reads $SIGNOFF_DIR/main.dat (wrdata: time clk spike fast isup sig vsup
under vint vth fire rst sub), takes what the tag knows (spike edge indices;
nominal T, tau_r, tau_g of the mode set by the FAST pin; the reset mode set
by the SUB pin), reconstructs with theta = 1 and scores the central period
[0.5, 1.5] / f_sig after a least-squares gain and offset fit against sig.
Prints spikes_per_period, power_nw, the waveform checks bad_decisions (of
decisions_judged), tau_r_us (mean, min, max: FIRE falling to RST falling in
the modulator, basic mode only, since RST stays low in SUB mode), tau_g_us
(the OTA's group delay as VINT's ramps show it, between resets or between
packets) and false_under (UNDER samples from the first spike on), then
ser_db; exits non-zero on any failure, and then prints no ser_db.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np  # noqa: E402

from recon import central_grid, mode_for, score_edges  # noqa: E402
from recon.measure import (  # noqa: E402
    bad_decisions, group_delay, power_nw, read_wrdata, refractory_delays, spike_indices)

COLUMNS = ["time", "clk", "spike", "fast", "isup", "sig", "vsup",
           "under", "vint", "vth", "fire", "rst", "sub"]
END_TOL = 1e-6  # relative shortfall of the record's end that is rounding


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise ValueError("SIGNOFF_DIR not set")
    d = read_wrdata(os.path.join(run_dir, "main.dat"), COLUMNS)
    t, vsup = d["time"], d["vsup"]

    above = d["fast"] > 0.5 * vsup
    if not (np.all(above) or not np.any(above)):
        raise ValueError("FAST pin changes during the record")
    mode = mode_for(bool(above[0]))
    subtracting = d["sub"] > 0.5 * vsup
    if not (np.all(subtracting) or not np.any(subtracting)):
        raise ValueError("SUB pin changes during the record")
    reset = "sub" if subtracting[0] else "basic"

    t_end = 2.0 / mode.f_sig
    if t[0] > 0 or t[-1] < t_end * (1 - END_TOL):
        raise ValueError(f"record [{t[0]}, {t[-1]}] s does not hold two periods ({t_end} s)")
    t0, t1 = 0.5 / mode.f_sig, 1.5 / mode.f_sig

    k = spike_indices(t, d["clk"], d["spike"], vsup, mode.T)
    central = np.count_nonzero((k * mode.T >= t0) & (k * mode.T < t1))
    print(f"spikes_per_period = {central}")
    print(f"power_nw = {power_nw(t, d['isup'], vsup, t0, t1):.6g}")
    bad, judged = bad_decisions(t, d["clk"], d["fire"], d["vint"], d["vth"], vsup)
    print(f"bad_decisions = {bad}")
    print(f"decisions_judged = {judged}")
    if reset == "basic":
        tau_r = refractory_delays(t, d["fire"], d["rst"], vsup) * 1e6
        print(f"tau_r_us = {np.mean(tau_r):.6g}")
        print(f"tau_r_min_us = {np.min(tau_r):.6g}")
        print(f"tau_r_max_us = {np.max(tau_r):.6g}")
        release = d["rst"]
    else:
        release = d["fire"]   # the sink stops when FIRE falls
    tau_g = group_delay(t, d["vint"], release, d["fire"], d["sig"], vsup, mode.T)
    print(f"tau_g_us = {tau_g * 1e6:.6g}")
    if k.size == 0:
        raise ValueError("no spike: false_under and ser_db can't be judged")
    u = spike_indices(t, d["clk"], d["under"], vsup, mode.T)
    print(f"false_under = {np.count_nonzero(u >= k[0])}")
    sys.stdout.flush()

    grid = central_grid(mode.f_sig)
    ser = score_edges(k, mode, grid, np.interp(grid, t, d["sig"]), reset=reset)
    print(f"ser_db = {ser:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"main_post: {exc}", file=sys.stderr)
        sys.exit(1)
