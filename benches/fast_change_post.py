"""fast_change post script: settling of the OTA's current after the FAST
edge, seen on the integrating capacitor (recon/settling.py).

Reads $SIGNOFF_DIR/fast_change.dat (wrdata: time clk vint rst spike fast
vsup vth vrst). Prints fast_settle_ms (from the edge to the end of the
fitted part of the first settled window after it), fast_edge (+1 rising,
-1 falling) and i_final_na (the final current on the nominal C_int).
Exits non-zero when a figure can't be measured.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from recon.measure import read_wrdata  # noqa: E402
from recon.settling import fast_change_figures  # noqa: E402

COLUMNS = ["time", "vint", "rst", "spike", "fast", "vsup", "vth", "vrst"]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise ValueError("SIGNOFF_DIR not set")
    d = read_wrdata(os.path.join(run_dir, "fast_change.dat"), COLUMNS, scale="time")
    fig = fast_change_figures(d["time"], d["vint"], d["rst"], d["fast"], d["vsup"], d["vrst"], d["vth"])
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"fast_change_post: {exc}", file=sys.stderr)
        sys.exit(1)
