* ifm_under: under-range comparator of the modulator (R6).
* The ifm_comp topology (NMOS-input strong-arm track-and-latch, no static
* current, NAND SR latch holding the decision for the cycle) with a skewed
* input pair: FIRE high when INP > INN + skew at the last rising CLK edge,
* FIREB its complement. The skew comes from a 1:2 current ratio of repeated
* identical units, INN's side the stronger: about n U_T ln 2 = 21-27 mV over
* 0-70 C in weak inversion; the under bench finds -23.6 mV at ss_cold,
* -27.2 mV at tt and -32.6 mV at ff_hot (VINT - VRST), where the pair nears
* moderate inversion; over 10 mismatch seeds at tt -26.4 mV mean, 1.8 mV sigma.
* Use: INP = VRST (0.6 V), INN = VINT; FIRE when VINT < VRST - skew.
* At 0.6 V on the gates the pair works in weak to moderate inversion (the
* tail node falls to about 0 V), hence units of W/L about 1.
* Junction areas: one finger, 0.29 um of diffusion each side
* (ad = as = 0.29 w, pd = ps = 2 (w + 0.29)). Sizes stay off the model bin
* edges (W 0.55/1/3, L 0.5/1/2/4/8 um), but for the tail stack (W 1, L 0.15),
* as in ifm_comp.
.subckt ifm_under VDD VSS INP INN CLK FIRE FIREB

* ---- strong-arm latch
* tail: clocked W 1 / L 0.15 under an always-on device of the same size, as in
* ifm_comp: the tail node falls within a few ns, the decision is set by the
* pair alone
XMlim tail VDD tsw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail tsw CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: unit W 1.5 / L 1.5 um. INP side 2 units and 2 dummies (gate on
* VSS: the same drain capacitance on dp as on dn, so the skew is the current
* ratio alone), INN side 4 units. Offset sigma 11 mV um x
* sqrt(1/4.5 + 1/9) um^-1 = 6.4 mV by the design rule, so 25 mV is about
* 4 sigma. Smaller units (W 1.2 / L 1.2) saved 15% of the energy but moved
* the skew to -36 mV at ff_hot
XMinp1 dp INP tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMinp2 dp INP tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdum1 dp VSS tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdum2 dp VSS tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMinn1 dn INN tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMinn2 dn INN tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMinn3 dn INN tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMinn4 dn INN tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* cross-coupled inverters: above_b falls when INP wins, below_b otherwise;
* NMOS a little long for matching, PMOS minimum (small precharged load)
XMna above_b below_b dp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb below_b above_b dn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpa above_b below_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpb below_b above_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* precharge of the outputs only (dp, dn charge through Mna, Mnb to VDD - Vtn);
* minimum high-threshold PMOS for low leakage
XMra above_b CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrb below_b CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- output inverters: equal loads on above_b and below_b; the first
* inverter's threshold is low (long PMOS, short NMOS), so that a slow common
* fall of both nodes sets neither side
XMi1a_p set above_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1a_n set above_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1b_p rset below_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1b_n rset below_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second inverters: minimum, one NAND input each
XMi2a_p set_b set VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2a_n set_b set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2b_p rset_b rset VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2b_n rset_b rset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- NAND SR latch: FIRE = NAND(set_b, FIREB), FIREB = NAND(rset_b, FIRE);
* minimum devices: FIRE drives one kit buffer
XMfp1 FIRE set_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfp2 FIRE FIREB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfn1 FIRE set_b fs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfn2 fs FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp1 FIREB rset_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp2 FIREB FIRE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbn1 FIREB rset_b bs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbn2 bs FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- estimated wire load
Cw_tail tail VSS 1f
Cw_dp dp VSS 1f
Cw_dn dn VSS 1f
Cw_a above_b VSS 1f
Cw_b below_b VSS 1f
Cw_clk CLK VSS 2f
Cw_set set VSS 0.5f
Cw_rset rset VSS 0.5f
Cw_setb set_b VSS 0.5f
Cw_rsetb rset_b VSS 0.5f
Cw_fire FIRE VSS 2f
Cw_fireb FIREB VSS 1f
.ends ifm_under
