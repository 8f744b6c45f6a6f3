# OTA: fast-mode group delay above 15 us

**What failed.** ota_ac at tt, fast mode, schematic: tau_g = 18.7 us against
the 15 us budget (slow mode 110 us, within 150 us).

**Cause.** The PMOS summing mirrors at W/L = 2 sat in moderate inversion at
16.5 nA (fast mode), where the gate capacitance grows toward 2/3 Cox W L and
gm / I_D falls: the delay no longer scaled down tenfold with the bias.

**Fix.** Same areas at higher W/L: PMOS 80/10 (W/L 8), NMOS turn-around 100/10
(W/L 10). tau_g at tt: 82.8 us (slow), 14.25 us (fast). Doubling both areas
for less offset took tau_g to 182 us / 28 us, so the area stays.
