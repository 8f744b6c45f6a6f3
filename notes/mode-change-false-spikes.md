# mode_change: false spikes at reltol 1e-3

**What failed.** Run at reltol 1e-3 with ngspice's default trtol, to keep it
near 3 minutes, the mode_change bench at ff_hot (powered up fast, FAST then
falling) showed spikes at clock edges where VINT was 0.6-0.64 V, 0.26 V
below VTH: one a whole cycle high, one a 30 ns glitch, each resetting VINT,
so windows of 0.1-0.3 ms with no ramp. The post script failed on them. At
reltol 1e-4 with the default trtol the gross errors were gone, but RST still
fell right at a clock edge in two windows (no refractory delay).

**Cause.** The time step: the solver steps over the strong-arm latch's
regeneration, as notes/main-bench-decisions.md found for smaller errors.

**Fix.** trtol 1, as in the main bench. At reltol 1e-3 with trtol 1 every
window starts 6.7-8 us after its clock edge (tau_r), the window currents agree
with a reltol 1e-4, trtol 1 run within 0.05%, and the run takes about 3
minutes (540 cycles) against 7.5 at reltol 1e-4. The post script still fails
on a window without a ramp.

**Failed again.** In a CI run on the extracted OTA (ss_cold, powered up
slow, FAST rising), reltol 1e-3 with trtol 1 still fired once at 23.1 ms
with VINT at 0.86 V, 40 mV below VTH: a 17 ns spike and a 0.57 us reset
that cut a window short, so the post script failed (no ramp through its fit
band). **Fix:** reltol 1e-4 with trtol 1, the main bench's settings.
