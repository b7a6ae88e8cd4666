=====================
ISOCAN design review
=====================

The plan was reviewed before design work by reviewers who had no part in it, working by reading and arithmetic on concrete cases. A second set of cases from a later reading of the plan is entered as Q1 and Q2. The first cut on transistors was then read as a design review (S1 to S6), and the revised architecture by one more reviewer (T1 to T5). The revision built here was reviewed once more before it was built (section 3). Each case is listed with the fix taken and the test or run that covers it. Where the covering part is not built yet, the case stands on the pending list (signoff/pending).

1. Review of the plan
=====================

The table below holds every case that held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The gain budget left out gds3, gds4, gds5 and gmb5 at the output. With them the output-to-input gain fell from 6.7 to 4.4 and the band gain below 10 dB.
     - blocks gain
     - Every conductance at the output is kept in the sizing, M4 keeps its cascode M4c, and M5 and I5 are sized to win back gds3 of the uncascoded M3 (S2, T2). Rf was raised to 790 ohm for a larger input-stage gain.
     - gain row at every corner. The ac bench prints out_x_100m_db, and `make op` gives gm and gds of every RF device on the schematic.
   * - R2
     - The input capacitance budget missed the aux Miller term and real gate widths, so C_X reached 0.85 to 1 pF and S11 -6 to -9 dB.
     - blocks s11
     - M4c removes M4's Miller term, and Cgd3 of the uncascoded M3 is carried in the C_X bound (T1, T2). C_X is printed by the ac bench (559 fF at tt extracted, pad included).
     - s11 row at every corner, ac bench cx_ff.
   * - R3
     - Lin was sized for series resonance with C_X, giving S11 of -4.5 dB at 5.8 GHz.
     - blocks s11
     - Lin is taken from simulation of the match. Stepping it to 0.9, 1.2, 1.5 and 1.8 nH in the sp bench at tt and ss_hot left 1.2 nH best.
     - s11 row at every corner. The stepped runs are recorded in the datasheet.
   * - R4
     - M3 and M4 copied M1 and M2 at other drain voltages, so I4 - I3 reached 0.7 to 1.7 mA and starved the follower.
     - risks nf
     - M4's gate is preset by an eight-finger replica, and a slow servo trims it until V(rfout) equals the follower replica's level, so I4 = I3 whatever V(rfout) does to M3.
     - Own rows aux_balance (every corner) and aux_balance_mismatch (20 samples), nf rows.
   * - R5
     - S11 measured with 50 ohm on RFOUT halved the output swing and understated the Miller term, and drew DC from the output.
     - risks s11
     - Port 2 sits behind a 10 pF DC block, and s11_max_db is the worse of S11 and Gamma_in with the mixer load.
     - Known-answer tests of Gamma_in (tests/test_rf.py), s11 row.
   * - R6
     - With PD low during the supply ramp the sequencer starts in any state and READY can rise before the bias.
     - risks ready
     - The datasheet requires PD high while the supplies ramp. The wake bench ramps with PD high. The bias bench drives en from a tie cell on the ramping supply.
     - ready row at every corner, bias bench ramp case.
   * - R7
     - A gain-error window anchored at READY is empty when READY never rises, and would read 0.
     - hides wake_gain
     - The settling code raises when READY never rises, so the run gives no value and the row fails.
     - tests/test_settle.py (no READY edge, a 1.5 dB step after READY).
   * - R8
     - The wake transient and faults aimed at it could overrun the CI time.
     - risks CI time
     - The wake run stops at 800 ns with the tone from 250 ns, and sets its time-out. Faults will aim at the ac, noise, sp, model and logic rows.
     - One wake run at tt took 5 min 29 s of CPU on the schematic of the first cut, and 12 min 27 s with both blocks extracted (`signoff sim signoff/isocan.toml wake --corner tt -j 1`). The whole sign-off time is recorded in the README.
   * - Q1
     - The wake bench took its settled gain from 700 to 800 ns, so a bias left drifting behind a 2 us filter read 0.36 dB instead of 2 dB at READY.
     - hides wake_gain
     - The wake bench runs an .ac of the same netlist and corner with en and fc held at their settled levels, and measures gain_error_db against it.
     - wake rows at every corner.
   * - Q2
     - A one-finger replica cannot hold the aux imbalance to 20% of I5 under mismatch.
     - risks nf_mismatch
     - Eight-finger replicas cut the worst of 20 samples at tt from 0.67 to 0.23, and the balance servo on M4's gate to 0.172 (sign-off run of 2026-12-24, extracted).
     - Own row aux_balance_mismatch, met.

2. Review of the first cut
==========================

