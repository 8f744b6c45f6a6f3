* ifm_comp: clocked comparator of the modulator.
* Strong-arm track-and-latch with an NMOS input pair: CLK low precharges the
* latch outputs to VDD (no static current), CLK rising decides. Two inverters
* a side and a NAND SR latch hold the decision for the whole cycle: FIRE high
* when INP > INN at the last rising CLK edge, FIREB its complement.
* Main use: INP = VINT (0.55..1.0 V, on C_int), INN = VTH (0.9 V).
* Junction areas: one finger, 0.29 um of diffusion each side
* (ad = as = 0.29 w, pd = ps = 2 (w + 0.29)).
* Sizes stay off the model bin edges (W 0.55/1/3, L 0.5/1/2/4/8 um), but for
* the tail stack (W 1, L 0.15), which the comp and main benches ran at tt,
* ss_cold and ff_hot; the pfet_01v8_hvt bin at W 0.42, L 0.5-0.6 fails the
* model check at ss.
.subckt ifm_comp VDD VSS INP INN CLK FIRE FIREB

* ---- strong-arm latch
* tail: clocked NMOS, W 1 / L 0.15, under an always-on device of the same
* size (the stack acts as L 0.3 and keeps the clock edge's coupling off the
* pair's sources). A fast tail decides in a few ns: a limiter that let the
* tail fall over tens of ns left the latch open long enough for ngspice to
* settle it in the wrong state in the modulator (notes/comp-slow-tail.md).
* Kickback lands on VTH, which the modulator decouples with 20 pF through
* 10 kOhm: the trip point moves 0.4 mV against 1 nF (notes/vth-decoupling.md).
XMlim tail VDD tsw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail tsw CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: 2 x 2.5 um, 11 mV um / sqrt(5 um2) = 4.9 mV offset sigma (the
* kit's own vth0 mismatch gives about 2 mV); no larger: its channel charge is
* half the energy of a decision
XMinp dp INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinn dn INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled inverters: above_b falls when INP > INN, below_b otherwise;
* NMOS a little long for matching, PMOS minimum (small precharged load)
XMna above_b below_b dp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb below_b above_b dn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpa above_b below_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpb below_b above_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* precharge of the outputs only: dp and dn charge through Mna and Mnb to
* VDD - Vtn, alike on both sides, which saves their share of the energy;
* minimum high-threshold PMOS for low leakage
XMra above_b CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrb below_b CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- output inverters: equal loads on above_b and below_b whatever the
* latch holds (a latch input there would load them by its state: hysteresis).
* The first inverter's threshold is low (long PMOS, short NMOS): in a slow
* decision both nodes fall together only to about 0.7 V, where neither side
* sets (near threshold the losing side's output stays below 10 mV)
XMi1a_p set above_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1a_n set above_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1b_p rset below_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1b_n rset below_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second inverters: minimum, they drive one NAND input each
XMi2a_p set_b set VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2a_n set_b set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2b_p rset_b rset VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2b_n rset_b rset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- NAND SR latch: FIRE = NAND(set_b, FIREB), FIREB = NAND(rset_b, FIRE).
* Both inputs low at once would leave FIREB high (no false reset); both high
* (precharge) holds. Minimum devices: the loads are one kit buffer and the
* refractory delay's input, and 100 ns are allowed
XMfp1 FIRE set_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfp2 FIRE FIREB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfn1 FIRE set_b fs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfn2 fs FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp1 FIREB rset_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp2 FIREB FIRE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbn1 FIREB rset_b bs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbn2 bs FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- estimated wire load
Cw_tail tail VSS 0.5f
Cw_dp dp VSS 0.5f
Cw_dn dn VSS 0.5f
Cw_a above_b VSS 1f
Cw_b below_b VSS 1f
Cw_clk CLK VSS 2f
Cw_set set VSS 0.5f
Cw_rset rset VSS 0.5f
Cw_setb set_b VSS 0.5f
Cw_rsetb rset_b VSS 0.5f
Cw_fire FIRE VSS 2f
Cw_fireb FIREB VSS 2f
.ends ifm_comp
