ota_ac: group delay of ifm_ota at the signal frequency
* OUT and IPED held at 0.75 V (the integrating node's mid-ramp level); the
* differential input comes through 100 kOhm on each side around {vcm}.
* tau_g = -phase(i_out) / (2 pi f) at f = 20 Hz (slow) or 200 Hz (fast): the
* lag that the gain-and-offset fit can't remove (design review R4).
.param fast=0
.param fsig={20 + 180*fast}
VDD vdd 0 {vdd}
Vsp inp_s 0 dc {vcm} ac 0.5
Vsn inn_s 0 dc {vcm} ac 0.5 180
Rsp inp_s inp 100k
Rsn inn_s inn 100k
IBIAS vdd ibias 2n
VFAST fast 0 {fast*vdd}
Vout out 0 0.75
Vped iped 0 0.75
* IDLY load: the delay cell itself, idle (IN = FIREB held high by a kit inverter)
Xdin 0 0 0 vdd vdd dly_in sky130_fd_sc_hd__inv_1
Xdly vdd 0 dly_in dly_out idly ifm_delay
XDUT vdd 0 inp inn out iped idly ibias fast ifm_ota
.control
set num_threads=1
ac lin 3 2 200
let ph = cph(i(vout))
let im = mag(i(vout))
meas ac phase_rad find ph at=20
meas ac phase_rad_f find ph at=200
meas ac gm_s find im at=20
meas ac gm_s_f find im at=200
if v(fast)[0] > 0.9
  let tg = -phase_rad_f/(2*pi*200)*1e6
  let gma = gm_s_f*1e9
else
  let tg = -phase_rad/(2*pi*20)*1e6
  let gma = gm_s*1e9
end
echo "tau_g_us = $&tg"
echo "gm_ac_ns = $&gma"
.endc
.end
