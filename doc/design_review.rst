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

4. Review of the drawn macro
============================

The macro as drawn (LNA core and bias extracted, SIGNOFF PASS on all three configurations) was read as a design review by two reviewers working apart, one on the circuit and layout (U1 to U6) and one on what the benches, faults and documents show (W1 to W4). U4 and U5 concern the parts of the macro that are not drawn yet (straps, decoupling, supply network, Lout), which are the next step and stand on the pending list. Figures marked schematic come from `signoff sim` runs with --schematic, the others from the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - Noise cancellation at about half strength: a ratio (gm3 + gm4)/gm5 of 4.95 against about 8 to 9 needed, leaving 0.58 of the input devices' noise at OUT at 3.1 GHz and 0.30 at 5.8 GHz.
     - blocks the technique
     - The ratio was derived again for Rf = 790 ohm and the drawn C_X, and set by a follower at half its current density (M5r of four fingers, I5 = 6 I5r) with a narrower M1, which raises V(X) and so gm3, and a wider M4 (design failures, finding 29). The NF rose instead of falling, because the aux pair's own noise dominates once the input devices cancel (finding 30).
     - ac bench figures cancel_3g1_db, cancel_4g5_db and cancel_5g8_db, own row cancel at every corner. The row is unmet at ss_hot and stands on the pending list with its attempts.
   * - U2
     - The model's linearity is not the transistors': IIP3 and IIP2 of the model 10 to 17 dB over a transistor two-tone run.
     - blocks the linearity figures
     - A transistor two-tone bench (twotone) on the extracted netlist through the bench's source network into the mixer load, with 3:1 and 2:1 slope checks. The model gained sweeps of each path in its control and its output node together, charge terms, the coupling capacitors' division read from block runs, and gamma from a block run. The model bench runs its own two-tone at each corner's nominal sample and prints its errors. IIP3 of the transistors misses 0 dBm at every corner (finding 35).
     - Rows twotone_iip3, model_iip3_error and model_iip2_error at every corner. twotone_iip3 stands on the pending list.
   * - U3
     - The aux PMOS stack has no window at the fast corners: M4c at -53 mV over vdss at ff_hot.
     - risks linearity
     - V(OUT) set lower by a replica resistor of 1.5 units (0.35 to 0.41 V over the corners), which brings every RF device 50 mV above vdss at four corners. At ff_hot the window between M3's and M4c's needs is 90 mV, under the 100 mV that two 50 mV margins take, and M4c keeps 31 mV (finding 34).
     - `make op` (doc/op.md). M4c at ff_hot stands on the pending list.
   * - U4
     - Supply straps beyond the kit's current density, and no IR drop in any bench.
     - blocks the drawn macro
     - Not built yet: the straps and the script that counts their violations belong to the drawing of the whole macro.
     - Pending list (strap_em).
   * - U5
     - No decoupling, ideal rails and an undrawn output inductor.
     - blocks the drawn macro
     - Not built yet: the decoupling, the supply network in the benches and Lout drawn with its pi model belong to the drawing of the whole macro.
     - Pending list (decoupling, supply_network, lout_drawn).
   * - U6
     - A gain margin of 0.08 dB at ss_hot, and no wire loads on the levels above the drawn blocks.
     - risks the gain row
     - The nets between the blocks carry the kit's cparasitic, sized from the planned floorplan (spice/isocan_analog.sp, spice/isocan.sp). gain_mismatch runs at ss_hot. After the resizing and redrawing, Lout of 8 nH (Q = 10) lifts the band edge enough to keep 0.5 dB over the gain row at ss_hot (finding 36).
     - Rows gain_margin and gain_mismatch at ss_hot.
   * - W1
     - The planted model fault moves no figure of the model.
     - weakens a gate
     - A new fault types the model's pad capacitance ten times too large. It moves the model's own gain at 4.5 GHz from 14.40 to 10.90 dB at tt on the schematic and is declared against the model row. The old wiring fault is now declared against the gain row, which it fails.
     - Faults model_pad (spec:model_gain) and bias_crossed (spec:gain).
   * - W2
     - A fault's header claims what the circuit does not do.
     - misleads
     - Every fault header says what the slip does, as measured under it on the schematic at tt.
     - tests/faults/, read against the runs named in each header.
   * - W3
     - Checks that can pass without having run in full.
     - weakens gates
     - The crossings script fails unless every bench gave figures at every crossing, the flow bench fails unless the final constraints hold the 5% early and late derates, `make signoff` runs every configuration and fails at the end if any failed, a row holds the servo's recovered step, and the ac bench reads Lout's series resistance from its instance.
     - tests/test_crossings.py and tests/test_flow_reports.py with partial inputs, row servo_step.
   * - W4
     - Documents behind the code, and scipy named but not used.
     - misleads
     - The README's and datasheet's tables are written by doc/datasheet_tables.py from the run they name, the pins' DC levels name `make op`, gamma comes from a block run (1.2 to 1.4), and the model fits its polynomials and time constants with scipy.
     - README, datasheet and signoff/pending against the run named in each.

