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

## Cheaper settings on whole records

The runs below are ngspice-45 on the deck that signoff writes for the main
bench (extracted OTA, the SUB sink present and idle), copied with other
`.options` or `.tran` lines and `rusage all`, one thread a run, on an
8-core machine with 3 to 7 ngspice runs at once. Seconds are a guide,
counts are what we compare.

**The deck's settings on whole records.** These are the reference for
every try below (spike edges, tau_r, SER).

| run (tt, deck's settings) | slow mode | fast mode |
|---|---|---|
| run time | 1,171 s | 1,133 s |
| accepted time points | 323,632 (324 a cycle) | 310,285 (310 a cycle) |
| rejected time points | 88,005 | 88,439 |
| Newton iterations | 1,385,745 | 1,341,067 |
| bad_decisions | 0 of 999 | 0 of 999 |
| tau_r mean, min, max | 9.32, 9.20, 9.55 us | 1.108, 0.964, 1.113 us |
| SER | 37.63 dB | 45.42 dB |

**Screens on the first 1 ms (tt, slow mode, 10 cycles, no spike yet).**

| setting (beside reltol 1e-4, trtol 1, gear, step limit T/50 unless named) | iterations | accepted | rejected |
|---|---|---|---|
| the deck's | 13,925 | 3,222 | 863 |
| itl4 4, or itl4 50 | 13,925 | 3,222 | 863 |
| bypass 1 | 13,974 | 3,248 | 848 |
| abstol 1e-11 | 13,403 | 3,138 | 849 |
| vntol 1e-5 | 13,792 | 3,229 | 870 |
| reltol 1e-3, trtol 0.1 | 13,759 | 3,281 | 899 |
| reltol 3e-4, trtol 0.33 | 14,213 | 3,285 | 896 |
| reltol 5e-5, trtol 2 | 13,875 | 3,170 | 843 |
| reltol 5e-5, trtol 3 | 12,463 | 2,860 | 747 |
| trtol 2 | 11,507 | 2,654 | 616 |
| chgtol 2e-14 | 11,912 | 2,785 | 667 |
| chgtol 3e-14 | 10,574 | 2,501 | 543 |
| chgtol 5e-14 | 9,559 | 2,201 | 481 |
| trtol 2, chgtol 3e-14 | 9,096 | 2,089 | 452 |
| maxord 1 | 67,056 | 11,817 | 10,534 |
| trap | 10,800 | 2,507 | 636 |
| trap, trtol 2 | 8,934 | 2,066 | 462 |
| trap, chgtol 3e-14 | 8,632 | 1,984 | 415 |
| step limit T/20 | 13,451 | 2,977 | 858 |
| step limit T/10 | 12,826 | 2,793 | 826 |
| trap, chgtol 3e-14, step limit T/10 | 7,742 | 1,610 | 401 |
| trap, chgtol 5e-14, step limit T/10 | 6,830 | 1,374 | 329 |
| clock without corners (below) | 29,757 | 5,009 | 1,739 |

- itl4 changes nothing, even at 4: no time point needs more than 4 Newton
  iterations, so every rejected point is a truncation-error rejection.
- Iterations stay at about 3.4 a point tried whatever reltol is, so the
  cost follows the number of points. Trading reltol against trtol at the
  same product moves nothing.
- The clock without corners was a behavioural source, VDD/2 (1 - tanh(K
  sin(2 pi (t - 2 ns) / T))), with the same 1.6 ns 10-90% edge into the kit
  inverter. It took 501 points a cycle against 322: with no breakpoint the
  solver arrives at each edge with steps of 2 us, and then pays in
  rejections and, in some cycles, in bursts of 30 ps steps that start
  about 90 ns before the edge. PULSE's breakpoints help.

**Whole records.** Edges are compared with the deck's record at tt in the
same mode. The failed tries are written up in
notes/attempts/main_bench_time-1.md to -4.md.

| settings | run | iterations | accepted | time | bad_decisions | edges that differ | tau_r mean, min, max | result |
|---|---|---|---|---|---|---|---|---|
| trap, chgtol 3e-14, step limit T/10 | tt slow | 777,207 | 161,179 | 585 s | 5 | 19 | record refused | attempt 1 |
| trap, chgtol 3e-14 | tt slow | 849,536 | 197,006 | 655 s | 0 | 0 | 8.59, 7.37, 9.55 us | attempt 2 |
| trap, chgtol 3e-14 | tt fast | 833,352 | 187,756 | 646 s | 0 | 0 | 1.017, 0.889, 1.113 us | attempt 2 |
| trap, chgtol 5e-14 | tt slow | 765,395 | 174,649 | 603 s | 0 | 0 | 8.66, 7.49, 9.43 us | attempt 3 |
| trtol 2, chgtol 3e-14 | tt slow | 918,193 | 211,736 | 656 s | 1 | 12 | record refused | attempt 4 |
| trtol 2, chgtol 3e-14 | tt fast | 903,383 | 202,519 | 648 s | 0 | 2 | 1.022, 0.865, 1.114 us | attempt 4 |
| trtol 2, chgtol 3e-14 | ss_cold slow | 910,717 | 206,870 | 654 s | 1 | | 8.85, 7.85, 9.11 us | attempt 4 |
| chgtol 3e-14 | tt slow | 1,068,541 | 251,854 | 868 s | 0 | 0 | 9.29, 9.11, 9.55 us | meets the acceptance |
| chgtol 3e-14 | tt fast | 1,047,150 | 240,907 | 852 s | 0 | 0 | 1.055, 0.964, 1.113 us | meets the acceptance |
| chgtol 3e-14 | ss_cold slow | 1,084,436 | 247,123 | 873 s | 0 | | 9.28, 8.58, 9.69 us | meets the acceptance |
| chgtol 3e-14 | ss_cold fast | 1,057,727 | 236,091 | 835 s | 0 | | 0.986, 0.925, 1.108 us | meets the acceptance |
| chgtol 3e-14 | ff_hot slow | 1,069,710 | 251,972 | 853 s | 0 | | 8.15, 7.66, 8.40 us | meets the acceptance |
| chgtol 3e-14 | ff_hot fast | 1,048,263 | 241,801 | 821 s | 0 | | 1.076, 1.032, 1.093 us | meets the acceptance |

The chgtol 3e-14 runs shared the machine with 2 to 6 other ngspice runs,
as did the deck's own runs at tt.

**The refractory delay as a check of the solver.** tau_r (FIRE falling to
RST falling) ends on the delay's slow ramp and snap, and it moved with the
settings before any decision did. The first tau_r of a record:

| run | deck's settings | trtol 0.5 | step limit T/200 | trap | chgtol 3e-14 | trtol 2, chgtol 3e-14 | trap, chgtol 3e-14 |
|---|---|---|---|---|---|---|---|
| tt slow, 3 ms, first spike | 9.40 us | 9.55 us | | 7.79 us | 9.55 us | 9.25 us | 7.75 us |
| tt fast, 1 ms, spikes 2 to 5 | 1.111-1.112 us | 1.111-1.113 us | 1.111-1.113 us | | | | 1.002-1.058 us |

In fast mode the deck's value (1.111 to 1.113 us on every spike after the first)
holds when trtol or the step is tightened, so it is the circuit's. With
chgtol 3e-14 the whole tt record in fast mode gives 1.012, 1.033 or
1.112 us from spike to spike, so that setting costs up to 9% of tau_r.
In slow mode the deck's own record spreads over 9.20 to 9.55 us, and
chgtol 3e-14 over 9.11 to 9.55 us.

The deck's settings were also run at ss_cold (fast) and ff_hot (both
modes): 1,360,250, 1,354,072 and 1,366,004 iterations. There chgtol 3e-14
gave the deck's spike edges and SER exactly (37.07, 31.76 and 39.50 dB),
and tau_r in fast mode came out at 0.925 to 1.108 us at ss_cold (deck 1.057
to 1.107 us) and 1.032 to 1.093 us at ff_hot (deck 1.091 to 1.093 us).

