under bench: ifm_under trip point (built-in skew), decision delay and energy
* ifm_under as in the modulator: INP is VRST (vrst through 10 kOhm, 20 pF),
* INN the integrating node (source through 100 kOhm, 20 pF), CLK from a kit
* inverter, FIRE into the UNDER buffer loaded by a kit inverter.
* Runs 1a and 1b ramp INN down slowly across VRST - skew (1 mV a cycle from
* VRST + 5 mV, then 0.2 mV a cycle about the coarse trip point) and find the
* trip point; run 2 holds INN 2 mV above it, 2 mV below for one cycle (UNDER),
* then above again, and times the two decisions. Figures:
*   skew_mv       VINT - VRST at the trip point (run 1b), about -25 mV
*   delay_ns      CLK rising at the comparator to UNDER at half supply, 2 mV
*                 below the trip point
*   delay_neg_ns  CLK rising to FIREB at half supply, 2 mV above it
*   energy_fj     supply energy a decision with the CLK pin's charge, over 5
*                 cycles of UNDER low (normal operation)
.param fast=0
* mode: 0 slow (10 kHz clock), 1 fast (100 kHz)
.param mode={fast}
.param T={100u - 90u*mode}
* runs 1a, 1b: INN from vrst + rc + span0 down by span over nramp cycles
.param rc=0
.param span0=5m
.param span=60m
.param nramp=60
* run 2: INN at the trip point +- ovd; sel picks the run's source
.param vos=0
.param ovd=2m
.param sel=0
.csparam tper={T}
.csparam vsup={vdd}
* as the comp bench: the latch's regeneration needs a tight reltol and gear
.options reltol=1e-5 trtol=1 method=gear

Vvdd vdd 0 {vdd}
* comparator supply, through an ammeter
Vdut vdd vdd_cmp 0
* clock: pulse with 5 ns edges through a kit inverter; CLK rises near T/2 + k T
Vck clk_src 0 pulse({vdd} 0 {T/2} 5n 5n {T/2 - 5n} {T})
Xck clk_src 0 0 vdd vdd clk_drv sky130_fd_sc_hd__inv_1
* ammeter on the CLK pin
Vclk clk_drv clk 0
* VRST through 10 kOhm with 20 pF of decoupling, as on chip
Vrst vrst_src 0 {vrst}
Rrst vrst_src inp 10k
Crst inp 0 20p
* integrating node: source through 100 kOhm, 20 pF
Vramp vin_ramp 0 pwl(0 {vrst + rc + span0} {T/2 - 1u} {vrst + rc + span0}
+ {T/2 - 1u + nramp*T} {vrst + rc + span0 - span})
* run 2: above at the edges 0.5T and 1.5T, below at 2.5T (UNDER), above
* from 3.5T on; each level changes 0.1 T after an edge
Vstep vin_step 0 pwl(0 {vrst + vos + ovd}
+ {1.6*T} {vrst + vos + ovd} {1.6*T + 10n} {vrst + vos - ovd}
+ {2.6*T} {vrst + vos - ovd} {2.6*T + 10n} {vrst + vos + ovd})
Bsel vin_src 0 v = {sel} > 0.5 ? v(vin_step) : v(vin_ramp)
Rin vin_src inn 100k
Cin inn 0 20p

Xdut vdd_cmp 0 inp inn clk fire fireb ifm_under
* UNDER buffer and the encoder's input
Xbuf fire 0 0 vdd vdd under sky130_fd_sc_hd__buf_2
Xld under 0 0 vdd vdd under_n sky130_fd_sc_hd__inv_1

.save v(clk) v(inp) v(inn) v(fire) v(fireb) v(under) i(vdut) i(vclk)

.control
set num_threads=1
let vh = 0.5*vsup
let bad = 0

