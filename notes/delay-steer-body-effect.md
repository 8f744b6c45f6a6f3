# Delay: PMOS steering switch stayed off at ss_cold

What failed: at ss_cold the reset delay grew to 4 us in both modes and
tau_r fell to 0.4 us in fast mode.

Cause: the switch that steers the edge current into the PMOS diode during a
spike was a PMOS with its source on the diode node (about 0.9 V) and its
body on VDD. Body effect raised its threshold above its 0.9 V gate drive at
ss, 1.62 V, 0 C, so the pull-up mirror never turned on and the edge-current
node sat at 0 V, dumping charge onto the delay node when IN rose.

Fix: an NMOS steering switch driven by IN inverted (a small inverter inside
the cell). It passes the diode node at every corner.
