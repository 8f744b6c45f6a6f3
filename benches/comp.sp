comp bench: ifm_comp trip point, decision delay, energy and idle current
* ifm_comp as in the modulator: INP is the integrating node (source through
* 100 kOhm, 20 pF), INN the threshold (vth through 10 kOhm, 20 pF), CLK from a
* kit inverter, FIRE into the SPIKE buffer, FIREB into the refractory delay.
* Runs 1a and 1b ramp INP slowly across the threshold (4 mV a cycle over
* +-16 mV, then 0.4 mV a cycle about the coarse trip point) and find the trip
* point; run 2 holds INP 1 mV below it, 1 mV above for one cycle (a spike),
* then below again, and times the two decisions that toggle. Figures:
*   offset_mv     INP - INN at the trip point (run 1b)
*   delay_ns      CLK rising at the comparator to FIRE at half supply, +1 mV
*   delay_neg_ns  the same to FIREB rising, -1 mV
*   settle_ns     CLK rising to FIRE and FIREB within 10% of the rails (worst)
*   energy_fj     supply energy a decision, with the CLK pin's charge, over 6
*                 cycles holding one spike (FIRE up and down); the modulator
*                 spikes once in 18 to 36 cycles
*   energy_clk_fj the CLK pin's part of it
*   idle_pa       mean supply current between decisions: leakage, and in
*                 fast mode also the tail node's slow recharge
*   kick_uv       peak-to-peak kickback on INP at the +1 mV decision
.param fast=0
* mode: 0 slow (10 kHz clock), 1 fast (100 kHz)
.param mode={fast}
.param T={100u - 90u*mode}
* runs 1a, 1b: INP from vth + rc - span to vth + rc + span over nramp cycles
.param rc=0
.param span=16m
.param nramp=8
* run 2: INP at the trip point (vth + vos) +- ovd; sel picks the run's source
.param vos=0
.param ovd=1m
.param sel=0
.csparam tper={T}
.csparam vsup={vdd}
* the regenerating latch amplifies truncation error: with the fast tail it
* decides in a few ns, and at reltol = 1e-4 the time grid, not the input,
* set decisions within +-6 mV; at 1e-5 they agree with 1e-6
* (notes/comp-slow-tail.md). Gear, as trapezoidal integration rings in the
* supply current and spoils its integral
.options reltol=1e-5 trtol=1 method=gear

Vvdd vdd 0 {vdd}
* comparator supply, through an ammeter
Vdut vdd vdd_cmp 0

* clock: pulse with 5 ns edges through a kit inverter; CLK rises near T/2 + k T
Vck clk_src 0 pulse({vdd} 0 {T/2} 5n 5n {T/2 - 5n} {T})
Xck clk_src 0 0 vdd vdd clk_drv sky130_fd_sc_hd__inv_1
* ammeter on the CLK pin, for the clock charge that the comparator draws
Vclk clk_drv clk 0

* threshold: vth through 10 kOhm with 20 pF of on-chip decoupling (one C_int
* of MIM), as in the main bench; cth is a parameter so that the trip point can
* be compared with a larger capacitor
.param cth=20p
Vth vth_src 0 {vth}
Rth vth_src inn 10k
Cth inn 0 {cth}

* integrating node: source through 100 kOhm, 20 pF
* runs 1a, 1b: ramp starting just before the first edge
Vramp vin_ramp 0 pwl(0 {vth + rc - span} {T/2 - 1u} {vth + rc - span}
+ {T/2 - 1u + nramp*T} {vth + rc + span})
* run 2: below at the edges 0.5T and 1.5T, above at 2.5T (one spike), below
* from 3.5T on; each level changes 0.1 T after an edge, so it settles over
* 4.5 RC (fast mode)
Vstep vin_step 0 pwl(0 {vth + vos - ovd}
+ {1.6*T} {vth + vos - ovd} {1.6*T + 10n} {vth + vos + ovd}
+ {2.6*T} {vth + vos + ovd} {2.6*T + 10n} {vth + vos - ovd})
Bsel vin_src 0 v = {sel} > 0.5 ? v(vin_step) : v(vin_ramp)
Rin vin_src inp 100k
Cin inp 0 20p

