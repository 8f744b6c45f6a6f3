# Comparator: the slow limiter tail let the modulator fire falsely

What failed: with the tail as a W 0.42 / L 6 um always-on limiter over a
W 0.42 / L 0.35 um clocked switch, the whole modulator (benches/main.sp)
showed spurious 10 ns FIRE glitches at clock edges and fires in cycles
where VINT was below VTH.

Cause: the limiter let the tail fall over tens of ns, so the strong-arm
outputs and the NAND SR latch behind them stayed undecided, near their
switching points, for that long; the transient solver then settled the
latch in the wrong state.

Fix: a fast tail, the clocked W 1 / L 0.15 um switch under an always-on
device of the same size (gate at VDD). The latch decides within 3-5 ns of
the edge and the modulator runs clean. The kick of the input pair's
channel charge on INN now lands on the 1 nF decoupling of VTH (well under
0.1 mV); INP (20 pF) dips 0.66-0.82 mV and recovers before the next edge.

The comp bench then failed: it found the trip point at -15.7 mV on the
ramp, but 1 mV above that point the comparator still decided "below".
At reltol = 1e-4 the fast regeneration was set by the time grid, not by
the input: with INP held at -6, -3, 0 and +3 mV the same cycles flipped.
At reltol = 1e-5 every held input decides alike from cycle to cycle, and
held inputs of 0.5 to 2.5 mV decide the same at 1e-5 and 1e-6, so the bench
now runs at 1e-5 (ramps cut to
8 and 10 cycles to keep a run under 20 s). Trip point +0.25 to +0.56 mV at
all corners and modes; decisions at 1 mV take 2.7-5.4 ns.
