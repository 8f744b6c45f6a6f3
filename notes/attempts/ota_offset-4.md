# ota_offset, attempt 4: cascoded PMOS copies

Change (cells/ifm_ota.spice): the two PMOS copies (XMpo for I+, XMpm for I-)
each get an lvt cascode (W 4 / L 1) with its gate on pu, the PMOS reference's
gate node, so both copies' drains sit at the same voltage, 0.35-0.55 V below
VDD, whatever OUT and nc do. The level-diode stack (XMnl) is gone; the I-
cascode drains straight into the NMOS turn-around's cascode diode. With the
systematic part gone, a Monte Carlo with one block's mismatch switched off at
a time (30 seeds, tt, slow mode) showed the lvt NMOS turn-around to be the
largest share of the sigma (2.1 mV2 of 4.5 mV2), so its mirror pair is now
regular-Vt (0.6 of lvt's mismatch), at 500 um2 (W 50 / L 10) to win back group
delay.

Result, schematic, the project's benches:
- ota_dc, tt, no mismatch: systematic offset +0.14 mV (slow) and +0.02 mV
  (fast), from -0.39 / -4.63 mV before (ss_cold +0.06 / -0.03, ff_hot
  +0.27 / +0.09 mV).
- ota_dc, tt, 30 seeds (`signoff sim ... ota_dc --corner tt --at fast=0,1
  --samples 30`): mean +1.10 mV, sigma 1.92 mV, |mean| + 3 sigma 6.86 mV
  (slow); mean +0.83 mV, sigma 1.76 mV, 6.10 mV (fast). Limit 8 mV: met.
- ota_dc at tt, ss_cold, ff_hot, both modes: gm within 1.5-3.6% over
  +-150 mV; at tt 2.57% / 2.16% over +-165 mV; gm0 10.60 / 101.4 nS at tt
  (5% lower than before: both copies now run at a lower drain voltage, a
  gain common to I+ and I-); HD3 -55.98 dBc worst of 30 seeds.
- ota_ac: tau_g 65.0-66.3 us (slow) and 11.9-12.3 us (fast) over the three
  corners (limits 150 / 15 us; before: 79.6-82.8 / 14.1-14.4 us).
- Current: the cascodes carry the copies' currents; no new branch.

Met on the schematic. The row judges the extracted OTA; not run on a layout.
