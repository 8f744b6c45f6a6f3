# Multi-tone record

The test tone is a single sine at f_sig, so the basic reset's error (each
window loses its overshoot) repeats with the signal and the gain and offset
fit takes part of it out. We also drive the modulator with three in-band
tones of unequal amplitude, whose sum never repeats:

| tone | amplitude (differential peak) | frequency | slow / fast |
|---|---:|---:|---:|
| fundamental | 50 mV | f_sig | 20 / 200 Hz |
| second | 30 mV | f_sig / sqrt(2) | 14.14 / 141.4 Hz |
| third | 20 mV | (sqrt(2) - 1) f_sig | 8.28 / 82.8 Hz |

Every tone lies inside the band of the sinc basis (B = 1.05 f_sig), the
frequencies are in irrational ratios, and the peaks sum to the test tone's
100 mV, so the input never leaves the range that the test tone covers. The
tones are defined once in recon/multitone.py, and benches/multitone.sp
drives the same ones (a test compares the two). Each record is scored like
the main bench: spike edges only, the mode's nominal constants, windows of
the reset mode, gain and offset fit, against the sum of the tones.

## Transistors, two periods (`make multitone`)

benches/multitone.sp is the main bench with the three tones in place of the
test tone, and benches/main_post.py scores it on the central period of two
against the input that it reads back. Run by scripts/multitone.py on
2026-12-25 from a working tree on commit a409090, at tt in slow mode, with
the extracted OTA and the other blocks as schematics. The two runs went side
by side and took 19.0 minutes together, on a machine that other runs shared.

| figure | basic (SUB = 0) | SUB = 1 |
|---|---:|---:|
| SER | 34.5 dB | 38.4 dB |
| spikes a period of f_sig | 18 | 31 |
| decisions against VINT - VTH (> 1 mV) | 0 of 999 | 0 of 999 |
| UNDER from the first spike on | 0 | 0 |
| OTA group delay from VINT's ramps | 78 us | 78 us |
| supply power | 28.0 nW | 32.1 nW |
| sink packet in the record (65 packets) | | 191.1 mV (190.8-195.3 mV) |

SUB gains 3.9 dB here. On the test tone the same corner and speed gives
34.9 dB (basic) and 41.8 dB (SUB) in the CI run of 377e0a6, so the three
tones cost the basic mode 0.4 dB and the SUB mode 3.4 dB on two periods.
A two-period SER moves by several dB with small changes of the spike
edges, so this record shows that the SUB mode keeps its lead on an input
other than the test tone, not by how much.

The model on the same two periods, with its parameters from the model
bench at tt in slow mode (the script's model step, run on 2026-12-25 with
--model-only after the transistor runs, build/multitone/model):

| figure | basic | SUB | SUB less basic |
|---|---:|---:|---:|
| model | 34.5 dB | 44.4 dB | 9.9 dB |
| transistors | 34.5 dB | 38.4 dB | 3.9 dB |

In the basic mode the model gives the transistors' SER to the third
decimal (34.519 dB), as on the test tone. In SUB mode it is 6.0 dB above
them, for the reason given in the last section.

## Model, 16 periods, every corner

The model bench (`--multitone`) runs the model on the three tones for 16
periods of the fundamental and scores the central 14, in both reset modes,
after its own two-period runs. These are Icarus runs only, so the rows add
no block deck to CI. The project row model_multitone_gain holds SUB at
least 6 dB above the basic mode at every corner in both speeds. Model bench
runs of 2026-12-25 (`signoff sim signoff/appifm.toml model`, folders
build/sim/h3-model-tt-fast0-final, h3-model-tt-fast1-packet and
h3-model-corners-final), parameters from the blocks' runs at each corner,
extracted OTA, cells as in a409090.

| corner | speed | basic | SUB | SUB less basic |
|---|---|---:|---:|---:|
| tt | slow | 31.7 dB | 46.1 dB | 14.3 dB |
| tt | fast | 35.6 dB | 48.0 dB | 12.4 dB |
| ss_cold | slow | 35.0 dB | 47.2 dB | 12.3 dB |
| ss_cold | fast | 33.2 dB | 48.2 dB | 15.0 dB |
| ff_hot | slow | 31.1 dB | 45.3 dB | 14.2 dB |
| ff_hot | fast | 31.2 dB | 46.8 dB | 15.6 dB |

The same runs give, on the test tone over two periods:

| corner | speed | basic | SUB | spikes a period, basic / SUB | packet |
|---|---|---:|---:|---:|---:|
| tt | slow | 34.9 dB | 44.9 dB | 18 / 32 | 184.4 mV |
| tt | fast | 36.4 dB | 48.7 dB | 18 / 35 | 169.3 mV |
| ss_cold | slow | 46.3 dB | 44.6 dB | 16 / 32 | 160.7 mV |
| ss_cold | fast | 37.1 dB | 55.6 dB | 16 / 34 | 150.3 mV |
| ff_hot | slow | 43.6 dB | 42.1 dB | 21 / 31 | 224.2 mV |
| ff_hot | fast | 33.6 dB | 43.9 dB | 21 / 34 | 196.7 mV |

and model_long at ss_cold (16 periods of the test tone scored on the
central 14, build/sim/h3-model-long-ss_cold): 42.5 / 36.9 dB in the basic
mode and 54.5 / 54.0 dB in SUB mode (slow / fast).

## The model in SUB mode against the transistors

The model's sink takes its packet from the sub bench at the corner, as the
mean current over FIRE's cycle (notes/model-sub-packet.md). At tt:

| speed | model, SUB | main, SUB | apart | goal |
|---|---:|---:|---:|---|
| slow | 44.9 dB | 41.8 dB | 3.1 dB | within 3 dB: missed |
| fast | 48.7 dB | 42.9 dB | 5.8 dB | within 3 dB: missed |

The main figures are those of the CI run of 377e0a6 (a main run of
2026-12-25 at tt, fast, SUB = 1 gave 42.9 dB again, with 33 spikes a period).
The model fires more often than the transistors (35 spikes a period
against 33 in fast mode), because the sub bench's packet is about 4%
smaller than the packets that the modulator takes: 191.1 mV in slow mode
(the SUB record above, printed by scripts/multitone.py as packet_mv) and
177.1 mV in fast mode (the main run named above), against the sub bench's
184.4 and 169.3 mV. A better packet alone would not settle the goals,
because the model's two-period SER in SUB mode moves by several dB when the
packet changes by a fraction of a percent (notes/model-sub-packet.md).
Both goals stay open.

Not run: the transistor record at other corners, in fast mode or longer
than two periods, mismatch, and the model's noise in SUB mode.
