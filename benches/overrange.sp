overrange: the whole modulator through a negative overload (R6)
.param fast=0
.param sub=0
.param tclk={100u - 90u*fast}

* RECORD IN CYCLES
* A cycle costs about a second of simulation in either speed, so each segment
* is as short as its figure allows, whatever VINT holds when the overload
* begins. The sine (100 mV, 200 cycles a period) is in its positive half
* before and after the overload.
.param fsig={1/(200*tclk)}
* Before: the first crossing comes within a few cycles of the start, and the
* positive half gives four windows of 20-26 cycles (basic mode, six in SUB
* mode), which the fit of pedestal and threshold needs (three at least, of
* unequal lengths). The windows judged after the overload have lengths in
* the same range: a fit on such windows misjudges windows of 35-50 cycles.
.param t_on={100*tclk}
* Overload: -0.4 V saturates the OTA, and VINT falls only about 3.5 mV a
* cycle (ss_cold). 120 cycles take VINT from the top of its range (0.92 V)
* to 0.51 V, with 13 edges or more below VRST - 50 mV, where UNDER must be high.
.param t_off={220*tclk}
* After: from the bottom of its range (VRST) VINT ends the overload near
* 0.2 V and climbs to VTH in about 50 cycles. That spike closes the marked
* window, and the next, about 25 cycles, is the first that the measurement
* judges. It ended 11 to 14 cycles before the record's end at ss_cold.
.param tstop={305*tclk}
.param tedge={tclk/10}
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
* clock: clkb falls at k T, so CLK rises at k T (plus the inverter's delay).
* The fall is drawn as eight straight pieces, each vertex a breakpoint: the
* solver then can't step across the whole edge and the comparator's start
* of regeneration (notes/overrange-clock-edge-step.md).
Vck clkb 0 PWL(0 {vdd} 0.25n {vdd*7/8} 0.5n {vdd*6/8} 0.75n {vdd*5/8} 1n {vdd*4/8} 1.25n {vdd*3/8}
+ 1.5n {vdd*2/8} 1.75n {vdd/8} 2n 0 {tclk/2} 0 {tclk/2 + 2n} {vdd} {tclk} {vdd}) r=0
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
* Start state: both SR latches at "no decision" and VINT 20 mV below VTH,
* so that the first crossing comes at the second or third edge in both
* modes. The operating point alone leaves a latch at mid-supply and VINT on
* VRST (basic mode, RST high) or at a rail (SUB mode), and costs 14-26
* cycles before the first window.
.ic v(xifm.fire)=0 v(xifm.fireb)={vdd} v(xifm.ufire)=0 v(xifm.ufireb)={vdd} v(xifm.vint)={vth - 0.02}
.nodeset v(xifm.relb)={vdd} v(xifm.rst)=0
* the latches' decisions need a fine time step at each edge (main bench)
.options reltol=1e-4 trtol=1 method=gear
.tran 20n {tstop} 0 {tclk/50}
.save v(clk) v(spike) v(under) v(fast) v(sub) v(inp_s) v(inn_s) v(vdd) v(xifm.vint) v(vth) v(vrst)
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
let sub = v(sub)
let vsup = v(vdd)
wrdata overrange.dat clk spike under sig vint vth vrst fast sub vsup
meas tran vint_min min vint
.endc
.end
