# CI core-minutes, attempt 3: the short benches at their records' cost

Changes (notes/short-bench-cost.md): ota_dc with `.options noopiter
reltol=1e-5`, since sign-off's HSPICE-compatible mode solves every sweep
point from the junction guesses; the sub bench at a step limit of T/200
instead of T/2000. The model bench runs both decks again at each corner, so
it and the planted integrator fault gain too.

Result, CI run of 6ea67f9 (2026-12-25, 8 cores, an empty HOME): exit 0,
85.9 minutes of wall time, 622.0 core-minutes of runs. The machine ran the
same decks 1.37 times slower than in the CI run of a10bdfb: main at tt,
slow, took 23.5 minutes for the same 323,812 time points (323,632 in the
earlier record, notes/main-bench-cost.md), and the 17 main runs took 423.0
core-minutes against 309.0.

| runs | a10bdfb | 6ea67f9 | 6ea67f9 at a10bdfb's speed |
|---|---:|---:|---:|
| main (17) | 309.0 | 423.0 | 309 |
| ota_dc, sub, model, model_long | 88.6 | 39.6 | 29 |
| every other bench | 114.1 | 159.4 | 116 |
| all | 511.7 | 622.0 | 454 |

The cut saved about 60 core-minutes at one machine speed, and the planted
faults took 5.6 minutes of wall time against 9. The aim of about 400 is
still missed by about 54, at the speed at which 377e0a6's runs were
estimated.

What stays: the 17 main runs (about 309 core-minutes at that speed; no
solver setting tried made them much cheaper without moving a decision or
tau_r, notes/main-bench-cost.md and attempt 2) and the limit-case records
(about 116 with the other short benches), each sized to the fewest cycles
that show its figure (notes/mode-change-split.md,
notes/overrange-record-length.md). No row leaves CI and no gate is eased,
so the miss stays in the bench-times row of signoff/pending with these
figures.
