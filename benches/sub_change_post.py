"""sub_change post script: the tag's first good word after SUB rises and
after it falls again, at zero input (recon/words.py).

Reads $SIGNOFF_DIR/sub_change.dat (wrdata: time clk spike under fast sub
vsup vint rst vth vrst sig). For each edge: rise_ and fall_ word_ms (from
the edge to the closing spike of the first good word), wrong_windows,
marked_windows and ref_cycles; then valid_word_ms, the later of the two
word times, and unmarked_wrong_windows, both edges' together. Exits non-zero
when a figure can't be measured.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np  # noqa: E402

from recon import mode_for  # noqa: E402
from recon.measure import read_wrdata, spike_indices  # noqa: E402
from recon.settling import pin_edges  # noqa: E402
from recon.words import word_figures  # noqa: E402

COLUMNS = ["time", "clk", "spike", "under", "fast", "sub", "vsup", "vint", "rst", "vth", "vrst", "sig"]
ZERO_INPUT = 1e-3   # V: the differential input must stay within this of zero


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise ValueError("SIGNOFF_DIR not set")
    d = read_wrdata(os.path.join(run_dir, "sub_change.dat"), COLUMNS, scale="time")
    t, vsup = d["time"], d["vsup"]
    above = d["fast"] > 0.5 * vsup
    if not (np.all(above) or not np.any(above)):
        raise ValueError("FAST pin changes during the record")
    mode = mode_for(bool(above[0]))
    if np.max(np.abs(d["sig"])) > ZERO_INPUT:
        raise ValueError(f"differential input reaches {np.max(np.abs(d['sig'])):.3g} V: not zero")
    edges = pin_edges(t, d["sub"], vsup, t[0])
    if [s for _, s in edges] != [1, -1] or d["sub"][0] > 0.5 * vsup[0]:
        raise ValueError(f"SUB edges {[s for _, s in edges]}: one rise from low, then one fall, expected")
    (t_rise, _), (t_fall, _) = edges
    k = spike_indices(t, d["clk"], d["spike"], vsup, mode.T)
    u = spike_indices(t, d["clk"], d["under"], vsup, mode.T)
    rise = word_figures(k[k * mode.T < t_fall], u, mode, "sub", t_rise)
    fall = word_figures(k, u, mode, "basic", t_fall)
    for tag, fig in [("rise", rise), ("fall", fall)]:
        print(f"{tag}_marked_windows = {fig['marked_windows']}")
        print(f"{tag}_ref_cycles = {fig['ref_cycles']:.6g}")
        print(f"{tag}_wrong_windows = {fig['unmarked_wrong_windows']}")
        print(f"{tag}_word_ms = {fig['valid_word_ms']:.6g}")
    print(f"unmarked_wrong_windows = {rise['unmarked_wrong_windows'] + fall['unmarked_wrong_windows']}")
    print(f"valid_word_ms = {max(rise['valid_word_ms'], fall['valid_word_ms']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"sub_change_post: {exc}", file=sys.stderr)
        sys.exit(1)
