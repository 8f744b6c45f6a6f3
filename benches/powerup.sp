powerup: the whole modulator from power-up to its first settled windows, zero input
* Start level vstart = 0: the supply (VDD and the clock driver's and loads'
* VDDX) ramps from 0 to {vdd} in 100 us, and VINT starts at 0 V as the ramp
* leaves it. vstart = 1: the supply is up from the start (the operating point
* of a supply that rose slowly) and .ic holds VINT at VDD; only the SUB mode
* is run so. FAST and SUB are static and follow the supply through 1 kOhm.
* Zero differential input: both inputs at {vcm} through 100 kOhm. CLK through
* a kit inverter, IBIAS 2 nA from VDD, VTH and VRST through 10 kOhm with
* 20 pF of decoupling, SPIKE and UNDER loaded by kit inverters.
* The post script (benches/powerup_post.py) reads powerup.dat.
.param fast=0
.param sub=0
.param vstart=0
.param tclk={100u - 90u*fast}

* RECORD LENGTH
* Basic mode: the post script needs four windows with a ramp, the last
* three within 0.3%. In slow mode that took 16 ms at ss_cold (VINT jumps to
* about 0.5 V as the supply rises, the first spike comes 3.3 ms in, windows
* are 3.1 ms), so 180 cycles. In fast mode the OTA's current settles last
* (1% about 2.4 ms in) and three windows follow: 3.3 ms, so 360 cycles.
* SUB mode: from 0 V the first crossing came at edge 52 (ss_cold, slow) and
* 43 (ff_hot, fast), then the first word and three reference words of 15-16
* cycles each: 125 cycles. From VDD the burst and the first crossing take 14
* cycles or less: 85.
.param ncyc={(1-sub)*(180 + 180*fast) + sub*(125 - 40*vstart)}
.param tstop={ncyc*tclk}
.csparam tstop={tstop}
.csparam tmax={tclk/50}
.include cells/ifm_top.spice

* SUPPLY
VDD vdd 0 PWL(0 {vstart*vdd} 100u {vdd})
VDDX vddx 0 PWL(0 {vstart*vdd} 100u {vdd})
.ic v(xifm.vint)={vstart*vdd}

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
Vfast fast_s 0 PWL(0 {vstart*fast*vdd} 100u {fast*vdd})
Rfast fast_s fast 1k
Vsub sub_s 0 PWL(0 {vstart*sub*vdd} 100u {sub*vdd})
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
wrdata powerup.dat clk spike under fast sub vsup vint rst vth vrst sig
.endc
.end
