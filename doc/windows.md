# ISOCAN voltage windows

The core's linearity and its margins depend on how much room each node that carries the swing has above the vdss of its devices. This record gives, for the core before the output topology changed (commit 7e6964e) and for the core as built now, the DC level of each such node, its peak swing with two tones of -25 dBm each, and the room of each device on it. It then gives the levers that were used and the point that was chosen.

## 1. Method

DC levels and rooms come from `make op` (benches/op.sp on the schematic). The fourth corner is ff_hot with VDDA at 1.14 V (`--at vdd=1.14`), where the stack is shortest. Swings come from the ac bench's deck on the schematic at the same corners, with its control block replaced by an operating point and one .ac point at 4.45 GHz. The peak swing is twice the tone's EMF amplitude (35.6 mV for -25 dBm available from 50 ohm) times |V(node)/V(EMF)|, so it is the small-signal peak of two equal tones in phase and includes no compression. The room of a device is vds - vdss in mV. A drain node swings into both of its devices' rooms, so a window holds the swing only where both rooms exceed the peak.

## 2. Core before the change

The follower's source was OUT, so V(OUT) was set by the follower replica and M4c's gate sat at VSS. The table gives the levels and rooms of that core.

| Node | Figure | tt | ss_cold | ss_hot | ff_hot, 1.14 V |
|---|---|---|---|---|---|
| X | DC level (V) | 0.751 | 0.768 | 0.756 | 0.721 |
| X | peak swing (mV) | 39 | 41 | 44 | 40 |
| Y | DC level (V) | 0.751 | 0.768 | 0.756 | 0.721 |
| Y | peak swing (mV) | 210 | 202 | 210 | 195 |
| Y | room of M1 / M2 (mV) | 482 / 134 | 545 / 118 | 497 / 68 | 405 / 49 |
| OUT | DC level (V) | 0.388 | 0.369 | 0.351 | 0.356 |
| OUT | peak swing (mV) | 188 | 178 | 175 | 175 |
| OUT | room of M3 / M4c (mV) | 120 / 111 | 147 / 203 | 94 / 154 | 41 / 43 |
| M4's drain | room of M4 (mV) | 114 | 102 | 55 | 53 |
| follower gate | DC level (V) | 0.973 | 1.007 | 0.946 | 0.876 |
| follower gate | peak swing (mV) | 202 | 195 | 202 | 187 |

The swings at Y and OUT exceed every room on those nodes but M1's. At ff_hot and 1.14 V three RF devices sit under the 50 mV margin.

## 3. Levers

Architecture section 12.2 lists the levers. Those below were used, each first worked out from the operating points and the budgets, then run at ss_hot and tt and then at five corners.

**Follower AC-coupled with its own sink.** The follower drives OUT through 2.5 pF (CC6A and CC6B) and sinks its current into M6, so OUT's DC level no longer follows the follower. OUT is held by the balance servo to vrs, and RL and Lout return to vref, a copy of vrs at 0.31 VDDA from a second resistor string decoupled by 2.5 pF. At balance RL carries only the servo's offset divided by RL, and the servo holds I4 = I3 against vref as before. The follower's sink mirrors the aux replica through MP5 and M6R (ratio 1/8.5 of I3), so I5 tracks I3 over the corners instead of coming from the bias block's separate mirror.

**M4c on a divider tap.** M4c's gate takes the lower tap of vref's string, about 50 mV above VSS, instead of VSS. Moving the tap by 0.6 um of the 5 um wide rppd moves g4c by about 4.7 mV and shares the room above OUT between M4 and M4c without moving vref. A replica of M4c's V_SG was not used, because the tap is needed only a few tens of mV above VSS, under what a replica's own devices can reach (V_SG4c runs 0.79 to 0.80 V over the corners in the op run).

**Lower Rf.** Rf falls from 790 to 555 ohm (78 um of rsil). R_in at 1 GHz falls from 104 to 82 ohm at tt and from 143 to 113 ohm at ss_hot, and the C_X bound of section 5.2 at the new R_in rises. At 5.8 GHz the parallel input resistance is 74 ohm at ss_hot and 56 ohm at ff_hot, which allows 630 and 681 fF against the 530 and 632 fF measured with the pad. The swing at Y falls by 27 mV at tt, |A1| at 100 MHz falls from 6.05 to 5.38 at tt, and the ratio that cancellation needs falls with 1 + Rf/Zs(X).

**Flatter response.** Lout falls from 8 nH to 3.5 nH and RL from about 100 to 25 ohm (rsil, 4 um by 12 um). RL with Lout then peaks OUT's capacitance near 5.8 GHz, as shunt peaking with L near 0.4 R^2 C, and the gain falls off below 3.1 GHz. With RL of 50 ohm the tilt at tt was 1.56 dB on the schematic, but the extracted core then kept only 10.24 dB at ss_hot, so RL went to 25 ohm for 0.4 dB more at 5.8 GHz, and the tilt at tt rose to 2.20 dB on the schematic. Lin of the application circuit stays at 1.2 nH, which the extracted core's higher C_X needs at ss_hot (design failures, findings 39 and 43).

