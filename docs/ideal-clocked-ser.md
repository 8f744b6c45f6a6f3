# Ideal clocked IF: SER against spikes a period (R8)

From the ideal clocked integrate-and-fire model (recon.if_clocked), not from
transistors: clock quantization only, with this architecture's dead time
(one cycle plus tau_r). Slow mode: T = 100 us, tau_r = 9 us, 20 Hz sine of 0.1 V on a 0.22 V pedestal,
theta = C_int x 0.3 V / 10 nS, 24 fixed start phases; scored as main_post scores (edges only, mid-bin,
gain and offset fit, central period of two, band 21 Hz). Made by
`python scripts/ideal_clocked_ser.py`. Mean: the SER of the mean error power over the phases.

| C_int (pF) | theta (uV s) | spikes a period, mean (range) | SER mean (dB) | SER worst phase (dB) |
|---:|---:|---:|---:|---:|
| 5 | 150 | 58.9 (58-59) | 37.3 | 33.4 |
| 7.5 | 225 | 41.7 (41-42) | 38.4 | 33.1 |
| 10 | 300 | 32.6 (32-33) | 40.1 | 36.8 |
| 12.5 | 375 | 26.5 (26-27) | 37.8 | 32.6 |
| 15 | 450 | 22.3 (22-23) | 39.2 | 33.6 |
| 17.5 | 525 | 19.5 (19-20) | 40.5 | 36.0 |
| 20 | 600 | 17.2 (17-18) | 40.8 | 36.1 |
| 22.5 | 675 | 15.6 (15-16) | 39.9 | 36.5 |
| 25 | 750 | 14.0 (14-14) | 41.0 | 36.4 |
| 27.5 | 825 | 12.7 (12-13) | 41.0 | 34.3 |
| 30 | 900 | 11.7 (11-12) | 41.6 | 37.8 |

Over 5-30 pF the mean gains about 1.7 dB for each halving of the spikes a period, about half the 3 dB of the budget, with a ripple of 1-3 dB from one C_int to the next; the ripple stays when 96 phases replace the 24, so it belongs to each C_int, not to the phase sample. Every C_int here clears the 29 dB row on the ideal model by at least 3.6 dB at the worst phase, which is what is left for the transistors' own errors.

The curve points to C_int = 20 pF (about 17 spikes a period): within 10-20 pF it has the best mean, 40.8 dB, and a worst phase of 36.1 dB, against a mean of 37.8 dB at 12.5 pF; the fewest spikes also keep the overshoot above VTH smallest (I T / C_int = 3.2 nA x 100 us / 20 pF = 16 mV, within the 30 mV budget, which 10 pF would exceed).
