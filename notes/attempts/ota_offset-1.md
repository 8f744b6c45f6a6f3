# ota_offset, attempt 1: cascoded NMOS turn-around with a level diode

Row: ota_offset (|mean| + 3 sigma of 30 seeds <= 8 mV), run on the schematic.
Change: the I- path's NMOS mirror cascoded, with a regular-threshold level
diode (W 2 / L 4) lifting the PMOS I- copy's drain, to cancel the
weak-inversion DIBL error between the two current paths.
Result (ota_dc at tt, no mismatch): systematic offset from +4.8 mV to
-3.3 mV (slow) and -7.4 mV (fast); the level overshot (nc at 0.95 V against
OUT at 0.75 V). Not met.