**What we conclude.**
- The trapezoidal rule is out: decisions and edges hold, but tau_r comes
  out up to 20% short in both modes.
- trtol 2 (with chgtol 3e-14) is out: FIRE pulses of 3 ns appear on clock
  edges with VINT 0.25 V below VTH, and the delay then misses its reset.
- A step limit of T/10 is out: a wrong fire at -17 mV within 3 ms.
- chgtol 3e-14 alone, at the deck's reltol 1e-4, trtol 1, gear and T/50,
  is the only setting found that keeps bad_decisions at 0 at tt, ss_cold
  and ff_hot in both modes and the deck's spike edges at tt. It saves 22%
  of the iterations (1,068,541 against 1,385,745, tt slow) and about as
  much time (868 s against 1,171 s under a similar machine load), far from
  a third, and it shortens tau_r in fast mode by up to 12%.
- The cost is the clock edges, and every setting tried that thins the
  points there by a third or more also moved a decision or the refractory
  delay. We found no solver setting that makes the main bench three times
  cheaper.

**Not taken.** The deck keeps its settings: chgtol 3e-14 moves the
refractory delay of some spikes by up to 12% in fast mode, where tighter
settings (trtol 0.5, step limit T/200) agree with the deck, so the saving
of 22% would cost waveform accuracy. With the sink compacted to 23
instances (m = 22 and m = 10 for its repeated units), a main run at tt took
12-13 minutes with 4 to 7 runs on the machine (`signoff sim` runs of
3bc9ca8's tree, 2026-12-24).
