# Sink: low-Vt PMOS cascodes let the 1:10 mirror read +32%

**What failed.** With low-Vt PMOS cascodes in the 1:10 mirror (W 4 / L 2), the
sink current at ff_hot in slow mode was 58 nA against 44 nA designed (+32%),
and the static current in SUB mode 1.45 I_u. At that current the packet on
the low C_int corner (17.8 pF) is 0.33 V, beyond the 0.30 V at which the end
of a packet reaches VRST - 10 mV.

**Cause.** At ff_hot a low-Vt PMOS of this size conducts about 0.15 nA at zero
V_GS, so at 0.2 nA the stacked cascode diode had 11 mV across it and the
mirror diode 35 mV. The diode then works below 4 U_T of V_DS while the copies'
cascodes, biased from it, left the copies at 82 mV: the copies sit further
into saturation than their diode, which is the error the cascodes were meant
to remove.

**Fix.** Regular-Vt cascodes (pfet_01v8, W 4 / L 2) keep a few hundred mV on the
cascode diode at every corner, so each copy's drain follows the diode's again.
The mirror units stay low-Vt because a regular unit needs 0.92 V at ss_cold in
fast mode, which leaves no room above the sink's diode stack. Sub bench
(schematic), VINT 0.6 V: 42.5 / 41.4 / 44.9 nA (slow; tt / ss_cold / ff_hot)
and 427 / 421 / 434 nA (fast), static 1.04-1.18 I_u.
