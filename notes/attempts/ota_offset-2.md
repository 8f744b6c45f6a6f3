# ota_offset, attempt 2: lvt level diode

Change: the level diode as lvt (W 2 / L 4), so nc sits near 0.8 V at tt in
slow mode.
Result (ota_dc at tt): systematic -1.4 mV (slow), -5.6 mV (fast), since the
three-diode stack rises by about n U_T ln 10 a diode at fast mode's tenfold
current. 30 seeds at tt, slow mode: sigma 2.5 mV, |mean| + 3 sigma 8.15 mV;
signoff run, fast mode: 11.9 mV. Not met.
