# Comparator: 245-325 fJ a decision against 200 fJ

What failed: the first working comparator (input pair 2 x 3 um, four
precharge switches, wider latch devices) drew 245 fJ a decision at tt,
about 325 fJ at ff_hot, from its supply and CLK pin (every decision
toggling FIRE).

Cause: most of it is the input pair's channel charge: at the end of a
decision the pair sits in triode with 0.9 V on its gates, and that charge
returns to VDD through the precharged nodes, about 15 fJ for each um2 of
pair area. Two remedies did not help: cutting the tail once the latch had
decided (the nodes have mostly discharged by then, and the hold keepers
finish the job), and a diode-connected tail (the latch no longer
regenerates fully and draws 10 nA).

Fix: input pair 2 x 2.5 um (4.9 mV sigma by 11 mV um; 1.6 mV over 16
seeds of the kit's mismatch at tt), no precharge on the pair's drains (they
charge through the latch to VDD - Vtn) and minimum latch and logic devices.
With the fast tail that replaced the L 6 um limiter (comp-slow-tail.md), the
comp bench gives 130-170 fJ at ss_cold and tt and 205-219 fJ at ff_hot
(1.98 V), with one spike in six cycles: the ff_hot figure is still over the
200 fJ budget, listed in signoff/pending.

A fourth attempt halved the pair again (W 2 / L 1.25): 179 fJ at ff_hot on
the comp bench, but the faster latch outran the main bench's time-step
control and fired up to 16 mV below VTH in the modulator, so it was not
taken (notes/attempts/comp_energy-4.md).
