# model_sub_agreement, attempt 1: the sink's settled current

Goals: model_sub_agreement_slow_db and _fast_db, abs(model SUB SER -
transistors' SUB SER) at tt within 3 dB, each speed.

Change: the model's i_sink was the sink's settled current from the sub
bench's static copies (sub.isink_na, FIRE and SUB high for several
periods), run for FIRE's whole cycle.

Result (model bench at tt, extracted OTA, 2026-12-25,
build/sim/h3-model-tt-fast0 and -fast1):

| figure | slow | fast |
|---|---|---|
| model packet (mV) | 206.9 | 207.9 |
| model spikes a period | 29 | 28 |
| model SUB SER (dB) | 48.9 | 49.4 |
| transistors' SUB SER (dB) | 41.8 | 42.9 |
| difference (dB) | 7.1 | 6.5 |

The transistors' figures are main at tt with SUB = 1: the CI run of 377e0a6
(slow) and build/sim/h3-main-tt-fast1-sub1 (fast). Not met.

Why: the sink does not draw its settled current from the start of FIRE's
cycle, because the edge at its source switches kicks the mirror's gate
(notes/sub-edge-kick.md). The packet it takes is 81-91% of the settled
current times T, depending on the corner (notes/model-sub-packet.md).
