# R8 curve: too few, evenly spaced phases could not choose C_int

What failed: the first ideal clocked IF curve (16 phases, 2 pi m / 16, mean of
the dB figures) moved by up to 6 dB in mean SER between neighbouring C_int
(38.1 dB at 22.5 pF between 42.7 and 44.0), so the choice of C_int within
10-20 pF followed noise.

Cause: two signal periods hold only about 4-5 degrees of freedom at the
reconstruction band, so the clock-quantization errors of one record do not
average out and the SER of one start phase ranges over about 10 dB. Even
phase steps of 2 pi / N shift the sine by 500 / N cycles, which repeats only
a few fractions of a clock cycle (16 distinct ones for N = 64), so the phase
sample was smaller than it looked.

Fix: 24 fixed phases in golden-ratio steps (each at its own fraction of a
cycle) and the mean taken as the SER of the mean error power; the table then
agrees within about 1 dB with 96 phases. A ripple of 1-3 dB between
neighbouring C_int remains at 96 phases and belongs to each C_int.
