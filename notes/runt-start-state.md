# Runt bench: the SR latch started with FIRE high

**What failed.** After the OR gate (FIREB or SUB) and the sink joined the
decision path, the runt bench counted 26 resets without a spike at
ss_cold in slow mode and at ff_hot in fast mode, and 18 at ss_cold in fast
mode, and found no bracket (CI run of c50fc62).

**Cause.** The bench picks the comparator's SR latch state for the operating
point with a nodeset (FIRE low, FIREB high). With the OR gate on FIREB and
the sink's enable gate on FIRE, the operating point settled with FIRE high
and RST high instead. RST then fell about 8 us into the run, after the
bench's window for RST had opened at T/2, so every edge read as a reset.

**Fix.** benches/runt.sp holds the latch with `.ic` (FIRE low, FIREB at VDD)
and sets nodesets for RELB and RST. The four runt runs at ss_cold and ff_hot
give 0 resets without a spike, 0 spikes without a reset and a bracket
within 0.05 mV of VTH (`signoff sim ... runt --corner ss_cold,ff_hot`,
2026-12-24).
