# SUB mode: a record that starts above VTH

**What failed.** The first main run in SUB mode at tt, slow, scored 22.9 dB,
although every packet after the first millisecond measured 191.2-191.8 mV
and no decision was wrong. The same run in fast mode scored 69.1 dB.

**Cause.** The slow run's operating point leaves VINT at 1.79 V, so FIRE
stays high for the first five edges and the sink takes five packets before
VINT falls below VTH. None of those edges is a crossing, so the windows that
begin or end on them break the charge balance, and the fit spreads their
error over the whole record. The fast run starts with VINT near 0 V and has
no burst. The ideal SUB modulator started 4.5 packets above VTH shows the
same loss (23.2 dB slow and 22.5 dB fast with the burst's windows kept,
tests/test_reconstruct.py).

**Fix.** The SUB windows start at the first spike that follows a quiet
cycle, which is the first true crossing (recon/windows.py, first_crossing).
The processor can apply the same rule, because it sees the spikes on
consecutive edges. The slow run then scores 50.7 dB from the same main.dat.
In range a packet (about 0.2 V) is much larger than one cycle's charge
(at most 16 mV), so spikes on consecutive edges occur only at a start or in
an overload.
