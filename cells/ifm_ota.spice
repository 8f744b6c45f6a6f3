* ifm_ota: weak-inversion multi-tanh triplet OTA with composite-transistor
* degeneration, the transconductor of appifm's gm-C integrator.
* Netlist frozen for layout.
*
* OUT   sources gm (INP - INN) into the integrating node (positive for INP > INN).
* IPED  sources the pedestal 1.1 I_u into the same node: the firing rate stays
*       above zero for inputs down to about -I_ped / gm.
* IDLY  sources 0.1 I_u into the refractory delay's bias diode.
* IBIAS sinks the 2 nA bench reference (drawn from VDD by the bench).
* FAST = 0: I_u = IBIAS (slow mode); FAST = VDD: I_u = 10 IBIAS (fast mode).
*
* Core: three NMOS pairs. Each input device is a composite unit (ifm_ota_cunit):
* the input transistor over a diode-connected transistor, both in weak
* inversion with the body at VSS, so I ~ exp(V_in / (n D U_T)) with D = 1 + n
* (about 2.2): an exact exponential, only slower, so every pair stays a tanh.
* Scaling a whole composite by K moves its pair by n D U_T ln K.
* Triplet: outer pairs K:1 and 1:K units with K = 16, tails I_to = 0.6 I_u;
* centre pair 2:2 units (ratio 1:1) with tail 0.75 I_to = 0.45 I_u. With
* x = V / (2 n D U_T), the sum 0.75 tanh(x) + tanh(x - a) + tanh(x + a),
* a = ln(K)/2, keeps gm within 2.3% out to |x| = 1.4 and within 5% out to
* |x| = 1.5, about +-200 mV at 27 C and +-185 mV at 0 C; equal tails (the
* textbook triplet) stay within 5% only to |x| = 0.5. gm(0) =
* (0.75 + 2 sech^2 a) I_to / (2 n D U_T) = 1.19 I_to / (2 n D U_T), about
* 10.5 nS at I_u = 2 nA.
* PMOS diodes sum the pairs' drains (I+ on sp, I- on sn). I+ is copied to OUT;
* I- is copied into a cascoded NMOS mirror and sunk from OUT. Both PMOS copies
* are cascoded (gates on pu), so their drains (qo, qm) sit at the same voltage
* whatever OUT and nc do; the NMOS cascode gives the output copy its diode's
* drain voltage. The weak-inversion DIBL error of each mirror is then a gain
* error common to I+ and I-, not a systematic offset.
*
* All devices in weak inversion in both modes.
.subckt ifm_ota VDD VSS INP INN OUT IPED IDLY IBIAS FAST

* ---- composite input units (repeated, never m=: each draws its own mismatch)
* centre pair: 2 units a side (0.22 nA a unit at zero input)
Xc_p1 sp INP tc VSS ifm_ota_cunit
Xc_p2 sp INP tc VSS ifm_ota_cunit
Xc_n1 sn INN tc VSS ifm_ota_cunit
Xc_n2 sn INN tc VSS ifm_ota_cunit
* outer pair a: K = 16 units on INP, 1 unit on INN (centred at -n D U_T ln K)
Xa_p1  sp INP ta VSS ifm_ota_cunit
Xa_p2  sp INP ta VSS ifm_ota_cunit
Xa_p3  sp INP ta VSS ifm_ota_cunit
Xa_p4  sp INP ta VSS ifm_ota_cunit
Xa_p5  sp INP ta VSS ifm_ota_cunit
Xa_p6  sp INP ta VSS ifm_ota_cunit
Xa_p7  sp INP ta VSS ifm_ota_cunit
Xa_p8  sp INP ta VSS ifm_ota_cunit
Xa_p9  sp INP ta VSS ifm_ota_cunit
Xa_p10 sp INP ta VSS ifm_ota_cunit
Xa_p11 sp INP ta VSS ifm_ota_cunit
Xa_p12 sp INP ta VSS ifm_ota_cunit
Xa_p13 sp INP ta VSS ifm_ota_cunit
Xa_p14 sp INP ta VSS ifm_ota_cunit
Xa_p15 sp INP ta VSS ifm_ota_cunit
Xa_p16 sp INP ta VSS ifm_ota_cunit
Xa_n1  sn INN ta VSS ifm_ota_cunit
* outer pair b: 1 unit on INP, K = 16 units on INN (centred at +n D U_T ln K)
Xb_p1  sp INP tb VSS ifm_ota_cunit
Xb_n1  sn INN tb VSS ifm_ota_cunit
Xb_n2  sn INN tb VSS ifm_ota_cunit
Xb_n3  sn INN tb VSS ifm_ota_cunit
Xb_n4  sn INN tb VSS ifm_ota_cunit
Xb_n5  sn INN tb VSS ifm_ota_cunit
Xb_n6  sn INN tb VSS ifm_ota_cunit
Xb_n7  sn INN tb VSS ifm_ota_cunit
Xb_n8  sn INN tb VSS ifm_ota_cunit
Xb_n9  sn INN tb VSS ifm_ota_cunit
Xb_n10 sn INN tb VSS ifm_ota_cunit
Xb_n11 sn INN tb VSS ifm_ota_cunit
Xb_n12 sn INN tb VSS ifm_ota_cunit
Xb_n13 sn INN tb VSS ifm_ota_cunit
Xb_n14 sn INN tb VSS ifm_ota_cunit
Xb_n15 sn INN tb VSS ifm_ota_cunit
Xb_n16 sn INN tb VSS ifm_ota_cunit

