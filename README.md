# appifm: a clocked integrate-and-fire modulator for SKY130

appifm is transistor-level analog IP on the SKY130 kit's 1.8 V devices: an
ADC replacement for battery-free RFID and wireless sensor tags. A slow
differential sensor voltage is integrated by a weak-inversion multi-tanh
triplet OTA on a 20 pF capacitor; a clocked comparator fires a one-cycle spike
aligned to the tag processor's clock and a refractory delay resets the
capacitor. The processor counts the cycles between spikes and rebuilds the
input by the sinc-integral method (recon/). Two ranges, chosen by the static
pin FAST: 20 Hz signals on a 10 kHz clock, or 200 Hz on 100 kHz with ten
times the bias.

```
 IBIAS 2 nA   FAST
    |          |
 +--v----------v-----------+  OUT + IPED          VINT
 | ifm_ota                 |------------------+-----o------+----------------+
 |  composite-degenerated  |                  |            |                |
 |  triplet, 11 / 106 nS   |            +-----v-----+  +---v----------+     |
 |  1:1 or 1:10 bias       |      VTH ->| ifm_comp  |  | ifm_integ    |     |
 +--^-----^------------+---+      CLK ->| strong-arm|  | 20 pF MIM,   |     |
   INP   INN           | IDLY           | + SR latch|  | reset switch |<- VRST
                       |                +--+-----+--+  +---^----------+     |
                       |              FIRE |     | FIREB   | RST            |
                       |                   v     v         |                |
                       |        SPIKE <-[buf]  +-----------+---+            |
                       +---------------------->| ifm_delay     |            |
                                               | tau_r 10/1 us |            |
                                               +---------------+
```

Blocks, one file each: cells/ifm_ota.spice, cells/ifm_integ.spice,
cells/ifm_comp.spice, cells/ifm_delay.spice; cells/ifm_top.spice wires them
(benches .include it). The limits are the locked ones in
signoff/appifm.limits.toml; the design-review findings R1..R8 and what shows
each fixed are in docs/review.md.

## Results

All figures below come from one run of `signoff run signoff/appifm.toml`
(the command that `make test` runs), on 2026-12-23, on **schematic**
transistors with junction areas and estimated wire loads; nothing is drawn or
extracted yet. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ff_hot
(ff, 1.98 V, 70 C).

| figure | limit | result | where |
|---|---|---|---|
| SER, slow mode, typical | >= 29 dB | 38.8 dB | main, tt |
| SER, both modes, every corner | >= 26 dB | 38.8 to 53.5 dB | main, 6 runs |
| SER, slow mode, 5 mismatch seeds | >= 26 dB | 29.9 to 50.4 dB | main, tt |
| SER, fast mode, typical | (reference) | 41.4 dB | main, tt |
| spikes a period | 14 to 27 | 15 to 20 | main |
| supply power, slow mode | <= 100 nW | 31.9 nW | main, tt |
| supply power, fast mode | <= 1 uW | 265 nW | main, tt |
| OTA gm within 5% over +-150 mV | <= 5% | 3.8% worst | ota_dc, every corner |
| OTA gm at zero input | 10 / 100 nS planned | 11.3 / 106 nS | ota_dc, tt |
| OTA HD3 at 200 mVpp, 30 seeds | <= -40 dBc | -57.1 dBc worst | ota_dc, tt |
| OTA offset, mean + 3 sigma, 30 seeds | <= 8 mV | **11.9 mV (missed)** | ota_dc, tt, fast mode |
| OTA group delay at the signal frequency | <= 150 / 15 us | 82.8 / 14.4 us | ota_ac, every corner |
| refractory delay tau_r | 5-15 / 0.5-1.5 us | 9.0-10.1 / 1.11-1.18 us | delay, every corner |
| comparator decision at 1 mV | <= 50 ns | 5.4 ns worst | comp, every corner |
| comparator energy a decision | <= 200 fJ | **218.6 fJ at ff_hot (missed)** | comp |

Open items, each with its reason, are in signoff/pending (printed by
`make test`): the OTA offset and comparator energy above, and the parts not
built yet (under-range comparator, encoder and its flow, real-number model,
OTA layout, planted faults, datasheet). The SER of a two-period record moves
by several dB with the signal's phase against the clock (the ideal clocked
modulator does the same: docs/ideal-clocked-ser.md, from the model in
recon/, not from transistors).

Run times, measured on this project's 8-core machine: one main-bench run at
one corner takes about 6 minutes on one thread (above the 3 minutes aimed
at; notes/main-bench-transient.md); the whole CI, `bash .ci/run` on a clean
clone (set-up, tests and `signoff run`), took 17.9 minutes (1,072 s) on 8
cores and ended SIGNOFF OPEN.

## Use

On a machine with ngspice, the SKY130 kit under $PDK_ROOT, Python 3.11 and
`signoff` (below), from a fresh clone:

    make run     # the main bench at typical, slow mode: prints ser_db and power_nw
    make test    # sets up .venv, runs the tests, signoff on every configuration, prints signoff/pending

Both create the virtual environment .venv from requirements.txt on first use.
`make sim BENCH=ota_dc CORNER=ss_cold FAST=1` runs one bench at one corner;
`make curve` rewrites docs/ideal-clocked-ser.md and its PNG.

## Sign-off

The project needs the `signoff` command (on the machine, not in this
repository): it judges the benches against the locked limits in
signoff/appifm.limits.toml through signoff/appifm.toml. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed is listed in signoff/pending; this design is not signed off.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the blocks as hand-written SPICE subcircuits |
| benches/ | ngspice decks and their post scripts |
| recon/ | reconstruction and measurements (Python, numpy, scipy) |
| tests/ | pytest tests; self-made cases in tests/cases/ |
| scripts/ | generators (the ideal clocked IF curve) |
| docs/ | review table, the ideal clocked IF curve |
| notes/ | design failures (what, cause, fix); notes/attempts/ for missed limits |
| signoff/ | configuration, locked limits copy, pending list |
