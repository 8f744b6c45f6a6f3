# model_sub_agreement, attempt 3: the packet 11 idle cycles after the last

Change: the sub bench takes a second packet 11 idle cycles after the first,
measured as the first (dvp_idle11_mv, the deck now 16 T long), and the
model's i_sink is that packet times c_int / T. Every parameter comes from
the block decks at tt, none from main.

Why: the sink starts harder the sooner it was last on, so the sub bench's
first packet, after an idle time without end, is the smallest. In the
modulator the sink was last on 9 to 27 cycles before
(notes/model-sub-packet.md).

Results at tt, extracted OTA, cells of a409090, 2026-12-25. The
transistors' SUB SER is 41.8 dB slow (CI run of 377e0a6) and 42.94 dB fast
(build/sim/h3-main-tt-fast1-sub1).

| model | packet (mV) | spikes a period | SUB SER (dB) | difference (dB) |
|---|---|---|---|---|
| 11-cycle packet, slow | 186.47 | 32 | 41.55 | 0.25, met |
| 11-cycle packet, fast | 175.34 | 33 | 48.56 | 5.62, missed |
| table against idle cycles, slow | 186.47 at 11 cycles | 32 | 40.16 | 1.64 |
| table against idle cycles, fast | 175.34 at 11 cycles | 33 | 44.03 | 1.09 |

The 11-cycle packet: model bench (`signoff sim ... model --corner tt`),
build/sim/h5-model-tt-fast0-second and -fast1-second, 3.0 and 2.9 minutes.
The basic-mode figures did not change (ser_db 34.908 / 36.435 dB).

The table (not kept): the model's sink current in each FIRE cycle
interpolated from packets after 8, 11 and 16 idle cycles, from a 42 T copy
of the sub bench (build/sim/h5-diag-sub5-tt-fast0 and -fast1, 3.4 and 3.5
minutes), then the model and score of model/model_bench.py on the
parameters of the runs above (build/sim/h5-table/d0 and d1, x1.0000). It
meets both goals, but the 42 T deck moved figures that the sub bench
already printed (static_off_pa at tt, fast, from 8.99 to 10.69 pA), so it
was not kept.

Neither result says much about the model. With the packet scaled by 0.99
to 1.01 the two-period SUB SER spans 39.6-53.3 dB slow and 42.2-57.4 dB
fast for the 11-cycle packet (standard deviations 3.1 and 3.4 dB), and
40.2-51.1 and 40.8-61.9 dB for the table (notes/model-sub-packet.md).

Final run with the kept deck and model: model bench at tt, ss_cold and
ff_hot, both speeds, 2026-12-25, build/sim/h5-model-final (10.2 minutes for
the six runs). cells/ifm_sub.spice in the working tree then differed from
a409090 (a start latch on ngate). The transistors' SUB SER with that sink
has not been run, so the tt rows below only compare with the figures of the
old sink.

| corner, speed | packet / first packet (mV) | spikes a period | SUB SER (dB) | multitone gain (dB) |
|---|---|---|---|---|
| tt, slow | 186.47 / 184.36 | 32 | 42.91 | 17.27 |
| tt, fast | 175.32 / 169.25 | 33 | 45.70 | 11.67 |
| ss_cold, slow | 162.78 / 160.70 | 31 | 50.35 | 14.03 |
| ss_cold, fast | 155.66 / 150.30 | 32 | 47.86 | 13.44 |
| ff_hot, slow | 224.44 / 224.21 | 31 | 44.59 | 14.99 |
| ff_hot, fast | 199.95 / 196.65 | 33 | 44.38 | 16.10 |

The packet moved by 0.02 mV at tt against the run with the old sink, and
the SUB SER by 1.4 dB slow and 2.9 dB fast, which is the scatter above.
model_sub_ser_corners (at least 26 dB) and model_multitone_gain (at least
6 dB) stay met. The basic-mode SER is unchanged at every corner (34.908 /
36.435 dB at tt).
