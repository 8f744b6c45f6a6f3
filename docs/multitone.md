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
against the input that it reads back. Run by `make multitone` on
2026-12-25 from a working tree on commit 219f0f2 with the ota_dc and sub
decks of the commit after it (the sink with its start-up change), at tt in
slow mode, with the extracted OTA and the other blocks as schematics. The
two runs went side by side and took 22.4 minutes together, on a machine
that other runs shared. The same record on commit a409090, with the sink
before its start-up change, gave the same figures to the first decimal.

| figure | basic (SUB = 0) | SUB = 1 |
|---|---:|---:|
| SER | 34.5 dB | 38.4 dB |
| spikes a period of f_sig | 18 | 31 |
| decisions against VINT - VTH (> 1 mV) | 0 of 999 | 0 of 999 |
| UNDER from the first spike on | 0 | 0 |
| OTA group delay from VINT's ramps | 78 us | 78 us |
| supply power | 28.0 nW | 32.1 nW |
| sink packet in the record (65 packets) | | 191.1 mV (190.8-195.3 mV; this reading runs about 2 mV high, notes/model-sub-packet.md) |

SUB gains 3.9 dB here. On the test tone the same corner and speed gives
34.9 dB (basic) and 41.8 dB (SUB) in the CI run of 377e0a6, so the three
tones cost the basic mode 0.4 dB and the SUB mode 3.4 dB on two periods.
A two-period SER moves by several dB with small changes of the spike
edges, so this record shows that the SUB mode keeps its lead on an input
other than the test tone, not by how much.

The model on the same two periods, with its parameters from the model
bench at tt in slow mode (the script's model step in the same run,
build/multitone/model); the model's packet is the sub bench's packet 11
idle cycles after the one before (notes/model-sub-packet.md):

| figure | basic | SUB | SUB less basic |
|---|---:|---:|---:|
| model | 34.5 dB | 46.3 dB | 11.8 dB |
| transistors | 34.5 dB | 38.4 dB | 3.9 dB |

In the basic mode the model gives the transistors' SER to the third
decimal (34.519 dB), as on the test tone. In SUB mode it is 7.8 dB above
them (6.0 dB with the sub bench's first packet, 2026-12-25 on a409090);
the scatter of a two-period SUB record is in the last section.

## Model, 16 periods, every corner

The model bench (`--multitone`) runs the model on the three tones for 16
periods of the fundamental and scores the central 14, in both reset modes,
after its own two-period runs. These are Icarus runs only, so the rows add
no block deck to CI. The project row model_multitone_gain holds SUB at
least 6 dB above the basic mode at every corner in both speeds. Figures
from the CI run of 6ea67f9 (2026-12-25), parameters from the blocks' runs
at each corner (extracted OTA, the other blocks as schematics, the sink
with its start-up change); the model's packet is the sub bench's packet 11
idle cycles after the one before (notes/model-sub-packet.md).

| corner | speed | basic | SUB | SUB less basic |
|---|---|---:|---:|---:|
| tt | slow | 31.7 dB | 49.0 dB | 17.3 dB |
| tt | fast | 35.6 dB | 49.7 dB | 14.1 dB |
| ss_cold | slow | 35.0 dB | 49.0 dB | 14.0 dB |
| ss_cold | fast | 33.2 dB | 46.6 dB | 13.4 dB |
| ff_hot | slow | 31.1 dB | 46.1 dB | 15.0 dB |
| ff_hot | fast | 31.2 dB | 47.3 dB | 16.1 dB |

The same runs give, on the test tone over two periods:

| corner | speed | basic | SUB | spikes a period, basic / SUB | packet |
|---|---|---:|---:|---:|---:|
| tt | slow | 34.9 dB | 42.9 dB | 18 / 32 | 186.5 mV |
| tt | fast | 36.4 dB | 45.7 dB | 18 / 33 | 175.3 mV |
| ss_cold | slow | 46.3 dB | 50.3 dB | 16 / 31 | 162.8 mV |
| ss_cold | fast | 37.1 dB | 47.9 dB | 16 / 32 | 155.7 mV |
| ff_hot | slow | 43.6 dB | 44.6 dB | 21 / 31 | 224.4 mV |
| ff_hot | fast | 33.6 dB | 47.8 dB | 21 / 33 | 199.9 mV |

and model_long at ss_cold (16 periods of the test tone scored on the
central 14): 42.5 / 36.9 dB in the basic mode and 50.2 / 51.9 dB in SUB
mode (slow / fast).

In the CI run of a10bdfb, whose sub bench took the packets at a step limit
of T/2000 (within 0.002 mV of these, notes/short-bench-cost.md), tt in
fast speed gave 47.3 dB in SUB mode on the three tones (11.7 dB above the
basic mode) and ff_hot in fast speed 44.4 dB in SUB mode on the test tone;
every other figure above came out the same.

## The model in SUB mode against the transistors

At tt, in the same CI run:

| speed | model, SUB | main, SUB | apart | goal |
|---|---:|---:|---:|---|
| slow | 42.9 dB | 41.8 dB | 1.1 dB | within 3 dB: met |
| fast | 45.7 dB | 47.2 dB | 1.5 dB | within 3 dB: met |

Both goals are met, but a two-period SUB SER says little more than that
the model and the transistors lie in the same band: in the model it moves
by about 3 dB (one sigma over 21 runs) when the packet changes by 1%, and
runs 0.1% apart differed by up to 21 dB (notes/model-sub-packet.md). The
three attempts that led to the present packet are in
notes/attempts/model_sub_agreement-1.md to -3.md.

Not run: the transistor record at other corners, in fast speed or longer
than two periods, mismatch, and the model's noise in SUB mode.
