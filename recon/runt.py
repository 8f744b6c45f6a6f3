"""Packets of the charge-subtracting sink on the runt bench's near-threshold
edges.

Each edge's row holds the charge that the sink drew from VINT through its
ammeter: `charge` from the deciding edge to just before the next one (the
edge's own decision), `charge_full` to just after it (a spike's whole
packet), and SPIKE as the encoder samples it.  Q_p is the largest whole
packet of the run's captured spikes.

A packet is a charge above PACKET_CHARGE.  That is 1% of the nominal packet
(0.22 V on 20 pF, 4.4 pC): below a third of the least charge that one cycle
brings in range (0.12 V of net input, 6 mV on C_int, 2.7% of the packet),
so a smaller partial packet hides in the clock's quantization, and 2,000
times the leakage that the sink may draw over a slow cycle (10 pA for
100 us is 1 fC; 0.23 pA measured at ff_hot is 23 aC).
"""

import numpy as np

Q_NOMINAL = 0.22 * 20e-12       # C, dV_p on C_int
PACKET_CHARGE = 0.01 * Q_NOMINAL  # C: more than this is a packet


def packet_figures(spike, charge, charge_full, supply):
    """packets_without_spike, spikes_without_packet, partial_packet_pct
    (the largest charge of an edge without a captured spike, in % of Q_p),
    q_packet_pc and edges (a dict).  Fails without a captured spike that
    drew a packet, or without an edge that held."""
    spike, charge, charge_full, supply = (np.asarray(a, dtype=float) for a in (spike, charge, charge_full, supply))
    if spike.ndim != 1 or spike.size == 0:
        raise ValueError("no edge in the table")
    if not (charge.shape == charge_full.shape == supply.shape == spike.shape):
        raise ValueError("columns of unequal length")
    if not all(np.all(np.isfinite(a)) for a in (spike, charge, charge_full, supply)):
        raise ValueError("non-finite value in the edge table")
    spiked = spike > 0.5 * supply
    packet = charge > PACKET_CHARGE
    if not np.any(~spiked):
        raise ValueError("no edge without a spike: no partial packet to measure")
    if not np.any(spiked):
        raise ValueError("no captured spike: Q_p not measured")
    q_p = float(np.max(charge_full[spiked]))
    if not q_p > PACKET_CHARGE:
        raise ValueError(f"largest packet of a spike {q_p:.3e} C is not a packet: the sink did not run")
    return {
        "edges": int(spike.size),
        "packets_without_spike": int(np.count_nonzero(packet & ~spiked)),
        "spikes_without_packet": int(np.count_nonzero(~packet & spiked)),
        "partial_packet_pct": 100.0 * float(np.max(charge[~spiked])) / q_p,
        "q_packet_pc": q_p * 1e12,
    }


def sink_packets(charge):
    """Edges whose charge is a packet: with SUB low the sink must draw none."""
    charge = np.asarray(charge, dtype=float)
    if charge.ndim != 1 or charge.size == 0 or not np.all(np.isfinite(charge)):
        raise ValueError("no valid charge column")
    return int(np.count_nonzero(charge > PACKET_CHARGE))
