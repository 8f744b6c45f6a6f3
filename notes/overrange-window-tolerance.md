# Overrange measurement: a window's tolerance in pedestal cycles judged right windows wrong

What failed: the first overload measurement (recon/overrange.py) called an
unmarked window wrong when P L + X missed the fitted threshold by more than
P T, one clock cycle of the pedestal alone. On the ideal clocked IF
(tests/cases/make_cases.py) a spike moved by one cycle after the overload
made two windows "wrong", although a one-cycle shift is within what the
clock itself does.

Cause: the integrand over a cycle is (P + sig) T, up to 0.32 V x T with the
100 mV sine on a 0.22 V pedestal, 1.45 P T. The clock places each crossing
within half a cycle, so a right window can miss by up to 0.73 P T, and a
window one cycle off by 1 to 1.45 P T; P T does not tell them apart, and
2 P T would pass windows two cycles off where the input is low.

Fix: the tolerance is one cycle of the input at the window's end,
(P + sig(b_i)) T, so a window is wrong when its end is off by more than one
cycle; a window whose net input at its end is not positive is wrong. Tests:
tests/test_overrange.py (errors of 0.5, 0.9, 1.1 and 1.5 cycles in both
orders; a spike moved by 2 cycles either way makes exactly two windows
wrong).
