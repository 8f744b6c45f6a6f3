# Overrange record: a cut sized on one phase of VINT

**What failed.** The first cut of the overrange record (100 cycles of sine,
100 of overload, 70 after, against 200, 100 and 140 before) failed in both
modes at ss_cold, slow speed (`signoff sim`, extracted OTA, 2026-12-25), and
the post script refused both records, as it must:
- basic mode: the overload began one cycle after a spike, with VINT on
  VRST, and took VINT to 0.277 V. The first spike after it came at cycle
  250, and the record ended before the next, so no window after the
  overload was judged;
- SUB mode: the overload began with VINT at 0.896 V, just below VTH, and
  left it at 0.560 V, so no edge lay below VRST - 50 mV and UNDER was not
  tested.

**Cause.** The overload's depth and the time to recover from it both
depend on where VINT stands when the overload begins, anywhere from VRST
(basic mode) or VRST + 0.08 V (SUB mode) to VTH plus an overshoot, and
that moves with every change of corner, speed or design. With -0.4 V the
OTA saturates and VINT falls only 3.5 mV a cycle at ss_cold, so 100 cycles
cover 0.35 V.

**Fix.** The segments are sized for the whole range of VINT rather than
one run's phase: 120 cycles of overload take VINT from 0.92 V to 0.51 V,
and the 85 cycles after it let VINT climb from 0.21 V (an overload begun on
VRST) to a spike and one more window of about 22 cycles. The record is 305
cycles. The same runs with it: basic mode, VINT down to 0.213 V, 126 edges
below VRST - 50 mV, the judged window after the overload ending 11 cycles
before the record's end; SUB mode, VINT from 0.896 V to 0.491 V, 23 such
edges.

**Also found.** A shorter clean segment does not fit the pedestal and
threshold well enough for windows of other lengths. On the 440-cycle record
(ss_cold, slow), a fit on its first three or four windows (20-25 cycles)
put the windows of 36 and 49 cycles 1.1 to 1.6 tolerances off, against at
most 0.66 with all five. So the windows judged after the overload are kept
in the range of lengths that the fit has seen: the sine is in its positive
half on both sides of the overload.
