mode_change: power-up and FAST change of the whole modulator at zero input
* The supply (VDD, and the clock driver's and loads' VDDX) ramps from 0 to
* {vdd} in 100 us. The modulator powers up in the mode that .param fast
* names; at t_edge FAST changes to the other mode through a 1 kOhm source
* with a 100 ns edge, and the clock changes with it (100 us or 10 us). Zero
* differential input: both inputs at {vcm} through 100 kOhm. CLK through a
* kit inverter, IBIAS 2 nA from VDD, VTH and VRST through 10 kOhm with 20 pF
* of decoupling, SPIKE and UNDER loaded by kit inverters.
* Records are sized in cycles: slow first, 200 slow cycles (20 ms: VINT may
* start from 0 V, 8 ms from its first spike) then 600 fast (6 ms); fast first,
* 400 fast cycles (4 ms) then 140 slow (14 ms). reltol 1e-4 with trtol 1, as
* in the main bench: at reltol 1e-3 with trtol 1 a decision 40 mV below VTH
* still fired once on the extracted OTA at ss_cold (notes/mode-change-false-spikes.md).
* The post script (benches/mode_change_post.py) reads mode_change.dat.
.param fast=0
.param sub=0
.param tslow=100u tfast=10u
* the first segment's period and length, then the second's
.param per_a={tslow - 90u*fast} per_b={tfast + 90u*fast}
.param t_edge={20m - 16m*fast}
.param tstop={t_edge + 6m + 8m*fast}
.param n_a={floor(t_edge/per_a + 0.5)}
.csparam tstop={tstop}
.csparam tmax={tslow/50}
.include cells/ifm_top.spice
* supply ramp, 0 to vdd in 100 us
VDD vdd 0 PWL(0 0 100u {vdd})
VDDX vddx 0 PWL(0 0 100u {vdd})
* inputs at zero difference
Vcm cm_s 0 {vcm}
Rsp cm_s inp 100k
Rsn cm_s inn 100k
* clock: clkb falls at k T; n_a periods of the first mode, then the second
* mode's from t_edge (two sources in series, each with 2 ns edges)
Vcka clkb cka PULSE({vdd} 0 0 2n 2n {per_a/2-2n} {per_a} {n_a})
Vckb cka 0 PULSE(0 {-vdd} {t_edge} 2n 2n {per_b/2-2n} {per_b})
Xck clkb 0 0 vddx vddx clk sky130_fd_sc_hd__inv_1
* bench references
IBIAS vdd ibias 2n
Vth vth_s 0 {vth}
Rth vth_s vth 10k
Cth vth 0 20p
Vrst vrst_s 0 {vrst}
Rrst vrst_s vrst 10k
Crst vrst 0 20p
* FAST: the power-up mode, following the supply, then the other mode at t_edge
Vfast fast_s 0 PWL(0 0 100u {fast*vdd} {t_edge} {fast*vdd} {t_edge+100n} {(1-fast)*vdd})
Rfast fast_s fast 1k
* SUB static, rising with VDD
Vsub sub_s 0 PWL(0 0 100u {sub*vdd})
Rsub sub_s sub 1k
* the modulator
Xifm vdd 0 inp inn clk fast sub ibias vth vrst spike under ifm_top
Xld spike 0 0 vddx vddx spike_n sky130_fd_sc_hd__inv_1
Xldu under 0 0 vddx vddx under_n sky130_fd_sc_hd__inv_1
.options reltol=1e-4 trtol=1 method=gear
.save v(spike) v(fast) v(vdd) v(xifm.vint) v(xifm.rst) v(vth) v(vrst)
.control
set num_threads=1
tran 20n $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
set numdgt=12
let spike = v(spike)
let fast = v(fast)
let vsup = v(vdd)
let vint = v(xifm.vint)
let rst = v(xifm.rst)
let vth = v(vth)
let vrst = v(vrst)
wrdata mode_change.dat vint rst spike fast vsup vth vrst
.endc
.end
