# Delay: pull-up mirror ratio spread 32x..116x over corners

What failed: a static PMOS bias leg of 0.2 nA mirrored to the 40 nA pull-up
through a ratio of W/L (diode L 16 um, copy L 0.5 um) gave 7 nA at ss_cold
and 26 nA at ff_hot instead of 40 nA.

Cause: long and short PMOS differ in threshold and DIBL, so a ratio made of
L does not hold across corners; 200:1 in one step was also large.

Fix: no static leg. While IN is low the ten edge-current copies are steered
into a PMOS diode (2 nA slow), which a 20:1 copy at the same L mirrors into
the pull-up: about 40 nA, and nothing flows while idle.
