# Delay: crowbar current through the slow ramp

What failed: with a plain long-channel first inverter (W 0.42 um, L 4 um)
on the delay node, each spike cost 8 pJ at ff_hot (slow mode), 2.7 nW at one
spike per 30 cycles, almost all of it crowbar while the node fell at
0.1 V/us. Starving that inverter moved the problem: its output then rose at
well under 1 V/us (held back by the gate-drain capacitance back onto the
delay node), and the second inverter drew up to 1 pC of crowbar.

Cause: any static inverter driven by a node ramping over microseconds
conducts through its whole switching region; a limited first stage only
hands the slow edge to the next one.

Fix: the first inverter's pull-down goes through a limiter biased from IDLY
(30-45 nA slow), and its trip point becomes the PMOS threshold at that
current. Feedback then snaps the delay node once the first inverter trips,
through devices enabled only in the direction that IN drives the node
(NMOS pair while IN is high, PMOS pair while IN is low), and OUT pulls the
first inverter's output low while IN is low. Ramp crowbar is now 0.03-0.06
nW slow at one spike per 30 cycles; the whole cell uses 0.55-1.3 pJ a spike.
