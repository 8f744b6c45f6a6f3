.subckt ifm_sub VDD VSS VINT IBIAS FIRE SUB

* ---- CONTROL
* kit cells: FIRE sees one and2 and one nor2 input
Xsubinv SUB VSS VSS VDD VDD subb sky130_fd_sc_hd__inv_1
Xenable FIRE SUB VSS VSS VDD VDD en sky130_fd_sc_hd__and2_1

* ---- REFERENCE UNIT
* one unit of the OTA's XMr1 on IBIAS: I_u/10 in both speeds
XMref ref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Its cascode has its gate on IBIAS too, because a cascode bias taken from
* the mirror would make a self-biased loop with a zero-current state. Low Vt
* and wide, so the unit's drain sits 0.15-0.2 V up, near XMr1's own drain.
XMrefcas pcas IBIAS ref VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- PMOS MIRROR 1:10
* header: the whole chain is off with SUB low
XMhead psrc subb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low Vt: the regular unit needs 0.92 V at ss_cold, fast, which leaves no
* room for the sink diode stack; 32 um2 a unit for matching
XMpdiode pgate pgate psrc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stacked diode: its gate biases the copies' cascodes, so each copy's drain
* sits at pgate. Regular Vt: a low-Vt cascode diode at ff_hot, slow, has
* 11 mV across it and no longer copies (+32% sink current)
XMpdiodecas pcas pcas pgate VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ten copies, one cascode each. mult scales the kit's mismatch with the
* count, as for ten drawn units.
XMpcopy pmid pgate psrc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10
XMpcas ncas pcas pmid VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10

* ---- SINK DIODE
* stacked diode on I_u: ncas biases the sink cascodes
XMndiodecas ncas ncas ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink unit: W/L 4 holds ngate at 0.45 V or less at ss_cold, fast, so VINT
* may fall to 0.58 V; 16 um2 for matching
XMndiode ngate ngate nsrc VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* always-on copy of a sink copy's source switches: equal drops
XMndsw nsrc VDD nsw VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMndswlow nsw VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ngate held low while hold is high: the sink copies stay off in the basic mode
XMngoff ngate hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The copies' edges kick ngate and ncas, which recover through I_u alone
* (30 us slow without these capacitors). The capacitors dilute the kick.
XCngate ngate VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=6 m=6
* Two of ngate's eight units sit on release, which rises one gate after
* XMngoff lets go. The step lifts ngate by about a fifth of VDD, near its
* level, so the first packet after SUB rises does not wait for I_u to charge
* 10 pF. Long devices: a kit inverter here leaked 20 pA with SUB low at
* ff_hot.
XMrelp release hold VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMreln release hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCkick ngate release sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=2 m=2
XCncas ncas VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=2 m=2

* ---- START
* hold is set while SUB is low and cleared only while FIRE is low, so a SUB
* edge inside a FIRE cycle leaves the sink off until that cycle ends. The
* clear gate takes FIRE itself rather than en, because en rises after subb
* falls on a slow SUB edge, and the glitch between them half cleared hold at
* ss_cold.
Xclear FIRE subb VSS VSS VDD VDD clear sky130_fd_sc_hd__nor2_1
XMholdset hold SUB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Keeper: once cleared, hold stays driven low through every FIRE cycle
* instead of resting on the leaker. Long, so the set switch overpowers it.
XMholdkeep hold release VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMholdclr hold clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* After a SUB edge inside a FIRE cycle, hold floats high on its capacitor
* until FIRE falls. A leaker on IBIAS (I_u/100, L as XMref) would pull it low
* in about 25 cycles in either speed, so with FIRE and SUB held high from the
* start it rests low and the sink runs. Its switch is on the hold side, so
* en's edges do not reach IBIAS through the leaker's gate.
XMleaken hold en leakmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMleak leakmid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XChold hold VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1

* ---- SINK
* 22 copies of the diode's unit, each cascoded to the diode's drain voltage
* and enabled at its source by two stacked switches
XMcas top ncas drain VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=22 m=22
XMsink drain ngate source VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=22 m=22
XMsw source en swmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=22 m=22
XMswlow swmid en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=22 m=22

* ---- ISOLATION FROM VINT
* While the sink is idle this switch cuts it from VINT, and the keeper feeds
* the copies' junction leakage from VDD. Low Vt, so that it conducts with
* VINT at 0.95 V at ss_cold.
XMtop VINT en top VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Keeper: a weak follower from ncas holds the drains just above their working
* level, so the switch sits at a negative V_GS and the drains swing little
* when the sink starts. L 1 on the PMOS switch: at L 0.15 its off current at
* ff_hot fed the running sink and took 0.9% off the current from VINT.
XMkeepsw keep en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep keep ncas drain VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- ESTIMATED WIRE LOAD
Cw_vint VINT VSS 20f
Cw_fire FIRE VSS 2f
Cw_sub SUB VSS 2f
Cw_ibias IBIAS VSS 5f
Cw_en en VSS 15f
Cw_subb subb VSS 5f
Cw_hold hold VSS 5f
Cw_release release VSS 5f
Cw_clear clear VSS 3f
Cw_leakmid leakmid VSS 1f
Cw_ngate ngate VSS 20f
Cw_ncas ncas VSS 15f
Cw_pgate pgate VSS 8f
Cw_pcas pcas VSS 8f
Cw_psrc psrc VSS 5f
Cw_top top VSS 10f
Cw_drain drain VSS 10f
Cw_keep keep VSS 1f
.ends ifm_sub