Xdut vdd_cmp 0 inp inn clk fire fireb ifm_comp
* SPIKE buffer, with the encoder's input and its wire as load
Xspk fire 0 0 vdd vdd spike sky130_fd_sc_hd__buf_2
Cspk spike 0 5f
* the refractory delay on FIREB, biased as from the OTA (I_u/10 into IDLY),
* its output loaded by the reset switch's gate and wire
Iidly vdd idly {0.2n + 1.8n*mode}
Xdly vdd 0 fireb rst idly ifm_delay
Crst rst 0 10f

.save v(clk) v(inp) v(inn) v(fire) v(fireb) i(vdut) i(vclk)

.control
set num_threads=1
let vh = 0.5*vsup
let bad = 0

* ---- runs 1a and 1b: trip point, coarse then fine
let pass = 0
let nr = 8
let sp = 16m
let rcv = 0
while pass < 2
  if bad = 0
    alterparam rc = $&rcv
    alterparam span = $&sp
    alterparam nramp = $&nr
    reset
    let tstop = tper*(nr + 1)
    let tmax = tper/20
    tran 1n $&tstop 0 $&tmax
    let dv = v(inp) - v(inn)
    let te0 = 1e9
    meas tran te0 when v(clk)=$&vh rise=1
    if te0 > 1
      echo "comp: no CLK edge in the ramp"
      let bad = 1
    end
  end
  * the first decision (below) must leave FIRE low; FIRE's first rise after
  * it is the first decision above
  if bad = 0
    let tq = te0 + 0.25*tper
    let f0 = 1e9
    meas tran f0 find v(fire) at=$&tq
    if f0 > 10
      echo "comp: FIRE not found after the first edge"
      let bad = 1
    end
  end
  if bad = 0
    if f0 > vh
      echo "comp: the first decision was already above (trip point below the ramp)"
      let bad = 1
    end
  end
  if bad = 0
    let tf0 = 1e9
    meas tran tf0 when v(fire)=$&vh rise=1 td=$&tq
    if tf0 > 1
      echo "comp: FIRE never rose on the ramp (trip point above it)"
      let bad = 1
    end
  end
  if bad = 0
    let kf = floor((tf0 - te0)/tper)
  end
  if bad = 0
    let ta = te0 + kf*tper - 20n
    let tb = ta - tper
    let dva = 1e9
    let dvb = 1e9
    let fb = 1e9
    meas tran dva find dv at=$&ta
    meas tran dvb find dv at=$&tb
    meas tran fb find v(fire) at=$&ta
    if dva > 1 or dvb > 1 or fb > 10
      echo "comp: trip point samples not found"
      let bad = 1
    end
  end
  if bad = 0
    if fb > vh
      echo "comp: FIRE was high before the trip edge"
      let bad = 1
    end
  end
  if bad = 0
    let vos_v = 0.5*(dva + dvb)
    * the fine ramp: +-2 mV about the coarse trip point, 0.4 mV a cycle
    let rcv = vos_v
    let sp = 2m
    let nr = 10
  end
  let pass = pass + 1
end
if bad = 0
  let offset_mv = 1e3*vos_v
  echo "offset_mv = $&offset_mv"
end

