# Comparator bench: default tolerances made decisions random

What failed: on a slow ramp across the threshold, the comparator decided
"above" at -25 mV in one cycle and "below" at -6 mV in another; with the
default options one decision in four near the trip point was wrong. The
supply charge of a cycle also came out three times too large in some
windows.

Cause: the latch regenerates from a sub-millivolt difference, smaller than
what reltol = 1e-3 allows as truncation error on 1.8 V nodes; trapezoidal
integration rings point to point in the supply current (+-23 nA), and the
measured integral follows the ringing.

Fix: the bench sets trtol = 1 and method = gear and a tight reltol: one clean
trip point per ramp, and the supply charge agrees with an independent
integral of the same waveform. reltol = 1e-4 served the first, slow-tail
cell; the fast tail needs 1e-5 (comp-slow-tail.md).
