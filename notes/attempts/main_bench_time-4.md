# main bench run time, attempt 4: gear, trtol 2, chgtol 3e-14

Settings: `.options reltol=1e-4 trtol=2 method=gear chgtol=3e-14`, the
deck's `.tran 20n {tstop} 0 {tclk/50}`, nothing else changed. Over 3 ms of
record (tt, slow mode) it took 27,486 Newton iterations against the deck's
42,301 and gave the deck's first spike and a first tau_r of 9.25 us (deck
9.40 us).

Whole records, one thread each, with 3 to 6 ngspice runs on the 8-core
machine:

| figure | tt, slow | tt, fast | ss_cold, slow |
|---|---|---|---|
| run time | 656 s | 648 s | 654 s |
| accepted time points | 211,736 | 202,519 | 206,870 |
| rejected time points | 46,663 | 47,629 | 46,888 |
| Newton iterations | 918,193 | 903,383 | 910,717 |
| bad_decisions | 1 of 999 | 0 of 999 | 1 of 999 |
| spike edges only in the deck's record / only in this one | 6 / 6 | 1 / 1 | not compared |

The deck's settings took 1,385,745 and 1,341,067 iterations at tt (slow,
fast).

Why it fell short:
- FIRE pulsed for about 3 ns on rising clock edges where VINT lay about
  0.25 V below VTH (slow mode, tt, at k = 29, 236 and 241). These pulses
  are the solver's. After the first one RST did not fall before the next
  spike, so the post script refused the record.
- The edges part at k = 69 in slow mode (VINT - VTH +0.78 mV here, +0.50 mV
  in the deck's record) and at k = 465 in fast mode (+0.71 mV here, +0.64 mV
  in the deck's). Both lie outside the 0.5 mV allowed, and each later edge
  shifts by a cycle until the records meet again. Fast-mode SER fell from
  45.42 to 44.25 dB.
- tau_r in fast mode spread over 0.865 to 1.114 us against the deck's
  0.964 to 1.113 us (1.111 to 1.113 us after the first spike).

The ff_hot runs and the fast ss_cold run were not made.
