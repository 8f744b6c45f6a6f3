# Sink: leakage of the 22 copies' inner nodes

**What failed.** With FIRE low and SUB high, the first sink (copies W 20 / L 4,
low-Vt cascodes W 4 / L 1, one W 0.42 / L 1 switch a copy) drew 132 pA from
VINT at ff_hot, and 103 pA with SUB low. The limit is 10 pA. The second sink
(regular-Vt cascodes W 1 / L 1, copies W 8 / L 2, two stacked switches at
each copy's source) still drew 66.7 / 68.0 pA at ff_hot (sub bench,
schematic, slow / fast) and 49.9 pA with SUB low.

**Cause.** Two causes. First, ngspice's default gmin puts 1 pS across every
junction, which is about 1 pA a junction at 1 V. It is not in the silicon, so
the sub bench sets gmin to 0.1 pS, the least with which the operating point
converges at every corner. Second, the cascodes stay biased while the sink is
idle, so VINT feeds the junction leakage of every copy's drain and source
and the subthreshold current of its source switches. An operating point of
the second sink at ff_hot, VINT 0.95 V, splits the 62 pA that its cascodes
pass into about 20 pA of copy drain junctions, 20 pA of copy source
junctions, 4 pA of cascode source junctions and 16 pA through the switches.
The cascodes' own drains add 5 pA directly on VINT.

Turning the cascodes off through their gate is not enough on its own. With
their gates at VSS the inner nodes fall to VSS, the cascodes sit at V_GS = 0
and VINT still feeds 17 pA at ff_hot (operating point). Their gate charge must also
come back from ncas at every packet, and ncas takes it out of ngate's diode:
a try with a transmission gate from ncas and a keeper on the drains met the
limit (5.0 pA at ff_hot, slow) but the packet fell from 185 to 175 mV at tt,
slow, and from 224 to 204 mV at ff_hot, slow (sub bench, schematic).

**Fix.** A low-Vt switch (W 1 / L 0.5) on en now isolates the cascodes'
drains from VINT, and the cascodes' gate stays on ncas. While the sink is
idle, a weak follower from ncas (W 0.42 / L 8) behind a PMOS switch on en
feeds the copies' leakage from VDD. It holds the drains 65 mV (ff_hot), 130 mV
(tt) and 180 mV (ss_cold, fast) above ngate, so the isolation switch sits at
a V_GS of -0.29 to -0.62 V (operating points, VINT 0.95 V). Only that switch's
drain junction is left on VINT. The PMOS switch has L 1: at L 0.15 its off
current fed the drains while the sink ran, and the sink drew 44.50 nA from
VINT instead of 44.89 nA (sub bench, ff_hot, slow).

Sub bench, schematic, FIRE low and SUB high (leak_pa), SUB low (leak_off_pa)
and the static supply current:

| corner | leak_pa slow / fast | leak_off_pa | static_iu slow / fast | static_off_pa |
|---|---|---|---|---|
| tt | 0.096 / 0.096 pA | 0.29 pA | 1.068 / 1.069 | 9.0 pA |
| ss_cold | 0.095 / 0.095 pA | 0.10 pA | 1.038 / 1.055 | 5.9 pA |
| ff_hot | 0.232 / 0.230 pA | 10.0 pA | 1.185 / 1.093 | 61.1 pA |

Of leak_pa, 0.095 pA is gmin across the switch's drain junction. With SUB
low, ncas collapses, the drains fall to VSS and the isolation switch sits at
V_GS = 0, hence the 10 pA at ff_hot. No row covers that case yet. At ff_hot,
slow, the static current rose from 1.152 to 1.185 I_u and static_off_pa from
56.7 to 61.1 pA against the second sink.
