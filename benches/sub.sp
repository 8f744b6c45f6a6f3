sub bench: charge packet of ifm_sub on the integrating node, sink current, leakage, static current
.param fast=0
.param T={100u - 90u*fast}
.param iu={2n + 18n*fast}
.csparam tper={T}
.csparam iunit={iu}
.csparam vreset={vrst}
.csparam vsup={vdd}
* The default gmin puts 1 pS across every junction, about 1 pA a junction at
* 1 V and so the size of the leakage limit. 0.1 pS is the least with which the
* operating point converges at every corner. Only the isolation switch's
* junction faces VINT, so gmin adds about 0.1 pA to leak_pa.
.options reltol=1e-5 method=gear gmin=1e-13

Vvdd vdd 0 {vdd}

* ---- OTA REFERENCE AND OUTPUT
* inputs at the test tone's trough (-100 mV differential): the least net current
IBIAS vdd ibias 2n
VFAST fast 0 {fast*vdd}
Vinp inp_s 0 {vcm - 0.05}
Vinn inn_s 0 {vcm + 0.05}
Rinp inp_s inp 100k
Rinn inn_s inn 100k
Xota vdd 0 inp inn vint vint idly ibias fast ifm_ota
Xdin 0 0 0 vdd vdd dly_in sky130_fd_sc_hd__inv_1
Xdly vdd 0 dly_in dly_out idly ifm_delay

* ---- INTEGRATOR, STARTED AT VTH
* its own switch holds VINT at the vth level until just before each FIRE cycle
Vhold hold_s 0 {vth}
Rhold hold_s hold 10k
Chold hold 0 20p
Vrstb rstb 0 pwl(0 0 {1.98*T} 0 {1.98*T + 2n} {vdd} {4*T} {vdd} {4*T + 2n} 0 {13.98*T} 0
+ {13.98*T + 2n} {vdd})
Xrst rstb 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1
Xint 0 vint hold rst ifm_integ
* comparator loads on VINT, CLK held low
Vvth vth_s 0 {vth}
Rvth vth_s vth 10k
Cvth vth 0 20p
Vvrst vrst_s 0 {vrst}
Rvrst vrst_s vrstn 10k
Cvrst vrstn 0 20p
Xck vdd 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
Xcmp vdd 0 vint vth clk cfire cfireb ifm_comp
Xund vdd 0 vrstn vint clk ufire ufireb ifm_under
Cw_vint vint 0 30f

* ---- PACKET
* FIRE one clock cycle wide from 2T and again from 14T, a kit inverter
* driving it, the SPIKE buffer loading it. The second packet follows the
* first by 11 idle cycles, as packets do in the modulator.
Vfireb fireb 0 pwl(0 {vdd} {2*T} {vdd} {2*T + 2n} 0 {3*T} 0 {3*T + 2n} {vdd}
+ {14*T} {vdd} {14*T + 2n} 0 {15*T} 0 {15*T + 2n} {vdd})
Xfire fireb 0 0 vdd vdd fire sky130_fd_sc_hd__inv_1
Xspike fire 0 0 vdd vdd spike sky130_fd_sc_hd__buf_2
Cw_fire fire 0 5f
Vsub sub_s 0 {vdd}
Rsub sub_s sub 10k
Vpkt vdd vdd_pkt 0
Xpkt vdd_pkt 0 vint ibias fire sub ifm_sub

* ---- STATIC COPIES
* VINT forced at 0.6 V and 0.95 V from the start, each copy on its own
* ammeters. on: FIRE and SUB high; idle: FIRE low, SUB high; off: SUB low.
* A step of VINT instead leaves a tail of tens of us on the drain nodes,
* longer than the fast-mode record.
Vlow_s vlow 0 0.6
Vhigh_s vhigh 0 0.95
Vi_on_low vlow vint_on_low 0
Vi_on_high vhigh vint_on_high 0
Vi_idle_low vlow vint_idle_low 0
Vi_idle_high vhigh vint_idle_high 0
Vi_off_high vhigh vint_off_high 0
Xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_1
Xlow vdd 0 0 vdd vdd low sky130_fd_sc_hd__inv_1
Rsub_low 0 sub_low 10k
Vdd_idle vdd vdd_idle 0
Vdd_off vdd vdd_off 0
Xon_low vdd 0 vint_on_low ibias high sub ifm_sub
Xon_high vdd 0 vint_on_high ibias high sub ifm_sub
Xidle_low vdd 0 vint_idle_low ibias low sub ifm_sub
Xidle_high vdd_idle 0 vint_idle_high ibias low sub ifm_sub
Xoff_high vdd_off 0 vint_off_high ibias high sub_low ifm_sub

.save v(vint) v(fire) i(vi_on_low) i(vi_on_high) i(vi_idle_low) i(vi_idle_high) i(vi_off_high) i(vdd_idle) i(vdd_off)

