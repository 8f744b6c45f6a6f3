# OTA: systematic offset from the mirrors' drain voltages

**What failed.** With plain PMOS summing mirrors and an NMOS turn-around,
ota_dc at tt (schematic, no mismatch) showed +20 mV of input offset in slow
mode and +16 mV in fast mode.

**Cause.** In weak inversion the drain-induced barrier lowering of even a
20 um device moves its current by sigma_DIBL dV_DS / (n U_T), several % for a
few hundred mV. The I+ copy drove OUT (0.75 V) while the I- copy drove the
NMOS diode (0.35 V), and the NMOS copy at OUT saw 0.4 V more than its diode:
the two paths had different gains, and the OTA's large I_side / gm
(0.16 V) turns a few % of current into mV.

**First fix (attempts 1-3).** A cascoded NMOS turn-around and a level-diode
stack that lifted the I- copy's drain near the mean VINT: -1.4 mV (slow),
-5.6 mV (fast), since the stack rose with fast mode's tenfold current; with
mismatch the row missed (8.15 / 11.9 mV).

**Fix (attempt 4).** Both PMOS copies cascoded from pu, so their drains sit at
the same voltage whatever OUT and the diode stack do; the NMOS turn-around's
mirror pair regular-Vt for less mismatch. Systematic offset +0.14 / +0.02 mV
at tt (slow / fast), within 0.3 mV at every corner; 30 seeds at tt:
|mean| + 3 sigma 6.86 / 6.10 mV (limit 8). notes/attempts/ota_offset-4.md
has the runs.
