ota_dc: DC transfer of ifm_ota with OUT and IPED held at 0.75 V
* Differential input from a 100 kOhm source on each side around {vcm};
* IBIAS 2 nA drawn from VDD; IDLY into the delay cell, idle.
.param fast=0
VDD vdd 0 {vdd}
Vvid vdiff 0 0
Bsp inp_s 0 V = {vcm} + v(vdiff)/2
Bsn inn_s 0 V = {vcm} - v(vdiff)/2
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
* In the HSPICE-compatible mode that sign-off runs in, every sweep point is a
* whole operating point from the junction guesses. Their direct iteration
* never converges here and gmin stepping finds each point anyway; skipping it
* takes a run from 20 s to 8 s. reltol 1e-5 costs no more and steadies gm's
* finite differences (notes/short-bench-cost.md).
.options noopiter reltol=1e-5
.control
set num_threads=1
dc Vvid -0.3 0.3 0.002
set wr_singlescale
set wr_vecnames
let iout = i(vout)
let vid = v(vdiff)
wrdata ota_dc.dat vid iout
let ip = i(vped)
* each figure printed once, under one name and unit
meas dc iped_a find ip when v-sweep=0
let ipn = iped_a*1e9
echo "iped_na = $&ipn"
meas dc vtc find v(xdut.tc) when v-sweep=0
echo "vtail_c = $&vtc"
.endc
.end