.control
set num_threads=1
let tstop = 16*tper
* T/200: at T/2000 every figure agreed within 0.002 mV or 0.03% (tt, both
* speeds) and a run took 6.6 times as long
let tmax = tper/200
tran 2n $&tstop 0 $&tmax

* packet: VINT drop over the FIRE cycle plus the net input charge of that
* cycle (slope after the packet); the end is taken 2% of T after FIRE falls
let t_start = 2*tper
let t_end = 3.02*tper
let t_s0 = 3.2*tper
let t_s1 = 3.9*tper
let v_start = -1
let v_end = -1
let v_s0 = -1
let v_s1 = -1
meas tran v_start find v(vint) at=$&t_start
meas tran v_end find v(vint) at=$&t_end
meas tran v_s0 find v(vint) at=$&t_s0
meas tran v_s1 find v(vint) at=$&t_s1
if v_start > 0 and v_end > 0 and v_s0 > 0 and v_s1 > 0
  let slope = (v_s1 - v_s0)/(t_s1 - t_s0)
  let dvp_mv = 1000*(v_start - v_end + slope*(t_end - t_start))
  let vint_end_margin_mv = 1000*(v_end - vreset)
  let vint_start_mv = 1000*(v_start - vreset)
  echo "dvp_mv = $&dvp_mv"
  echo "vint_end_margin_mv = $&vint_end_margin_mv"
  echo "vint_start_above_vrst_mv = $&vint_start_mv"
else
  echo "error: VINT not measured around the packet"
end

* the second packet, measured as the first
let t_a = 14*tper
let t_b = 15.02*tper
let t_c = 15.2*tper
let t_d = 15.9*tper
let v_a = -1
let v_b = -1
let v_c = -1
let v_d = -1
meas tran v_a find v(vint) at=$&t_a
meas tran v_b find v(vint) at=$&t_b
meas tran v_c find v(vint) at=$&t_c
meas tran v_d find v(vint) at=$&t_d
if v_a > 0 and v_b > 0 and v_c > 0 and v_d > 0
  let dvp_idle11_mv = 1000*(v_a - v_b + (v_d - v_c)/(t_d - t_c)*(t_b - t_a))
  echo "dvp_idle11_mv = $&dvp_idle11_mv"
else
  echo "error: VINT not measured around the second packet"
end

* the sink turning on: VINT's slope over the first 5% of the cycle against
* the whole cycle's
let t_on = 2.05*tper
let v_on = -1
meas tran v_on find v(vint) at=$&t_on
if v_on > 0 and v_start > 0 and v_end > 0
  let turn_on_pct = 100*((v_start - v_on)/0.05)/((v_start - v_end)/1.02)
  echo "turn_on_pct = $&turn_on_pct"
end

* sink current at VINT 0.6 V and 0.95 V, FIRE and SUB high
let t_b0 = 3.8*tper
let t_b1 = 3.95*tper
let i_low = -1
let i_high = -1
meas tran i_low avg i(vi_on_low) from=$&t_b0 to=$&t_b1
meas tran i_high avg i(vi_on_high) from=$&t_b0 to=$&t_b1
if i_low > 0 and i_high > 0
  let isink_na = 1e9*i_low
  let isink_dev_pct = 100*abs(i_high - i_low)/i_low
  let isink_iu = i_low/iunit
  echo "isink_na = $&isink_na"
  echo "isink_per_iu = $&isink_iu"
  echo "isink_dev_pct = $&isink_dev_pct"
else
  echo "error: sink current not measured"
end

* leakage into the sink, FIRE low and SUB high (worse of the two VINT
* levels), and SUB low
let l_a = -1
let l_b = -1
let o_b = -1
meas tran l_a avg i(vi_idle_low) from=$&t_b0 to=$&t_b1
meas tran l_b avg i(vi_idle_high) from=$&t_b0 to=$&t_b1
meas tran o_b avg i(vi_off_high) from=$&t_b0 to=$&t_b1
if l_a > -1 and l_b > -1 and o_b > -1
  let leak_pa = 1e12*l_a
  if 1e12*l_b > leak_pa
    let leak_pa = 1e12*l_b
  end
  let leak_off_pa = 1e12*o_b
  echo "leak_pa = $&leak_pa"
  echo "leak_off_pa = $&leak_off_pa"
else
  echo "error: leakage not measured"
end

* static supply current, FIRE low: SUB high in units of I_u, SUB low in pA
let s_on = -1
let s_off = -1
meas tran s_on avg i(vdd_idle) from=$&t_b0 to=$&t_b1
meas tran s_off avg i(vdd_off) from=$&t_b0 to=$&t_b1
if s_on > -1 and s_off > -1
  let static_iu = s_on/iunit
  let static_off_pa = 1e12*s_off
  echo "static_iu = $&static_iu"
  echo "static_off_pa = $&static_off_pa"
else
  echo "error: static current not measured"
end
.endc
.end
