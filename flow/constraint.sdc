# ifm_encoder timing, fast mode: the tag's 100 kHz clock (the slow mode's
# 10 kHz is ten times looser). Units: ns, pF (the kit's Liberty).
# Port budgets count from the mean clock arrival at the registers
# (at_mean_arrival): before the tree that is '-clock clk'; once
# ::clock_tree_built is 1 (the flow's POST_CTS_TCL, the STA script) it adds
# the register nearest the mean as -reference_pin, at every corner loaded.
source /opt/signoff/sdc.tcl

set period_ns 10000.0
create_clock -name clk -period $period_ns [get_ports clk]
# jitter of the tag's clock and the gap between the flow's and sign-off's
# extraction; both tiny against 10 us
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on cells and nets, data and clock, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers: SPIKE and UNDER leave the modulator through kit buffers (buf_2);
# clk and rst_n are taken as coming from a buf_4 of the tag's logic
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {spike under}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n}]
# the processor's input pins and about 100 um of wire
set_load 0.02 [get_ports {word[*] strobe}]

set outside [at_mean_arrival clk]

# SPIKE and UNDER change 1-100 ns after the rising edge (the comparators
# decide on it; the model drives them the same way). They are sampled on the
# falling edge, 5 us later, so both bounds hold with microseconds to spare.
set_input_delay {*}$outside -max 100.0 [get_ports {spike under}]
set_input_delay {*}$outside -min 1.0 [get_ports {spike under}]

# word and strobe leave rising-edge registers and the processor samples them
# on the next rising edge. Assumed: its input wiring and setup take at most
# 2 ns before that edge, and it needs them held 0.2 ns past the edge (its
# flop's hold plus its clock arriving up to 0.1 ns after ours).
set_output_delay {*}$outside -max 2.0 [get_ports {word[*] strobe}]
set_output_delay {*}$outside -min -0.2 [get_ports {word[*] strobe}]

# rst_n is asynchronous: it clears the two synchroniser flops at once and its
# release reaches the rest only through them (rst_sync_n), so no edge of clk
# bounds it and a removal check on it means nothing. A release that lands on
# an edge can leave rst_meta metastable; rst_sync_n takes rst_meta's old 0 on
# that edge and its settled value a cycle later. The assertion's path is only
# kept short: it reaches both flops within 10 ns.
set_input_delay 0.0 -clock clk [get_ports rst_n]
# asynchronous input: a bound on its delay, no hold (removal) check
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
