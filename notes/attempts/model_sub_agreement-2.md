# model_sub_agreement, attempt 2: the sub bench's first packet

Change: i_sink is the packet that the sub bench measures on C_int
(sub.dvp_mv) times c_int / T, so the model takes the sink's charge of a
whole FIRE cycle. The sub bench's packet starts from VINT held at VTH, the
sink idle since the start of the run.

Result (model bench at tt, extracted OTA, cells of a409090, 2026-12-25,
build/sim/h3-model-tt-fast0-final and h3-model-tt-fast1-packet):

| figure | slow | fast |
|---|---|---|
| model packet (mV) | 184.4 | 169.3 |
| transistors' packets in main (mV) | 191.1 | 177.1 |
| model spikes a period | 32 | 35 |
| transistors' spikes a period | 31 | 33 |
| model SUB SER (dB) | 44.9 | 48.7 |
| transistors' SUB SER (dB) | 41.8 | 42.9 |
| difference (dB) | 3.1 | 5.8 |

Not met. The sub bench's packet is about 4% below the packets that the
modulator takes (scripts/multitone.py, packets(), on main records at tt in
SUB mode), and the model fires one or two spikes a period too many.
