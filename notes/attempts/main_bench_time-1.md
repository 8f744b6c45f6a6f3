# main bench run time, attempt 1: trapezoidal, chgtol 3e-14, step limit T/10

Settings: `.options reltol=1e-4 trtol=1 method=trap chgtol=3e-14` and
`.tran 20n {tstop} 0 {tclk/10}` on the deck that signoff writes for the main
bench (extracted OTA), nothing else changed. On 1 ms of record (tt, slow
mode) it took 7,742 Newton iterations against 13,925 with the deck's
settings.

Whole record, tt, slow mode, one thread, with between 2 and 7 other ngspice
runs on the 8-core machine:

| figure | this try | the deck's settings |
|---|---|---|
| run time | 585 s | 1,171 s |
| accepted time points | 161,179 | 323,632 |
| rejected time points | 40,756 | 88,005 |
| Newton iterations | 777,207 | 1,385,745 |
| bad_decisions | 5 of 999 | 0 of 999 |

The post script refused the record: after the FIRE pulse that ended at
17.2 ms, RST did not fall before the next spike. The spike edges part at
the first spike: the try fired at k = 20 with VINT - VTH = -55.3 mV, where
the deck fires at k = 25 (+9.4 mV). After that 9 edges are only in the
deck's record and 10 only in the try's. The fast-mode run was stopped
when the slow one had failed.

Cause: the step limit. Over 3 ms of record (tt, slow mode) gear with the
limit T/10 alone fired at k = 23 with VINT - VTH = -16.7 mV, while
trapezoidal integration alone and trapezoidal with chgtol 3e-14 at the
deck's limit of T/50 gave the deck's first spike (k = 25). Every
half cycle before that edge also ended in steps of 10 us, so the mechanism
was not traced further. The limit stays at T/50.
