* ifm_integ: integrating capacitor and reset switch of the modulator.
* C_int from repeated MIM units (one instance a unit: each its own mismatch
* draw, no m= or mult), top plate (c0) on VINT, the met3 bottom plate (c1) on
* VSS so that its substrate parasitic is shorted. The count follows the ideal
* clocked IF's SER curve: add or remove XC lines; the unit is cu_w x cu_l.
* Now 16 units x 25 um x 25 um = 10,000 um2, about 20 pF (2.0 fF/um2;
* 17.8 to 22.3 pF over the cap corners).
.subckt ifm_integ VSS VINT VRST RST
.param cu_w=25 cu_l=25
XC01 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC02 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC03 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC04 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC05 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC06 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC07 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC08 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC09 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC10 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC11 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC12 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC13 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC14 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC15 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}
XC16 VINT VSS sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_l}

* reset switch, RST high = reset: 0.84 / 1.2 um (off the W 1 / L 1 model
* bin edges) gives 23 kOhm near VRST and 65 kOhm from 1.0 V at ss_cold (limit
* 100 kOhm; tau 0.5 us: VINT settles from 1.0 V to 1 mV in 4 us, within a
* cycle); off, its gate sits 0.55 V or more below both ends, so only the
* junctions leak (0.1 pA at ff_hot, limit 10 pA); its channel charge moves
* VINT by 0.1 to 0.2 mV when RST falls
XMsw VINT RST VRST VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.2 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- estimated wire load
Cw_vint VINT VSS 20f
Cw_vrst VRST VSS 5f
Cw_rst RST VSS 2f
.ends ifm_integ
