main: the whole modulator, sine in, spikes out
* 200 mVpp differential sine of f_sig through 100 kOhm on each input, two
* signal periods; CLK through a kit inverter; IBIAS 2 nA drawn from VDD;
* VTH and VRST through 10 kOhm with 20 pF of decoupling; SPIKE and UNDER
* loaded by kit inverters (the encoder's inputs). The clock driver and the SPIKE load have
* their own supply: the power row counts the modulator alone.
* The post script (benches/main_post.py) reads main.dat.
.param fast=0
.param sub=0
.param tclk={100u - 90u*fast}
.param fsig={20 + 180*fast}
.param tstop={2/fsig}
.include cells/ifm_top.spice
VDD vdd 0 {vdd}
VDDX vddx 0 {vdd}
* input: sig = v(inp_s) - v(inn_s) = 0.1 sin(2 pi fsig t)
Vsp inp_s 0 SIN({vcm} 0.05 {fsig})
Vsn inn_s 0 SIN({vcm} -0.05 {fsig})
Rsp inp_s inp 100k
Rsn inn_s inn 100k
* clock: clkb falls at k T, so CLK rises at k T (plus the inverter's delay)
Vck clkb 0 PULSE({vdd} 0 0 2n 2n {tclk/2-2n} {tclk})
Xck clkb 0 0 vddx vddx clk sky130_fd_sc_hd__inv_1
* bench references
IBIAS vdd ibias 2n
* VTH and VRST: 20 pF of on-chip decoupling each (one C_int of MIM); the
* comp bench shows the trip point within 0.4 mV of its value with 1 nF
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
* the modulator
Xifm vdd 0 inp inn clk fast sub ibias vth vrst spike under ifm_top
* SPIKE and UNDER loads: the encoder's inputs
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