**Wider M1.** M1 goes from 18 to 19 fingers, which lowers V(X) by 7 to 9 mV. M2 and M3, whose rooms are set by V(Y) and by M3's gate drive, each gain 5 to 9 mV at ff_hot and 1.14 V, for about 0.1 dB of gain.

**Smaller aux replica.** M3R and M4R shrink from 8 and 14 fingers to 2 and 4 fingers (a 17th of M3 and M4), and M4R gets a cascode, M4CR, so the replica's vds is close to M4's (M4CR is a little wider than M4c's ratio, which leaves M4R at least 85 mV above vdss at ff_hot and 1.14 V). The replica then carries 256 uA at tt against 1071 uA. A 34th was tried first and left M4's gate 50 mV off its final value at the end of fast-charge at ss_cold on the extracted core (finding 44).

## 4. Chosen point

The table gives the core as built, from the same runs on the schematic (the operating points of `make op` and the ac bench's deck of `signoff sim signoff/isocan.toml ac --schematic` at each corner).

| Node | Figure | tt | ss_cold | ss_hot | ff_hot, 1.14 V |
|---|---|---|---|---|---|
| X | DC level (V) | 0.744 | 0.761 | 0.748 | 0.712 |
| X | peak swing (mV) | 39 | 40 | 43 | 40 |
| Y | DC level (V) | 0.744 | 0.761 | 0.748 | 0.712 |
| Y | peak swing (mV) | 183 | 173 | 188 | 174 |
| Y | room of M1 / M2 (mV) | 479 / 142 | 543 / 124 | 494 / 75 | 401 / 58 |
| OUT | DC level (V) | 0.379 | 0.355 | 0.360 | 0.364 |
| OUT | peak swing (mV) | 181 | 179 | 172 | 166 |
| OUT | room of M3 / M4c (mV) | 114 / 153 | 137 / 248 | 106 / 177 | 54 / 67 |
| M4's drain | room of M4 (mV) | 127 | 106 | 62 | 70 |
| follower gate | DC level (V) | 1.200 | 1.140 | 1.140 | 1.140 |
| follower gate | peak swing (mV) | 177 | 168 | 182 | 167 |
| follower source | DC level (V) | 0.584 | 0.490 | 0.528 | 0.584 |
| follower source | peak swing (mV) | 177 | 176 | 169 | 162 |
| follower source | room of M5 / M6 (mV) | 450 / 359 | 518 / 317 | 448 / 290 | 361 / 302 |
| vref | DC level (V) | 0.378 | 0.355 | 0.360 | 0.364 |
| vref | peak ripple (mV) | 25 | 22 | 21 | 25 |

Every RF device now keeps at least 53 mV at every corner and at 1.14 V. The follower's gate sits at VDDA through RB5 and its source has more than 300 mV of room on both devices, so the follower is clear of the windows.

The windows at OUT and Y still do not hold the full two-tone peak. At OUT, M3's room ranges from 54 to 137 mV against a swing of 166 to 181 mV, and at Y, M2's room from 58 to 142 mV against 173 to 188 mV. The rooms of M3, M4c and M4 add up to VDDA less their three vdss, 191 mV at ff_hot and 1.14 V, while a window that holds the swing in both directions at OUT and leaves M4 its margin would need twice 166 mV plus 50 mV. That is out of reach on this stack at 1.14 V. vref is a fixed fraction of VDDA, so OUT also does not follow the corner-to-corner shift of the NMOS and PMOS vdss (M4c has 248 mV at ss_cold while M3 has 137 mV). The transistors' IIP3 stays under 0 dBm at every corner, and the attempts are listed in the design failures (finding 38).

## 5. Checks against the review of section 12

The runs below show the chosen point clear of the three faults that the review of section 12 found.

| Case | Run | Result |
|---|---|---|
| Z1, M4c kept | sp and ac benches at five corners, extracted core (sign-off run at 6b4ff36) | S11 at most -8.20 dB (ss_hot), band gain at least 10.63 dB (ss_hot) |
| Z2, Y's room without a wider M1 | op at five corners and at 1.14 V | M2 at least 58 mV, M1 at least 401 mV, from a lower Rf and one more finger on M1 |
| Z3, OUT's level without a follower at OUT | op (schematic), and the servo bench at five corners | V(OUT) 0.355 V at ss_cold, set by vref, with M3 137 mV and M4c 248 mV; servo settle at most 128 ns, overshoot at most 0.193, step 99.5 to 99.7 uA on the extracted core (sign-off run at 6b4ff36) |

At ss_cold V(OUT) stays under the 0.42 V that section 12.1 asks for the full swing, because that level would take M4c and M4 under their margins at ff_hot and 1.14 V while vref is a fixed fraction of VDDA.
