"""R8 curve: SER of the ideal clocked integrate-and-fire against spikes a period.

Ideal clocked IF (recon.if_clocked: clock quantization only, this
architecture's dead time of one cycle plus tau_r), slow mode, 20 Hz sine of
0.1 V on a 0.22 V input-referred pedestal (I_ped / gm = 2.2 nA / 10 nS).
The threshold is theta = C_int * 0.3 V / 10 nS.  Each case is scored as
main_post does: spike edges only, mid-bin crossings, theta = 1, the
least-squares gain and offset fit, central period of two.  The model has no
OTA, so no group delay is shifted out.

Writes docs/ideal-clocked-ser.md and docs/ideal-clocked-ser.png.
Run from the project root: python scripts/ideal_clocked_ser.py
"""

import dataclasses
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from recon import SLOW, Tone, central_grid, if_clocked, score_edges  # noqa: E402

GM = 10e-9          # S
SWING = 0.3         # V, VRST 0.6 -> VTH 0.9
PEDESTAL = 0.22     # V
AMP = 0.1           # V
C_INT_PF = [5, 7.5, 10, 12.5, 15, 17.5, 20, 22.5, 25, 27.5, 30]
# Fixed start phases of the sine, rad: golden-ratio steps, so that each one
# sits at its own fraction of a clock cycle (even steps of 2 pi / N repeat
# few fractions, as 500 cycles a period share factors with N).  With 8
# phases the mean moved by up to 2 dB from one C_int to the next; 24 settle
# it within about 1 dB of 96.
PHASES = [2 * np.pi * ((m * 0.6180339887498949) % 1.0) for m in range(24)]
CHOICE_RANGE = (10, 20)  # pF, the integrator's range in the architecture

MODE = dataclasses.replace(SLOW, tau_g=0.0)  # no OTA: nothing to shift
MD = os.path.join(ROOT, "docs", "ideal-clocked-ser.md")
PNG = os.path.join(ROOT, "docs", "ideal-clocked-ser.png")


def sweep():
    f, T = MODE.f_sig, MODE.T
    grid = central_grid(f)
    rows = []
    for c_pf in C_INT_PF:
        theta = c_pf * 1e-12 * SWING / GM
        spikes, ser = [], []
        for phase in PHASES:
            k = if_clocked(Tone(PEDESTAL, AMP, f, phase), theta, T, MODE.tau_r, 2 / f)
            spikes.append(np.count_nonzero((k * T >= 0.5 / f) & (k * T < 1.5 / f)))
            sig = AMP * np.sin(2 * np.pi * f * grid + phase)
            ser.append(score_edges(k, MODE, grid, sig))
        # mean over phases: SER of the mean error power
        mean = -10 * np.log10(np.mean(10 ** (-np.array(ser) / 10)))
        rows.append({"c_pf": c_pf, "theta": theta, "spikes": np.mean(spikes),
                     "spikes_lo": min(spikes), "spikes_hi": max(spikes),
                     "ser_mean": mean, "ser_worst": min(ser)})
    return rows


def choose(rows):
    """In the range, the C_int with the best mean SER (to 0.1 dB), then the
    best worst phase."""
    inside = [r for r in rows if CHOICE_RANGE[0] <= r["c_pf"] <= CHOICE_RANGE[1]]
    return max(inside, key=lambda r: (round(r["ser_mean"], 1), r["ser_worst"]))


def slope_per_halving(rows):
    """Least-squares slope of the mean SER against log2(spikes a period),
    in dB gained for each halving of the spikes."""
    fit = np.polyfit(np.log2([r["spikes"] for r in rows]), [r["ser_mean"] for r in rows], 1)
    return -fit[0]


