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
 | ifm_ota (drawn)         |------------------+-----o------+-------------+-------+
 |  composite-degenerated  |                  |            |             |       |
 |  triplet, 10.6 / 101 nS |            +-----v-----+  +---v----------+  |       |
 |  1:1 or 1:10 bias       |      VTH ->| ifm_comp  |  | ifm_integ    |  |       |
 +--^-----^------------+---+      CLK ->| strong-arm|  | 20 pF MIM,   |  |       |
   INP   INN           | IDLY           | + SR latch|  | reset switch |<-+- VRST |
                       |                +--+-----+--+  +---^----------+  |       |
                       |              FIRE |     | FIREB   | RST    +----v-------v--+
                       |                   v     v         |        | ifm_under     |
                       |        SPIKE <-[buf]  +-----------+---+    | VINT < VRST   |
                       +---------------------->| ifm_delay     |    |  - 25 mV      |
                                               | tau_r 9.4/1.1 |    +------+--------+
                                               +---------------+   UNDER <-[buf]
```

The diagram's figures: gm(0) 10.6 / 101 nS (ota_dc at tt) and tau_r
9.4 / 1.1 us (main at tt, as recon/design.py takes them), slow / fast mode,
from the CI run named under Results (extracted OTA); the under-range
comparator's 25 mV is its design value (-23.6 to -32.6 mV over the corners,
under bench, schematic).

Blocks, one file each: cells/ifm_ota.spice, cells/ifm_integ.spice,
cells/ifm_comp.spice, cells/ifm_under.spice (the under-range comparator, R6),
cells/ifm_delay.spice, cells/ifm_sub.spice (the charge-subtracting sink,
SUB mode); cells/ifm_top.spice wires them (benches .include it).
The OTA is drawn: layout/ifm_ota.tcl (Magic, the kit's device generators;
layout/README.md) builds it, and docs/ifm_ota-layout.png shows it. The limits
are the locked ones in signoff/appifm.limits.toml and
signoff/ifm_ota.limits.toml; the design-review findings (R1..R8, F1..F4,
G1..G5, S1..S4, H1..H3, J1, J2 and K1), with the fix and the test or run that
covers each, are in doc/design_review.rst.

## Pins

| pin | level | timing and load |
|---|---|---|
| VDD, VSS | 1.62-1.98 V | 0-70 C |
| INP, INN | 0.9 V common mode, 200 mVpp differential nominal, 300 mVpp linear | benches drive each through 100 kOhm |
| CLK | full swing, 10 kHz (slow) or 100 kHz (fast) | the comparators decide on its rising edge |
| FAST | static, 0 or VDD | after power-up with IBIAS already flowing, or after a change, the OTA's current settles within one period of the mode's signal (powerup and fast_change benches) |
| SUB | static, 0 or VDD | VDD selects the charge-subtracting reset (ifm_sub): in the FIRE cycle a timed sink takes a fixed packet off C_int and RST stays low; 0 is the basic reset to VRST, and the sink then draws at most 61 pA from VDD (sub bench, ff_hot). After SUB changes, the processor drops the word that spans the change (sub_change bench) |
| IBIAS | sinks a 2 nA reference drawn from VDD | counted in the power rows. The power-up figures hold with the 2 nA already flowing when the supply ramps. A reference that rises with the supply must first charge the mirror gates on IBIAS at 2 nA, and fast mode can then miss settling within one signal period; the benches do not run that case |
| VTH, VRST | 0.9 V and 0.6 V from the tag's references through at most 10 kOhm | each needs 20 pF of decoupling at the pin: the comparator's trip point then moves by 0.4 mV against 1 nF (comp bench, notes/vth-decoupling.md). The benches hold both on an ideal 20 pF; the on-chip decoupling cell (ifm_decap) is not built yet (signoff/pending). In the basic reset, VRST sinks the charge that each reset takes off C_int, C_int (VTH - VRST) a spike, so its reference must sink as well as source |
| SPIKE, UNDER | kit buffers (sky130_fd_sc_hd__buf_2) | one cycle high, starting within 100 ns of a rising CLK edge; sample them on the falling edge |

## Results

All figures below come from one CI run: `bash .ci/run` on a clean clone of
commit 6ea67f9 with an empty HOME, on 2026-12-25, on this project's 8-core
machine. It runs `make test` (449 tests passed, then `signoff run` on both
configurations) and ended with exit 0: appifm SIGNOFF OPEN, with
comp_energy its one open row (signoff/pending), and ifm_ota SIGNOFF PASS.
Every planted fault was caught and every goal was met. The datasheet,
docs/datasheet.md, and its curves were made by scripts/datasheet.py (`make
datasheet` reads build/signoff/appifm) from the folder of `make signoff` on
a clean clone of commit bcd241c, on 2026-12-26, whose decks, cells and
limits are those of 6ea67f9 (rows' descriptions and documents changed): it
ended with the same verdicts, and every figure of the datasheet equals
that of the datasheet made from the folder of 6ea67f9. docs/overrange.png
comes from the overrange run of 6ea67f9 at ss_cold, slow speed
(scripts/overrange_plot.py).

What is extracted: the OTA is drawn, so every transistor row that holds the
OTA runs its **extracted** netlist (capacitance only, from signoff's Magic
extraction of layout/ifm_ota.tcl) beside the **schematics** of the
integrator, comparators, delay and sink, which carry junction areas and
estimated wire loads; signoff labels such mixed runs "on the schematic".
The model rows come from the **model** (model/ifm_model.sv in Icarus), with
parameters fitted at each corner from the blocks' runs (the extracted OTA,
the other blocks as schematics). The DRC, LVS and ota_gm_flat rows of
signoff/ifm_ota.toml judge the drawn OTA alone. Corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot (ff, 1.98 V, 70 C, res
and cap low).

| figure | limit | result | where |
|---|---|---|---|
| SER, slow speed, typical | >= 29 dB | 34.9 dB | main, tt |
| SER, both speeds, every corner | >= 26 dB | 33.6 to 46.6 dB | main, 6 runs |
| SER, slow speed, 5 mismatch seeds | >= 26 dB | 36.6 to 42.4 dB | main, tt |
| SER, fast speed, typical | (reference) | 36.4 dB | main, tt |
| decisions against VINT - VTH (> 1 mV) | 0 | 0 of 999 in each run | main, every corner, both speeds |
| tau_r in the modulator (FIRE falling to RST falling) | 5-15 / 0.5-1.5 us | 7.78-9.69 / 1.06-1.11 us | main, every corner |
| OTA group delay seen in the modulator | <= 150 / 15 us | 72-76 / 13.4-13.6 us | main, every corner |
| UNDER in normal operation | 0 | 0 | main, every corner, both speeds |
| supply power, slow speed | <= 100 nW | 28.0 nW | main, tt |
| supply power, fast speed | <= 1 uW | 237 nW | main, tt |
| OTA gm within 5% over +-150 mV | <= 5% | 3.58% worst | ota_dc, every corner, both configurations |
| OTA gm at zero input | 8.5-11.5 / 85-115 nS | 10.6 / 101 nS | ota_dc, tt |
| OTA HD3 at 200 mVpp, 30 seeds | <= -40 dBc | -56.5 dBc worst | ota_dc, tt |
| OTA offset, mean + 3 sigma of 30 seeds | <= 8 mV | 7.36 mV (slow speed, the worse) | ota_dc, tt |
| OTA group delay at the signal frequency | <= 150 / 15 us | 68.6-71.2 / 12.9-13.0 us | ota_ac, every corner |
| refractory delay, delay bench fed by the OTA's bias | 5-15 / 0.5-1.5 us | 8.58-9.95 / 1.10-1.15 us | delay, every corner |
| a 5 ns runt on the delay's input raises no RST | 1 | 1 | delay, every corner, both speeds |
| comparator decision at 1 mV | <= 50 ns | 5.4 ns worst (either sign) | comp, every corner |
| comparator energy a decision | <= 200 fJ | **218.7 fJ at ff_hot (missed)** | comp |
| under-range trip point, VINT - VRST | -40 to -15 mV | -23.6 to -32.6 mV; 10 seeds -22.8 to -29.2 mV | under |
| overload of -0.4 V for 120 cycles: UNDER missed, false, wrong unmarked windows | 0 | 0 | overrange, ss_cold and ff_hot, both speeds |
| near-threshold edges down to 60 pV: resets without a spike, spikes without a reset | 0 | 0 | runt, ss_cold and ff_hot, both speeds |
| power-up to a settled window | <= 50 / 5 ms | 4.8-5.1 ms (slow) / 2.33-2.45 ms (fast), IBIAS at 2 nA before the supply ramps | powerup, ss_cold and ff_hot |
| FAST change, OTA current within 1% | <= 5 ms (rising) / 50 ms (falling) | 3.32-4.19 ms (rising) / 2.05-3.98 ms (falling) | fast_change, ss_cold and ff_hot |
| drawn OTA: DRC (KLayout and Magic), LVS | 0 errors, match | 0, match; 176.1 x 230.9 um | signoff/ifm_ota.toml |
| model SER at tt against the transistors' (slow / fast) | within 3 dB | 34.9 / 36.4 dB against 34.9 / 36.4 dB: 0 dB apart | model and main, tt (goals) |
| model SER, every corner, both speeds | >= 26 dB (project row) | 33.6 to 46.3 dB | model |
| model spikes a signal period, every corner | 14-24 (project row) | 16-21 (main: 16-21) | model |
| model SER, 16 periods scored on the central 14, ss_cold | >= 32 dB (stretch) | 42.5 / 36.9 dB | model_long |
| input-referred noise, estimates from .noise (not a periodic noise analysis) | (printed) | OTA 43.8 / 65.9 uV rms in band; comparator 1.26 mV a decision | ota_noise, comp_noise, tt |
| model SER with seeded noise of those sizes, one seed | (printed) | 34.9 / 43.2 dB | model, tt |
| encoder bench: words against the model's decisions; unknowns after reset | 0; 0 | 0 of 134 words; 0 | encoder (Icarus), tt |
| encoder through the stock OpenROAD flow (sky130hd), 5% derate: setup / hold slack | >= 0 ns | slow 10.0 / 0.328 ns, fast 9.97 / 0.125 ns | encoder_flow |
| encoder routed: DRC and antenna violations | 0 | 0 | encoder_flow |
| planted faults | caught | all 5: delay_pullup_gate_on_vss (delay_runt, fast speed at every corner), integ_unit_length_typo (model_spikes_per_period), encoder_rising_edge_sampling (encoder_bench), sub_enable_on_sub (sub_packet), ota_layout_drain_swap (LVS) | faults |

The SER of a two-period record moves by several dB with the signal's phase
against the clock and with small changes of the design constants (the
ideal clocked modulator does the same: docs/ideal-clocked-ser.md, from the
model in recon/, not from transistors). In the five mismatch runs the main
bench counts 3-11 decisions beyond 1 mV of VTH: there the comparator's own
offset, a few mV, moves its trip point; the row on bad_decisions judges the
corner runs, where the trip point is within 0.2 mV of VTH. The blocks'
shortest benches at the four crossings of the ranges are in
docs/crossings.md (`make crossings`, outside CI, run on this commit's
decks, SUB mode in the runt bench included): every row is met there but
comp_energy (218.7 fJ at ff, 70 C, 1.98 V). A fourth attempt at the
comparator's energy, a pair of half the area, gave 179 fJ on the comp
bench but fired up to 16 mV below VTH in the main bench, because its
faster latch outruns the bench's time-step control
(notes/attempts/comp_energy-4.md); it was not taken.

### Charge-subtracting mode (SUB = VDD)

With SUB high, ifm_sub takes a fixed packet off C_int in the FIRE cycle
instead of resetting VINT to VRST, so each spike's overshoot is kept. The
sink is one unit of the OTA's reference device on IBIAS, a 1:10 PMOS mirror
and 22 cascoded copies of the sink's diode unit, switched at their sources
by FIRE and SUB and cut from VINT by a switch while idle. When SUB rises, a
step on part of the sink's gate capacitance starts its bias near its level,
and a SUB edge inside a FIRE cycle waits for that cycle to end
(notes/sub-change-first-packet.md). The reconstruction takes windows from
crossing to crossing (recon/windows.py: from k_i T - T/2 - tau_g to
k_(i+1) T - T/2 - tau_g, from the first spike that follows a quiet cycle,
notes/sub-start-burst.md). Figures from the CI run named above.

| figure | limit | SUB mode | basic mode | where |
|---|---|---|---|---|
| SER, typical, slow / fast | >= 26 dB (project row) | 41.8 / 47.2 dB | 34.9 / 36.4 dB | main, tt |
| SER, every corner, both speeds | >= 26 dB (project row) | 41.8 to 48.4 dB | 33.6 to 46.6 dB | main, 6 runs |
| decisions against VINT - VTH (> 1 mV) | 0 | 0 of 999 in each run | 0 | main, every corner, both speeds |
| UNDER in normal operation | 0 | 0 | 0 | main, every corner, both speeds |
| spikes a signal period | (printed) | 30 to 33 | 16 to 21 | main |
| supply power, typical, slow / fast | <= 100 nW / 1 uW | 32.1 / 281 nW | 28.0 / 237 nW | main, tt |
| packet dV_p | 150-300 mV | 150.3 to 224.2 mV | | sub, every corner, both speeds |
| VINT at a packet's end above VRST | >= -10 mV | +84 to +175 mV; 10 seeds +103 mV or more | | sub |
| sink current over VINT 0.6-0.95 V | within 1% | 0.061 to 0.072% | | sub, every corner |
| leakage from VINT, FIRE low | <= 10 pA | 0.10 to 0.23 pA | | sub, every corner |
| supply current added, SUB high / low | <= 1.5 I_u / 100 pA | 1.04 to 1.20 I_u / 7.2 to 75 pA | | sub, every corner |
| overload of -0.4 V: UNDER missed, false, wrong unmarked windows, bad decisions | 0 | 0 | 0 | overrange, ss_cold slow and ff_hot fast |
| near-threshold edges: packets without a spike, spikes without a packet | 0 | 0 (partial packets at most 0.0024% of Q_p) | | runt, ss_cold and ff_hot, both speeds |
| power-up from VINT at 0 V or at VDD: first good word; wrong unmarked windows | <= 50 / 5 ms; 0 | 3.0-6.8 ms (slow) / 0.32-0.59 ms (fast); 0, IBIAS at 2 nA from the start (before the supply ramps) | | powerup, ss_cold slow and ff_hot fast |
| SUB raised and lowered while running: first good word; wrong unmarked windows | <= 50 / 5 ms; 0 | 3.67 ms (slow) / 0.38 ms (fast); 0 | | sub_change, ss_cold slow and ff_hot fast |
| model SER at tt against the transistors' (slow / fast) | within 3 dB (project goals) | 42.9 / 45.7 dB against 41.8 / 47.2 dB: 1.1 / 1.5 dB apart | 0 dB | model and main, tt |
| model SER, every corner, both speeds | >= 26 dB (project row) | 42.9 to 50.3 dB | 33.6 to 46.3 dB | model |
| model, 16 periods scored on the central 14, ss_cold, slow / fast | (printed) | 50.2 / 51.9 dB | 42.5 / 36.9 dB | model_long |
| model, three tones, 16 periods scored on the central 14 | SUB >= basic + 6 dB (project row) | 46.1 to 49.7 dB | 31.1 to 35.6 dB; SUB 13.4 to 17.3 dB above | model, every corner, both speeds |

The three tones are 50 mV at f_sig, 30 mV at f_sig/sqrt(2) and 20 mV at
(sqrt(2) - 1) f_sig (recon/multitone.py). On transistors (`make multitone`,
outside CI, tt, slow speed, two periods, run again with the present sink)
they gave 34.5 dB in the basic mode and 38.4 dB in SUB mode, where the
model gives 34.5 and 46.3 dB (docs/multitone.md). The model's SUB SER on two periods moves by about
3 dB (one sigma) when its packet changes by 1%, so its agreement with the
transistors on one record says little more than that both lie in the same
band (notes/model-sub-packet.md). With mismatch the sink current over VINT
moves by 1.4 to 9.3% (10 seeds at tt, before the start-up change), against
0.07% at the corners; no row judges it.

### CI time

.ci/run took 85.9 minutes of wall time on 8 cores (5,152 s, printed by the
run), and its children used 636.3 CPU-minutes of user and 5.6 of system
time. Within it, `signoff run` on appifm took about 84 minutes: 77.9 from
the first run's start to the last run's end, then 5.6 minutes of planted
faults; ifm_ota, run beside it, took under a minute of simulation. That
day the machine ran the same decks 1.37 times slower than in the CI run of
a10bdfb (main at tt, slow: the same 323,812 time points in 23.5 minutes
against 18.5), the state of the slower machines of the project's kind. The
run folders give (scripts/run_times.py, printed at the end of .ci/run; a
run lasts from its folder's first file to its last):

| configuration, bench | runs | core-minutes | longest run (minutes) |
|---|---|---|---|
| appifm, all benches | 185 | 622.0 | |
| main | 17 | 423.0 | 28.1 |
| overrange | 6 | 45.1 | 8.3 |
| powerup | 8 | 36.8 | 8.3 |
| fast_change | 4 | 33.7 | 13.5 |
| sub_change | 2 | 17.4 | 9.2 |
| ota_dc | 66 | 14.3 | 0.3 |
| model | 6 | 12.4 | 2.5 |
| runt | 8 | 11.2 | 1.7 |
| sub | 26 | 7.9 | 0.4 |
| model_long | 2 | 5.0 | 2.6 |
| under, encoder_flow, delay, encoder, comp, noise, ota_ac | 40 | 15.2 | 3.6 |
| ifm_ota, ota_dc | 6 | 3.2 | 0.6 |

The main runs took 22.9-28.1 minutes each with eight runs at once; their
limit is 60 minutes (30 times patience 2), so the longest ended with 32
minutes to spare. Eight basic main runs started at once; the last three
mismatch seeds ran from 22.9-23.5 to 48.1-51.6 minutes; the SUB main runs
started 29.1-32.3 minutes in (after the locked rows' short runs) and ended
54.1-57.8 minutes in, but for the last, SUB at ff_hot in fast speed, which
found no free core until a mismatch seed ended: 48.1 to 71.9 minutes.
Seventeen main runs on eight cores take three rounds, so the wall time is
about three main runs plus the planted faults, whatever the order.

The whole CI stayed within the 90 minutes set for it on that day's slower
machine; on a machine 1.5 times slower than a10bdfb's it would take about
94 minutes by scaling (not run there). Its core-minutes, at a10bdfb's speed,
come to about 454 against about 400 for 377e0a6 (estimated the same way):
the main runs about 309, ota_dc, sub and the model about 29 after their
cut from 89 (notes/short-bench-cost.md), and the limit-case records and
other short benches about 116. The three attempts at that budget are in
notes/attempts/ci_core_minutes-1.md to -3.md; the figures and the
specification's 30-minute aim are in the bench-times row of
signoff/pending. Where a main run's time goes is in
notes/main-bench-cost.md. `make run` (four main runs side by side) shares
the configuration's limits.

The CI run of d6295da (2026-12-26, the same decks and cells; documents
changed) took 89.6 minutes (5,376 s), 661.3 user and 5.7 system
CPU-minutes, 645.8 core-minutes of appifm runs. Main at tt, slow computed
the same 323,812 time points in 23.4 minutes, as on the day above, but the
second and third rounds of main runs took 25.5-31.2 minutes each against
22.9-28.1; the last main run ended 76.6 minutes in and the planted faults
took 6.7 minutes. That run ended 0.4 minutes inside the 90 set for CI.

## Use

On a machine with ngspice, Magic, Netgen, KLayout, Icarus Verilog,
Verilator, Yosys (with read_slang), OpenROAD with OpenROAD-flow-scripts under
$FLOW_HOME, the SKY130 kit under $PDK_ROOT, Python 3.11 and `signoff`
(below), from a fresh clone:

    make run     # the main bench at typical, both speeds and both reset modes side by side: prints ser_db and power_nw
    make test    # sets up .venv, runs the tests, signoff on every configuration, prints signoff/pending

Both create the virtual environment .venv from requirements.txt and build the
OTA's layout on first use. `make run` runs four main runs side by side (each
speed with SUB low and high) and judges each row on the run of its own speed
and mode; on a clean clone of 3bc9ca8 with an empty HOME it exited 0 after
13.7 minutes, 52 CPU-minutes, with the venv and layout built first
(2026-12-24), and on a clean clone of 6778ef9 it exited 0 after 18.0
minutes, 68 CPU-minutes (2026-12-25, the same SER and power figures as the
CI run); with `--at fast=0` signoff
also judges the fast-speed rows on the slow run and exits 1 (listed in
signoff/pending as a fault of the tool). `make sim BENCH=ota_dc CORNER=ss_cold FAST=1` runs
one bench at one corner (in its own folder under build/sim/); `make layout`
builds the OTA's GDS, `make layout-png` its picture; `make curve` rewrites
docs/ideal-clocked-ser.md and its PNG; `make crossings` (outside CI, about
4 minutes on 4 cores) rewrites docs/crossings.md. `make lint` runs the
encoder through Verilator and Yosys; `make datasheet` writes
docs/datasheet.md and its curves from the last `make signoff`; `make sweep`
(outside CI) runs the model over input amplitude and frequency at tt and
writes docs/model-sweep.md; `make multitone` (outside CI, about 20
minutes) runs the three tones on transistors in both reset modes at tt and
writes its summary under build/multitone (recorded in docs/multitone.md);
`bash flow/encoder_flow.sh` takes the encoder
through the stock OpenROAD flow (flow/README.md).

## Sign-off

The project needs the `signoff` command (on the machine, not in this
repository): it judges the benches against the locked limits through two
configurations, signoff/appifm.toml (kind models: the whole modulator and its
blocks, with the drawn OTA extracted) and signoff/ifm_ota.toml (kind analog:
the drawn OTA's DRC, LVS, extraction and its row). Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed is listed in signoff/pending; such a design is not signed off.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the blocks as hand-written SPICE subcircuits |
| layout/ | the OTA's layout script (Magic) and its README |
| benches/ | ngspice decks and their post scripts |
| recon/ | reconstruction and measurements (Python, numpy, scipy) |
| model/ | the real-number SystemVerilog model, its bench around the main bench's input, and the scripts that fit its parameters from the blocks' runs and run the model and encoder benches |
| rtl/ | the interval encoder (synthesisable SystemVerilog) and its self-checking Icarus bench |
| flow/ | the encoder's OpenROAD flow configuration, constraints and script |
| tests/ | pytest tests; self-made cases in tests/cases/; planted faults in tests/faults/ |
| scripts/ | generators (the ideal clocked IF curve, the crossings record, plots) |
| crossings/ | the configuration with the four crossing corners (`make crossings`) |
| doc/ | the design review table |
| docs/ | datasheet, crossings, the ideal clocked IF curve, plots |
| notes/ | design failures (what, cause, fix); notes/attempts/ for missed limits |
| signoff/ | configurations, locked limits copies, pending list |
