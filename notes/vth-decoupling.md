# VTH and VRST decoupled by 20 pF, not 1 nF

**What was wrong.** The benches held VTH and VRST with 1 nF through
10 kOhm, which a battery-free tag has no room for (0.5 mm2 of MIM).

**Check.** The comp bench with VTH on 20 pF (one C_int of MIM) through the
same 10 kOhm, against 1 nF (`signoff sim signoff/appifm.toml comp --at
cth=...`, schematic): trip point +0.16 against +0.56 mV (tt, slow),
-0.13 against +0.27 mV (ff_hot, fast), -0.14 against +0.25 mV (ss_cold,
fast). It moves by 0.4 mV, one step of the bench's fine ramp and under the
2 mV that would call for a kickback fix; kickback on INP stays 0.74 mV
peak to peak and decays within the cycle.

**Fix.** 20 pF in every bench (main, comp, runt, overrange, mode_change);
the comparator is unchanged.