* ---- runs 1a and 1b: trip point, coarse then fine
let pass = 0
let nr = 60
let sp0 = 5m
let sp = 60m
let rcv = 0
while pass < 2
  if bad = 0
    alterparam rc = $&rcv
    alterparam span0 = $&sp0
    alterparam span = $&sp
    alterparam nramp = $&nr
    reset
    let tstop = tper*(nr + 1)
    let tmax = tper/20
    tran 1n $&tstop 0 $&tmax
    let dv = v(inn) - v(inp)
    let te0 = 1e9
    meas tran te0 when v(clk)=$&vh rise=1
    if te0 > 1
      echo "under: no CLK edge in the ramp"
      let bad = 1
    end
  end
  * the first decision (above the trip point) must leave FIRE low
  if bad = 0
    let tq = te0 + 0.25*tper
    let f0 = 1e9
    meas tran f0 find v(fire) at=$&tq
    if f0 > 10
      echo "under: FIRE not found after the first edge"
      let bad = 1
    end
  end
  if bad = 0
    if f0 > vh
      echo "under: the first decision was already under (trip point above the ramp)"
      let bad = 1
    end
  end
  if bad = 0
    let tf0 = 1e9
    meas tran tf0 when v(fire)=$&vh rise=1 td=$&tq
    if tf0 > 1
      echo "under: FIRE never rose on the ramp (trip point below it)"
      let bad = 1
    end
  end
  * the ramp only falls: once under, every later decision is under too
  if bad = 0
    let tf1 = 1e9
    meas tran tf1 when v(fire)=$&vh fall=1 td=$&tf0
    if tf1 < 1
      echo "under: FIRE fell again on the falling ramp"
      let bad = 1
    end
  end
  if bad = 0
    let kf = floor((tf0 - te0)/tper)
    let ta = te0 + kf*tper - 20n
    let tb = ta - tper
    let dva = 1e9
    let dvb = 1e9
    let fb = 1e9
    meas tran dva find dv at=$&ta
    meas tran dvb find dv at=$&tb
    meas tran fb find v(fire) at=$&ta
    if dva > 1 or dvb > 1 or fb > 10
      echo "under: trip point samples not found"
      let bad = 1
    end
  end
  if bad = 0
    if fb > vh
      echo "under: FIRE was high before the trip edge"
      let bad = 1
    end
  end
  if bad = 0
    let vos_v = 0.5*(dva + dvb)
    * the fine ramp: from 3 mV above the coarse trip point, 0.2 mV a cycle
    let rcv = vos_v
    let sp0 = 3m
    let sp = 6m
    let nr = 30
  end
  let pass = pass + 1
end
if bad = 0
  let skew_mv = 1e3*vos_v
  echo "skew_mv = $&skew_mv"
end

* ---- run 2: decisions at +-2 mV about the trip point
if bad = 0
  alterparam vos = $&vos_v
  alterparam sel = 1
  reset
  let tstop = 9.6*tper
  tran 1n $&tstop 0 $&tmax
  let td_up = 2.4*tper
  let td_dn = 3.4*tper
  let d_up = 1e9
  let d_dn = 1e9
  let f1 = 1e9
  let f2 = 1e9
  meas tran d_up trig v(clk) val=$&vh rise=1 td=$&td_up targ v(under) val=$&vh rise=1 td=$&td_up
  meas tran d_dn trig v(clk) val=$&vh rise=1 td=$&td_dn targ v(fireb) val=$&vh rise=1 td=$&td_dn
  let tq1 = 1.75*tper
  let tq2 = 4.75*tper
  meas tran f1 find v(under) at=$&tq1
  meas tran f2 find v(under) at=$&tq2
  if d_up > 1 or d_dn > 1 or f1 > 10 or f2 > 10
    echo "under: a decision at 2 mV was not seen"
    let bad = 1
  end
end
if bad = 0
  if f1 > vh or f2 > vh
    echo "under: UNDER high 2 mV above the trip point"
    let bad = 1
  end
  if d_up > 0.5*tper or d_dn > 0.5*tper
    echo "under: a decision took more than half a cycle"
    let bad = 1
  end
end
if bad = 0
  let delay_ns = 1e9*d_up
  let delay_neg_ns = 1e9*d_dn
  echo "delay_ns = $&delay_ns"
  echo "delay_neg_ns = $&delay_neg_ns"
  * energy over 5 cycles of UNDER low, from just before the edge at 4.5T
  let ea = 4.5*tper - 50n
  let eb = 9.5*tper - 50n
  let qs = 1e9
  meas tran qs integ i(vdut) from=$&ea to=$&eb
  let qc = 0
  let k = 0
  while k < 5
    let ca = ea + k*tper
    let cb = ca + 1u
    let qk = 1e9
    meas tran qk integ i(vclk) from=$&ca to=$&cb
    let qc = qc + qk
    let k = k + 1
  end
  if qs > 1 or qc > 1
    echo "under: supply charge not found"
    let bad = 1
  end
end
if bad = 0
  let energy_fj = 1e15*vsup*(qs + qc)/5
  echo "energy_fj = $&energy_fj"
end
if bad = 1
  echo "under: FAILED, figures above are incomplete"
  quit 1
end
.endc
.end