5. Review of the resized core
=============================

The resized core was read by two reviewers, one on the circuit (X1 to X7) and one on what the configurations, pending list, faults, tests and documents claim (Y1 to Y8). The core's output topology was changed in answer. The table below gives each case with its fix, and the figures are those of the runs named in the voltage windows record and the design failures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - IIP3 of -3.08 dBm at tt, extracted. At -25 dBm a tone RFOUT and Y swing further than M3's, M4c's and M2's rooms.
     - blocks the IIP3 row
     - OUT's level was freed from the follower, which now reaches OUT through CC6 with its own sink, and RL and Lout return to vref. A lower Rf cut the swing at Y from 210 to 183 mV at tt, and OUT swings 181 mV against 188 mV. The rooms still do not hold the peak, and six attempts on the new topology gave -2.19 to -3.46 dBm at tt (finding 38).
     - Row twotone_iip3 at every corner, on the pending list with its figure. Voltage windows record, sections 2 and 4.
   * - X2
     - Transistor IIP2 of +2.5 dBm at tt, and the gain at 2.0 to 2.5 GHz above the band's.
     - risks the IIP2 stretch row
     - The response now falls below the band (the gain at 2.4 GHz is under the band's lowest at tt on the schematic), which lowers the blockers' swing. The square terms of the aux pair are not matched, and the follower's product is not cancelled.
     - The ac bench prints gain_2g4_db, the model bench prints the transistors' IIP2 at 4.5 GHz at every corner, and the stretch row iip2 keeps its limit.
   * - X3
     - The cancellation ratio is centred on ff_cold, and I5 does not track I3.
     - blocks the cancel row
     - The follower's sink M6 mirrors MP5, a copy of the aux replica's PMOS, so I5 = I3 / 8.5 at every corner. Rf of 555 ohm lowers the ratio needed. The residual at 4.5 GHz is -10.9 dB (ff_cold) to -17.2 dB (tt) on the extracted core, and at most -7.6 dB at the band edges (findings 41 and 43).
     - Rows cancel, cancel_3g1 and cancel_5g8 at every corner.
   * - X4
     - The aux replica burns 1.3 mW to preset a gate.
     - wastes power
     - M3R and M4R are a 17th of M3 and M4 (2 and 4 fingers), with a cascode M4CR so that the preset lands near M4's final gate voltage, 256 uA at tt against 1071 uA (finding 44).
     - `make op` (the replica's current), power row.
   * - X5
     - M4c caps V(OUT), keeps 31 mV over vdss at ff_hot and misses its gm test at every corner.
     - risks linearity
     - M4c's gate sits on a tap of vref's string, and V(OUT) is set by vref. Every RF device keeps at least 53 mV at every corner and at 1.14 V. M4c's gm with 100 mV more vds is still 0.926 to 0.949 of its value, under the 0.95 of the operating-point record, at every corner.
     - `make op` (doc/op.md). The gm ratio stands on the pending list (op_gm).
   * - X6
     - RL is not the specification's rsil, and no file says why.
     - departs from the specification
     - RL is one rsil resistor of 25 ohm (4 um by 12 um). The replica that had needed rppd is gone, because OUT's level now comes from vref.
     - Netlist and datasheet, section 1.
   * - X7
     - mu' has its minimum at the sweep's edge, and Lout's typed 40 fF puts its self-resonance at 8.9 GHz.
     - risks stability
     - The sp bench prints mu and mu' to 40 GHz (mu_min_40g, mu_prime_min_40g). Lout is now 3.5 nH, which with the same 40 fF resonates at 13.5 GHz. A two-tone run with the self-resonance put back at 8.9 GHz moved IIP3 by 0.07 dB (finding 42).
     - Rows mu and mu_prime (0.1 to 20 GHz), the figures to 40 GHz, and the drawn Lout of the whole macro (pending lout_drawn).
   * - Y1
     - op_margin named ff_hot alone while the gm ratio missed at five corners.
     - misleads
     - op_margin left the list with every margin met. The gm ratio has its own pending item, which names every corner.
     - signoff/pending against doc/op.md.
   * - Y2
     - The cancel item overstated its reach.
     - misleads
     - The item left the list, because the row is met at every corner on the new topology. The attempts are recorded with their figures (findings 29, 31 and 41).
     - Row cancel.
   * - Y3
     - The twotone item cited a derivative-superposition stage that the architecture does not ask for, and hid the 2 dB lost by the resizing.
     - misleads
     - The item now says that the windows at OUT and Y are narrower than the swing, gives the attempts on the new topology and the figure before the resizing (-1.0 dBm at tt).
     - signoff/pending, finding 38.
   * - Y4
     - Fault headers named no run, and model_pad edited a private copy in the model.
     - misleads
     - Each fault header names the `signoff sim` run that measured it on today's core. The model reads the pad, Lin, the DC block and the mixer load from the bench fixtures, so model_pad no longer exists. bias_crossed crosses the two bias inputs that the core still uses.
     - tests/faults/, the README's fault table.
   * - Y5
     - The README's and datasheet's tables came from a run before the last change to the model and two-tone benches.
     - misleads
     - The tables are written from the sign-off run on the commit that lands, which they name.
     - README and datasheet, section 5.
   * - Y6
     - lout_drawn did not say that gain_margin rests on the undrawn Lout.
     - misleads
     - The item says so.
     - signoff/pending.
   * - Y7
     - The band-edge residual had neither a row nor a pending item.
     - weakens a gate
     - Rows cancel_3g1 and cancel_5g8, at most -6 dB at every corner.
     - Those rows.
   * - Y8
     - The label "weaker product", crossings.py dropping a row line it cannot parse, a test that restated the code, a stale iip2 item and a plan cited by number.
     - misleads
     - The label reads "lower of the two intercepts", crossings.py fails on a status it cannot parse, the test compares with a worked value, the iip2 item carries figures of the new core, and the model cites the reference paper by title and section.
     - tests/test_crossings.py, tests/test_model.py.

6. Review of section 12
=======================

Section 12 of the architecture was read by one reviewer before it was built, by hand from the operating points. The table below gives the three faults found and the runs that show the chosen topology clear of them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Z1
     - Removing M4c puts M4's Miller term back on X and takes S11 at ss_hot to about -5.5 dB.
     - blocks s11
     - M4c stays, with its gate on a divider tap instead of a replica, because the tap sits only about 50 mV above VSS.
     - sp and ac benches at five corners: S11 at most -8.20 dB and band gain at least 10.63 dB (both at ss_hot) on the extracted core. Rows s11, gain and gain_margin.
   * - Z2
     - A lower V(X) through a wider M1 cannot pass the C_X bound.
     - blocks s11
     - Y's room comes from less swing at Y (Rf of 555 ohm) and one more finger on M1 (19), which lowers V(X) by 7 to 9 mV for 0.1 dB of gain.
     - `make op`: M1 at least 401 mV and M2 at least 58 mV at every corner and at 1.14 V.
   * - Z3
     - A follower whose source is OUT cannot give OUT its room at ss_cold.
     - blocks linearity
     - The follower is AC-coupled with its own sink, and RL and Lout return to vref. The servo's tail was cut for the higher DC impedance at OUT. vref needs no fast-charge, because its string and 2.5 pF have a time constant of about 4 ns, and the wake-up is limited by the aux pair's balance instead (finding 44). V(OUT) is 0.355 V at ss_cold, under the 0.42 V of section 12.1, because vref is a fixed fraction of VDDA.
     - Servo rows at five corners, `make op`, wake rows at every corner.
