# Comparator: pfet_01v8_hvt at W 0.42 um, L 0.5-0.6 um stops ngspice at ss

What failed: the first ifm_comp schematic, with high-threshold PMOS of
W 0.42 um and L 0.5 um or 0.6 um, aborted every ss_cold run ("Fatal: Pclm
is not positive", "Dsub is negative" in phighvt_model.45 and .46).

Cause: the binned parameters of those two bins, interpolated at that W and
L with the ss offsets, go negative; tt and ff pass.

Fix: no pfet_01v8_hvt at W 0.42 um with L 0.5-0.6 um (0.35 um and 0.8 um
pass at every corner); sizes also stay off bin edges (W 0.55/1/3 um,
L 0.5/1/2/4/8 um), where the bin taken is a matter of rounding.
