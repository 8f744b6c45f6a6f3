"""Runt bench post script: the sink's packets on the near-threshold edges
(recon/runt.py).

Reads $SIGNOFF_DIR/runt_edges.dat (wrdata: edge level dv spike rst_max
charge charge_full supply sub_level). With SUB high it prints
packets_without_spike, spikes_without_packet, partial_packet_pct and
q_packet_pc; with SUB low, sink_packets (edges whose sink charge is a
packet, none expected). Exits non-zero on any failure.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np  # noqa: E402

from recon.measure import read_wrdata  # noqa: E402
from recon.runt import packet_figures, sink_packets  # noqa: E402

COLUMNS = ["edge", "spike", "charge", "charge_full", "supply", "sub_level"]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise ValueError("SIGNOFF_DIR not set")
    d = read_wrdata(os.path.join(run_dir, "runt_edges.dat"), COLUMNS)
    high = d["sub_level"] > 0.5 * d["supply"]
    if not (np.all(high) or not np.any(high)):
        raise ValueError("SUB level differs between edges")
    if not np.any(high):
        print(f"sink_packets = {sink_packets(d['charge'])}")
        return
    fig = packet_figures(d["spike"], d["charge"], d["charge_full"], d["supply"])
    for name in ["packets_without_spike", "spikes_without_packet"]:
        print(f"{name} = {fig[name]}")
    print(f"partial_packet_pct = {fig['partial_packet_pct']:.4g}")
    print(f"q_packet_pc = {fig['q_packet_pc']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"runt_post: {exc}", file=sys.stderr)
        sys.exit(1)
