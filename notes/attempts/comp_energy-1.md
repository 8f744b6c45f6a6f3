# comp_energy, attempts recorded so far

Row: comp_energy (<= 200 fJ a decision, every corner).
1. First working comparator (pair 2 x 3 um, four precharge switches):
   245 fJ at tt, about 325 fJ at ff_hot. Not met.
2. Pair 2 x 2.5 um, output-only precharge, minimum latch devices, slow
   limiter tail: 141-187 fJ at ss_cold and tt, 232-247 fJ at ff_hot. Not met
   at ff_hot. Cutting the tail after the decision and a diode-connected tail
   did not lower it (notes/comp-energy.md).
3. Fast tail (W 1 / L 0.15 stack), needed by the modulator
   (notes/comp-slow-tail.md): 130-170 fJ at ss_cold and tt, 205.5-218.6 fJ at
   ff_hot. Not met at ff_hot.
