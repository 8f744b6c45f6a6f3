"""powerup post script: the basic mode's settling of the OTA's current from
power-up (recon/settling.py), or the SUB mode's first good word
(recon/words.py), as the SUB pin selects.

Reads $SIGNOFF_DIR/powerup.dat (wrdata: time clk spike under fast sub vsup
vint rst vth vrst sig). Basic mode: powerup_ms and i_final_na. SUB mode:
valid_word_ms (from t = 0), unmarked_wrong_windows, marked_windows, words,
burst_spikes and ref_cycles. Exits non-zero when a figure can't be measured.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np  # noqa: E402

from recon import mode_for  # noqa: E402
from recon.measure import read_wrdata, spike_indices  # noqa: E402
from recon.settling import powerup_figures, supply_settled_time  # noqa: E402
from recon.words import word_figures  # noqa: E402

COLUMNS = ["time", "clk", "spike", "under", "fast", "sub", "vsup", "vint", "rst", "vth", "vrst", "sig"]
ZERO_INPUT = 1e-3   # V: the differential input must stay within this of zero


def static_pin(d, name, on):
    high = d[name][on] > 0.5 * d["vsup"][on]
    if not (np.all(high) or not np.any(high)):
        raise ValueError(f"{name.upper()} pin changes after power-up")
    return bool(high[0])


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise ValueError("SIGNOFF_DIR not set")
    d = read_wrdata(os.path.join(run_dir, "powerup.dat"), COLUMNS, scale="time")
    t = d["time"]
    on = t >= supply_settled_time(t, d["vsup"])
    mode = mode_for(static_pin(d, "fast", on))
    if not static_pin(d, "sub", on):
        fig = powerup_figures(t, d["vint"], d["rst"], d["spike"], d["vsup"], d["vrst"], d["vth"])
        print(f"powerup_ms = {fig['powerup_ms']:.6g}")
        print(f"i_final_na = {fig['i_final_na']:.6g}")
        return
    if np.max(np.abs(d["sig"])) > ZERO_INPUT:
        raise ValueError(f"differential input reaches {np.max(np.abs(d['sig'])):.3g} V: not zero")
    cut = {n: d[n][on] for n in COLUMNS}
    k = spike_indices(cut["time"], cut["clk"], cut["spike"], cut["vsup"], mode.T)
    u = spike_indices(cut["time"], cut["clk"], cut["under"], cut["vsup"], mode.T)
    fig = word_figures(k, u, mode, "sub", 0.0)
    for name in ["burst_spikes", "words", "marked_windows", "ref_cycles", "unmarked_wrong_windows"]:
        print(f"{name} = {fig[name]:.6g}")
    print(f"valid_word_ms = {fig['valid_word_ms']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"powerup_post: {exc}", file=sys.stderr)
        sys.exit(1)