The first cut met its function at tt but missed gain and S11 at the slow corners. The cases below were measured on its schematic, and each names the fix in the design as drawn. The extracted figures come from `signoff sim signoff/isocan.toml ac sp --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on commit "Rs of rsil with an rppd share" of 2026-12-24, with both blocks drawn and extracted (parasitics = "c").

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - V(Y)/V(X) had a single pole at 3.1 GHz at ss_cold, and the follower's input was about half of C_Y.
     - blocks gain
     - M5 cut from 72 um to 44 um with CC5 at 1.0 pF, Y kept short in the layout, and a reference that no longer falls at cold. Extracted, |V(Y)/V(X)| at 5.8 GHz is 3.70 at ss_cold (at least 3.2 asked) and the Y pole lies at 4.08 GHz there.
     - gain row at every corner. The ac bench prints a1_100m, a1_5g8, y_pole_ghz and cy_ff, C_Y as Im(Y_Y)/w at 4.5 GHz driven at Y with the source at rest: 211 fF extracted at ss_cold against 168 fF on the schematic (`signoff sim signoff/isocan.toml ac --corner ss_cold`, with and without --schematic). This driving-point figure includes what Rf reflects from X, so it stands above the 150 fF of the budget while |V(Y)/V(X)| at 5.8 GHz meets its 3.2.
   * - S2
     - M3, M3c and M4 ran below vdss at ss_cold and tt.
     - blocks gain, risks nf
     - Option a: M3c removed, M4c kept, M4 and M4c widened, and a slow servo holds V(rfout) at the follower replica. The RL unit takes rhigh, which holds V(rfout) down at ff_hot.
     - `make op` (doc/op.md) gives vds - vdss of every RF device at five corners on the schematic and a gm sweep where the margin is short.
   * - S3
     - Gain sigma 0.39 dB at tt and 0.90 dB at ss_cold over mismatch, worst sample 7.2 dB.
     - blocks gain over mismatch
     - Beta multiplier of 2 um by 4 um units with I Rs near 0.2 V, PMOS units of four fingers, shared self-cascode sinks.
     - Own rows bias_spread (20 samples, sigma/mean) and gain_mismatch (20 samples at tt and ss_cold).
   * - S4
     - S11 -7.53 dB at tt and -6.35 dB at ss_hot with C_X of 510 fF.
     - blocks s11
     - C_X is bounded by R_in. Extracted, S11 is -8.23 dB at ss_hot, the worst corner, with C_X of 532 fF there.
     - s11 row at every corner, ac bench cx_ff.
   * - S5
     - mu' is 1.02 at 20 GHz at every corner.
     - risks mu_prime once extracted
     - None in the design. Extracted, mu' is 1.0154 at ss_cold and at 20 GHz, and mu is 1.180 at ff_hot.
     - mu and mu_prime rows. The sp bench prints mu_min_ghz and mu_prime_min_ghz.
   * - S6
     - The ac bench read currents and gm through device probes, which extraction removes.
     - blocks aux balance once drawn
     - M4's source and M5's drain are ports (vdd4, vdd5), so I4 and I5 are supply currents. I3 follows from the current law at rfout, as I4 + I5 less the RL current read across the output inductor's 8.5 ohm. Device probes stay in `make op`.
     - aux_balance rows on the extracted netlists.
   * - T1
     - The 700 fF C_X budget does not hold at R_in near 111 ohm.
     - blocks s11
     - As S4. The V(X) cap was removed.
     - s11 row, cx_ff.
   * - T2
     - Dropping M3c costs gain and balance.
     - blocks gain, aux balance
     - The Miller part of Cgd3 is carried in C_X, M5 and I5 hold the output conductance, and the balance servo replaces the replica's accuracy.
     - gain and aux balance rows at every corner and over mismatch.
   * - T3
     - A PMOS follower has no window at ss_cold.
     - blocks every row
     - Option b not taken.
     - None needed.
   * - T4
     - A Y pole above the band cannot be reached.
     - blocks gain
     - The target is |A1(5.8 GHz)| of at least 3.2 at ss_cold, met at 3.70 extracted.
     - ac bench a1_5g8, gain row.
   * - T5
     - The beta multiplier's core sets the spread.
     - blocks gain over mismatch
     - As S3, and the start-up kept within 100 ns (worst 51.4 ns extracted in the bias block's own sign-off, `signoff run signoff/isocan_bias.toml`).
     - bias_spread, bias_start_fast and the bias block's bias_start row.

3. Review of the revision
=========================

The revised plan (uncascoded M3, a balance servo on M4's gate, the beta multiplier of section 5.8) was given with the specification to one reviewer who had no part in it, before it was built. The reviewer's full text was not kept. The findings below are entered from the notes taken when it was read, each with its response.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Finding
     - Response
     - Covered by
   * - V1
     - The servo's loop stability and phase margin were not shown.
     - A step bench drives 100 uA into rfout and measures settling and overshoot.
     - Own rows servo_settle (at most 200 ns) and servo_overshoot (at most 0.25) at every corner.
   * - V2
     - The servo may settle more slowly than the wake-up allows.
     - The servo's node is preset during fast-charge, and the wake bench measures the gain error from READY on.
     - ready and wake_gain rows.
   * - V3
     - The servo's accuracy rests on the M5 to M5r ratio, which channel-length modulation moves.
     - M5 is 11 times M5r (doc/failures.md, finding 13).
     - aux_balance rows, crossings run.
   * - V4
     - M4c may leave saturation at ff_hot.
     - M4 and M4c widened and the RL unit given rhigh (finding 15). The margin at ff_hot is in doc/op.md.
     - `make op`.
   * - V5
     - C_X and the match need margin for extraction.
     - The schematic was aimed at -8 dB before drawing. Extracted S11 is -8.23 dB at worst.
     - s11 row.
   * - V6
     - mu may fall with extraction.
     - As S5.
     - mu and mu_prime rows.
   * - V7
     - Gain at ss_cold may stay under 10 dB.
     - The reference's resistor was changed to rsil with an rppd share (finding 21), which lifts the current at cold.
     - gain row, gain_mismatch.
   * - V8
     - The bias spread target needs a measured core.
     - bias_spread row on the bias bench.
     - bias_spread.
   * - V9
     - The power budget must carry the servo and the higher currents.
     - Active power at tt is measured by the wake bench.
     - power row.
   * - V10
     - In power-down the servo's OTA load can clamp M4's gate and draw current.
     - Confirmed: 141 uA at ff_hot on the schematic. A footer switch opens the OTA's load in power-down (finding 19).
     - pd_current row at ff_hot.
   * - V11
     - Every row must run on the extracted netlists.
     - Both blocks carry layout keys with parasitics = "c", and every bench runs on them.
     - The sign-off run.
