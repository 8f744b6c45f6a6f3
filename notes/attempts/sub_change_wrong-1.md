# sub_change_wrong, attempt 1: a step on ngate when SUB rises

Goal: sub_change_wrong_slow (sub_change.unmarked_wrong_windows at most 0,
ss_cold, slow), with every sub row still met and the steady packet within a
few %.

Change: two of the eight MIM units on ngate (2.5 pF) moved from VSS to a
node driven by a kit inverter from subb, so it rises with SUB one gate after
XMngoff lets go. The step lifts ngate by about 2.5/12 of VDD (0.3-0.4 V),
close to its level of 0.33-0.44 V, instead of waiting for I_u to charge the
whole 12.5 pF (about 2.9 ms at ss_cold, slow). A step above the level is
the safe side, because the diode then pulls ngate down with a current that
grows exponentially with the excess, while a step below it leaves a slew at
I_u / C.

Results (schematic blocks and OTA, seed 1, 2026-12-25):

| run | figure | before | attempt 1 |
|---|---|---|---|
| sub_change, ss_cold, slow (7 min) | unmarked_wrong_windows | 1 | 0 |
| | first packet after SUB rises | 0.123 V | 0.155 V |
| | later packets | 0.152-0.153 V | 0.151-0.153 V |
| | valid_word_ms | 4.47 | 3.67 |
| sub_change, ff_hot, fast (7 min) | unmarked_wrong_windows | 0 | 0 |
| | VINT at the end of the FIRE cycle in which SUB rose | 0.05 V | 0.00 V |
| | valid_word_ms | 0.787 | 0.817 |

The before column is build/sim/h2-subchg2-ss_cold-fast0 and
h2-subchg2-ff_hot-fast1; attempt 1 is build/sim/h4-a1-chg-ss_cold-fast0 and
h4-a1-chg-ff_hot-fast1. The packets are VINT's drop over the FIRE cycle.

Sub bench (build/sim/h4-a1-sub-tt, -ss_cold, -ff_hot, about 2-7 minutes
a corner, both speeds; the before column is build/sim/h4-base-sub-tt and
-ss_cold with the cell of HEAD):

| row | tt slow / fast | ss_cold slow / fast | ff_hot slow / fast | before (tt, ss_cold) |
|---|---|---|---|---|
| sub_packet (mV) | 184.36 / 169.27 | 160.70 / 150.34 | 224.21 / 196.67 | same to 0.01 mV |
| sub_vint_end (mV) | 122.83 / 138.75 | 146.64 / 175.31 | 84.45 / 112.61 | same |
| sub_current_flat (%) | 0.064 / 0.068 | 0.068 / 0.072 | 0.065 / 0.061 | same |
| sub_leak (pA) | 0.096 / 0.096 | 0.095 / 0.095 | 0.23 / 0.23 | same |
| sub_static (I_u) | 1.068 / 1.069 | 1.038 / 1.055 | 1.19 / 1.09 | same |
| sub_static_off (pA) | 10.69 / 10.69 | 6.38 / 6.38 | 87.69 / 87.69 | 8.99 (tt), 5.92 (ss_cold) |

The ff_hot run took the sub bench as it stood at 04:48, with its added
idle-cycle packets; the rows' figures have the same meaning.

Met: sub_change_wrong_slow and every sub row. Not met: the FIRE-cycle case.
At ff_hot, fast, SUB rises inside the FIRE cycle of edge 45, and the sink
now starts at once from a stepped ngate plus the mirror's turn-on burst, so
VINT falls to 0 V instead of 0.05 V before UNDER marks the words. With SUB
low, the added inverter leaks 1.7 pA at tt and 19.8 pA at ff_hot (67.88 pA
with the cell of HEAD, a scratch run of the same deck at slow speed,
build/sim/h4-base-ffhot-scratch). ss_cold fast's packet
(150.34 mV against the 150 mV floor) is unchanged and still has almost no
margin.
