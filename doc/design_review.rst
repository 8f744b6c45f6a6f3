Design review
=============

Each finding of the design reviews, with the case that fails, how much it
matters, the fix (or why there is none yet) and the test or run that covers
it. Severity: *high* means a row fails or a word reaches the processor
silently wrong; *medium* means a figure rests on something untrue while the
rows still pass; *low* means cost or records. A row named here is a row of
``signoff/appifm.toml`` (with its locked limits) or ``signoff/ifm_ota.toml``,
run by ``make test`` in CI at tt, ss_cold and ff_hot unless it says
otherwise; since the OTA is drawn, every modulator row simulates its
extracted netlist beside the schematics of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - tau_r = 1 pF x 0.9 V / 100 pA = 9 ms: the switch holds VINT for about
       91 cycles and the first restoring inverter draws crowbar current
     - high
     - C_d about 22 fF, pull-down a 10x copy of the IDLY diode, tau_r 10 us
       (slow) and 1 us (fast)
     - delay_tau_r_slow and _fast, main_tau_r_min/max_slow and _fast,
       delay_bias_slow and _fast, the power rows
   * - R2
     - 5 nA tails need D about 11 for 10 nS, leaving 0.07 V of tail headroom
       at ss_cold, 1.62 V
     - high
     - three 2 nA tails, composite degeneration; built as K = 16 with the
       centre tail at 0.75
     - ota_gm0_slow and _fast, ota_gm_flat, ota_hd3, the power rows
   * - R3
     - U_T falls 9% at 0 C, so a +-150 mV band designed at 27 C ends near
       +-137 mV at ss_cold
     - high
     - band designed to +-165 mV at 27 C
     - ota_gm_flat at ss_cold (both configurations), ota_gm_flat_165 at tt
   * - R4
     - offset-sized mirrors put poles near 0.2-0.8 kHz: 0.7 ms of lag at
       20 Hz costs 21 dB after the fit
     - high
     - smaller mirrors; windows shifted by the nominal tau_g; the model lags
       by the tau_g of its corner
     - ota_tau_g_slow and _fast, main_tau_g_* (both reset modes), goals
       model_agreement_slow_db and _fast_db
   * - R5
     - SPIKE falls 0.3-1 ns after the next edge, so a rising-edge flop counts
       a spike at k, at k+1, or not at all
     - high
     - SPIKE and UNDER sampled on the falling edge
     - encoder_bench with spikes 1-100 ns late; fault
       encoder_rising_edge_sampling; encoder_setup_* and encoder_hold_*
   * - R6
     - -0.3 V for 10 ms drives VINT to about 0.05 V and the next word carries
       about 2.8 theta unmarked
     - high
     - under-range comparator (ifm_under, -25 mV skew); UNDER makes the
       encoder put the marker word 1 before the spoiled window
     - under_skew, under_skew_mismatch, overrange_* at ss_cold and ff_hot
       (both speeds, and in SUB mode at ss_cold slow and ff_hot fast),
       main_false_under, main_sub_false_under, encoder_bench
   * - R7
     - a microvolt decision gives a few-ns runt on FIREB that resets VINT for
       tau_r without a spike
     - high
     - the delay's pull-up starved too, so FIREB must stay low about 0.5 us
       (slow) before RST rises
     - runt_* at ss_cold and ff_hot, both speeds; in SUB mode
       runt_sub_packets_without_spike and runt_sub_spikes_without_packet,
       with the partial packets printed; delay_runt, which catches fault
       delay_pullup_gate_on_vss in fast mode at every corner
   * - R8
     - clock quantization alone is about -32 dB at 27 spikes a period,
       leaving 3 dB for everything else
     - medium
     - budget restated; C_int chosen from the ideal clocked IF's SER against
       spikes a period
     - ``tests/test_curve.py`` (docs/ideal-clocked-ser.md current);
       model_spikes_per_period and main.spikes_per_period
   * - F1
     - at reltol 1e-4 and the default trtol, 6 of 1,000 decisions
       contradicted VINT - VTH; SER moved from 38.8 to 41.6 dB with the
       saved vectors
     - high
     - trtol = 1 in every whole-modulator deck
     - main_bad_decisions and main_sub_bad_decisions at every corner, both
       speeds; overrange_bad_decisions
   * - F2
     - IDLY 12 times too strong: tau_r 1.04 us in the modulator against
       10 us in the delay bench
     - high
     - IDLY from repeated identical units; the delay bench fed by the real
       OTA bias
     - main_tau_r_* at every corner, delay_tau_r_*
   * - F3
     - the comparator's kickback moved its trip point by 8-28 mV on 1 pF;
       benches used 1 nF
     - medium
     - VTH on 20 pF through 10 kOhm: the trip point moves 0.4 mV against
       1 nF; the 20 pF is still a bench capacitor (H1)
     - comp bench at 20 pF (notes/vth-decoupling.md); H1 below
   * - F4
     - ifm_ota's header said K = 14 where the netlist had 16
     - low
     - comments made true
     - reading
   * - G1
     - "words valid within 20 cycles" is shorter than one word and than the
       bias pole
     - high
     - overload judged by windows; power-up and FAST change in milliseconds,
       within one signal period
     - overrange_unmarked_wrong; powerup_slow and _fast, fast_settle_rise and
       _fall
   * - G2
     - new benches push CI past 30 minutes
     - low
     - limit cases at ss_cold and ff_hot only, records sized in cycles
     - the README's CI record; the bench-times row in signoff/pending
   * - G3
     - drawing the OTA before its offset fix means drawing it twice
     - medium
     - fourth offset attempt first, then frozen and drawn
     - ota_offset on the extracted OTA
   * - G4
     - a 10 uV-a-cycle ramp never places a microvolt decision
     - high
     - single edges bisecting the whole path's trip point
     - runt_bracketed, runt_resets_without_spike
   * - G5
     - a layout fault that only moves a unit out of its centroid moves no
       row
     - medium
     - a wiring slip instead
     - fault ota_layout_drain_swap, caught by LVS
   * - S1
     - SUB windows ending on the edge delay the reconstruction by T/2, a
       -44 dB floor
     - high
     - windows from k_i T - T/2 - tau_g to k_(i+1) T - T/2 - tau_g
     - ``tests/test_reconstruct.py`` (test_sub_mode_reaches_40_db,
       test_sub_windows_half_a_cycle_late_score_lower); main_sub_ser
   * - S2
     - at ff_hot a 5 pC packet is 0.275 V and an uncascoded chain reads up to
       +35%, so UNDER marks most windows
     - high
     - dV_p 0.22 V nominal, every copy cascoded
     - sub_packet, sub_vint_end, sub_vint_end_mismatch,
       main_sub_false_under
   * - S3
     - 17 main runs and the limit cases keep CI at 31-36 minutes or more
     - low
     - no fix reaches 30 minutes: no solver setting made the main bench much
       cheaper without moving a decision or tau_r
     - the bench-times row in signoff/pending, with figures
   * - S4
     - ten reference units on IBIAS load it by 27% and slow the FAST-rise
       settling to 4.1-4.9 ms
     - medium
     - one unit on IBIAS, a 1:10 PMOS mirror, SUB mode only
     - sub_static, sub_static_off, fast_settle_rise
   * - H1
     - the pin table puts 20 pF on VTH and VRST on chip, but every bench
       holds them on an ideal capacitor and no cell contains them
     - medium
     - not built yet: the leaf ifm_decap comes with the drawn leaves
     - listed in signoff/pending (decap)
   * - H2
     - after the SUB views, the drawn leaves and the macro, CI would take
       75-100 minutes on 8 cores
     - medium
     - records sized and timed: overrange cut from 440 to 305 cycles,
       mode_change split into powerup and fast_change, run side by side; the
       macro's main runs and the extracted leaves' timing come with those
       steps
     - the README's CI record, per configuration and bench
   * - H3
     - the macro's schematic would hold the estimated wire loads, which LVS
       refuses, and the kit cells' n-wells would float
     - medium
     - not built yet: comes with the macro
     - listed in signoff/pending (macro)
   * - J1
     - on a machine where a main cycle costs 1.1-1.5 s, seven main runs hit
       the 30-minute limit and CI failed at 110 minutes
     - high
     - patience = 2 (a main run may take 60 minutes); the SUB main rows first
       among the project's rows; limit-case records sized; ota_dc and sub at
       their records' cost (notes/short-bench-cost.md); ``.ci/run`` prints
       its wall and CPU time
     - ``.ci/run``'s printed times and scripts/run_times.py's table in the
       README's CI record; the CI run of 6ea67f9, on a day when the machine
       ran 1.37 times slower: 85.9 minutes, main runs 22.9-28.1 of their 60
       minutes (bench-times in signoff/pending: about 454 core-minutes at
       the earlier speed against the about 400 aimed at)
   * - J2
     - in SUB mode nothing sets VINT at power-up: 1.79-1.96 V in slow runs,
       near 0 V in fast ones and after a supply ramp
     - medium
     - a power-up record from VINT near 0 V and near VDD, and SUB switched
       while running
     - sub_powerup_slow and _fast, sub_powerup_wrong_slow and _fast (VINT
       from 0 V after a supply ramp and from VDD); sub_change_slow and
       _fast, sub_change_wrong_slow and _fast (SUB raised and lowered while
       running; the sink's bias now starts near its level, and a SUB edge
       inside a FIRE cycle waits for the next cycle,
       notes/sub-change-first-packet.md)
   * - K1
     - power-up figures measured with IBIAS already flowing; VRST's need to
       sink the reset charge unstated
     - medium
     - pin table, results and datasheet rows state the condition; the VRST
       row says its reference must sink
     - reading
