# Design review: findings and what shows each fixed

The findings of the plan's review (R1..R8), of the review of the first whole
modulator (F1..F4) and of the plan for the limit cases and the drawn OTA
(G1..G5), each with the test or run that shows it fixed, or the reason it is
still open. "Row" means a row of signoff/appifm.toml (kind models, with its
included locked limits) or of signoff/ifm_ota.toml (kind analog, the drawn
OTA), run by `make test` in CI at tt, ss_cold and ff_hot unless the row says
otherwise. Since the OTA is drawn, every modulator row simulates its extracted
netlist (capacitance only) beside the schematics of the other blocks. "CI run"
names the run recorded in the README.

| # | finding | shown by | state |
|---|---|---|---|
| R1 | refractory delay 900 times too long | rows delay_tau_r_slow / _fast (the delay bench, biased from the real OTA chain since F2) and main_tau_r_min/max_slow / _fast (the delay measured in the modulator, FIRE falling to RST falling, every spike of the record); delay_bias_slow / _fast; power rows | shown at the three corners (CI run) and at the four crossings (docs/crossings.md: tau_r 8.58-9.95 us slow, 1.07-1.13 us fast, from `make crossings`, outside CI) |
| R2 | OTA tails and degeneration do not fit gm and headroom | rows ota_gm0_slow / _fast, ota_gm_flat, ota_hd3, power rows | shown on the extracted OTA (CI run) |
| R3 | linear range shrinks at cold | ota_gm_flat at ss_cold in both configurations; ota_gm_flat_165 at tt | shown on the extracted OTA: 2.56% (slow) and 2.01% (fast) at ss_cold over +-150 mV, from `signoff run signoff/ifm_ota.toml` (2026-12-24, extracted) and the CI run |
| R4 | OTA group delay not in the budget | rows ota_tau_g_slow / _fast at every corner; the reconstruction shifts windows by the nominal tau_g (recon/design.py: 71 us / 13 us, ota_ac at tt on the extracted OTA) | delay rows shown (CI run); the model (model/ifm_model.sv) lags the OTA's current by the tau_g that ota_ac measures at each corner, and its SER agrees with the transistors' at tt in both modes (goals model_agreement_slow_db and _fast_db, CI run) |
| R5 | encoder samples SPIKE on the edge that moves it | rtl/ifm_encoder.sv samples SPIKE and UNDER on the falling edge; the encoder bench (rtl/ifm_encoder_tb.sv, row encoder_bench) drives them 1 to 100 ns after the modulator's edge (seeded) and clocks the encoder 40 ns late, checking every word against the model's decisions; fault encoder_rising_edge_sampling (the same RTL sampling on the rising edge) is caught by encoder_bench; flow rows encoder_setup_slow / _fast and encoder_hold_slow / _fast with spike and under arriving 1-100 ns after the edge | shown (CI run) |
| R6 | negative over-range spoils the next word silently | the under-range comparator cells/ifm_under.spice (skew -23.6 to -32.6 mV over the corners, row under_skew; 10 seeds, row under_skew_mismatch); bench overrange at ss_cold and ff_hot, both modes: rows overrange_under_missed and overrange_unmarked_wrong held at 0 (with overrange_under_false and overrange_bad_decisions), with recovery_cycles printed; main prints false_under, row main_false_under | shown (CI run); the encoder puts the marker word 1 before the word that closes a window that saw UNDER, and the encoder bench drives an overload of -0.4 V for 5,000 cycles through the model and checks the marker (row encoder_bench) |
| R7 | near-threshold decision resets without a spike | bench runt at ss_cold and ff_hot, both modes: 26 single edges bisecting the whole path's trip point (overdrives from about 2 mV down to 60 pV), rows runt_resets_without_spike, runt_spikes_without_reset (both 0) and runt_bracketed; margins printed (deepest FIREB dip with no spike up to 1.67 V, delay node at most 0.19 V against its first inverter's 0.73-1.98 V trip); row delay_runt at block level; fault delay_pullup_gate_on_vss is caught by runt_resets_without_spike | shown (CI run, and at the four crossings in docs/crossings.md) |
| R8 | SER budget optimistic | docs/ideal-clocked-ser.md from `make curve` (tests/test_curve.py holds it current); main prints spikes_per_period | shown: C_int = 20 pF from the curve |
| F1 | the main bench did not resolve the comparator's decisions | benches/main.sp at trtol 1; main prints bad_decisions (decisions contradicting VINT - VTH sampled 5 ns before the edge by more than 1 mV, of 999 judged; recon/measure.py, tests/test_main_checks.py); row main_bad_decisions at every corner, both modes | shown (CI run); at tt, slow mode, the record that gave 38.8 dB gives 45.1 dB with every decision resolved (notes/main-bench-decisions.md). The same check runs in the overrange and mode_change benches |
| F2 | the delay bias IDLY was 12 times too strong | ifm_ota's PMOS reference, pedestal and IDLY now repeated identical units (IDLY +7..+14% against I_u/10 over the corners and modes, notes/ota-delay-bias-mirror.md); the delay, ota_dc and ota_ac benches take IDLY from the real chain and load it with the real cell; main prints tau_r_us (mean, min, max) with rows 0.05-0.15 T; recon/design.py's tau_r is the modulator's typical figure (9.4 us / 1.14 us, main at tt) | shown (CI run) |
| F3 | VTH relied on 1 nF of decoupling | comp bench with VTH on 20 pF through 10 kOhm against 1 nF: the trip point moves by 0.4 mV (tt slow, ss_cold fast, ff_hot fast; notes/vth-decoupling.md), under the 2 mV that would call for a kickback fix | shown: 20 pF in every bench; stated in the README's pins |
| F4 | ifm_ota's header disagreed with its netlist | cells/ifm_ota.spice: K = 16 (16:1 and 1:16 units, centre 2:2) in the header and in the netlist; every size comment read again against its device | shown by reading |
| G1 | "words valid within 20 cycles" was shorter than a word and the bias pole | overrange judged by windows (unmarked_wrong_windows); bench mode_change at ss_cold and ff_hot: powerup_ms and fast_settle_ms each within one period of the new mode's signal (rows powerup_slow, powerup_fast, fast_settle_rise, fast_settle_fall) | shown (CI run; notes/mode-change-record-length.md) |
| G2 | new benches would push CI past 30 minutes | limit cases at ss_cold and ff_hot only, records sized in cycles; the two configurations run side by side | the CI time is recorded in the README |
| G3 | drawing the OTA before its offset fix | the fourth recorded attempt (notes/attempts/ota_offset-4.md): cascoded PMOS copies, no level-diode stack, regular-Vt NMOS turn-around; 30 seeds at tt on the schematic: 6.86 mV (slow), 6.10 mV (fast); then frozen and drawn | shown on the schematic; on the extracted OTA by the row ota_offset (CI run) |
| G4 | a 10 uV-a-cycle ramp never places a microvolt decision | the runt bench bisects the trip point with single edges at set levels (R7 above) | shown |
| G5 | a layout fault that only moves a unit out of its centroid can't be caught | the layout fault is a wiring slip: tests/faults/ota_layout_drain_swap.patch (one unit of outer pair a drains into sn), caught by LVS in signoff/ifm_ota.toml | shown (CI run) |
