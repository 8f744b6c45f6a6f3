# Main bench: solver settings, run time and record precision

**What failed.** (1) At ngspice's default reltol (1e-3) and at 3e-4, the whole
modulator fired in cycles where VINT was tens of mV below VTH, and showed
spurious FIRE pulses of 10 ns at clock edges (also with trapezoidal
integration, a slower clock edge or a smaller first step). (2) The post
script refused main.dat: "time not increasing at data row 36661".
(3) A run of the main bench takes about 6 minutes on one thread, not the
3 minutes aimed at.

**Cause.** (1) Partly the comparator's old slow tail (comp-slow-tail.md);
with the fast tail, reltol = 1e-4 with gear integration gave clean runs of
100 ms, and 3e-4 still did not. (2) wrdata writes 8 significant digits by
default, so two time points 0.1 ns apart near 10 ms print alike. (3) About
170 time points a clock cycle at reltol = 1e-4: each edge resolves the
strong-arm latch, the SR latch, the kit buffers and the delay's snap stage.

**Fix.** (1) The main bench sets reltol = 1e-4 and method = gear, and since
then trtol = 1 as well: at the default trtol some decisions still followed
the solver's time grid rather than the input (main-bench-decisions.md); the
post script now counts them (bad_decisions, held at 0). (2) `set numdgt=15` before wrdata.
(3) Open: listed in signoff/pending; tstep, tmax, KLU and looser absolute
tolerances changed the run time by less than 30% or broke decisions. With
trtol = 1 a run takes 7.8 minutes at tt, slow mode.

**Since the OTA is drawn.** With the extracted OTA (its dummies and 574
wiring capacitors) a run at tt, slow mode, takes about 16 minutes alone
(5 ms of record took 46.9 s against 43.7 s with the schematic OTA; a longer
tmax saved 2%, KLU lost 8%). reltol 1e-3 with trtol 1 took 9.5 minutes but
made 3 wrong decisions and spread tau_r over 7.8-9.6 us at tt: not taken.
The bench's time limit is 30 minutes; CI runs the 11 main runs in two rounds.
