comp_noise: input-referred noise of ifm_comp in one decision (.noise estimate)
* Fixture as comp: INP is the integrating node (source through 100 kOhm,
* 20 pF), INN the threshold (vth through 10 kOhm, 20 pF), CLK from a kit
* inverter, FIRE into the SPIKE buffer, FIREB into the refractory delay.
* Both inputs at {vth}; the bench resistors are noiseless (noisy=0): their
* kT/C on the 20 pF nodes (14 uV each) is the modulator's, not the cell's.
*
* The strong-arm latch is time-varying and ngspice has no periodic noise
* analysis, so this is a quasi-static estimate of the integration phase,
* where a decision takes its input:
*  - Frozen: CLK high, the latch nodes above_b and below_b held together by
*    the bench (sensing sources at the inner nets, not part of the cell) at a
*    level V below VDD. The input pair then runs into its cascodes (Mna, Mnb)
*    as while it integrates, and the holds take the currents it would
*    integrate: .op gives I per side, .ac the capacitance C of a latch node
*    and Gm (INP to the differential current), .noise the current's noise.
*  - Window: from VDD the nodes fall in 16 slices of |Vtp|/16, slice k taking
*    dt = C dV / I. It ends where Gm has fallen below half its first value
*    (the pair leaves saturation as its drains fall) or at VDD - |Vtp|, where
*    the PMOS half of the latch turns on; T = sum of dt.
*  - Noise: each slice's output current noise under a one-pole low-pass with
*    the window's noise bandwidth 1/(2T), from f_sig/16 (as ota_noise) to
*    1000 corners, gives N; charge noise T sum(dt N) over the signal charge
*    sum(Gm dt) per volt gives vn_window_uv. The latch nodes' reset noise,
*    kT/C0 each when CLK rises, over the window's gain sum(Gm dt)/C0, gives
*    vn_reset_uv; vn_in_uv is the two in quadrature.
* Not used: the balanced point with CLK high. There the latch sits
* metastable with the input pair in triode (drains at 20 mV at tt), and its
* gain, 0.03, is not the gain of a decision.
* Left out, making the figure err high: regeneration during the window (the
* NMOS cross pair amplifies what came early, so late noise counts less than
* here); the charge of dp and dn and the tail's turn-on with the CLK edge
* (both lengthen the window). Left out, making it err low: the precharge
* noise of dp and dn. Offset and kickback are the comp bench's.
* The modes differ only in the band's low end (the pair's flicker noise).
* Figures:
*   vn_in_uv       input-referred rms noise of one decision
*   vn_window_uv   input pair, tail and cascodes over the window
*   vn_reset_uv    the latch nodes' reset (kT/C) noise
*   t_int_ps       the window T
*   window_depth_v how far the latch nodes fall in it
*   window_gain    sum(Gm dt)/C0, INP to the latch nodes' difference
*   c_latch_ff     C0, one latch node at the window's start
*   gm_us          Gm at the window's start
.param fast=0
.param fsig={20 + 180*fast}
.csparam fsig={fsig}
.csparam vsup={vdd}
* hold level, stepped through the window by the control block
.param vhold={vdd - 0.45}

VDD vdd 0 {vdd}
* the run's temperature, for kT
Btemp temp_c 0 v = temper
* CLK through a kit inverter; its input low, CLK high
Vck clk_src 0 0
Xck clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
* threshold: vth through 10 kOhm with 20 pF of on-chip decoupling
Vth vth_src 0 {vth}
Rth vth_src inn 10k noisy=0
Cth inn 0 20p
* integrating node: source through 100 kOhm, 20 pF; the noise input Vn sits
* at the pin, so that Gm is the pin's at every frequency
Vin vin_src 0 {vth}
Rin vin_src inp_c 100k noisy=0
Cin inp_c 0 20p
Vn inp_c inp dc 0 ac 1
Xdut vdd 0 inp inn clk fire fireb ifm_comp
* SPIKE buffer, with the encoder's input and its wire as load
Xspk fire 0 0 vdd vdd spike sky130_fd_sc_hd__buf_2
Cspk spike 0 5f
* the refractory delay on FIREB, biased as from the OTA
Iidly vdd idly {0.2n + 1.8n*fast}
Xdly vdd 0 fireb rst idly ifm_delay
Crst rst 0 10f

* bench sensing: latch nodes held at vhold; Hd turns the differential
* current into a voltage, 1 V per uA (noiseless, as all bench sources)
Vha xdut.above_b hs 0
Vhb xdut.below_b hs 0
Vhs hs 0 {vhold} ac 0
Hd nd 0 poly(2) Vha Vhb 0 1e6 -1e6

.control
set num_threads=1
* .noise needs ngspice's Sparse solver: with option klu, ngspice 45 refuses
* the analysis; set here, it holds whatever the netlist or a header says
option sparse
* values kept across analyses live in the const plot (defined before any)
let bad = 0
let flo = fsig/16
let nsl = 16
let vtp = 0
let kt = 0
let dv = 0
let vh = 0
let ik = 0
let ck = 0
let gk = 0
let dtk = 0
let g0 = 0
let c0 = 0
let open = 1
let kend = 0
let tsum = 0
let fc = 0
let fmax = 0
let sg = 0
let sn = 0

