ifm_delay bench: refractory delay, reset delay, runt filter, idle current
* IN = FIREB through a kit inverter: idle high, a 5 ns low runt at T, a spike
* (low for one clock cycle) at 2T, idle again from 3T. OUT drives the
* integrator's reset switch.
.param fast=0
.param T={100u - 90u*fast}
.csparam T={T}
.csparam vhalf={vdd/2}

Vvdd vdd 0 {vdd}
* DUT supply through its own ammeter: ibias excludes the OTA and the driver
Vdut vdd vdut 0

* FIREB stand-in: 1 ns source edges through a kit inverter (real edge and drive)
Vfire fire 0 pwl(0 0 {T} 0 {T+1n} {vdd} {T+5n} {vdd} {T+6n} 0
+ {2*T} 0 {2*T+1n} {vdd} {3*T} {vdd} {3*T+1n} 0)
Xdrv fire 0 0 vdd vdd in sky130_fd_sc_hd__inv_1

* IDLY from the real OTA bias chain: ifm_ota at zero input (inputs at vcm
* through 100 kOhm), OUT and IPED held at mid-ramp, IBIAS 2 nA from VDD
Vcm cm_s 0 {vcm}
Rcmp cm_s ota_inp 100k
Rcmn cm_s ota_inn 100k
IBIAS vdd ibias 2n
VFAST fast 0 {fast*vdd}
Vota_out ota_out 0 0.75
Vota_ped ota_ped 0 0.75
Xota vdd 0 ota_inp ota_inn ota_out ota_ped idly ibias fast ifm_ota

Xdut vdut 0 in out idly ifm_delay

* next stage: the integrator, whose reset switch gate OUT drives; VINT starts at VRST
Vrst vrst 0 {vrst}
Xint 0 vint vrst out ifm_integ
.ic v(vint)={vrst}

* gear: trapezoidal ringing would corrupt the sub-nA supply current
.option method=gear
.control
set num_threads=1
let tstop = 5*T
let tmax = T/5000
tran 1n $&tstop 0 $&tmax

* spike: IN falling to OUT rising
let t_s = 1.5*T
let rst_delay_s = -1
meas tran rst_delay_s trig v(in) val=$&vhalf fall=1 td=$&t_s targ v(out) val=$&vhalf rise=1 td=$&t_s
if rst_delay_s > 0
  let rst_delay_us = rst_delay_s*1e6
  echo "rst_delay_us = $&rst_delay_us"
else
  echo "error: OUT did not rise after IN fell"
end

* the runt must reach IN (low for about 5 ns) and OUT must rise on the real
* spike, else the runt check cannot run
let in_runt_s = -1
meas tran in_runt_s trig v(in) val=$&vhalf fall=1 targ v(in) val=$&vhalf rise=1
let t_a = 0.5*T
let t_b = 1.9*T
let out_runt_max_v = -1
meas tran out_runt_max_v max v(out) from=$&t_a to=$&t_b
if in_runt_s > 3e-9 and in_runt_s < 8e-9 and out_runt_max_v > -0.5 and rst_delay_s > 0
  let runt_ok = 0
  if out_runt_max_v < vhalf
    let runt_ok = 1
  end
  echo "runt_ok = $&runt_ok"
else
  echo "error: runt check cannot run (runt width $&in_runt_s s, spike delay $&rst_delay_s s)"
end

* refractory delay: IN rising to OUT falling
let t_r = 2.5*T
let tau_r_s = -1
meas tran tau_r_s trig v(in) val=$&vhalf rise=1 td=$&t_r targ v(out) val=$&vhalf fall=1 td=$&t_r
if tau_r_s > 0
  let tau_r_us = tau_r_s*1e6
  echo "tau_r_us = $&tau_r_us"
else
  echo "error: OUT did not fall after IN rose"
end

* idle supply current, one cycle long, after the spike has settled
let t_i0 = 4*T
let t_i1 = 5*T
let idle_a = -1e9
meas tran idle_a avg i(vdut) from=$&t_i0 to=$&t_i1
if idle_a > -1e-6
  let ibias_na = idle_a*1e9
  echo "ibias_na = $&ibias_na"
else
  echo "error: idle current not measured"
end
.endc
.end
