# Main bench: where a run's time goes

**What was measured.** ngspice's `rusage all` on the main deck as signoff
writes it (tt, slow mode, extracted OTA, reltol 1e-4, trtol 1, gear), over
the first 5 ms (50 clock cycles), and the accepted time points of the same
run sorted by their phase in the clock cycle. The machine was shared with
other runs, so seconds are only a guide; counts are what we compare.

| figure | 5 ms of record |
|---|---|
| accepted time points | 16,392 (328 a cycle) |
| rejected time points | 4,466 (21% of those tried) |
| Newton iterations | 71,063 (3.4 a time point tried) |
| device load, share of analysis time | 44.7 of 62.0 s (72%) |
| factor and solve | 12.4 s (20%) |
| circuit equations | 1,482 |

| part of the cycle | time points a cycle | share |
|---|---|---|
| 0-20 ns after the rising edge | 137 (36 in the first 2 ns, 63 in 2-5 ns) | 42% |
| 20 ns-1 us after the rising edge | 16 | 5% |
| 0-20 ns after the falling edge | 95 (85 in the first 5 ns) | 29% |
| 20 ns-1 us after the falling edge | 18 | 5% |
| the rest of the cycle | 62 | 19% |

**What it means.**
- The cost is in the two edges of the clock, and mostly in the first 5 ns
  of each: the strong-arm latches of both comparators regenerate on the
  rising edge and precharge on the falling one, with median steps of 70 ps.
  The record between edges (about 60 points a cycle) is set by the step
  limit of T/50, which a removed limit does not help: ngspice then takes
  the print step of 20 ns as its limit (262,624 points for 5 ms).
- Device evaluation is 72% of the time, and 166 of the 262
  transistors are the OTA's, which hardly moves at the edges. `bypass=1`
  changed neither the iterations nor the time (71,784 iterations), and KLU
  was slower.
- The extracted OTA costs about what the schematic OTA costs a Newton
  iteration: 1 ms of record gave 14,251 iterations extracted against
  15,748 with the schematic OTA, at 0.80 and 0.90 ms of device load an
  iteration (the two ran at different machine loads).

**Solver settings tried on 1 ms of record (10 cycles, tt, slow mode).**

| setting beside reltol 1e-4, gear | iterations | accepted | rejected |
|---|---|---|---|
| trtol 1 (the deck's) | 14,251 | 3,283 | 898 |
| trtol 1, maxord 3 | 14,976 | 3,351 | 935 |
| trtol 1, chgtol 1e-13 | 8,182 | 1,866 | 396 |
| trtol 2 | 11,674 | 2,727 | 650 |
| trtol 1, trap | 11,111 | 2,557 | 663 |
| trtol 1, step limit T/20 | 13,749 | 3,031 | 887 |

chgtol 1e-13 (ngspice's default is 1e-14) cuts the iterations by 43% on
10 cycles: the latches' nodes hold a few fC, below the default, so their
truncation error is judged against the absolute charge floor. On the whole
record at tt it took 798,070 iterations and 184,850 accepted points in slow
mode (185 a cycle against the deck's 328), but it is **not taken**:

- slow mode: 3 of 999 decisions contradicted VINT - VTH by more than 1 mV,
  and after the FIRE pulse that ended at 11.2 ms RST did not fall before
  the next spike, so the post script refused the record;
- fast mode: bad_decisions 0 of 999, 18 spikes a period, SER 36.75 dB
  (the deck's present settings gave 36.7 dB in the CI run of 9e6a379),
  tau_r 0.85-1.06 us.

So the charge floor is part of what resolves the latch; a cheaper deck must
come from fewer points at the edges by other means, never from a looser
charge tolerance alone.
