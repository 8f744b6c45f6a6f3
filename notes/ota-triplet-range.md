# OTA: equal-tail triplet with a two-diode composite missed gm, range and headroom

**What failed.** First cut of ifm_ota: equal tails (3 x I_u), outer pairs 11:1,
each input device a composite of the input transistor over two diodes
(D = 1 + n + n^2). ota_dc at tt, slow mode, schematic: gm(0) = 15.8 nS (aim
10 nS), gm within 6.2% over +-150 mV (limit 5%); at ss_cold in fast mode the
centre tail sat at 0.02 V and gm fell 23% off at +-150 mV.

**Cause.** n of the kit's lvt NMOS in deep weak inversion is about 1.2, not
1.4, so D came out near 3.6 and 2 n D U_T near 200 mV. The equal-tail triplet
keeps gm within 5% only out to x = V / (2 n D U_T) = 0.58 at its best K (11),
about +-120 mV here. The second diode cost a whole weak-inversion V_GS of tail
headroom, which fast mode's tenfold current took away at ss_cold.

**Fix.** A centre tail of 0.75 of the outer tails with K = 16 keeps the sum
0.75 tanh(x) + tanh(x - a) + tanh(x + a) flat within about 1.5% out to
x = 1.4 (numerical search over the centre weight and K, pure tanh model), so
one diode (D = 1 + n) is enough: 2 n D U_T is about 137 mV and the band reaches
about +-190 mV. Tails 0.45 / 0.6 / 0.6 I_u give gm(0) near 11 nS. ota_dc after
the fix: gm within 2.9% (tt), 3.0% (ss_cold), 3.9% (ff_hot) in slow mode and
2.4%, 2.3%, 1.8% in fast mode; HD3 -57 to -64 dBc; centre tail 0.25 V at
ss_cold, fast mode.

Also met on the way: the kit's FET models have no bin above L = 20.2 um
("could not find a valid modelname" at L = 50 um); long devices are drawn at
L <= 20 um.
