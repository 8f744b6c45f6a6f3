# CI core-minutes, attempt 1: the limit-case records cut and split

Aim: CI's core-minutes (each run folder's first to last file time, summed,
as the README estimated about 400 for 377e0a6) no higher with the SUB
mode's limit cases in.

Changes: overrange cut from 440 to 305 cycles with a PWL clock edge
(notes/overrange-record-length.md, notes/overrange-clock-edge-step.md);
mode_change split into powerup and fast_change, side by side, each sized
to its figures (notes/mode-change-split.md).

Result, CI run of a10bdfb (2026-12-25, 8 cores): 511.7 core-minutes,
75.6 minutes of wall time. The cuts saved about 17 core-minutes; the SUB
limit cases added 35, the sub bench's 16-cycle deck about 25, the model's
SUB and three-tone runs about 6, and the 17 main runs took 309 against
about 280.

Missed by 112 core-minutes.
