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
| noise.dat | rc.cir | .noise at 290 K, inoise_spectrum |
| tran.dat | rc.cir | transient to 20 ns, v(emf), v(rfout), v(pd) and v(ready) |
| sp.dat | amp_sp.cir | .sp, 0.1 to 25.1 GHz, S_1_1, S_2_1, S_1_2 and S_2_2 |

rc.cir is a 50 ohm source into 50 ohm in parallel with 1 pF. Its gain 2 V(rfout)/V(emf) is 1/(1 + j w 25 ohm 1 pF), and its noise factor at 290 K is exactly 2 (3.01 dB), because the load resistor referred to the source adds Rs/RL of the source noise at every frequency. amp_sp.cir is a transconductor (30 mS) with a 300 ohm feedback resistor, whose S-parameters follow from its admittance matrix.

## 2. Hand-made files

Two files are cut from ac.dat and edited by hand to hold one fault each.

| File | Fault |
|---|---|
| missing_column.dat | last row lacks the imaginary part of v(rfout) |
| garbled.dat | second row holds the number 4.868290.75e-01 |
