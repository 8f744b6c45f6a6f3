# Model: C_int taken from the integrator alone

**What failed.** The first real-number model, at tt in slow mode (a model
bench run by hand on 2026-12-24 with the extracted OTA, before this fix),
gave an SER of 41.9 dB against 34.9 dB for the transistors (main at tt,
extracted OTA, the CI run of commit 11682a7), and fired 37 spikes in the
record where the modulator fired 36.
Its spike train ran ahead of the transistors' by about 3%.

**Cause.** The integ deck measured C_int on ifm_integ by itself: 20.26 pF.
In the modulator, VINT also carries the comparator's input pair, the
under-range comparator's input, the OTA's output drains and ifm_top's 30 fF
wire load. The slopes of VINT in main.dat came out 1.2-2% below
(I_ped + I_out) / 20.26 pF, at both ends of the input.

**Fix.** benches/integ.sp now loads VINT as ifm_top does: the OTA's OUT and
IPED, the comparator, the under-range comparator and the wire load, with
both clocks held low. It measures 20.53 pF at tt. With that figure, the
model gives 36.4 dB in slow mode and 36.4 dB in fast mode, against the
transistors' 34.9 and 36.7 dB (model and main at tt, the CI run of commit
9e6a379; model from the model, main with the extracted OTA). The spike trains match edge for edge after
the first spike, which is one edge early (the model starts from VRST).
