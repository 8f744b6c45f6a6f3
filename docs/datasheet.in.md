<!--
Template of docs/datasheet.md. scripts/datasheet.py (make datasheet) fills
each {{name}} from a finished signoff run, README.md and signoff/; the rest
is written here. This comment is not copied.
-->
# appifm: clocked integrate-and-fire modulator, SKY130

{{intro}}

This datasheet is written by scripts/datasheet.py from this template and one
finished `signoff run signoff/appifm.toml` folder. Parts marked *generated*
come from that run; the rest is the template's own text. A row that the run did not
measure says so; no figure is carried over from another run.

## Block diagram

{{block_diagram}}

## Pins

{{pins}}

SPIKE and UNDER rise within 100 ns of a rising CLK edge and stay high for one
cycle, so a receiver samples them on the falling CLK edge, T/2 after the rise
(50 us slow, 5 us fast): the margin is at least T/2 - 100 ns on both sides of
the sample. The comparator's decision time and CLK to UNDER are rows below
(comp_delay, under_delay).

## Operating conditions

{{generated}}

{{conditions}}

Modes, set by the static pin FAST:

| mode | FAST | CLK | signal band | bias (IBIAS 2 nA) |
|---|---|---|---|---|
| slow | 0 | 10 kHz | 20 Hz | 1:1 |
| fast | VDD | 100 kHz | 200 Hz | 1:10 |

## The run

{{generated}}

{{run}}

## Electrical characteristics

{{generated}}

Each line is one row of the configuration at one mode. min, typ and max are
taken over the corners (or mismatch seeds) that the row ran at; typ is the
typical corner's. For a row of 3 sigma, min and max are mean - 3 sigma and
mean + 3 sigma of the seeds. The status is signoff's; an unmet row quotes its
reason from signoff/pending.

{{characteristics}}

**Where the figures come from.** Transistor figures are ngspice runs of the
netlists named in the "from" column, read from each run's cells.spice:
"extracted ifm_ota + schematic" means the OTA's netlist extracted by Magic
from its layout (device parameters and wiring capacitance, no resistance)
beside the hand-written schematics of the other blocks, which carry junction
areas and estimated wire loads. A bench that holds no OTA (see the table
below) is schematic alone. signoff's values.csv labels every such run
"schematic": that word means that at least one cell of the run has no
extracted layout, and the kit's inverter and buffer cells count as such (they
are simulated from the kit's SPICE netlists); it does not mean that the OTA
was the schematic. "model" marks the real-number model and the encoder's
logic bench; "encoder flow" the encoder's gates through the OpenROAD flow.
The netlists each bench simulated:

{{netlists}}

## Reset modes

{{generated}}

The static pin SUB selects the reset. With SUB at 0 the switch resets VINT
to VRST for about one cycle plus tau_r after each spike, and each spike's
overshoot above VTH is lost. With SUB at VDD the sink (ifm_sub) takes a
fixed packet off C_int in the FIRE cycle and RST stays low, so the
overshoot is kept and the processor takes its windows from crossing to
crossing. The main bench in both modes, at each corner and speed it ran
(the extracted OTA beside the schematics of the other blocks):

{{modes}}

A packet is about 0.22 V nominal (the sub bench's rows below give it at
every corner), so a period holds roughly twice as many spikes in SUB mode.
The sink adds about one unit current with SUB high and draws at most
100 pA with SUB low.

## Multi-tone input

{{generated}}

Three in-band tones of unequal amplitude (50 mV at f_sig, 30 mV at
f_sig/sqrt(2) and 20 mV at (sqrt(2) - 1) f_sig, differential peaks), 16
periods of f_sig scored on the central 14, in the real-number model with
the parameters of each corner, in both reset modes:

{{multitone}}

The transistors with the same three tones at tt, slow speed, on two periods
(`make multitone`, outside CI) are recorded with their run in
docs/multitone.md.

## Curves

{{generated}}

OTA transconductance against differential input at the three corners, both
modes, from each ota_dc run's DC sweep (gm = d iout / d vid, a local cubic
fit over 9 points, as the ota_dc post script takes it). The rows judge gm
within 5% of gm(0) over +-150 mV:

{{png:ota-gm.png}}

