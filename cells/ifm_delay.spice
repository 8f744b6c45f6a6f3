* ifm_delay: refractory delay of the integrate-and-fire modulator.
* IN = FIREB (low for one clock cycle at a spike), OUT = RST (gate of the
* integrator's reset switch). IDLY: bias current sourced into this pin,
* I_u/10 = 0.2 nA (slow) or 2 nA (fast).
* IN falls: D charges from the starved pull-up and OUT rises once D passes the
*   first inverter's trip point (0.5-0.8 us slow, 50-70 ns fast): a shorter
*   runt on IN never reaches OUT (runt filter).
* IN rises: D falls with 10 x IDLY into C_d (about 19 fF); OUT falls tau_r
*   later (tau_r = C_d x swing / (10 IDLY), about 0.1 T in both modes).
* Static current beyond IDLY is leakage only: the pull-up bias runs only
* while IN is low.
.subckt ifm_delay VDD VSS IN OUT IDLY

* bias: IDLY into an NMOS diode; long L for weak inversion and matching
XMdiode IDLY IDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* edge current: ten repeated copies of the diode, 10 x IDLY (2 nA slow, 20 nA fast)
XMedge0 PD IDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMedge1 PD IDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMedge2 PD IDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMedge3 PD IDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMedge4 PD IDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMedge5 PD IDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMedge6 PD IDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMedge7 PD IDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMedge8 PD IDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMedge9 PD IDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* IN high: the edge current discharges D (starved pull-down; also cascodes PD)
XMpdsw D IN PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* IN low: the same edge current is steered into the PMOS diode (no static bias leg)
XMinvp INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinvn INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsteer PB INB PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpdiode PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* starved pull-up, 20 x the diode = 20 x edge current (40 nA slow): runt filter.
* Its switch sits at VDD so that no stored charge reaches D in a runt.
XMpusw PU IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpu D PB PU VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38

* first restoring inverter: its long NMOS gate is most of C_d (inverted while D
* is high, through the slow ramp). Trip point: PMOS current = limiter current,
* so tau_r tracks the PMOS threshold, not the supply.
XMr1p Y1 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr1n Y1 D NS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
* crowbar limiter, ~180 x IDLY (30-45 nA slow): bounds the crowbar current
* through the ramp, and slows Y1 so that a runt also dies here; low-Vt for
* that ratio on a small gate
XMr1lim NS IDLY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* snap of D once the first inverter trips, each enabled only in the direction
* that IN drives D, so it never fights the starved currents: D passes the
* crowbar region of both inverters in nanoseconds
XMsnapn D Y1 SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsnapnen SN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsnappen SP IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsnapp D Y1 SP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Y1 pulled low by OUT while IN is low: the limited first inverter would
* otherwise move Y1 slowly through the second inverter's crowbar region
XMkeep Y1 OUT KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeepen KN INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second restoring inverter: drives the reset switch gate (about 8 fF); L = 0.5
* keeps its off current at pA at ff_hot
XMr2p OUT Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr2n OUT Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire load
Cw_d D VSS 1f
Cw_y1 Y1 VSS 0.5f
Cw_out OUT VSS 2f
Cw_in IN VSS 2f
Cw_idly IDLY VSS 2f
Cw_pd PD VSS 1f
Cw_pb PB VSS 0.5f
Cw_pu PU VSS 0.3f
Cw_inb INB VSS 0.5f
Cw_ns NS VSS 0.3f
.ends ifm_delay
