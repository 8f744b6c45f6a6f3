# sub_change_wrong, attempt 3: attempt 2 with XCncas back and less leakage

Goal: as attempt 2.

Change, against attempt 2:

- XCncas (2.5 pF on ncas) restored.
- The step's driver is a pair of L 1 devices (hvt PMOS) instead of a kit
  inverter, which leaked about 20 pA with SUB low at ff_hot.
- The leaker's en switch sits between hold and the L 20 device, so en's
  edges no longer reach IBIAS through the leaker's gate.
- A long keeper (W 0.42 / L 4, gate on the step's node) holds hold low
  once it is cleared, so it is driven rather than floating through every
  FIRE cycle in steady SUB mode. The set PMOS is W 1 / L 0.5 so that it
  overpowers the keeper when SUB falls.

Scratch runs of the cell alone on a diode-biased IBIAS (2026-12-25): at
ff_hot, the sink took 2.912 pC over the middle 8 us of one 10 us FIRE cycle
at VINT 0.8 V, against 2.911 pC for attempt 1. With FIRE and SUB held high from the start, hold rests at
0 V and the sink runs (ss_cold and ff_hot). With SUB rising 3 us into a FIRE
cycle, hold stays at 1.58 V (ss_cold) and ngate at 1.5 mV until FIRE falls.

Results (schematic blocks and OTA, seed 1, 2026-12-25):

| run | figure | before | attempt 3 |
|---|---|---|---|
| sub_change, ss_cold, slow (7 min), build/sim/h4-a3-chg-ss_cold-fast0 | unmarked_wrong_windows | 1 | 0 |
| | first packet after SUB rises | 0.123 V | 0.155 V |
| | later packets | 0.152-0.153 V | 0.151-0.153 V |
| | valid_word_ms | 4.47 | 3.67 |
| sub_change, ff_hot, fast (7 min), build/sim/h4-a3-chg-ff_hot-fast1 | unmarked_wrong_windows | 0 | 0 |
| | VINT in the FIRE cycle in which SUB rose | falls to 0.05 V | reset to VRST (0.599 V at least), no UNDER |
| | first packet, later packets | first crossing 64 cycles after the edge, 0.182-0.187 V | 0.189 V, 0.185-0.188 V |
| | valid_word_ms | 0.787 | 0.377 |

The before column is build/sim/h2-subchg2-ss_cold-fast0 and
h2-subchg2-ff_hot-fast1.

Sub bench (build/sim/h4-a3-sub-tt, -ss_cold, -ff_hot). The before figures
are build/sim/h4-base-sub-tt and -ss_cold, with the cell of HEAD, and a
scratch run of the sub deck at ff_hot, slow, with the cell of HEAD
(build/sim/h4-base-ffhot-scratch). The ff_hot runs of attempt 1
(build/sim/h4-a1-sub-ff_hot) stand in for the missing ff_hot, fast before
figures, since attempt 1 left every settled figure unchanged.

| row | tt slow / fast | ss_cold slow / fast | ff_hot slow / fast |
|---|---|---|---|
| sub_packet (mV) | 184.35 / 169.25 | 160.70 / 150.30 | 224.21 / 196.65 |
| before | 184.36 / 169.27 | 160.70 / 150.34 | 224.21 / 196.67 (attempt 1) |
| sub_vint_end (mV) | 122.83 / 138.77 | 146.64 / 175.34 | 84.45 / 112.63 |
| sub_current_flat (%) | 0.064 / 0.068 | 0.068 / 0.072 | 0.065 / 0.061 |
| sub_leak (pA) | 0.096 / 0.096 | 0.095 / 0.095 | 0.23 / 0.23 |
| sub_static (I_u) | 1.068 / 1.069 | 1.038 / 1.055 | 1.196 / 1.094 |
| sub_static_off (pA) | 12.31 / 12.33 | 7.23 / 7.24 | 75.18 / 75.32 |
| before | 8.99 / 8.99 | 5.92 / 5.92 | 67.88 / not run |

The sub runs took about 4 minutes a corner for both speeds. A power-up
record in SUB mode (powerup bench, ss_cold, slow, vstart 0, 5 minutes,
build/sim/h4-a3-subup-ss_cold-fast0-v0) gives valid_word_ms 6.8 and
unmarked_wrong_windows 0, as with the cell of HEAD
(build/sim/h2-subup2-ss_cold-fast0-v0).

Met: sub_change_wrong_slow (0) and sub_change_slow (3.67 ms) at ss_cold,
slow; sub_change_wrong_fast (0) and sub_change_fast (0.377 ms) at ff_hot,
fast; every sub row at tt, ss_cold and ff_hot in both speeds. This cell is
left in place.

What stays open: ss_cold, fast's packet sits 0.3 mV above sub_packet's
150 mV floor, as it did before. The added static current with SUB low is
1.3 pA at ss_cold, 3.3 pA at tt and 7.3 pA at ff_hot (75.3 pA of the
100 pA budget). Only one SUB edge position a corner was run on the whole
modulator (n_rise 45), and sub_change was not run at tt or in the other
speed at either corner. The step lands ngate at
about a fifth of VDD, so where its level is highest (up to 0.45 V at
ss_cold, fast) the rest still comes through I_u.
