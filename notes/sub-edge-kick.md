# Sink: the source switches' edges kick the mirror's gate

**What failed.** The first sink, with its 22 copies switched at their
sources and no capacitor on the mirror's gates, delivered 37% of the
designed packet at tt in slow mode (1.59 pC against 4.3 pC). The gate node
ngate fell 52 mV when FIRE rose and took about 30 us to recover, so the sink
reached 90% of its current only after a third of the cycle. Smaller copies
(W 4 / L 1, W 2 / L 2) kicked ngate by 150 to 190 mV, not less.

**Cause.** Switching a weak-inversion copy at its source moves its source by
about 0.3 V (from where its current has fallen to the switches' leakage down
to VSS) and its drain by a similar amount. Both couple into ngate and, through
the cascodes, into ncas. These nodes are held only by the diode's gm at
I_u (59 nS in slow mode), so the recovery takes C/gm. When en falls, the
switches' channel charge also drives the sources below VSS for a moment,
which adds a burst of current after the cycle. The charge lost is set by the
swing and the overlap capacitance of all the copies together, so shrinking
the copies doesn't help much, because their gate capacitance shrinks with
them.

**Fix, partial.** 10 pF of MIM on ngate and 2.5 pF on ncas dilute the kick.
At tt in slow mode, the sink reaches 90% of its current within 1% of T
(scratch run, VINT held at 0.75 V). The loss is the same for every packet
spaced more than a few C/gm apart, so it acts as a gain of the packet. It is
still a corner-dependent error of the chain budget, and the sink does not
yet switch within a small fraction of T.

**Isolation switch.** Since the sink is cut from VINT while idle (see
sub-junction-leakage.md), its drains wait 0.13 V above their working level
instead of 0.24 V (tt), and ngate still drops 5.4 mV at the rising edge. In
the FIRE cycle the sink now removes 3.774 pC against 3.709 pC before, out of
the 4.251 pC that its static current gives (tt, slow, VINT current
integrated in a scratch copy of the sub bench). The old sink also drew a
tail of 0.122 pC in the 2% of T after FIRE fell, while its drains and sources
recharged from VINT. That charge now comes from the keeper, so the packet as
the bench measures it moved from 185.4 to 184.4 mV (tt, slow), 170.4 to
169.3 mV (tt, fast) and 150.9 to 150.3 mV (ss_cold, fast). The slope over the
first 5% of the cycle is now 78% (slow) and 54% (fast) of the cycle's
average, against 62% and 40%.

The sign of the kick follows where the drains wait. With the copies' sources
tied to VSS and the sink cut only at VINT, the drains wait near VSS and rise
at the edge, and the kick changes sign. The packet then overshoots, 236 mV at
tt, slow, and 224 mV at ss_cold, fast, with a first-5% slope of 159% and
187%. A keeper follower driven from ngate instead of ncas holds the drains
lower and gave 175 mV and 135% at ss_cold, fast (sub bench, schematic, all
three). A drain level close to the working one would cancel the two edges,
but it has to hold at every corner while the leakage it feeds changes with
temperature. What remains open is that, a larger capacitor, or a
compensating charge from the complementary enable.