The main bench at the typical corner, slow mode: VINT ramping from VRST to
VTH, the spikes as sampled on the falling CLK edge, and the input rebuilt
from the spikes alone (recon/: nominal T, tau_r and tau_g of the mode, the
sinc-integral method), with the gain and offset fit that the tag applies,
over the central period that the score uses. The SER in the legend is
recomputed from main.dat and must equal the run's figure:

{{png:main-waveforms.png}}

SER against corner and mode: the main bench at each corner, the mismatch
seeds at typical, and the model's rows where the run holds them:

{{png:ser-corners.png}}

## Noise

{{generated}}

ngspice has no periodic noise analysis, and its devices make no noise in a
transient run. The noise figures here are therefore estimates from .noise
at the operating point of each block, not a periodic noise analysis of the
clocked modulator:

| figure | what | value |
|---|---|---|
| ota_noise.vn_in_uv | OTA input-referred noise, estimate from .noise | {{figure:ota_noise.vn_in_uv}} |
| comp_noise.vn_in_uv | comparator input-referred noise, estimate from .noise | {{figure:comp_noise.vn_in_uv}} |
| model.ser_noise_db | the model's SER with the noise estimates | {{figure:model.ser_noise_db}} |

How they are made: the OTA's figure is the input-referred rms of OUT and IPED
together (the pedestal is integrated with the signal) from f_sig/16 to the
reconstruction band 1.05 f_sig, with the 100 kOhm sources taken as noiseless
(their noise is the sensor's) (benches/ota_noise.sp). The comparator's figure
is a quasi-static estimate of its integration phase, .noise at frozen steps
of the latch nodes' fall, weighted by the window's noise bandwidth, with the
latch nodes' reset noise added (benches/comp_noise.sp, which lists what it
leaves out); notes/noise-estimate.md. The model takes the OTA's noise as
white at the density at f_sig, drawn 50 times a clock period, and the
comparator's as one normal draw a decision, from one fixed seed.

The SER with noise lies within the few dB by which a two-period record's
SER moves anyway with the phase of the spikes against the clock
(docs/ideal-clocked-ser.md); the comparator's noise, about a tenth of
VINT's step a cycle, also acts as a dither of the firing cycle. One seed
does not separate the two, so the figure bounds the effect of noise at
this size, not a gain from it.

## Real-number model

{{generated}}

The SystemVerilog model takes gm, its linearity, offset, pedestal current,
C_int, tau_g, the comparator's offset and tau_r from block runs at the same
corner, and is held within 3 dB of the transistors' SER at typical in both
modes (the goals below).

{{model}}

The model over input amplitude and frequency at tt (`make sweep`, outside
CI, with the figures and the run that made them): docs/model-sweep.md.

![model-sweep.png](model-sweep.png)

## Interval encoder

Ports: clk; rst_n, asynchronous assert and synchronous release; spike and
under from the modulator; word[11:0] and strobe to the processor.

- spike and under are sampled on the falling clock edge, where they have
  been stable since 100 ns after the rise, then handed to rising-edge logic.
- word is the number of clock cycles between two spikes, 2 to 4094.
- No word is given for the first spike after reset: it opens the first window.
- 4095 means no spike for 4095 cycles. It stands for 4093 of them and the
  count goes on from 2, so every later word stays at 2 or above: an interval
  is the next word plus 4093 for each 4095 word before it, and nothing is
  lost on a long interval. A spike on the 4095th cycle gives 4095, then 2.
- A window in which UNDER was seen is closed by a word that the marker word 1
  precedes; the processor drops that window (1 is never an interval).
- strobe is high for one cycle with each word. Words leave a 4-word queue one
  a cycle, in order, 1 to 3 cycles after the rising edge that follows the
  spike's (a spike's edge, plus the falling-edge sample, plus the queue).
- The encoder's bench drives SPIKE and UNDER 1 to 100 ns after the modulator's
  edge and clocks the encoder 40 ns after CLK; its words are checked against
  the model's decisions (rtl/ifm_encoder_tb.sv).

{{generated}}

The encoder's bench, reset test and flow figures:

{{encoder}}

The encoder as routed by the stock OpenROAD flow (sky130hd; flow/README.md
names the run that drew it):

![ifm_encoder-layout.png](ifm_encoder-layout.png)

## Layout

{{generated}}

The OTA is drawn (layout/ifm_ota.tcl, Magic, the kit's device generators);
the other blocks are schematics.

{{layout}}

{{png:ifm_ota-layout.png}}

## Open items

{{generated}}

signoff/pending, as it stands in this tree:

{{pending}}
