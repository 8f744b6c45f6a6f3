# CI core-minutes, attempt 2: the overrange bench's clock edge in main

The overrange bench's PWL clock edge (a vertex every 0.25 ns, so that no
step crosses the edge) took 30 s against 35 s for its first 32 cycles
(notes/overrange-clock-edge-step.md). The same clock in the main deck, tt,
slow speed, extracted OTA, signoff's .spiceinit, the first 4 ms (40
cycles), run beside the deck's own PULSE clock:

| clock | iterations | time points | analysis time |
|---|---|---|---|
| PULSE (the deck's) | 54,477 | 16,216 | 49.7 s |
| PWL, 8 pieces | 55,944 | 16,874 | 51.3 s |

The first spike came at the same time (2.500005 ms). The PWL edge costs 3%
more, so the main bench keeps its PULSE clock. Not taken.

The main runs stay the floor: 17 runs of 17.9-19.2 minutes each with
eight at once, about 309 core-minutes, since no solver setting tried made
them much cheaper without moving a decision or tau_r
(notes/main-bench-cost.md, notes/attempts/main_bench_time-1.md to -4.md).
