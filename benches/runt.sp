runt: near-threshold decisions through comparator, delay and integrator
* The modulator's decision path as in ifm_top: VINT on ifm_integ (C_int and
* the reset switch), ifm_comp deciding VINT against VTH, ifm_delay on FIREB
* driving the switch through the kit OR gate with SUB, the sink (ifm_sub)
* on VINT through an ammeter, SPIKE through the kit buffer into the encoder's input,
* and ifm_ota biasing the delay (IDLY) and feeding OUT and IPED into VINT at
* zero differential input. VINT is set by a bench source through 100 kOhm.
* Each run is one clock edge at T/2 on a settled VINT (C_int charges for
* 0.5 T = 25 RC in slow mode, 2.5 RC in fast mode from the same level at
* the operating point, so it starts settled). Successive edges bisect the
* whole path's trip point from +-4 mV, so the overdrives halve from about
* 2 mV down to below 0.1 uV: every near-threshold decision that a spike
* train can meet. Judged per edge: SPIKE sampled at the falling CLK edge
* (as the encoder samples it), RST within the cycle. Figures:
*   resets_without_spike   edges where RST rose and no spike was captured
*   spikes_without_reset   edges with a captured spike and no RST
*   edges                  edges run (the bisection's count)
*   bracketed              1 when a spike and a hold bracket the trip point
*                          within +-4 mV of VTH and the delay tripped on a
*                          spike; the margins below are printed only then
*   trip_mv                VINT - VTH at the trip point (last bracket)
*   min_overdrive_uv       the smallest distance of an edge's bench level
*                          from the bisected trip level (VINT as read back
*                          from the solver carries about 0.5 uV of tolerance)
*   fireb_dip_v            deepest dip of FIREB below VDD with no spike
*   d_peak_v               highest excursion of the delay node with no spike
*   d_trip_v               the delay node where its first inverter's output
*                          crosses VDD/2 on a real spike (its trip point)
*   d_margin_v             d_trip_v - d_peak_v
* With SUB high RST stays low and the delay never trips: the edges are
* judged on the sink's charge instead. RST is still read (resets, any edge
* with RST high), a bracket needs a spike and a hold only, and each edge's
* row goes to runt_edges.dat for benches/runt_post.py (packets, Q_p).
.param fast=0
.param T={100u - 90u*fast}
.param lvl={vth}
.param sub=0
.csparam tper={T}
.csparam vsup={vdd}
.csparam vthr={vth}
.csparam subm={sub}
* microvolt decisions: tight tolerances, every time step resolved near the
* latch's regeneration (notes/main-bench-transient.md)
.options reltol=1e-5 vntol=1e-8 trtol=1 method=gear

VDD vdd 0 {vdd}
* clock: rises at T/2 through a kit inverter with 5 ns source edges, falls at T
Vck clk_src 0 pulse({vdd} 0 {T/2} 5n 5n {T/2 - 5n} {T})
Xck clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
* bench references as in the main bench: 20 pF of on-chip decoupling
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
* OTA inputs at the common mode through 100 kOhm (zero differential input)
Vcm cm_s 0 {vcm}
Rip cm_s inp 100k
Rin cm_s inn 100k
* VINT from the bench level through 100 kOhm
Vlev vlev 0 {lvl}
Rlev vlev vint 100k

Xota vdd 0 inp inn vint vint idly ibias fast ifm_ota
Xint 0 vint vrst rst ifm_integ
Xcmp vdd 0 vint vth clk fire fireb ifm_comp
Xrel fireb sub 0 0 vdd vdd relb sky130_fd_sc_hd__or2_1
Xdly vdd 0 relb rst idly ifm_delay
* The sink's charge is read from its own current: VINT is held by the bench
* through 100 kOhm, so its level shows no packet.
Vsink vint vint_sink 0
Xsub vdd 0 vint_sink ibias fire sub ifm_sub
Xbuf fire 0 0 vdd vdd spike sky130_fd_sc_hd__buf_2
Xld spike 0 0 vdd vdd spike_n sky130_fd_sc_hd__inv_1
* the SR latch starts in "no spike" (both its inputs precharged high). .ic
* holds it there through the operating point: with the OR gate and the sink
* on FIREB and FIRE, a nodeset alone let it settle with FIRE high.
.ic v(fire)=0 v(fireb)={vdd}
.nodeset v(relb)={vdd} v(rst)=0

.save v(clk) v(vint) v(vth) v(spike) v(fireb) v(rst) v(xdly.d) v(xdly.y1) i(vsink)

.control
set num_threads=1
let vh = 0.5*vsup
let nedge = 26
let lo = vthr - 4m
let hi = vthr + 4m
let te = 0.5*tper
let tsamp = te - 5n
let tfall = tper + 20n
let tjudge = 1.45*tper
let tstop = tjudge
* SUB mode: run past the next edge so that a spike's packet ends in the record
if subm > 0.5
  let tstop = 1.55*tper
