# Design review: findings and what shows each fixed

The findings R1..R8 of the plan's review (one round, by reading), with the
test or run that shows each fixed, or the reason it is still open. "Row"
means a row of signoff/appifm.toml or its included locked limits, run by
`signoff run signoff/appifm.toml` (every corner unless the row says
otherwise; schematic transistors until the OTA is drawn).

| # | finding | shown by | state |
|---|---|---|---|
| R1 | refractory delay 900 times too long | rows delay_tau_r_slow / delay_tau_r_fast (tau_r between 0.05 T and 0.15 T at tt, ss_cold, ff_hot), delay_bias_slow / delay_bias_fast; power rows from the main bench | shown at the three corners; the crossings (slow and cold, fast and hot at low supply) were run once outside CI in scratch decks and are not recorded as a bench: open |
| R2 | OTA tails and degeneration do not fit gm and headroom | rows ota_gm0_slow / ota_gm0_fast (gm at zero input, tt), ota_gm_flat and ota_hd3 at every corner, power rows | shown; the OTA's composite is one diode deep and its centre tail is 0.75 of the outer ones (notes/ota-triplet-range.md) |
| R3 | linear range shrinks at cold | row ota_gm_flat at ss_cold; row ota_gm_flat_165 (+-165 mV at tt) | shown on the schematic; on the extracted layout: open (not drawn yet) |
| R4 | OTA group delay not in the budget | rows ota_tau_g_slow / ota_tau_g_fast at every corner; the reconstruction shifts windows by the nominal tau_g (recon/design.py) | delay rows shown; the model's agreement goals are open (model not built) |
| R5 | encoder samples SPIKE on the edge that moves it | encoder bench with delayed spikes, flow hold and setup rows | open: the encoder is not built |
| R6 | negative over-range spoils the next word silently | overrange bench at ss_cold and ff_hot | open: the under-range comparator and the overrange bench are not built |
| R7 | near-threshold decision resets without a spike | row delay_runt (a 5 ns low runt on FIREB leaves RST low, both modes, every corner) | block level only; the runt bench (VINT stepped through VTH in 10 uV steps at ss_cold and ff_hot) is open |
| R8 | SER budget optimistic | docs/ideal-clocked-ser.md from `make curve` (test tests/test_curve.py holds it current); main prints spikes_per_period | shown: C_int = 20 pF from the curve |
