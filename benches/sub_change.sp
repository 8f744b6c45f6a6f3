sub_change: SUB raised and lowered under a running modulator at zero input
* The supply is up from the start: the run begins at the operating point of
* the basic mode (SUB low) in the speed that .param fast names, with .ic
* setting VINT 50 mV below VTH. That operating point leaves RST high, so
* VINT falls to VRST within the first microseconds. SUB rises through 1 kOhm
* with a 100 ns edge a third of a cycle after edge n_rise, and falls again
* after edge n_fall. Zero differential input: both inputs at {vcm} through
* 100 kOhm. CLK through a kit inverter, IBIAS 2 nA from VDD, VTH and VRST
* through 10 kOhm with 20 pF of decoupling, SPIKE and UNDER loaded by kit
* inverters.
* The post script (benches/sub_change_post.py) reads sub_change.dat.
.param fast=0
.param tclk={100u - 90u*fast}

* RECORD LENGTH
* The post script needs, after each edge, the first crossing, the first
* good word and three reference words. SUB mode: the first crossing comes
* about 15 cycles after the edge, or 64 when SUB rises in a FIRE cycle (the
* sink then pulls VINT down to 0.05 V: ff_hot, fast), then four windows of
* 15-17 cycles, so SUB falls at cycle 200. Basic mode: the first reset
* within a SUB window of the edge, then four windows of 24-31 cycles: 350.
.param n_rise=45 n_fall=200 ncyc=350
.param t_rise={n_rise*tclk} t_fall={n_fall*tclk}
.csparam tstop={ncyc*tclk}
.csparam tmax={tclk/50}
.include cells/ifm_top.spice

* SUPPLY
VDD vdd 0 {vdd}
VDDX vddx 0 {vdd}
.ic v(xifm.vint)={vth - 0.05}

* INPUTS AT ZERO DIFFERENCE
Vcm cm_s 0 {vcm}
Rsp cm_s inp 100k
Rsn cm_s inn 100k

* CLOCK
* clkb falls at k T, so CLK rises at k T
Vck clkb 0 PULSE({vdd} 0 0 2n 2n {tclk/2-2n} {tclk})
Xck clkb 0 0 vddx vddx clk sky130_fd_sc_hd__inv_1

* BENCH REFERENCES
IBIAS vdd ibias 2n
Vth vth_s 0 {vth}
Rth vth_s vth 10k
Cth vth 0 20p
Vrst vrst_s 0 {vrst}
Rrst vrst_s vrst 10k
Crst vrst 0 20p

* STATIC PINS
Vfast fast_s 0 {fast*vdd}
Rfast fast_s fast 1k
* SUB edges a third of a cycle after a rising CLK edge
Vsub sub_s 0 PWL(0 0 {t_rise + tclk/3} 0 {t_rise + tclk/3 + 100n} {vdd} {t_fall + tclk/3} {vdd} {t_fall + tclk/3 + 100n} 0)
Rsub sub_s sub 1k

* MODULATOR AND LOADS
Xifm vdd 0 inp inn clk fast sub ibias vth vrst spike under ifm_top
Xld spike 0 0 vddx vddx spike_n sky130_fd_sc_hd__inv_1
Xldu under 0 0 vddx vddx under_n sky130_fd_sc_hd__inv_1

* reltol 1e-4 with trtol 1, as in the main bench (notes/mode-change-false-spikes.md)
.options reltol=1e-4 trtol=1 method=gear
.save v(clk) v(spike) v(under) v(fast) v(sub) v(vdd) v(xifm.vint) v(xifm.rst) v(vth) v(vrst) v(inp) v(inn)
.control
set num_threads=1
tran 20n $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
set numdgt=12
let clk = v(clk)
let spike = v(spike)
let under = v(under)
let fast = v(fast)
let sub = v(sub)
let vsup = v(vdd)
let vint = v(xifm.vint)
let rst = v(xifm.rst)
let vth = v(vth)
let vrst = v(vrst)
let sig = v(inp) - v(inn)
wrdata sub_change.dat clk spike under fast sub vsup vint rst vth vrst sig
.endc
.end
