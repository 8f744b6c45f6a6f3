"""Overrange bench post script (R6): UNDER against VINT, and the windows
that UNDER did not mark against the pedestal and threshold fitted before the
overload (recon/overrange.py), in the mode that the SUB pin selects.

Reads $SIGNOFF_DIR/overrange.dat (wrdata: time clk spike under sig vint vth
vrst fast sub vsup). Prints under_missed, under_false, bad_decisions and
decisions_judged (the main comparator's decisions, read on SPIKE, against
VINT - VTH), low_edges (edges with VINT below VRST - 50 mV, at least one),
fit_windows, marked_windows, must_mark_windows, wrong_windows,
unmarked_wrong_windows, worst_miss_ratio, then recovery_cycles; exits
non-zero on any failure, and when no good unmarked window follows the
overload (then it prints no recovery_cycles).
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np  # noqa: E402

from recon import mode_for  # noqa: E402
from recon.measure import bad_decisions, read_wrdata  # noqa: E402
from recon.overrange import under_figures, under_low_edges, window_figures  # noqa: E402

COLUMNS = ["time", "clk", "spike", "under", "sig", "vint", "vth", "vrst", "fast", "sub", "vsup"]


def static_pin(d, name):
    """A pin's level, which must not change during the record."""
    above = d[name] > 0.5 * d["vsup"]
    if not (np.all(above) or not np.any(above)):
        raise ValueError(f"{name.upper()} pin changes during the record")
    return bool(above[0])


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise ValueError("SIGNOFF_DIR not set")
    d = read_wrdata(os.path.join(run_dir, "overrange.dat"), COLUMNS)
    mode = mode_for(static_pin(d, "fast"))
    sub = static_pin(d, "sub")
    fig = under_figures(d["time"], d["clk"], d["under"], d["vint"], d["vrst"], d["vsup"], mode.T)
    for name in ["under_missed", "under_false"]:
        print(f"{name} = {fig[name]}")
    bad, judged = bad_decisions(d["time"], d["clk"], d["spike"], d["vint"], d["vth"], d["vsup"])
    print(f"bad_decisions = {bad}")
    print(f"decisions_judged = {judged}")
    sys.stdout.flush()
    k_low = under_low_edges(d["time"], d["clk"], d["vint"], d["vrst"], d["vsup"], mode.T)
    print(f"low_edges = {k_low.size}")
    sys.stdout.flush()
    if k_low.size == 0:
        raise ValueError("no edge with VINT below VRST - 50 mV: the overload tests no UNDER")
    fig = window_figures(d["time"], d["clk"], d["spike"], d["under"], d["sig"], d["vsup"], mode, sub, k_low)
    for name in ["fit_windows", "marked_windows", "must_mark_windows", "wrong_windows",
                 "unmarked_wrong_windows"]:
        print(f"{name} = {fig[name]}")
    print(f"worst_miss_ratio = {fig['worst_miss_ratio']:.3f}")
    sys.stdout.flush()
    if fig["recovery_cycles"] is None:
        raise ValueError("no unmarked window after the overload meets the threshold")
    print(f"recovery_cycles = {fig['recovery_cycles']}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"overrange_post: {exc}", file=sys.stderr)
        sys.exit(1)
