# Short benches that cost like long ones

**What failed.** In the CI run of a10bdfb the short benches took far more
than their records need: ota_dc 20 s a run (66 runs, 22 core-minutes), sub
95 s a run (26 runs, 41 core-minutes), and the model bench 3.2 minutes a
run, most of it in those two decks, which it runs again for its parameters
(8 runs, 25 core-minutes; the planted integrator fault runs it 6 times more,
2 at a time, and held the faults stage for 9 minutes).

**Causes.**
- ota_dc: signoff runs ngspice in its HSPICE-compatible mode
  (`ngbehavior=hsa` in the .spiceinit that it writes). In that mode a `dc`
  sweep solves each point as a fresh operating point, from the junction
  guesses, instead of starting from the point before. For this
  weak-inversion OTA the direct iteration from those guesses never
  converges, so each of the 301 points runs its iteration limit and then
  gmin stepping. The same deck without that mode took 1.4 s.
- sub: a step limit of T/2000 over a 16-cycle record (32,000 points at
  least), kept from the first cut of the bench, whose record was 4 cycles.

**Fix.**
- ota_dc: `.options noopiter reltol=1e-5`, so each point goes to gmin
  stepping at once: 8-11 s a run alone, 11 s with eight at once. reltol
  1e-5 cost no more and steadies gm's finite differences: at tt, slow,
  gm_flat came out 2.5845% (the deck before), 2.5820% (noopiter alone),
  2.5815% (this deck) and 2.5822% (reltol 1e-5 without noopiter), so the
  old figure's last digits were solver noise. Over 30 seeds at tt, slow,
  schematic: offset 7.3572 mV before and after, HD3 -57.347 against
  -57.351 dBc. At the four crossings (`make crossings`) gm_dev165 at
  x_ff_highrc moved from 4.458 to 4.469% with noopiter alone.
- sub: step limit T/200. At tt in both speeds every figure agreed with
  T/2000 within 0.002 mV or 0.03% (dvp 184.357 / 184.355 mV slow,
  169.246 / 169.245 mV fast; dvp_idle11 186.473 both; the ten mismatch
  seeds' worst vint_end 103.307 against 103.308 mV), and a run took 19.5 s
  against 129.5 s alone.
- The model bench at tt, slow speed, then took 2.1 minutes alone with the
  same figures (SER 34.9081 and 42.9068 dB, three-tone gain 17.2714 dB).

Read with notes/main-bench-cost.md: the main runs' cost is their clock
edges, which these changes do not touch. The first 4 ms of the main deck at
tt took 55.0 and 55.9 s of analysis in that mode and 39.5 and 46.0 s
without it (two runs at once each time; 54,477 and 55,405 iterations), so
the mode also costs the transient runs time an iteration. Signoff sets the
mode and the kit's models are written for it, so it stays.
