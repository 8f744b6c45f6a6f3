# mode_change: one record too long for CI, split in three benches

**What failed.** The mode_change bench ran power-up and the FAST change in
one record at ss_cold and ff_hot: 200 slow cycles then 600 fast when
powering up slow, 400 fast then 140 slow when powering up fast. Its longest
run took 14.0 minutes here (ss_cold, powered up slow), and on a slower
machine of the project's kind, at 1.1-1.5 s a cycle, it would take 15-20
minutes.

**Cause.** The FAST-change segment waited behind a power-up segment that
only had to bring the modulator to a settled state, and each run held two
records end to end.

**Fix.** There are now three benches, and signoff runs them side by side.

- powerup: the supply ramp and the first settled windows in one mode
  (basic mode), and the SUB mode's start from VINT at 0 V or at VDD.
- fast_change: the operating point of the first mode, four cycles, then
  the FAST edge.
- sub_change: SUB is raised and then lowered again under a running record.

Each deck says why its record has its length. The post scripts still fail
when a segment's last three windows disagree by more than 0.3% (settling).
For SUB words they also fail when the first good word is one of the three
reference windows. The lengths were checked by cutting each record short
in the post script. The basic power-up needed 16.0 ms (ss_cold, slow) and
3.3 ms (ss_cold, fast). FAST rising needed 5.8 ms after the edge at ff_hot,
and FAST falling needed 13.3 ms at ss_cold.

## Runs

All runs below are `signoff sim` runs of 2026-12-25 with the extracted OTA
and the other blocks as schematics, one ngspice thread each, with two of
them at a time on the shared 8-core machine (other work ran beside them).
Wall minutes are from the run's deck to the end of its log.

| bench | corner, speed | start | cycles | minutes | figures |
|---|---|---|---|---|---|
| mode_change (before) | ss_cold, slow first | ramp | 200 + 600 | 14.0 | powerup 6.40 ms, rise 3.57 ms |
| mode_change (before) | ff_hot, fast first | ramp | 400 + 140 | 9.5 | powerup 2.45 ms, fall 3.58 ms |
| fast_change | ss_cold, rising | op | 4 + 600 | 10.1 | 3.32 ms |
| fast_change | ff_hot, rising | op | 4 + 600 | 9.9 | 4.19 ms |
| fast_change | ss_cold, falling | op | 4 + 140 | 2.9 | 2.05 ms |
| fast_change | ff_hot, falling | op | 4 + 140 | 3.0 | 3.88 ms |
| powerup | ss_cold, slow | ramp | 200 / 180 | 3.8 / 3.7 | 6.40 ms |
| powerup | ff_hot, slow | ramp | 200 | 3.8 | 4.90 ms (needs 12.5 ms, so 180 cycles hold) |
| powerup | ss_cold, fast | ramp | 360 | 6.9 | 2.33 ms |
| powerup | ff_hot, fast | ramp | 360 | 6.1 | 2.45 ms |

Where two lengths are given, the record was run first at the longer length
and then at the deck's length. The two runs powering up fast at ss_cold and
ff_hot each ran their first 2-3.5 minutes beside two SUB runs of the same
command. The rising figure at ss_cold moved from 3.57 to 3.32 ms because the first
settled window begins at a different phase after the edge. The figure is
quantized by one window (0.27 ms fast, 3 ms slow).

## SUB mode (zero input)

| bench | corner, speed | start | cycles | minutes | first good word | wrong unmarked | burst |
|---|---|---|---|---|---|---|---|
| powerup | ss_cold, slow | VINT 0 V, ramp | 190 / 125 | 3.6 / 2.5 | 6.8 ms | 0 | 0 |
| powerup | ss_cold, slow | VINT at VDD, op | 120 / 85 | 2.4 / 1.9 | 3.0 ms | 0 | 4 |
| powerup | ff_hot, fast | VINT 0 V, ramp | 190 / 125 | 3.5 / 2.2 | 0.59 ms | 0 | 0 |
| powerup | ff_hot, fast | VINT at VDD, op | 120 / 85 | 2.2 / 1.6 | 0.24 ms | 0 | 4 |
| powerup | ss_cold, fast | VINT 0 V, ramp | 190 | 3.6 | 0.81 ms | 0 | 0 |
| powerup | ss_cold, fast | VINT at VDD, op | 120 | 2.3 | 0.27 ms | 0 | 4 |
| sub_change | ss_cold, slow | op, basic | 350 | 6.4 | 4.47 ms (rise), 3.17 ms (fall) | 1 | |
| sub_change | ff_hot, fast | op, basic | 350 | 6.3 | 0.79 ms (rise), 0.37 ms (fall) | 0 | |

Both lengths gave the same figures. From 0 V, the supply ramp
left VINT at 0.3-0.5 V, and UNDER flagged the edges until VINT passed
VRST - 25 mV, before any spike. From VDD, the burst of four spikes on
consecutive edges (edges 1 to 4, after the one at t = 0) comes before the
first crossing, so the tag drops it. The wrong window at ss_cold and the
FIRE-cycle case at ff_hot are in notes/sub-change-first-packet.md. A first
sub_change run of 290 cycles (SUB low again at cycle 150) gave no figure at
ff_hot, fast (two windows after the first crossing). The ss_cold run gave
the same rise figures as at 350 cycles.
