# mode_change: records that ended before the current settled

**What failed.** The first mode_change records (20 ms slow then 4 ms fast;
then 14 ms slow then 8 ms fast) gave no figure at ss_cold and ff_hot: after
FAST rose, the last three windows still differed by 0.7%, and in one run the
slow segment held only two windows.

**Cause.** After FAST rises the OTA's current has a slow tail: the bias net
(about 7,300 um2 of gate on the IBIAS node, driven by the 2 nA reference on
a 10 um diode) settles with a time constant of 0.4 ms (ss_cold) to 0.85 ms
(ff_hot), so 1% comes 3.4-3.8 ms after the edge and 0.3% about 2 ms later.
At power-up VINT may start from 0 V, depending on whether RST pulses while
the supply ramps: the first spike then comes 7.5 ms in, in slow mode.

**Fix.** Records of 200 slow cycles then 600 fast cycles (slow first) and
400 fast then 140 slow (fast first); the post script fails when a segment's
last three windows disagree by more than 0.3%, so a short record can't pass.

**Not taken.** A 1:10 current gain ahead of the IBIAS node's large gates
(IBIAS into one small NMOS unit, 1 or 10 copies into a PMOS mirror feeding a
100 um main diode) settled the pedestal current within 1% in 0.19-0.20 ms
instead of 3.1-3.7 ms (OTA alone, FAST stepped), but three mirror stages at
unequal drain voltages put I_u 8-35% above its design value (gm0 at tt would
leave its 8.5-11.5 nS row); the rows pass without it.
