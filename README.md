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
| RFIN | in | RF input at the pad, DC level near 0.65 V (needs an off-chip DC block) |
| RFOUT | out | RF output to the mixer, DC level 0.34 to 0.55 V, AC-coupled by the mixer |
| PD | in | power-down, high active, asynchronous |
| CLK | in | 40 MHz clock, may stop during power-down |
| READY | out | high when the gain has settled |
| VDDA | supply | amplifier and bias, 1.14 to 1.26 V |
| VDDD | supply | sequencer, 1.14 to 1.26 V |
| VSS | ground | common ground and substrate |

PD is the sequencer's only reset, so it must be high while the supplies ramp. READY rises 300 ns after the sequencer's enable, which follows the second CLK edge after PD falls.

## 3. Results at the typical corner

The figures below come from `signoff run signoff/isocan.toml` on 2026-12-24 (verdict SIGNOFF OPEN), at tt (1.20 V, 27 C), schematic with estimated wire loads and no layout. The power-down current row is specified at ff_hot and is given there.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Gain 2Vout/Vsource, 3.1 to 5.8 GHz | at least 10 dB | 11.15 dB | 9.60 dB at ss_cold | missed at ss_cold and ss_hot |
| NF, 3.1 to 5.8 GHz | at most 5 dB | 3.20 dB | 3.97 dB at ss_hot | met |
| NF over 20 mismatch samples | at most 5 dB | 3.63 dB (worst sample) | | met |
| S11 with Lin and pad | at most -7 dB | -7.53 dB | -6.35 dB at ss_hot | missed at ss_cold and ss_hot |
| mu, 0.1 to 20 GHz | above 1 | 1.208 | 1.170 at ff_cold | met |
| mu-prime, 0.1 to 20 GHz | above 1 | 1.022 | 1.022 at ff_hot | met |
| READY after PD release | at most 500 ns | 349.8 ns | 349.9 ns at ss_cold | met |
| Gain error from READY on | at most 1 dB | 0.056 dB | 0.099 dB at ss_hot | met |
| Active power | at most 12 mW | 7.76 mW | | met |
| Power-down current, ff_hot | at most 2 uA | | 0.749 uA | met |
| Settled gain at 4.5 GHz, wake-up transient | at least 10 dB | 13.14 dB | 11.71 dB at ss_cold | met |
| Reference start-up | at most 500 ns | 87.0 ns | 139 ns at ss_hot | met |
| Reference current | at least 5 uA | 59.8 uA | 41.6 uA at ss_cold | met |
| NF at 4.5 GHz (stretch) | at most 3.5 dB | 2.86 dB | | met |
| Model gain, IIP2, logic bench, reset test, flow | | | | not built yet |

Two rows of the project's own hold the aux pair's current imbalance |I4 - I3| / I5 at or below 0.2. It was 0.083 at tt and 0.192 at ss_hot (met at every corner), and 0.234 in the worst of 20 mismatch samples at tt (missed). Every unmet row and every part not built yet is listed with its reason in signoff/pending, which CI prints.

One wake-up transient at tt (800 ns, 11 ps step, both blocks and the sequencer on transistors) took 5 min 29 s of CPU time on one thread, the settled .ac run included (`signoff sim signoff/isocan.toml wake --corner tt`). The whole sign-off run above took 5 min 41 s on 8 cores (28 min 51 s of CPU).

## 4. Use

The project needs these tools, which the `chip` machine provides: ngspice 45, Yosys with read_slang built in, Python 3 with venv, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To set up and run the sign-off of the whole macro, with the tests, from the project's root:

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
    PATH=$PWD/.venv/bin:$PATH make check

`make check` builds the sequencer's netlist from its RTL, runs the tests, and runs `signoff run` on each configuration in signoff/. CI runs it through `.ci/run`, which then prints signoff/pending. The measurement tests alone run with

    PATH=$PWD/.venv/bin:$PATH make test

One bench at one corner runs with `signoff sim signoff/isocan.toml BENCH --corner tt`, for BENCH in ac, noise, sp, wake, pd and bias.

## 5. Files

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | hand-written blocks (isocan_lna, isocan_bias, isocan_lout) and the levels above them (isocan_analog, isocan) |
| rtl/ | the sequencer, isocan_seq.sv |
| syn/ | Yosys script and pin-order script that write build/isocan_seq.sp from the RTL |
| benches/ | ngspice decks, the shared source and load fixtures, and the wake-up bench driver |
| isocan/ | measurement code for gain, S-parameters, stability, noise figure and settling |
| tests/ | known-answer tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | design review table and design failures |
