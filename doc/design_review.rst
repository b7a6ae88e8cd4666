=====================
ISOCAN design review
=====================

The plan was reviewed before design work by reviewers who had no part in it, working by reading and arithmetic on concrete cases. A second set of cases from a later reading of the plan is entered as Q1 and Q2. Each case is listed with the fix taken and the test or run that covers it. Where the covering part is not built yet, the case stands on the pending list (signoff/pending).

1. Cases
========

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
     - The aux pair is cascoded and every conductance at the output is kept in the sizing. Rf was raised to 790 ohm for a larger input-stage gain.
     - gain row at every corner. The ac bench prints out_x_100m_db and gm, gds and gmb of M5 at the operating point.
   * - R2
     - The input capacitance budget missed the aux Miller term and real gate widths, so C_X reached 0.85 to 1 pF and S11 -6 to -9 dB.
     - blocks s11
     - Cascodes remove the aux Miller term. C_X is printed by the ac bench (about 510 fF at tt, pad included).
     - s11 row at every corner, ac bench cx_ff.
   * - R3
     - Lin was sized for series resonance with C_X, giving S11 of -4.5 dB at 5.8 GHz.
     - blocks s11
     - Lin is taken from simulation of the match. Stepping it to 0.9, 1.2, 1.5 and 1.8 nH in the sp bench at tt and ss_hot left 1.2 nH best.
     - s11 row at every corner. The stepped runs are recorded in the datasheet.
   * - R4
     - M3 and M4 copied M1 and M2 at other drain voltages, so I4 - I3 reached 0.7 to 1.7 mA and starved the follower.
     - risks nf
     - Cascodes make I3 and I4 independent of V(rfout). M4's gate comes from a cascoded replica whose PMOS gate is taken at the cascode drain.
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
     - One wake run at tt took 5 min 29 s of CPU (`signoff sim signoff/isocan.toml wake --corner tt`, final design). The whole sign-off time is recorded in the README.
   * - Q1
     - The wake bench took its settled gain from 700 to 800 ns, so a bias left drifting behind a 2 us filter read 0.36 dB instead of 2 dB at READY.
     - hides wake_gain
     - The wake bench runs an .ac of the same netlist and corner with en and fc held at their settled levels, and measures gain_error_db against it.
     - wake rows at every corner.
   * - Q2
     - A one-finger replica cannot hold the aux imbalance to 20% of I5 under mismatch.
     - risks nf_mismatch
     - Partly fixed. Eight-finger replicas cut the worst of 20 samples at tt from 0.67 to 0.23 (2 samples above 0.2, in the sign-off run of 2026-12-24). A slow loop steering M4's gate bias to hold V(rfout) at the replica level is not built yet.
     - Own row aux_balance_mismatch, open and listed.
