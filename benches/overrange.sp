overrange: the whole modulator through a negative overload (R6)
* Differential input through 100 kOhm on each side: a 100 mV-amplitude sine
* with a period of 200 clock cycles for the first 200 cycles, then -0.4 V for
* 100 cycles (T/10 edges), then the sine again until cycle 440. CLK through a
* kit inverter; IBIAS 2 nA drawn from VDD; VTH and VRST through 10 kOhm with
* 20 pF of decoupling; SPIKE and UNDER loaded by kit inverters (the encoder's
* inputs). The post script (benches/overrange_post.py, recon/overrange.py)
* reads overrange.dat: the clean windows before the overload fit the
* pedestal and threshold, then every window that UNDER did not mark is
* judged against them.
.param fast=0
.param sub=0
.param tclk={100u - 90u*fast}
* one sine period = 200 cycles: the 200 cycles before the overload span it,
* so the clean windows there differ in length and fit both unknowns
.param fsig={1/(200*tclk)}
.param t_on={200*tclk}
.param t_off={300*tclk}
.param tedge={tclk/10}
.param tstop={440*tclk}
.csparam tper={tclk}
.include cells/ifm_top.spice
VDD vdd 0 {vdd}
VDDX vddx 0 {vdd}
* ovl: 0 during the sine, 1 during the overload
Vovl ovl 0 PWL(0 0 {t_on} 0 {t_on + tedge} 1 {t_off} 1 {t_off + tedge} 0)
* sig = v(inp_s) - v(inn_s) = (1 - ovl) 0.1 sin(2 pi fsig t) - 0.4 ovl
Bsp inp_s 0 V = {vcm} + 0.5*((1 - v(ovl))*0.1*sin(2*pi*{fsig}*time) - 0.4*v(ovl))
Bsn inn_s 0 V = {vcm} - 0.5*((1 - v(ovl))*0.1*sin(2*pi*{fsig}*time) - 0.4*v(ovl))
Rsp inp_s inp 100k
Rsn inn_s inn 100k
* clock: clkb falls at k T, so CLK rises at k T (plus the inverter's delay)
Vck clkb 0 PULSE({vdd} 0 0 2n 2n {tclk/2-2n} {tclk})
Xck clkb 0 0 vddx vddx clk sky130_fd_sc_hd__inv_1
* bench references: 20 pF of decoupling, as on chip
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
* the modulator
Xifm vdd 0 inp inn clk fast sub ibias vth vrst spike under ifm_top
* SPIKE and UNDER loads: the encoder's inputs
Xld spike 0 0 vddx vddx spike_n sky130_fd_sc_hd__inv_1
Xldu under 0 0 vddx vddx under_n sky130_fd_sc_hd__inv_1
* the latches' decisions need a fine time step at each edge (main bench)
.options reltol=1e-4 trtol=1 method=gear
.tran 20n {tstop} 0 {tclk/50}
.save v(clk) v(spike) v(under) v(fast) v(inp_s) v(inn_s) v(vdd) v(xifm.vint) v(vth) v(vrst)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
let clk = v(clk)
let spike = v(spike)
let under = v(under)
let sig = v(inp_s) - v(inn_s)
let vint = v(xifm.vint)
let vth = v(vth)
let vrst = v(vrst)
let fast = v(fast)
let vsup = v(vdd)
wrdata overrange.dat clk spike under sig vint vth vrst fast vsup
meas tran vint_min min vint
.endc
.end
