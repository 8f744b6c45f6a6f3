# main bench run time, attempt 2: trapezoidal with chgtol 3e-14

Settings: `.options reltol=1e-4 trtol=1 method=trap chgtol=3e-14`, the
deck's `.tran 20n {tstop} 0 {tclk/50}`, nothing else changed.

Whole records at tt, one thread each, with 3 to 5 ngspice runs on the
8-core machine (the deck's own runs had 3 to 7):

| figure | slow mode | deck, slow | fast mode | deck, fast |
|---|---|---|---|---|
| run time | 655 s | 1,171 s | 646 s | 1,133 s |
| accepted time points | 197,006 | 323,632 | 187,756 | 310,285 |
| rejected time points | 41,316 | 88,005 | 41,685 | 88,439 |
| Newton iterations | 849,536 | 1,385,745 | 833,352 | 1,341,067 |
| bad_decisions | 0 of 999 | 0 of 999 | 0 of 999 | 0 of 999 |
| spike edges differing from the deck's | 0 of 36 | | 0 of 37 | |
| tau_r mean, min, max (us) | 8.59, 7.37, 9.55 | 9.32, 9.20, 9.55 | 1.017, 0.889, 1.113 | 1.108, 0.964, 1.113 |

SER was the deck's in both modes (37.63 and 45.42 dB), since the edges are
the same. The ss_cold and ff_hot runs were not made.

Why it fell short: the refractory delay. The trapezoidal rule shortens
tau_r by up to 20% in slow mode and 20% in fast mode, and makes it
scatter from spike to spike (7.37 to 9.55 us slow, 0.889 to 1.113 us
fast), where the deck's values after the first spike stay within 9.20 to
9.55 us and 1.111 to 1.113 us.
Over 3 ms of record (tt, slow mode) the first tau_r was 9.40 us with the
deck's settings, 9.55 us with trtol 0.5, and 7.79 us with the trapezoidal
rule alone, so the error is the integration method's, not the charge
tolerance's. The ramp on the delay's node D and its snap stage want gear.