* ---- tails (copies of the 100 um reference at L = 20, IC < 0.01 at 12 nA).
* Outer tails 1,200 um2: their static currents, tanh(a) I_to = 0.88 I_to each,
* cancel at OUT, so 1% tail mismatch is about 1 mV of offset.
XMtc tc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=20 ad=13.05 as=13.05 pd=90.58 ps=90.58
XMta ta IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMtb tb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ---- summing mirrors: I_side = 1.65 nA (slow) / 16.5 nA (fast). W/L 8 keeps
* IC < 0.03 at 16.5 nA; 800 um2 trades offset (mirror error x I_side/gm =
* 0.16 V x error) against the pole C_gb/gm (group delay, R4)
XMpp sp sp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMpo qo sp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMpn sn sn VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMpm qm sn VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
* cascodes of the two copies, lvt, gates on pu (VDD less one PMOS unit's V_SG):
* the copies' drains sit 0.35-0.55 V below VDD, saturated, and OUT may rise to
* VDD - 0.5 V (1.1 V at ss_cold). Small (W/L 4): they add about 0.4 us of
* group delay in fast mode
XMco OUT pu qo VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcm nc pu qm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascoded NMOS turn-around of I-: the mirror pair is regular-Vt, whose
* mismatch is 0.6 of lvt's for the same area; 500 um2 at W/L 5 (IC < 0.01 at
* 16.5 nA): its gate is the slowest pole of the I- path, so no larger
* (group delay). Cascodes lvt and short, for headroom: OUT holds its current
* from 0.55 V to 1.1 V at ss_cold
XMnk nc nc nm VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMnm nm nm VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMoc OUT nc no VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMno no nm VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ---- bias: IBIAS into the reference diode. Slow: 10 + 90 um of width conduct
* (I_u = IBIAS on a 100 um copy); fast: the 90 um section is switched out (1:10).
XMr1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMr9 nr9 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58
* switch in the 90 um section's drain: on (gate at VDD) in slow mode only
XMsw IBIAS fastb nr9 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* FAST inverter: long channel, leaks pA only
XMfi_p fastb FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfi_n fastb FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* I_u into the PMOS reference diode, from which the sourced currents are copied
XMun pu IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
* PMOS reference: 10 identical units (W 4 / L 10, inside one model bin,
* W 3-5 um and L 8-20 um; 0.17 V or more below threshold at 2 nA a unit).
* The pedestal and IDLY are whole units of the same device: in weak inversion
* a width ratio across the model bins is no current ratio. 40 um2 a unit:
* about 2% current sigma for the single IDLY unit. I_u itself reads 7-14%
* above IBIAS here (XMun's drain sits 0.3-1.1 V above its diode's): a gain
* for the pedestal, tau_r that much short. pu also biases the output cascodes.
XMup0 pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup1 pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup2 pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup3 pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup4 pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup5 pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup6 pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup7 pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup8 pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup9 pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pedestal 1.1 I_u: 11 units; long channel against VINT's 0.3 V swing
XMped0 IPED pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMped1 IPED pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMped2 IPED pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMped3 IPED pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMped4 IPED pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMped5 IPED pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMped6 IPED pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMped7 IPED pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMped8 IPED pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMped9 IPED pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMped10 IPED pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* delay bias 0.1 I_u: 1 unit
XMdly IDLY pu VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- drawn (layout/ifm_ota.tcl): its wiring comes from extraction
.ends ifm_ota

* Composite input unit: input transistor over a diode, body at VSS:
* V_in = n (1 + n) U_T ln(I) + const. lvt at W/L = 20: deep weak inversion
* (IC < 0.01) up to 1.2 nA a unit; 20 um2 a device for about 2.5 mV sigma a
* unit pair before the triplet's averaging.
.subckt ifm_ota_cunit D G T VSS
XM1 D G x VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 x x T VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ifm_ota_cunit