def write_md(rows, pick):
    lines = [
        "# Ideal clocked IF: SER against spikes a period (R8)",
        "",
        "From the ideal clocked integrate-and-fire model (recon.if_clocked), not from",
        "transistors: clock quantization only, with this architecture's dead time",
        f"(one cycle plus tau_r). Slow mode: T = {MODE.T * 1e6:.0f} us, tau_r = {MODE.tau_r * 1e6:.0f} us, "
        f"{MODE.f_sig:.0f} Hz sine of {AMP} V on a {PEDESTAL} V pedestal,",
        f"theta = C_int x {SWING} V / {GM * 1e9:.0f} nS, {len(PHASES)} fixed start phases; scored as "
        "main_post scores (edges only, mid-bin,",
        f"gain and offset fit, central period of two, band {MODE.band:g} Hz). Made by",
        "`python scripts/ideal_clocked_ser.py`. Mean: the SER of the mean error power over the phases.",
        "",
        "| C_int (pF) | theta (uV s) | spikes a period, mean (range) | SER mean (dB) | SER worst phase (dB) |",
        "|---:|---:|---:|---:|---:|",
    ]
    for r in rows:
        lines.append(f"| {r['c_pf']:g} | {r['theta'] * 1e6:.0f} | {r['spikes']:.1f} "
                     f"({r['spikes_lo']}-{r['spikes_hi']}) | {r['ser_mean']:.1f} | {r['ser_worst']:.1f} |")
    inside = [r for r in rows if CHOICE_RANGE[0] <= r["c_pf"] <= CHOICE_RANGE[1]]
    lo = min(inside, key=lambda r: r["ser_mean"])
    lines += [
        "",
        f"Over 5-30 pF the mean gains about {slope_per_halving(rows):.1f} dB for each halving of the spikes "
        "a period, about half the 3 dB of the budget, with a ripple of 1-3 dB from one C_int to the next; "
        "the ripple stays when 96 phases replace the 24, so it belongs to each C_int, not to the phase sample. "
        "Every C_int here clears the 29 dB row on the ideal model by at least "
        f"{min(r['ser_worst'] for r in rows) - 29:.1f} dB at the worst phase, which is what is left "
        "for the transistors' own errors.",
        "",
        f"The curve points to C_int = {pick['c_pf']:g} pF (about {pick['spikes']:.0f} spikes a period): "
        f"within {CHOICE_RANGE[0]}-{CHOICE_RANGE[1]} pF it has the best mean, {pick['ser_mean']:.1f} dB, "
        f"and a worst phase of {pick['ser_worst']:.1f} dB, against a mean of {lo['ser_mean']:.1f} dB "
        f"at {lo['c_pf']:g} pF; the fewest spikes also keep the overshoot above VTH smallest "
        f"(I T / C_int = 3.2 nA x {MODE.T * 1e6:.0f} us / {pick['c_pf']:g} pF = "
        f"{3.2e-9 * MODE.T / (pick['c_pf'] * 1e-12) * 1e3:.0f} mV, within the 30 mV budget, which "
        "10 pF would exceed).",
        "",
    ]
    with open(MD, "w") as fh:
        fh.write("\n".join(lines))


def write_png(rows, pick):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    x = [r["spikes"] for r in rows]
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    ax.plot(x, [r["ser_mean"] for r in rows], "o-", color="tab:blue", ms=4, label="mean of phases")
    ax.plot(x, [r["ser_worst"] for r in rows], "s--", color="tab:red", ms=4, label="worst phase")
    for r in rows:
        ax.annotate(f"{r['c_pf']:g}", (r["spikes"], r["ser_mean"]), textcoords="offset points",
                    xytext=(0, 5), ha="center", fontsize=6)
    inside = [r["spikes"] for r in rows if CHOICE_RANGE[0] <= r["c_pf"] <= CHOICE_RANGE[1]]
    ax.axvspan(min(inside), max(inside), color="0.9", zorder=0, label="C_int 10-20 pF")
    ax.axvline(pick["spikes"], color="0.4", lw=0.8)
    ax.axhline(29, color="0.5", lw=0.8, ls=":")
    ax.text(max(x), 29.3, "29 dB row", ha="right", fontsize=7, color="0.4")
    ax.set_xscale("log", base=2)
    ax.set_xticks([12, 16, 24, 32, 48, 64])
    ax.set_xticklabels(["12", "16", "24", "32", "48", "64"])
    ax.set_xlabel("spikes a period, log scale (labels: C_int in pF)")
    ax.set_ylabel("SER with fit (dB)")
    ax.set_title("Ideal clocked IF, slow mode (model, not transistors)", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(PNG, dpi=90)
    plt.close(fig)


def main():
    rows = sweep()
    pick = choose(rows)
    write_md(rows, pick)
    write_png(rows, pick)
    for r in rows:
        print(f"c_int_pf = {r['c_pf']:g}  spikes = {r['spikes']:.1f}  "
              f"ser_mean = {r['ser_mean']:.2f}  ser_worst = {r['ser_worst']:.2f}")
    print(f"choice_pf = {pick['c_pf']:g}")
    print(f"db_per_halving = {slope_per_halving(rows):.2f}")


if __name__ == "__main__":
    main()
