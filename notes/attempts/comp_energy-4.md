# comp_energy, attempt 4: a smaller input pair

Row: comp_energy (<= 200 fJ a decision, every corner). Attempts 1 to 3 are
in comp_energy-1.md; the third left 205.5-218.6 fJ at ff_hot.

The input pair's channel charge is the largest part of a decision's energy
(notes/comp-energy.md). The main comparator's offset only moves the firing
threshold, which the tag's gain fit absorbs, so the pair went from
W 2 / L 2.5 to W 2 / L 1.25 (half the area, twice W/L). The under-range
comparator kept its own pair.

Comp bench on the schematic (`signoff sim signoff/appifm.toml comp`,
2026-12-25, one run a corner and speed):

| corner | energy slow / fast | delay +1 mV slow / fast | kickback slow |
|---|---|---|---|
| tt | 136.9 / 130.6 fJ | 2.69 / 2.78 ns | 368 uV |
| ss_cold | 107.6 / 102.8 fJ | 3.98 / 4.24 ns | 332 uV |
| ff_hot | 179.2 / 166.5 fJ | 1.95 / 1.99 ns | 413 uV |

Offset over 10 seeds at tt, slow: -7.8 to +2.6 mV, sigma 3.8 mV. So the
block met its row, about 8 fJ a removed um2 of pair.

In the modulator it did not hold. The main bench at tt, slow speed (one run
in each reset mode, extracted OTA) fired 1 of 999 decisions (basic) and 4
(SUB) with VINT 12.5-16.4 mV below VTH, so main_bad_decisions failed.
Each bad decision came on the third cycle of a ramp, after two clean
"below" decisions. The waveforms show the cause: across CLK's rise the
solver took one 1.3 ns step, in which dp and dn fell by about 1 V, and the
latch came out of that step with above_b below below_b although dn had
fallen further. A truncated rerun of the same deck to the 127th edge at
reltol 1e-5 decided every edge right, where reltol 1e-4 again gave three
bad decisions. The pair with twice the W/L regenerates faster than the main
bench's time-step control (reltol 1e-4, trtol 1) follows; the larger pair
regenerated slowly enough. The rerun at 1e-5 took 1.7 times as long (3.9
against 2.3 minutes), which the CI budget can't carry for 17 main runs.

Result: not taken. The pair is back at W 2 / L 2.5 and comp_energy stays
open at 218.7 fJ (ff_hot). What would close it: a bench-side bound on the
time step across each CLK edge (breakpoints a few hundred ps apart for the
first 3 ns) checked on every main run at every corner, or a drawn and
extracted comparator whose decision is slower for the same pair area.
