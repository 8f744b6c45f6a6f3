fast_change: FAST changed under a running modulator at zero input
* The supply is up from the start: the run begins at the operating point of
* the mode that .param fast names, with .ic setting VINT 50 mV below VTH.
* That operating point leaves RST high, so VINT falls to VRST within the
* first microseconds and the record starts with a reset. After four cycles
* FAST changes to the other mode through a 1 kOhm source with a 100 ns edge,
* and the clock changes with it (100 us or 10 us). Zero differential input:
* both inputs at {vcm} through 100 kOhm. CLK through a kit inverter, IBIAS
* 2 nA from VDD, VTH and VRST through 10 kOhm with 20 pF of decoupling, SPIKE
* and UNDER loaded by kit inverters.
* The post script (benches/fast_change_post.py) reads fast_change.dat.
.param fast=0
.param sub=0
.param tslow=100u tfast=10u
* the first mode's period, then the second's
.param per_a={tslow - 90u*fast} per_b={tfast + 90u*fast}
.param n_a=4
.param t_edge={n_a*per_a}

* RECORD LENGTH
* FAST rising: the OTA's current comes within 1% 3.3-4.2 ms after the edge,
* and at ff_hot the last three windows agree within 0.3% only from about
* 5.8 ms after it, so 600 fast cycles. FAST falling: the first reset follows
* the edge by about 0.5 ms, and four slow windows (up to 3.3 ms each at
* ss_cold) must close: 140 slow cycles.
.param n_b={600 - 460*fast}
.param tstop={t_edge + n_b*per_b}
.csparam tstop={tstop}
.csparam tmax={tslow/50}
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
* clkb falls at k T: n_a periods of the first mode, then the second mode's
* from t_edge (two sources in series, each with 2 ns edges)
Vcka clkb cka PULSE({vdd} 0 0 2n 2n {per_a/2-2n} {per_a} {n_a})
Vckb cka 0 PULSE(0 {-vdd} {t_edge} 2n 2n {per_b/2-2n} {per_b})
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
Vfast fast_s 0 PWL(0 {fast*vdd} {t_edge} {fast*vdd} {t_edge+100n} {(1-fast)*vdd})
Rfast fast_s fast 1k
Vsub sub_s 0 {sub*vdd}
Rsub sub_s sub 1k

* MODULATOR AND LOADS
Xifm vdd 0 inp inn clk fast sub ibias vth vrst spike under ifm_top
Xld spike 0 0 vddx vddx spike_n sky130_fd_sc_hd__inv_1
Xldu under 0 0 vddx vddx under_n sky130_fd_sc_hd__inv_1

* reltol 1e-4 with trtol 1, as in the main bench (notes/mode-change-false-spikes.md)
.options reltol=1e-4 trtol=1 method=gear
.save v(clk) v(spike) v(fast) v(vdd) v(xifm.vint) v(xifm.rst) v(vth) v(vrst)
.control
set num_threads=1
tran 20n $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
set numdgt=12
let clk = v(clk)
let spike = v(spike)
let fast = v(fast)
let vsup = v(vdd)
let vint = v(xifm.vint)
let rst = v(xifm.rst)
let vth = v(vth)
let vrst = v(vrst)
wrdata fast_change.dat clk vint rst spike fast vsup vth vrst
.endc
.end
