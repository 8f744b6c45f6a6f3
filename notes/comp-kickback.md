# Comparator: kickback into INN moved the trip point by up to -28 mV

What failed: with a strong clocked tail switch (W 0.8 um, L 0.6 um, then
W 0.42 um, L 3 um) the trip point on the comp bench sat at -8 to -28 mV and
decisions within it were random; a long clocked tail (L 16 um) kicked the
tail node to 4.7 V on the clock edge.

Cause: at the rising edge the tail node falls from about 0.65 V to near 0 V
and the input pair's channel fills, drawing charge from both gates; with
INN decoupled by only 1 pF (through 10 kOhm) it dipped several mV while
INP (20 pF) barely moved, so INP looked higher. A large clocked gate
couples the edge straight into the tail node.

First fix: a minimum clocked switch under a long always-on limiter
(W 0.42 um, L 6 um): the tail fell slowly and the decision was made before
most of the channel charge was drawn. That tail was later replaced, as it
let the modulator fire falsely (notes/comp-slow-tail.md).

Fix now: VTH is decoupled by 1 nF at the comparator's INN, in the modulator
and on the comp bench, so the kick on INN is well under 0.1 mV. The tail is
a fast W 1 / L 0.15 um clocked switch under an always-on device of the same
size, which keeps the edge's coupling off the pair's sources. Trip point
+0.25 to +0.56 mV at all corners; INP (20 pF) dips 0.66-0.82 mV at a
decision and recovers before the next edge.
