# ISOCAN

ISOCAN is a hard-macro wideband low-noise amplifier for the 3.1 to 5.8 GHz receive path of a wireless microcontroller, in IHP SG13G2 with sg13_lv MOS devices, for a 1.14 to 1.26 V supply and -20 to 85 C. It is a thermal-noise-cancelling resistive-feedback LNA with complementary devices in both paths. A current-reuse inverter (M1, M2 with Rf) sets the input match, and a complementary common-source pair (M3, and M4 under its cascode M4c) senses the input node, its balance held by a slow servo on M4's gate. A source follower (M5) senses the far side of Rf, and both paths sum into a load of rppd and rhigh units in series with the output inductor, so the noise of the input devices cancels at the output. A beta-multiplier reference with start-up biases the core through currents, power-down switches hold every bias node at a rail, and a SystemVerilog sequencer runs the fast-charge and raises READY at a fixed count of clock cycles.

The LNA core (isocan_lna) and the bias block (isocan_bias) are drawn and extracted, and every bench of the macro runs on their extracted netlists with wire capacitance. The sequencer stays a synthesised netlist of kit cells on its schematic.

## 1. Block diagram

```
             off-chip                 ISOCAN hard macro
 50 ohm  DC    Lin       +-----------------------------------------------+
 source--||--LLLL--+---->| RFIN (X)                                      |
                   |     |   isocan_lna   M1/M2 + Rf ---------> Y        |
                  pad    |                M3/M4 on X, servo on M4 -+     |
                 100 fF  |                M5 follower on Y --------+---> RFOUT --> mixer
                         |                RL + isocan_lout to VSS        |    200 fF || 1 kohm
                         |        ^ bias currents     ^ en fc            |
                         |   isocan_bias   beta multiplier, start-up     |
                         |        ^ en fc                                |
 PD -------------------->|   isocan_seq    synchroniser, fast-charge,    |--> READY
 CLK 40 MHz ------------>|                 ready count (kit std cells)   |
                         +-----------------------------------------------+
```

## 2. Pins

The macro has the pins below.

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | RF input at the pad, DC level 0.70 to 0.74 V (needs an off-chip DC block) |
| RFOUT | out | RF output to the mixer, DC level 0.39 to 0.50 V, AC-coupled by the mixer |
| PD | in | power-down, high active, asynchronous |
| CLK | in | 40 MHz clock, may stop during power-down |
| READY | out | high when the gain has settled |
| VDDA | supply | amplifier and bias, 1.14 to 1.26 V |
| VDDD | supply | sequencer, 1.14 to 1.26 V |
| VSS | ground | common ground and substrate |

PD is the sequencer's only reset, so it must be high while the supplies ramp. READY rises 300 ns after the sequencer's enable, which follows the second CLK edge after PD falls.

## 3. Results

The figures below come from `signoff run signoff/isocan.toml -j 7` on 2026-12-24 at commit 7109928 (verdict SIGNOFF OPEN). Every bench ran on the extracted netlists of isocan_lna and isocan_bias (wire capacitance, parasitics = "c"), and the sequencer and the kit's tie and buffer cells on their schematics. Each row is given at its worst corner, with the spread over the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot). Mismatch rows ran 20 samples with a fixed seed.

| Row | Limit | Worst figure | Spread | Status |
|---|---|---|---|---|
| Gain 2Vout/Vsource, 3.1 to 5.8 GHz | at least 10 dB | 10.08 dB at ss_hot | 10.08 to 11.43 dB | met |
| NF, 3.1 to 5.8 GHz | at most 5 dB | 3.29 dB at ss_hot | 2.13 to 3.29 dB | met |
| NF over 20 mismatch samples, tt | at most 5 dB | 2.64 dB | 2.53 to 2.64 dB | met |
| S11 with Lin and pad | at most -7 dB | -8.23 dB at ss_hot | -9.73 to -8.23 dB | met |
| mu, 0.1 to 20 GHz | at least 1 | 1.180 at ff_hot | 1.180 to 1.258 | met |
| mu-prime, 0.1 to 20 GHz | at least 1 | 1.0154 at ss_cold (at 20 GHz) | 1.0154 to 1.0172 | met |
| READY after PD release | at most 500 ns | 349.9 ns at ss_cold | 349.7 to 349.9 ns | met |
| Gain error from READY on | at most 1 dB | 0.064 dB at ss_hot | 0.054 to 0.064 dB | met |
| Active power, tt | at most 12 mW | 10.59 mW | | met |
| Power-down current, ff_hot | at most 2 uA | 0.93 uA | | met |
| Settled gain at 4.5 GHz in the wake-up transient | at least 10 dB | 12.26 dB at ss_hot | 12.26 to 13.33 dB | met |
| Reference start-up, after enable and after a slow ramp | at most 500 ns | 69.4 ns at ss_hot | 18.4 to 69.4 ns | met |
| Reference current after the slower start-up | at least 5 uA | 66.9 uA at ss_cold | 66.9 to 128.6 uA | met |
| NF at 4.5 GHz, tt (stretch) | at most 3.5 dB | 2.35 dB | | met |
| Model gain, IIP2 (stretch), logic bench, reset test, flow | | | | not built yet |

