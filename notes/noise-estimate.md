# Noise estimates from .noise: what failed on the way

benches/ota_noise.sp and benches/comp_noise.sp estimate input-referred noise
with ngspice's small-signal .noise (ngspice has no periodic noise analysis,
and its devices are silent in transient).

## .noise and the KLU solver

What failed: with `option klu`, ngspice 45 stops the analysis with "Noise
simulation is not (yet) supported with 'option KLU'" and writes no noise
vectors.

Cause: on this machine ngspice 45 uses Sparse 1.3 unless `option klu` (or
`.options klu`) is given; the last such option before the analysis wins.

Fix: both decks set `option sparse` in their control block before the first
analysis, so a header's `.options klu` can't reach the noise runs; every run
log reads "Using SPARSE 1.3 as Direct Linear Solver". If the noise vectors are
missing or nan, the decks print no figure and exit 1. The kit's trap of a
negative thermal noise in a fully-on nfet_g5v0d10v5 (its noise comes out nan)
does not apply: no such device is in the cells, and each device's share of
the output noise, summed in quadrature, equals the total at every corner.

## Comparator: the balanced point is not a decision

What failed: .noise at the balanced point with CLK high gave a gain of 0.03
from INP to the latch nodes' difference, and input-referred noise of
2.7 uV/sqrt(Hz) at 1 MHz (0.8 mV/sqrt(Hz) at 1 Hz).

Cause: at that DC point the latch sits metastable with the latch nodes at
0.73 V and the input pair's drains at 20 mV (tt): the pair is in triode and
has almost no gain. During a decision it integrates saturated, before its
drains fall.

Fix: the bench holds the two latch nodes together at a level below VDD
(sensing sources at the inner nets) so the pair runs as it does while it
integrates, and steps that level through the window.

## Comparator: one frozen point, then a window too long

What failed: (1) one hold level at mid-window, VDD - |Vtp|/2, left the pair
in triode at ss_cold (1.62 V): 1.12 V on the latch nodes, 0.14 V across the
pair. (2) Slices all the way down to VDD - |Vtp| gave, at ss_cold, a last
slice with 0.16 uA and almost no Gm that stretched the window from 0.5 to
6.2 ns and added noise with no gain.

Cause: at the low supply the pair leaves saturation long before the latch
nodes have fallen |Vtp|; from there on the latch, not the pair, makes the
decision.

Fix: 16 slices of |Vtp|/16, the window ending where Gm falls below half its
first value, or at VDD - |Vtp|. The figure moves with that choice: ending at
0.3 or 0.7 of the first Gm gives 1.22 or 1.44 mV at tt (1.26 mV at 0.5).

## ngspice control blocks

What failed: a vector made after one analysis was gone after the next
(`noise`, `ac`, `op` each open a new plot), so sums over slices came out
empty.

Fix: every value kept across analyses is created with `let` before the
first analysis (in the const plot); a later `let` of the same name updates
it there.
