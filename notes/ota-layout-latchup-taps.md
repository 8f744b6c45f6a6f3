# ifm_ota layout: tails too far from a substrate tap

**What failed.** The first layout of the tails (30 um fingers, L = 20, one
p-tap ring around the row) gave 14 Magic DRC errors, LU.2: n-diffusion more
than 15 um from a p-tap. The middle of a 30 um finger lies 16 to 17 um from
the ring above and below it.

**Cause.** A ring around a row of tall fingers taps only the row's edges;
the long L = 20 channels put the ring's sides 10 um or more from each finger
too.

**Fix.** A tap strip (li on p+ or n+ tap, ring to ring) in the gap between
every pair of fingers in the tall rows (bias, tails, n-turn-around, PMOS
mirrors): no diffusion is then more than L/2 + 0.8 um from a tap
sideways. The strips' contacts stop 0.6 um short of the rings' own, which
first gave licon.2 spacing errors where the two contact arrays met.
