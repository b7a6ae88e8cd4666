# Test cases

The files in this folder are read by the measurement tests, so no simulator is needed to run them.

## 1. Generated files

These files are written by ngspice 45 from the two decks beside them, and are not edited by hand. They are made again by running, in this folder:

    ngspice -b rc.cir
    ngspice -b amp_sp.cir

The table lists each file and the deck that writes it.

| File | Deck | Contents |
|---|---|---|
| ac.dat | rc.cir | .ac, 1 to 10 GHz, complex v(emf) and v(rfout) |
| ac_2g4.dat | rc.cir | .ac, one point at 2.4 GHz, complex v(emf) and v(rfout) |
| noise.dat | rc.cir | .noise at 290 K, inoise_spectrum |
| tran.dat | rc.cir | transient to 20 ns, v(emf), v(rfout), v(pd) and v(ready) |
| sp.dat | amp_sp.cir | .sp, 0.1 to 50.1 GHz, S_1_1, S_2_1, S_1_2 and S_2_2 |

rc.cir is a 50 ohm source into 50 ohm in parallel with 1 pF. Its gain 2 V(rfout)/V(emf) is 1/(1 + j w 25 ohm 1 pF), and its noise factor at 290 K is exactly 2 (3.01 dB), because the load resistor referred to the source adds Rs/RL of the source noise at every frequency. amp_sp.cir is a transconductor (30 mS) with a 300 ohm feedback resistor, whose S-parameters follow from its admittance matrix.

## 2. Hand-made files

Two files are cut from ac.dat and edited by hand to hold one fault each.

| File | Fault |
|---|---|
| missing_column.dat | last row lacks the imaginary part of v(rfout) |
| garbled.dat | second row holds the number 4.868290.75e-01 |

## 3. Sequencer bench output

The logic_*.log files hold what vvp printed for the sequencer's bench and reset test (benches/logic/). The runs were cut to their first report lines and their last two lines, and the absolute paths in the $finish line were shortened. They are kept as written, so they need not follow later changes to the benches.

| File | Run |
|---|---|
| logic_bench_pass.log | bench on rtl/isocan_seq.sv |
| logic_bench_fail.log | bench on the RTL with tests/faults/count_sync_clear.patch applied |
| logic_reset_pass.log | reset test on rtl/isocan_seq.sv, CLK unknown at power-up |
| logic_reset_fail.log | reset test on an RTL whose ready flop has no reset |

The files below are edited by hand from those runs to hold one fault each.

| File | Fault |
|---|---|
| logic_garbled.log | the failure count reads O in place of 0 |
| logic_missing.log | the run ends at the watchdog and prints no SUMMARY line |
| logic_twice.log | two SUMMARY lines |
| logic_cut.log | the SUMMARY line stops after the failure count |
| logic_empty.log | a SUMMARY line with no checks |
| logic_contradiction.log | two FAIL lines beside a failure count of 0 |

## 4. Flow report excerpts

The flow files are short excerpts in the form that OpenROAD and the flow write, made by hand from a run of flow/run.py. Each timing report keeps only the header and the slack lines of the worst path of each path group, and each metrics file only the keys that the reader uses.

| File | Contents |
|---|---|
| flow_timing_slow.rpt | setup and hold paths at the slow corner, all met |
| flow_timing_fast.rpt | the same paths at the fast corner |
| flow_timing_violated.rpt | the fast report with a hold path at -0.042 ns |
| flow_timing_garbled.rpt | the slow report with the number 0.35.73 as a slack |
| flow_timing_no_min.rpt | the slow report without its hold paths |
| flow_6_report.json | final metrics, worst slack and standard cells |
| flow_5_2_route.json | detailed routing metrics, violations and antenna nets |

## 5. Flow constraints and range crossings

flow_constraints.sdc is the constraint file that flow/corners.tcl writes at the final report of a run of flow/run.py, kept as written. The two files below are edited by hand from it to hold one fault each.

| File | Fault |
|---|---|
| flow_constraints_no_late.sdc | the late derate line removed |
| flow_constraints_unity.sdc | the late derate at 1.0 |

crossings_complete.txt is written by hand in the form that `signoff sim` prints: one line of figures for each of the crossings benches at each crossing, one met row and one missed row.
