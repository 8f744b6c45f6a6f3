# Ideal IF: crossing search failed for a constant input

What failed: if_unclocked and if_clocked raised "f(a) and f(b) must have
different signs" from the root search when the input was a constant.

Cause: the crossing was bracketed in [s, s + theta / x_min]; for a constant
input the crossing lies exactly on the upper end, and rounding put the
integral there a hair below theta.

Fix: the upper end is s + 1.01 theta / x_min, past the crossing for every
input that stays above x_min; tests/test_ideal.py holds the constant cases.
