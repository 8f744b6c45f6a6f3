# main bench run time, attempt 3: trapezoidal with chgtol 5e-14

Settings: `.options reltol=1e-4 trtol=1 method=trap chgtol=5e-14`, the
deck's `.tran 20n {tstop} 0 {tclk/50}`, nothing else changed.

Whole record at tt, slow mode only, one thread, with 3 to 5 ngspice runs
on the 8-core machine: 603 s (the deck: 1,171 s), 174,649 accepted time
points (323,632), 34,432 rejected (88,005), 765,395 Newton iterations
(1,385,745). bad_decisions 0 of 999, and the 36 spike edges were the
deck's, so SER was the deck's 37.63 dB.

Why it fell short: as in attempt 2, the refractory delay. tau_r was 8.66 us
on average, 7.49 to 9.43 us, against the deck's 9.32 us, 9.20 to 9.55 us.
The fast mode and the other corners were not run.