end
let tmax = tper/200
let n = 0
let bad = 0
let rws = 0
let swr = 0
let nrst = 0
let nfire = 0
let nhold = 0
let fb_min = vsup
let d_peak = 0
let d_trip = -1
let dv_fire = 1
let dv_hold = -1
let lvls = vector(nedge)
let dvs = vector(nedge)
let sps = vector(nedge)
let rmaxs = vector(nedge)
let qs = vector(nedge)
let qfulls = vector(nedge)
while n < nedge
  let mid = 0.5*(lo + hi)
  alterparam lvl = $&mid
  reset
  tran 1n $&tstop 0 $&tmax
  let dv = 1e9
  let sp = 1e9
  let rmax = 1e9
  let fbm = 1e9
  let dmx = 1e9
  let vd = v(vint) - v(vth)
  meas tran dv find vd at=$&tsamp
  meas tran sp find v(spike) at=$&tfall
  meas tran rmax max v(rst) from=$&te to=$&tjudge
  meas tran fbm min v(fireb) from=$&te to=$&tjudge
  meas tran dmx max v(xdly.d) from=$&te to=$&tjudge
  let q = 1e9
  let qfull = 1e9
  meas tran q integ i(vsink) from=$&te to=$&tjudge
  meas tran qfull integ i(vsink) from=$&te to=$&tstop
  if dv > 1 or sp > 10 or rmax > 10 or fbm > 10 or dmx > 10 or q > 1 or qfull > 1
    echo "runt: a measure of edge $&n was not found"
    let bad = 1
    break
  end
  let lvls[n] = mid
  let dvs[n] = dv
  let sps[n] = sp
  let rmaxs[n] = rmax
  let qs[n] = q
  let qfulls[n] = qfull
  if sp > vh
    let hi = mid
    let nfire = nfire + 1
    let dv_fire = dv
    if rmax < vh and subm < 0.5
      let swr = swr + 1
    end
    if d_trip < 0 and subm < 0.5
      let dt = 1e9
      meas tran dt find v(xdly.d) when v(xdly.y1)=$&vh fall=1 td=$&te
      if dt < 10
        let d_trip = dt
      end
    end
  else
    let lo = mid
    let nhold = nhold + 1
    let dv_hold = dv
    if rmax > vh
      let rws = rws + 1
    end
    if fbm < fb_min
      let fb_min = fbm
    end
    if dmx > d_peak
      let d_peak = dmx
    end
  end
  if rmax > vh
    let nrst = nrst + 1
  end
  let n = n + 1
end
* the counts stand whatever the bisection found; the margins need a trip
* point bracketed by a spike and a hold, and a first-inverter trip
if bad = 0 and subm < 0.5
  let bracketed = 0
  if nfire > 0 and nhold > 0 and d_trip > 0
    let bracketed = 1
  end
  echo "edges = $&n"
  echo "resets_without_spike = $&rws"
  echo "spikes_without_reset = $&swr"
  echo "bracketed = $&bracketed"
  if bracketed = 0
    echo "runt: no trip point within +-4 mV of VTH (spikes $&nfire, holds $&nhold): no margins"
  else
    let trip = 0.5*(dv_fire + dv_hold)
    let trip_mv = 1e3*trip
    let od = abs(lvls - 0.5*(lo + hi))
    let min_overdrive_uv = 1e6*vecmin(od)
    let fireb_dip_v = vsup - fb_min
    let d_peak_v = d_peak
    let d_trip_v = d_trip
    let d_margin_v = d_trip - d_peak
    echo "trip_mv = $&trip_mv"
    echo "min_overdrive_uv = $&min_overdrive_uv"
    echo "fireb_dip_v = $&fireb_dip_v"
    echo "d_peak_v = $&d_peak_v"
    echo "d_trip_v = $&d_trip_v"
    echo "d_margin_v = $&d_margin_v"
  end
end

* SUB MODE FIGURES
if bad = 0 and subm > 0.5
  let bracketed = 0
  if nfire > 0 and nhold > 0
    let bracketed = 1
  end
  echo "edges = $&n"
  echo "resets = $&nrst"
  echo "bracketed = $&bracketed"
  if bracketed = 0
    echo "runt: no trip point within +-4 mV of VTH (spikes $&nfire, holds $&nhold)"
  else
    let trip_mv = 500*(dv_fire + dv_hold)
    let od = abs(lvls - 0.5*(lo + hi))
    let min_overdrive_uv = 1e6*vecmin(od)
    let fireb_dip_v = vsup - fb_min
    echo "trip_mv = $&trip_mv"
    echo "min_overdrive_uv = $&min_overdrive_uv"
    echo "fireb_dip_v = $&fireb_dip_v"
  end
end

* EDGE TABLE
if bad = 0
  set wr_singlescale
  set wr_vecnames
  set numdgt=15
  setplot new
  let edge = vector(nedge)
  setscale edge
  let level = lvls
  let dv = dvs
  let spike = sps
  let rst_max = rmaxs
  let charge = qs
  let charge_full = qfulls
  let supply = 0*edge + vsup
  let sub_level = 0*edge + subm*vsup
  wrdata runt_edges.dat level dv spike rst_max charge charge_full supply sub_level
end
if bad = 1
  echo "runt: FAILED, figures above are incomplete"
  quit 1
end
.endc
.end
