# Model in SUB mode: the packet the modulator takes

**What failed.** The model's SUB SER at tt stayed 3 to 7 dB above the
transistors' (41.8 dB slow, the CI run of 377e0a6; 42.9 dB fast,
build/sim/h3-main-tt-fast1-sub1). With the sink's settled current
(sub.isink_na) the model gave 48.9 / 49.4 dB, and with the sub bench's
packet (sub.dvp_mv) 44.9 / 48.7 dB (notes/attempts/model_sub_agreement-1.md
and -2.md). Both packets were smaller than the ones the modulator takes, so
the model fired one or two spikes a period too many.

**Cause.** The sink starts harder the sooner it was last on. Its copies'
edges kick the mirror's gate (notes/sub-edge-kick.md), and the kick depends
on where the drains and the gates wait, which recover over tens of cycles.
The sub bench's first packet comes after the sink has been idle since the
operating point. In the modulator the sink was last on 9 to 27 cycles
before, and the packet shrinks as that gap grows. A 42 T copy of the sub
bench with three later packets (tt, cells of a409090, 2026-12-25,
build/sim/h5-diag-sub5-tt-fast0 and -fast1) gives:

| idle cycles before the packet | slow (mV) | fast (mV) |
|---|---|---|
| 8 | 187.35 | 176.76 |
| 11 | 186.47 | 175.34 |
| 16 | 185.73 | 174.17 |
| none before (first packet) | 184.36 | 169.27 |

The OTA's input does not enter. The packet after 11 idle cycles was
186.47 / 175.30 mV with the OTA at zero input instead of the trough
(scratch copies of the sub bench, build/sim/h5-diag-sub3-*).

The packets that scripts/multitone.py reads from main.dat (191.1 and
177.1 mV) are about 2 mV high. Their net input comes from VINT's slope
between 0.8 T and 0.2 T before FIRE rises, a window that holds CLK's
falling edge but not its rising edge, and the comparator moves VINT at both
(about -1.1 mV at the decision and +1.5 mV at the falling edge, fast mode).
Measured from edge to edge (VINT 0.1 T before FIRE rises and two cycles
later, with the net input of the three whole cycles before), the
transistors' packets are:

| idle cycles | slow (mV) | fast (mV) |
|---|---|---|
| 9 | 188.65 | 176.04 |
| 11 | 188.42 | 175.25 |
| 16 | 188.03 | 174.04 |
| 25 | 187.89 | 173.11 |

(main at tt with SUB = 1, records of 2026-12-25: fast,
build/sim/h3-main-tt-fast1-sub1; slow, build/me/main-tt-0. Both ran with a
working copy of the comparator whose input pair was 1.25 um long, against
2.5 um at a409090.) In fast mode the sub bench
and main agree within 0.2 mV at equal idle time. In slow mode main's
packets are 2.0-2.3 mV (1.1%) larger, and they depend less on the idle time
than the sub bench's.

Because the idle time follows the input (fewer idle cycles near the
positive peak), a packet that shrinks with idle time is a packet that
depends on the signal. That is a distortion of the transistors that a
constant packet in the model leaves out.

**Fix.** The sub bench takes a second packet, 11 idle cycles after the
first, measured as the first (dvp_idle11_mv), and the model's i_sink is that
packet times c_int / T (model/fit_params.py). The deck is 16 T long instead
of 4 T, and every figure it printed before is unchanged to the last digit
(tt, both speeds). At tt with the cells of a409090 the model gives 41.55 dB
slow and 48.56 dB fast, against 41.8 and 42.9 dB for the transistors
(notes/attempts/model_sub_agreement-3.md). Slow mode is met, fast mode is not.

A model whose packet follows the idle cycles (a table of the sink's current
against idle cycles, interpolated in each FIRE cycle) gave 40.16 dB slow and
44.03 dB fast, within 3 dB in both modes. It took its table from packets
after 8, 11 and 16 idle cycles, which needs a 42 T sub bench. That deck
moved figures the sub bench already printed (static_off_pa at tt, fast,
from 8.99 to 10.69 pA, turn_on_pct from 53.80 to 53.70), although none of
their windows changed. A 42 T run with the 16 T deck's sources left them
unchanged, so the later pulses' breakpoints change the solver's early
steps. The table was therefore not kept.

**Scatter of one record.** The two-period SUB SER does not move smoothly
with the packet. Model runs at tt with the whole packet scaled by 0.990 to
1.010 in steps of 0.001 (21 runs a speed, the parameters of
build/sim/h5-model-tt-fast0-second and -fast1-second, build/sim/h5-scatter
and build/sim/h5-table) gave:

| model | speed | mean (dB) | std. dev. (dB) | min (dB) | max (dB) |
|---|---|---|---|---|---|
| constant packet (11 idle cycles) | slow | 45.3 | 3.1 | 39.6 | 53.3 |
| constant packet (11 idle cycles) | fast | 48.0 | 3.4 | 42.2 | 57.4 |
| packet against idle cycles | slow | 44.2 | 3.1 | 40.2 | 51.1 |
| packet against idle cycles | fast | 47.9 | 5.8 | 40.8 | 61.9 |

Neighbouring runs 0.1% apart differ by up to 21 dB. The spike count moves
by one a period over the same range. A difference within 3 dB between the
model's record and the transistors' record is therefore about as likely to
be missed as met, even with both correct, and the goals can only say
whether the two agree to within the scatter. A judgement of the SUB mode
would take several clock phases or a longer record of both.

**Still open.**
- The packet against idle cycles needs its packets from a deck whose
  sources don't disturb the sub bench's present figures (a deck of its
  own, for example).
- The 1.1% of slow mode between the sub bench and main is not explained.
  The deck's CLK is held low, and the comparator's decision kick at the
  packet's edges is a candidate, as is the shorter input pair of the
  comparator in the main record.
- packets() in scripts/multitone.py reads about 2 mV high, because its
  slope window holds one of the two clock edges of a cycle.
