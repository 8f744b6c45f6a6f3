# Delay: output inverter leaked 21 nA at ff_hot

What failed: the first ifm_delay schematic drew 21 nA idle at ff_hot in
slow mode, against 0.5 nA allowed beyond IDLY.

Cause: the second restoring inverter used L = 0.15 um devices; the off PMOS
(W 0.84 um) leaks nanoamperes at ff, 1.98 V, 70 C. A W 0.42 um, L 0.15 um
PMOS still leaks about 2 nA there; at L = 0.5 um it leaks about 3 pA.

Fix: every device that is off while idle has L >= 0.5 um. Idle current is
now 0.012-0.024 nA slow, 0.017-0.03 nA fast (delay bench, ibias_na).
