# sub_change_wrong, attempt 2: the step, and a hold over the FIRE cycle

Goal: as attempt 1, and also no dump of VINT when SUB rises inside a FIRE
cycle (ff_hot, fast).

Change: attempt 1's step on ngate, now driven from a node hold instead of
SUB. hold is set by a PMOS while SUB is low and cleared by an NMOS whose
gate is a kit nor2 of FIRE and subb, so it clears only when SUB is high and
FIRE is low. XMngoff takes hold instead of subb, and the step's driver is
an inverter of hold. If SUB rises inside a FIRE cycle, ngate stays at VSS
until FIRE falls, and then it is released and stepped. hold floats while
FIRE is high, on 50 fF of MIM, with a leaker (an L 20 NMOS on IBIAS behind
a switch on en) that makes it rest low with FIRE and SUB both held high, as
in the sub bench's static copies. The nor2 takes FIRE rather than en
because, in a scratch run at ss_cold, subb fell before en rose on the slow
SUB edge and the glitch pulled hold to 0.75 V.

An editing slip dropped XCncas (2.5 pF on ncas) from the cell that was
run, so these figures are for attempt 2 without that capacitor.

Results (schematic blocks and OTA, seed 1, 2026-12-25):

| run | figure | attempt 2 |
|---|---|---|
| sub_change, ss_cold, slow (6 min), build/sim/h4-a2-chg-ss_cold-fast0 | unmarked_wrong_windows | 0 |
| | first packet after SUB rises, later packets | 0.152 V, 0.149-0.151 V |
| | valid_word_ms | 3.47 |
| sub_change, ff_hot, fast (6 min), build/sim/h4-a2-chg-ff_hot-fast1 | unmarked_wrong_windows | 0 |
| | VINT in the FIRE cycle in which SUB rose | reset to VRST (0.598 V at least), no UNDER |
| | first packet, later packets | 0.182 V, 0.178-0.183 V |
| | valid_word_ms | 0.367 (0.787 before) |
| sub, ff_hot, fast (4 min), build/sim/h4-a2-sub-ff_hot | dvp_mv | 191.02 (196.67 in attempt 1) |
| | static_off_pa | 98.25 (67.88 with the cell of HEAD, 87.69 in attempt 1) |
| sub, tt, slow (3 min), build/sim/h4-a2-sub-tt | dvp_mv | 181.22 (184.36 in attempt 1) |
| | static_off_pa | 12.94 (8.99 with the cell of HEAD) |

The ff_hot figure for the cell of HEAD is a scratch run of the same sub
deck (build/sim/h4-base-ffhot-scratch, slow speed). Once the slip was
found, the sub runs at tt, fast, and ff_hot, slow, were stopped, and
ss_cold was not run.

Not met. sub_change_wrong_slow was met, and the dump was gone, but the
packet fell by 1.7-2.9% and the ss_cold fast packet, 150.34 mV against the
150 mV floor in attempt 1, would have dropped below it. A scratch run at
ff_hot (FIRE for one 10 us cycle, VINT held at 0.8 V) traced the loss to
the missing XCncas: with it back (the cell of attempt 3), the charge over
the cycle's middle 8 us matched attempt 1 to 0.03%. The same runs showed that the leaker, with its switch below it,
moved IBIAS by 0.5 mV at each rising edge of en, and that the kit inverter
and the nor2 added about 30 pA with SUB low at ff_hot.
