"""Datasheet figure of the overrange bench: VINT, SPIKE and UNDER through a
-0.4 V overload, from one run's record.

Usage, from the project root, after a run of the overrange bench:
    python scripts/overrange_plot.py RUN_DIR [OUT_PNG [LABEL]]
RUN_DIR holds overrange.dat (e.g. the run folder that `make sim
BENCH=overrange CORNER=ss_cold FAST=0` names); OUT_PNG defaults to
docs/overrange.png; LABEL (e.g. the corner) heads the figure.
"""

import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from recon import mode_for  # noqa: E402
from recon.measure import read_wrdata, spike_indices  # noqa: E402
from recon.overrange import overload_span  # noqa: E402

COLUMNS = ["time", "clk", "spike", "under", "sig", "vint", "vth", "vrst", "fast", "sub", "vsup"]


def main(run_dir, out, label=""):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    d = read_wrdata(os.path.join(run_dir, "overrange.dat"), COLUMNS)
    mode = mode_for(bool(d["fast"][0] > 0.5 * d["vsup"][0]))
    t, T = d["time"], mode.T
    ks = spike_indices(t, d["clk"], d["spike"], d["vsup"], T)
    ku = spike_indices(t, d["clk"], d["under"], d["vsup"], T)
    t_on, t_off = overload_span(t, d["sig"])
    n = t / T
    step = max(1, t.size // 20000)
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(7, 4), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    ax.axvspan(t_on / T, t_off / T, color="0.9", label="input -0.4 V")
    ax.plot(n[::step], d["vint"][::step], lw=0.6, color="C0", label="VINT")
    ax.axhline(np.median(d["vth"]), color="C3", lw=0.8, ls="--", label="VTH")
    ax.axhline(np.median(d["vrst"]), color="C2", lw=0.8, ls="--", label="VRST")
    ax.axhline(np.median(d["vrst"]) - 0.025, color="C2", lw=0.8, ls=":", label="VRST - 25 mV")
    ax.set_ylabel("V")
    ax.set_title(f"overrange bench, {mode.name} mode" + (f", {label}" if label else ""), fontsize=9)
    # the first cycle's VINT (set by the operating point) is cut off
    ax.set_ylim(min(d["vint"].min(), np.median(d["vrst"])) - 0.05, np.median(d["vth"]) + 0.12)
    ax.legend(loc="upper right", fontsize=7, ncol=3)
    bx.axvspan(t_on / T, t_off / T, color="0.9")
    bx.vlines(ks, 0.55, 0.95, color="C3", lw=1.0, label="SPIKE")
    bx.vlines(ku, 0.05, 0.45, color="C2", lw=1.0, label="UNDER")
    bx.set_yticks([0.25, 0.75], ["UNDER", "SPIKE"])
    bx.set_ylim(0, 1)
    bx.set_xlabel(f"clock cycles (T = {T * 1e6:g} us)")
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3, 4):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "docs", "overrange.png"),
         sys.argv[3] if len(sys.argv) > 3 else "")
