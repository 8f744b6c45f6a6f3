# ota_offset, attempt 3: larger summing mirrors

Change: PMOS summing mirrors 1,600 um2 (W 160 / L 10) and NMOS turn-around
2,000 um2 (W 200 / L 10), twice the area, for about 1/sqrt(2) of the mirror
share of the mismatch sigma.
Result (ota_ac at tt): tau_g 182 us (slow) and 27.9 us (fast), over the
150 us / 15 us budget of R4. Reverted to 800 / 1,000 um2. Not met.
Next: cascode the PMOS copies or set the level from a replica of VINT's
mid-level rather than a diode stack, so that fast mode keeps the systematic
offset near zero.
