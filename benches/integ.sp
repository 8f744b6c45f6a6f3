integ: capacitance at the integrating node VINT, with its real loads
* ifm_integ with the reset switch off (RST held low by a kit inverter, as
* the delay cell holds it between spikes; VRST at {vrst} through 10 kOhm
* with 20 pF), loaded as in ifm_top: the OTA's OUT and IPED (the OTA biased,
* inputs at {vcm} through 100 kOhm), the comparator's INP, the under-range
* comparator's INN (CLK held low by a kit inverter), the idle sink (SUB and
* FIRE low) and ifm_top's estimated
* wire load (Cw_vint, 30 fF). VINT is held near mid-ramp (0.75 V) through
* 10 MOhm. An AC current of 1 A into VINT gives Y = 1 / v(vint) = G + j w C,
* so C = Im(Y) / w at 1 kHz, conductances left out.
.param fast=0
VDD vdd 0 {vdd}
Vbias vbias 0 0.75
Rbias vbias vint 10meg
Iac 0 vint dc 0 ac 1
Vrs vrst_s 0 {vrst}
Rrs vrst_s vrst 10k
Crs vrst 0 20p
Vts vth_s 0 {vth}
Rts vth_s vth 10k
Cts vth 0 20p
Xrst vdd 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1
XDUT 0 vint vrst rst ifm_integ
* the OTA at zero input, its IDLY into the delay cell (idle)
Vcm cm_s 0 {vcm}
Rcmp cm_s inp 100k
Rcmn cm_s inn 100k
IBIAS vdd ibias 2n
VFAST fast 0 {fast*vdd}
Xota vdd 0 inp inn vint vint idly ibias fast ifm_ota
Xdin 0 0 0 vdd vdd dly_in sky130_fd_sc_hd__inv_1
Xdly vdd 0 dly_in dly_out idly ifm_delay
* the two comparators, CLK low
Xck vdd 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
Xcmp vdd 0 vint vth clk fire fireb ifm_comp
Xund vdd 0 vrst vint clk ufire ufireb ifm_under
Xsublo vdd 0 0 vdd vdd sublo sky130_fd_sc_hd__inv_1
Xsub vdd 0 vint ibias fire sublo ifm_sub
Cw_vint vint 0 30f
.control
set num_threads=1
ac lin 1 1k 1k
let y = 1/v(vint)
let cpf = imag(y)/(2*pi*1000)*1e12
echo "cint_pf = $&cpf"
.endc
.end
