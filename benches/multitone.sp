multitone: the whole modulator, three in-band tones in, spikes out
* The main bench with its test tone replaced by three tones (recon/multitone.py
* holds the same amplitudes and frequencies): 50 mV at f_sig, 30 mV at
* f_sig/sqrt(2) and 20 mV at (sqrt(2) - 1) f_sig, differential peak, summing
* to the test tone's 100 mV. Two periods of f_sig; benches/main_post.py scores
* it against the input it reads back.
.param fast=0
.param sub=0
.param tclk={100u - 90u*fast}
.param fsig={20 + 180*fast}
.param tstop={2/fsig}
.include cells/ifm_top.spice
VDD vdd 0 {vdd}
VDDX vddx 0 {vdd}

* ---- INPUT
* three sources in series on each side, half of each tone a side
Vsp1 inp_s inp_2 SIN(0 0.025 {fsig})
Vsp2 inp_2 inp_3 SIN(0 0.015 {fsig*0.70710678})
Vsp3 inp_3 0 SIN({vcm} 0.010 {fsig*0.41421356})
Vsn1 inn_s inn_2 SIN(0 -0.025 {fsig})
Vsn2 inn_2 inn_3 SIN(0 -0.015 {fsig*0.70710678})
Vsn3 inn_3 0 SIN({vcm} -0.010 {fsig*0.41421356})
Rsp inp_s inp 100k
Rsn inn_s inn 100k

* ---- CLOCK AND REFERENCES
Vck clkb 0 PULSE({vdd} 0 0 2n 2n {tclk/2-2n} {tclk})
Xck clkb 0 0 vddx vddx clk sky130_fd_sc_hd__inv_1
IBIAS vdd ibias 2n
Vth vth_s 0 {vth}
Rth vth_s vth 10k
Cth vth 0 20p
Vrst vrst_s 0 {vrst}
Rrst vrst_s vrst 10k
Crst vrst 0 20p
Vfast fast_s 0 {fast*vdd}
Rfast fast_s fast 1k
Vsub sub_s 0 {sub*vdd}
Rsub sub_s sub 1k

* ---- MODULATOR AND ITS LOADS
Xifm vdd 0 inp inn clk fast sub ibias vth vrst spike under ifm_top
Xld spike 0 0 vddx vddx spike_n sky130_fd_sc_hd__inv_1
Xldu under 0 0 vddx vddx under_n sky130_fd_sc_hd__inv_1

.options reltol=1e-4 trtol=1 method=gear
.tran 20n {tstop} 0 {tclk/50}
.save v(clk) v(spike) v(under) v(fast) i(vdd) v(inp_s) v(inn_s) v(vdd) v(xifm.vint) v(vth) v(xifm.fire) v(xifm.rst) v(sub)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
let clk = v(clk)
let spike = v(spike)
let fast = v(fast)
let isup = i(vdd)
let sig = v(inp_s) - v(inn_s)
let vsup = v(vdd)
let under = v(under)
let vint = v(xifm.vint)
let vth = v(vth)
let fire = v(xifm.fire)
let rst = v(xifm.rst)
let sub = v(sub)
wrdata main.dat clk spike fast isup sig vsup under vint vth fire rst sub
meas tran vint_max max vint
meas tran vint_min min vint
.endc
.end
