# OTA: the delay bias IDLY 12 times too strong

**What failed.** IDLY, the refractory delay's bias, came from a 0.42 um-wide
PMOS copy of the 4.2 um PMOS reference diode (both L 10), meant as I_u/10.
With the delay cell as its load it gave 2.43 nA at tt in slow mode (designed
0.2 nA), 4.1 nA at ss_cold and 18.8 nA in fast mode (designed 2 nA), so
tau_r in the modulator was about 1 us, not 10 us. The delay bench passed
because it fed the cell an ideal 0.2 nA.

**Cause.** In weak inversion the current follows the threshold, and the kit
models 0.42 um and 4.2 um widths in different bins (0.42-0.55 um and 3-5 um)
with different thresholds: a width ratio across bins is no current ratio.

**Fix.** The PMOS reference is 10 identical units (W 4 / L 10, one bin), the
pedestal 11 of the same units and IDLY 1 unit. Operating point of ifm_ota with
IDLY into the ifm_delay cell (IN held high through a kit inverter), against
the designed I_u/10: +10.5% / +9.2% at tt (slow / fast), +7.2% / +7.4% at
ss_cold, +13.6% / +10.7% at ff_hot. The pedestal reads the same +7..+13%
against 1.1 I_u: I_u itself is that much above IBIAS, since XMun's drain sits
0.3-1.1 V above its diode's. The delay, ota_dc and ota_ac benches now take
IDLY from the real chain and load it with the real cell. Delay bench, IDLY
from ifm_ota: tau_r 9.82 / 9.98 / 8.63 us (slow; tt / ss_cold / ff_hot) and
1.157 / 1.098 / 1.137 us (fast), runt filtered in all six runs, bias beyond
IDLY 0.012-0.028 nA. ifm_delay was not resized.