* ---- run 2: decisions at +-1 mV about the trip point
if bad = 0
  alterparam vos = $&vos_v
  alterparam sel = 1
  reset
  let tstop = 9.6*tper
  tran 1n $&tstop 0 $&tmax
  * edge k at 2.5T (above) and 3.5T (below)
  let td_up = 2.4*tper
  let td_dn = 3.4*tper
  let vlo = 0.1*vsup
  let vhi = 0.9*vsup
  let d_up = 1e9
  let d_dn = 1e9
  let s1 = 1e9
  let s2 = 1e9
  let s3 = 1e9
  let s4 = 1e9
  meas tran d_up trig v(clk) val=$&vh rise=1 td=$&td_up targ v(fire) val=$&vh rise=1 td=$&td_up
  meas tran d_dn trig v(clk) val=$&vh rise=1 td=$&td_dn targ v(fireb) val=$&vh rise=1 td=$&td_dn
  meas tran s1 trig v(clk) val=$&vh rise=1 td=$&td_up targ v(fire) val=$&vhi rise=1 td=$&td_up
  meas tran s2 trig v(clk) val=$&vh rise=1 td=$&td_up targ v(fireb) val=$&vlo fall=1 td=$&td_up
  meas tran s3 trig v(clk) val=$&vh rise=1 td=$&td_dn targ v(fireb) val=$&vhi rise=1 td=$&td_dn
  meas tran s4 trig v(clk) val=$&vh rise=1 td=$&td_dn targ v(fire) val=$&vlo fall=1 td=$&td_dn
  if d_up > 1 or d_dn > 1 or s1 > 1 or s2 > 1 or s3 > 1 or s4 > 1
    echo "comp: a decision at 1 mV was not seen"
    let bad = 1
  end
  * each decision must land within the cycle: no later edge may count
  if d_up > 0.5*tper or d_dn > 0.5*tper
    echo "comp: a decision took more than half a cycle"
    let bad = 1
  end
end
if bad = 0
  let delay_ns = 1e9*d_up
  let delay_neg_ns = 1e9*d_dn
  let sm = s1
  if s2 > sm
    let sm = s2
  end
  if s3 > sm
    let sm = s3
  end
  if s4 > sm
    let sm = s4
  end
  let settle_ns = 1e9*sm
  echo "delay_ns = $&delay_ns"
  echo "delay_neg_ns = $&delay_neg_ns"
  echo "settle_ns = $&settle_ns"
  * energy over the 6 cycles from just before the edge at 2.5T
  let ea = 2.5*tper - 50n
  let eb = 8.5*tper - 50n
  let qs = 1e9
  meas tran qs integ i(vdut) from=$&ea to=$&eb
  * the CLK pin draws its charge from the driver's supply on rising edges
  let qc = 0
  let k = 0
  while k < 6
    let ca = ea + k*tper
    let cb = ca + 1u
    let qk = 1e9
    meas tran qk integ i(vclk) from=$&ca to=$&cb
    let qc = qc + qk
    let k = k + 1
  end
  if qs > 1 or qc > 1
    echo "comp: supply charge not found"
    let bad = 1
  end
end
if bad = 0
  let energy_fj = 1e15*vsup*(qs + qc)/6
  let energy_clk_fj = 1e15*vsup*qc/6
  echo "energy_fj = $&energy_fj"
  echo "energy_clk_fj = $&energy_clk_fj"
  * idle: the last cycle, CLK high (latched) and CLK low (precharged)
  let ha = 8.6*tper
  let hb = 8.95*tper
  let pa = 9.1*tper
  let pb = 9.45*tper
  let ih = 1e9
  let ip = 1e9
  meas tran ih avg i(vdut) from=$&ha to=$&hb
  meas tran ip avg i(vdut) from=$&pa to=$&pb
  if ih > 1 or ip > 1
    echo "comp: idle current not found"
    let bad = 1
  end
end
if bad = 0
  let idle_pa = 1e12*0.5*(ih + ip)
  echo "idle_pa = $&idle_pa"
  * kickback on INP around the +1 mV decision
  let ka = 2.5*tper - 20n
  let kb = 2.5*tper + 300n
  let kmax = 1e9
  let kmin = 1e9
  meas tran kmax max v(inp) from=$&ka to=$&kb
  meas tran kmin min v(inp) from=$&ka to=$&kb
  if kmax > 10 or kmin > 10
    echo "comp: INP not found around the decision"
    let bad = 1
  end
end
if bad = 0
  let kick_uv = 1e6*(kmax - kmin)
  echo "kick_uv = $&kick_uv"
end
if bad = 1
  echo "comp: FAILED, figures above are incomplete"
  quit 1
end
.endc
.end
