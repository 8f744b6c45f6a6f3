# Delay bench: idle supply current read as -140 nA

What failed: the delay bench read the cell's idle supply current as tens to
hundreds of nA, of either sign, while an operating point gave 10 pA.

Cause: trapezoidal integration rings on the current of a voltage source
that feeds capacitive nodes; sub-nA averages drown in it.

Fix: the bench runs with method=gear and averages over one idle clock
cycle; ibias_na now agrees with the operating point.
