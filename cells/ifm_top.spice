* ifm_top: the appifm modulator, the five leaf blocks wired as in the
* architecture. Not a signed-off cell: decks .include it.
* SPIKE is FIRE through a kit buffer; it is high for one clock cycle from
* just after the rising CLK edge at which VINT was found above VTH. UNDER,
* likewise, for a rising CLK edge at which VINT was below VRST - 25 mV.
.subckt ifm_top VDD VSS INP INN CLK FAST SUB IBIAS VTH VRST SPIKE UNDER
* OTA: signal current and pedestal both into the integrating node VINT
Xota VDD VSS INP INN VINT VINT IDLY IBIAS FAST ifm_ota
* C_int and the reset switch to VRST
Xint VSS VINT VRST RST ifm_integ
* clocked comparator: VINT against VTH, decision held for the cycle
Xcmp VDD VSS VINT VTH CLK FIRE FIREB ifm_comp
* refractory delay: RST rises ~0.5 us (slow) after FIREB falls and falls
* tau_r after FIREB rises. With SUB high its input stays high, so RST stays low.
Xrel FIREB SUB VSS VSS VDD VDD RELB sky130_fd_sc_hd__or2_1
Xdly VDD VSS RELB RST IDLY ifm_delay
* charge-subtracting sink: Q_p off VINT in the FIRE cycle, SUB high only
Xsub VDD VSS VINT IBIAS FIRE SUB ifm_sub
* SPIKE buffer
Xbuf FIRE VSS VSS VDD VDD SPIKE sky130_fd_sc_hd__buf_2
* under-range comparator (R6): VRST against VINT, FIRE when VINT is below
* VRST by more than its built-in skew (about 25 mV) at a rising CLK edge
Xund VDD VSS VRST VINT CLK UFIRE UFIREB ifm_under
* UNDER buffer
Xubuf UFIRE VSS VSS VDD VDD UNDER sky130_fd_sc_hd__buf_2
* ---- estimated wire loads between the blocks
Cw_vint VINT VSS 30f
Cw_fire FIRE VSS 5f
Cw_fireb FIREB VSS 5f
Cw_relb RELB VSS 5f
Cw_sub SUB VSS 10f
Cw_rst RST VSS 10f
Cw_idly IDLY VSS 10f
Cw_spike SPIKE VSS 10f
Cw_vrst VRST VSS 10f
Cw_ufire UFIRE VSS 5f
Cw_ufireb UFIREB VSS 2f
Cw_under UNDER VSS 10f
.ends ifm_top