* ---- |Vtp| of the latch PMOS: how far the latch nodes fall before the PMOS
* half of the latch turns on
op
let vtp = abs(@m.xdut.xmpa.msky130_fd_pr__pfet_01v8_hvt[vth])
let kt = 1.380649e-23*(v(temp_c) + 273.15)
if not (vtp > 0.2 and vtp < 1.5)
  echo "comp_noise: |Vtp| out of range: $&vtp V"
  let bad = 1
  let vtp = 0.8
end
let dv = vtp/nsl

* ---- pass 1: each slice's current I, node capacitance C and Gm; the window
* runs from VDD while Gm stays above half its first value (the pair leaves
* saturation as its drains fall) and ends at VDD - |Vtp| at the latest
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if open = 1
    let vh = vsup - ($k + 0.5)*dv
    alterparam vhold = $&vh
    reset
    op
    let ia = -i(vha)
    let ib = -i(vhb)
    let ik = 0.5*(ia + ib)
    if not (ik > 1e-9 and abs(ia - ib) < 1e-3*ik)
      echo "comp_noise: slice $k: latch currents $&ia, $&ib A"
      let bad = 1
      let ik = 1
    end
    * C: both held nodes driven together
    alter @vn[acmag] = 0
    alter @vhs[acmag] = 1
    ac lin 1 10meg 10meg
    let ck = abs(imag(i(vha)))/(2*pi*10e6)
    * Gm: INP driven, the differential current
    alter @vhs[acmag] = 0
    alter @vn[acmag] = 1
    ac lin 1 10meg 10meg
    let gk = abs(i(vha) - i(vhb))
    if not (ck > 1e-16 and ck < 1e-12)
      echo "comp_noise: slice $k: latch node capacitance $&ck F"
      let bad = 1
      let ck = 1e-15
    end
    if $k = 0
      let g0 = gk
      let c0 = ck
    end
    if gk < 0.5*g0
      let open = 0
    end
    if open = 1
      let tsum = tsum + ck*dv/ik
      let kend = $k + 1
    end
  end
end
if not (g0 > 1e-6 and g0 < 1e-3 and tsum > 0)
  echo "comp_noise: no window (Gm at its start $&g0 A/V, T $&tsum s)"
  let bad = 1
  let tsum = 1e-9
end
let fc = 1/(pi*tsum)
let fmax = 1000*fc

* ---- pass 2: .noise of each slice in the window
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $k < kend
    let vh = vsup - ($k + 0.5)*dv
    alterparam vhold = $&vh
    reset
    op
    let ik = 0.5*(-i(vha) - i(vhb))
    alter @vn[acmag] = 0
    alter @vhs[acmag] = 1
    ac lin 1 10meg 10meg
    let dtk = abs(imag(i(vha)))/(2*pi*10e6)*dv/ik
    alter @vhs[acmag] = 0
    alter @vn[acmag] = 1
    noise v(nd) vn dec 20 $&flo $&fmax
    setplot previous
    let f = frequency
    let n = length(f)
    * Gm at the low end, in A/V (Hd: 1 V per uA)
    let gl = 1e-6*onoise_spectrum[0]/inoise_spectrum[0]
    * output current noise (A^2/Hz) under the window's one-pole low-pass,
    * trapezoids on the log grid (20 points a decade)
    let y = 1e-12*onoise_spectrum^2*f/(1 + (f/fc)^2)
    let nk = ln(10)/20*(mean(y)*n - 0.5*(y[0] + y[n-1]))
    let sg = sg + gl*dtk
    let sn = sn + dtk*nk
  end
end
* written so that nan (a negative noise power) fails too
if not (sg > 0 and sn > 0)
  echo "comp_noise: no gain or no noise over the window"
  let bad = 1
end
if bad = 0
  * charge noise over signal charge per volt: sqrt(T sum(dt N)) / sum(Gm dt)
  let vwin = sqrt(tsum*sn)/sg
  * reset noise 2 kT / C0 of the latch nodes, over the window's gain sg / C0
  let vrst = sqrt(2*kt*c0)/sg
  let vtot = 1e6*sqrt(vwin^2 + vrst^2)
  let vwu = 1e6*vwin
  let vru = 1e6*vrst
  let tps = 1e12*tsum
  let cff = 1e15*c0
  let gmu = 1e6*g0
  let again = sg/c0
  let depth = kend*dv
  echo "vn_in_uv = $&vtot"
  echo "vn_window_uv = $&vwu"
  echo "vn_reset_uv = $&vru"
  echo "t_int_ps = $&tps"
  echo "window_depth_v = $&depth"
  echo "window_gain = $&again"
  echo "c_latch_ff = $&cff"
  echo "gm_us = $&gmu"
end
if bad = 1
  echo "comp_noise: FAILED"
  quit 1
end
.endc
.end