The rows below are the project's own.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| Aux imbalance abs(I4 - I3) / I5 | at most 0.2 | 0.059 at ff_cold | met |
| Aux imbalance, 20 mismatch samples at tt | at most 0.2 | 0.172 | met |
| Band gain, 20 mismatch samples at tt and at ss_cold | at least 10 dB | 10.20 dB (ss_cold) | met |
| Balance servo settling after a 100 uA step | at most 200 ns | 101.7 ns at ss_cold | met |
| Balance servo overshoot | at most 0.25 | 0.214 at ff_cold | met |
| Reference current spread, sigma over mean, 20 samples at tt | at most 0.02 | 0.0159 | met |
| Reference start after enable, steady supply | at most 100 ns | 69.4 ns at ss_hot | met |
| LU.b and wide-metal spacing violations, both layouts | 0 | 0 and 0 | met |
| Magic DRC error tiles, both layouts | 0 | 0 | met |

The drawn blocks have their own sign-off, each SIGNOFF PASS with zero KLayout DRC errors and an LVS match in netgen. `signoff run signoff/isocan_lna.toml` gives the core's gain at 4.5 GHz with ideal references of 91, 82 and 37 uA as 12.55 dB at its worst (ff_hot). `signoff run signoff/isocan_bias.toml` gives the bias block's start after enable as 51.4 ns at its worst (ff_hot), and catches its planted layout fault. The macro's planted circuit fault (Rf typed ten times short) drops the band gain to 4.66 dB and is caught by the gain row.

The operating points of every RF device at the five corners are in doc/op.md (`make op`, schematic). M4 and M4c keep less than 50 mV above vdss at some corners, which is listed with the attempts in signoff/pending and doc/failures.md. The range crossings are in doc/crossings.md (`make crossings`). The datasheet plots of gain, noise figure, input reflection, stability and wake-up (doc/datasheet_*.png) are drawn from a finished sign-off run by `make datasheet`, which reads build/signoff/isocan unless DATASHEET_RUN names another run folder. Every item that is not met or not built is listed with its reason in signoff/pending, which CI prints.

The whole sign-off run above took 27 min 21 s of wall time on 7 cores. `.ci/run` on a clean clone of commit d9673db, with the Python environment, the tests and all three configurations, took about 24 min of wall time on 8 cores and gave the same figures. One extracted wake-up transient at tt (800 ns, both blocks extracted and the sequencer on transistors) took 12 min 27 s of CPU time on one thread (12 min 33 s of wall time), the settled .ac run included (`signoff sim signoff/isocan.toml wake --corner tt -j 1`, timed with /usr/bin/time).

## 4. Use

The project needs ngspice 45, Yosys with read_slang built in, Icarus Verilog 13, Magic and netgen with the PDK's setup files, KLayout, Python 3 with venv, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To set up and run the sign-off of the whole macro and of both drawn blocks, from the project's root:

    make signoff

make creates the Python environment in .venv, builds the sequencer's netlist from its RTL and both layouts from their scripts, and runs `signoff run` on each configuration in signoff/. The tests of the measurement code and the rule scripts run with

    make test

CI runs both through `make check` in `.ci/run`, which then prints signoff/pending. One bench at one corner runs with `PATH=$PWD/.venv/bin:$PATH signoff sim signoff/isocan.toml BENCH --corner tt`, for BENCH in ac, noise, sp, wake, pd, bias, servo, logic, rules and magic_drc.

## 5. Files

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | hand-written blocks (isocan_lna, isocan_bias, isocan_lout) and the levels above them (isocan_analog, isocan) |
| layout/ | Magic Tcl scripts that draw isocan_lna and isocan_bias from the kit's generators, and the resistor markers that Magic leaves out |
| rtl/ | the sequencer, isocan_seq.sv |
| syn/ | Yosys script and pin-order script that write build/isocan_seq.sp from the RTL |
| benches/ | ngspice decks, the shared source and load fixtures, the wake-up bench driver, and the sequencer's Icarus bench and reset test (benches/logic/) with their driver |
| isocan/ | measurement code for gain, S-parameters, stability, noise figure and settling |
| tests/ | known-answer tests of the measurement code and the rule scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | design review table, design failures, operating points, range crossings, layout pictures and datasheet plots |
