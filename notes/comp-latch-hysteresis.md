# Comparator: NAND latch on the strong-arm outputs gave hysteresis

What failed: with the NAND SR latch driven straight from the strong-arm
outputs, a +-1 mV input never changed the decision: at tt the comparator
kept firing, at ff_hot it kept not firing.

Cause: a NAND input's capacitance depends on the latch state (the series
NMOS below it is on or off, and its Miller charge follows), so the two
outputs carried unequal loads that favoured the last decision by more than
a millivolt.

Fix: two inverters on each side between the strong-arm and the latch; both
outputs see the same load whatever the latch holds. The measured trip point
now moves by 0.1 uV between a run from below and a run from above.
