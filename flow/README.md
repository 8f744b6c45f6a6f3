# ifm_encoder: RTL to GDS through the stock OpenROAD flow

The interval encoder (rtl/ifm_encoder.sv) through the kit's stock
OpenROAD-flow-scripts (ORFS, $FLOW_HOME = /opt/orfs/flow) on sky130hd, by one
script that prints the figures of the routed block.

| file | what |
|---|---|
| config.mk | the flow's design configuration |
| constraint.sdc | clock, port budgets, reset, derate |
| post_cts.tcl | after the clock tree: the SDC read again, then timing repair |
| encoder_sta.tcl | routed timing at one Liberty corner, loaded alone |
| flow_figures.py | reads the figures from the reports (tests/test_encoder_flow.py) |
| encoder_flow.sh | runs all of the above |

## What the flow does

1. Yosys reads the SystemVerilog with its built-in slang frontend
   (SYNTH_HDL_FRONTEND = slang) and maps it on the typical Liberty
   (tt_025C_1v80); ABC gets the 10 us period.
2. Floorplan at 35% core utilisation, placement at density 0.55, clock tree,
   global and detailed routing, fill, and the flow's final report and GDS.
3. The flow repairs timing at two corners at once: CORNERS = slow fast, with
   slow = ss_100C_1v60 and fast = ff_n40C_1v95 from
   $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib, and a hold margin of
   0.1 ns (HOLD_SLACK_MARGIN). SKIP_CTS_REPAIR_TIMING = 1 with POST_CTS_TCL:
   once the tree is built the SDC is read again, so that the port budgets
   count from the registers' mean clock arrival, and only then is timing
   repaired.
4. `make drc`: the flow's KLayout DRC (the platform's sky130hd.lydrc) on the
   final GDS.
5. encoder_sta.tcl loads 6_final.odb with one corner's Liberty, the flow's
   extraction (6_final.spef, OpenRCX with the platform's rules) and the SDC,
   and reports the worst setup (max) and hold (min) slack, check_setup and
   the slew, capacitance and fanout violators; once for each corner.
6. flow_figures.py reads the figures. A missing report or section, or a line
   that can't be read, prints no figure for it and the script exits 1.

## Constraints (constraint.sdc)

| item | value | why |
|---|---|---|
| clk | 10 us (100 kHz) | the fast mode's clock; the slow mode's 10 kHz is ten times looser |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold | clock jitter and the gap between this extraction and sign-off's |
| derate | 0.95 early, 1.05 late | cells and nets, data and clock |
| spike, under | input delay 1 ns (min) to 100 ns (max) after the rising edge | the comparators decide on the rising edge and their kit buffers (buf_2, set as the driving cell) change 1-100 ns after it; both are sampled on the falling edge, 5 us later |
| word, strobe | output delay 2 ns (max), -0.2 ns (min); 20 fF load | assumed: the processor samples them on the next rising edge, its input wiring and setup take at most 2 ns before that edge, and it needs them held 0.2 ns after it (its flop's hold plus its clock up to 0.1 ns later than ours); the load is its pins and about 100 um of wire |
| rst_n | set_max_delay 10 ns -ignore_clock_latency, set_false_path -hold | asynchronous: it clears the two synchroniser flops at once, and its release reaches the rest only through them (rst_sync_n), so no clock edge bounds it. A release on an edge can leave rst_meta metastable while rst_sync_n still samples 0. The bound keeps the assertion's path short; no removal check applies |
| port reference | at_mean_arrival (/opt/signoff/sdc.tcl) | budgets count from the registers' mean clock arrival: '-clock clk' before the tree, a -reference_pin after it |

The worst setup figure is the rst_n bound (10 ns against a 0.4 ns path);
the clocked paths have 4.9 us (spike and under to the falling edge) and
more. The worst hold figure is, at both corners, the removal check of the
synchronised reset (rst_sync_n) at a rising-edge flop; next comes the strobe
output at the fast corner (0.135 ns).

## Run

    bash flow/encoder_flow.sh

from the project's root. It works in $SIGNOFF_DIR when set (signoff runs it
as a command bench), else in build/encoder_flow/, and uses nproc cores, or
NUM_CORES if that is fewer. It sets TMPDIR=/tmp for the flow (Yosys's abc
hangs where TERM is unset or dumb and TMPDIR is long). It prints, as
`name = value` lines: synth_cells, setup_slack_slow_ns, hold_slack_slow_ns,
setup_slack_fast_ns, hold_slack_fast_ns, and violations (routed DRC from
5_2_route.log, checked against 5_route_drc.rpt, plus antenna nets from the
check after routing, plus markers of the KLayout DRC of the GDS).

The layout picture comes from the final GDS:

    $PYTHON_EXE scripts/layout_png.py \
        build/encoder_flow/results/sky130hd/ifm_encoder/base/6_final.gds \
        docs/ifm_encoder-layout.png 500

## Last run

2026-12-24, from flow/encoder_flow.sh (NUM_CORES=2, HOME empty, TERM unset,
TMPDIR=/tmp): 2.9 minutes, of which detailed routing 74 s, global routing
27 s and the KLayout DRC 12 s. Three earlier runs of the same
configuration gave the same figures and layout.

| figure | value |
|---|---|
| synth_cells | 410 (82 flops, 48 of them the output queue: notes/encoder-flow-cell-count.md) |
| setup_slack_slow_ns | 10.0243 |
| hold_slack_slow_ns | 0.3281 |
| setup_slack_fast_ns | 9.9729 |
| hold_slack_fast_ns | 0.1245 |
| violations | 0 (0 routed DRC, 0 antenna nets, 0 KLayout DRC markers) |

Routed: die 108.5 x 108.5 um, 428 logic cells (82 flops, 289 gates, 7
inverters, 34 repair buffers, 16 clock buffers and inverters), 41% of the
core, 8.1 mm of wire. docs/ifm_encoder-layout.png shows the final GDS of
the CI run of 2026-12-24 (commit 9e6a379, the same figures), drawn layers
up to met5.

Not run here: the flow's `make lvs` (it fails as installed), sign-off's own
timing (its own extraction with max RC at the slow and min RC at the fast
corner; the figures above use the flow's single extraction at both), the
kit's Magic DRC, and a gate-level simulation of 6_final.v.
