# OTA: systematic offset from the mirrors' drain voltages

**What failed.** With plain PMOS summing mirrors and an NMOS turn-around,
ota_dc at tt (schematic, no mismatch) showed +20 mV of input offset in slow
mode and +16 mV in fast mode.

**Cause.** In weak inversion the drain-induced barrier lowering of even a
20 um device moves its current by sigma_DIBL dV_DS / (n U_T), several % for a
few hundred mV. The I+ copy drove OUT (0.75 V) while the I- copy drove the
NMOS diode (0.35 V), and the NMOS copy at OUT saw 0.4 V more than its diode:
the two paths had different gains, and the OTA's large I_side / gm
(0.165 V) turns a few % of current into mV.

**Fix.** A cascoded NMOS turn-around (its output copy sees its diode's drain
voltage) and a level diode that lifts the PMOS I- copy's drain near the mean
VINT, so both PMOS copies see the same drain voltage. Result, ota_dc at tt:
-1.4 mV (slow), -5.6 mV (fast); the diode stack rises with the tenfold current
of fast mode, so the fast-mode level overshoots.

**Open.** The fast-mode systematic offset and the mismatch sigma (2.5 mV at
tt, slow mode, 30 seeds) leave the ota_offset row just missed
(|mean| + 3 sigma = 8.15 mV in slow mode). Recorded in signoff/pending.
