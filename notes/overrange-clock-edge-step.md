# Overrange bench: the solver stepped across a clock edge

**What failed.** The first cut of the overrange record (270 cycles, ss_cold,
slow speed, extracted OTA, `signoff sim`, 2026-12-25) made two wrong
decisions in each mode: in the basic mode a spike at edge 28 with VINT
4.6 mV below VTH and none at edge 98 with VINT 7.4 mV above it, in SUB mode
none at edges 29 and 230 with VINT 4.0 and 5.6 mV above VTH. The
440-cycle record before it made none.

**Cause.** At each wrong edge the solver took one step from 0.71 ns to
2.0 ns after k T, from the start of the clock source's 2 ns ramp to its
end, across the whole rise of CLK. The comparator's start of regeneration
was never solved, and the latch settled from the step's error. The right
edges of the same run have 40 or more time points in those 2 ns. Nothing
was moving at 0.71 ns, and the latches' nodes hold a few fC, under the
charge floor of the truncation-error test (notes/main-bench-cost.md), so
the long step was accepted. Which edges it hits depends on the history of
steps, so a record of another length or start met it where the old one
did not.

**Fix.** The bench draws clkb's fall as eight straight pieces (a PWL with
a vertex every 0.25 ns, repeated each cycle), the same waveform with a
breakpoint at each vertex, so that no step can cross the edge. On the
first 32 cycles of the failing basic-mode record the decision at edge 28
came out right (no spike at -4.64 mV) and the run took 30 s against 35 s
with the PULSE source.
