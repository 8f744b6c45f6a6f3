# Delay: larger edge mirror halved the runt filter

What failed: with the IDLY diode and its ten copies enlarged (W 1 um or
L 8 um instead of W 0.42 um, L 4 um) to cut tau_r mismatch from about 11%
to 7% sigma, the reset delay fell from 0.5-0.8 us to 0.1-0.4 us slow.

Cause: when IN falls, the edge-current node (at 0 V while idle) is connected
to the PMOS diode node and takes its charge in a few nanoseconds; the 20:1
pull-up mirror copies that charge onto the delay node. A larger edge mirror
puts more capacitance on that node.

Fix: kept W 0.42 um, L 4 um. tau_r sigma stays about 1 us slow (20 fixed
seeds at tt: 8.9-12.4 us), within the 5-15 us row; a 5 ns runt still leaves
OUT at ground, and the first inverter's limited pull-down rejects runts too.
