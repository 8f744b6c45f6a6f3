# Main bench: decisions stepped over by the solver

**What failed.** At tt, slow mode, the main bench at reltol 1e-4 with
ngspice's default trtol (7) made decisions against the sign of VINT - VTH
sampled 5 ns before the edge: fires at -15.4 and -11.9 mV, no fire at
+13.7 mV. Its SER (38.8 dB) was the solver's, not the circuit's.

**Cause.** The time-step control allowed steps of several ns right after a
clock edge, across the strong-arm latch's regeneration, and the latch
settled into whichever state the coarse step left it in.

**Fix.** `.options reltol=1e-4 trtol=1 method=gear` in benches/main.sp. The
post script now checks every decision against its sampled input
(`bad_decisions`, recon/measure.py, tests/test_main_checks.py) and a row
holds it at 0 at every corner in both modes. Run: `make sim BENCH=main
CORNER=tt FAST=0` (schematic) gave bad_decisions = 0 of 999 judged and
SER 45.1 dB, in 7.8 minutes on one thread (was about 6).
