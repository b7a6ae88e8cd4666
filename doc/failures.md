# ISOCAN design failures

Each failure met while building ISOCAN is listed with its cause and fix. Figures name the run that showed them. Runs marked "sizing harness" were single ngspice runs of the core with ideal bias sources, made outside the project while sizing it, and are not kept.

## 1. Aux PMOS starved by its replica

The first aux replica had M4r diode-connected at its own drain, with the cascode M4cr below it. M4 then carried 0.10 mA against 1.62 mA in M3 (sizing harness, tt), and the difference pulled rfout down to 0.25 V.

Cause: M4cr's source sat at M4r's gate voltage, so M4cr had only 0.35 V of gate drive and starved the whole replica stack. M4r also saw a drain voltage unlike that of M4.

Fix: M4r's gate is taken at the cascode drain (node b4), as in a cascoded mirror. M4r then sees the drain voltage of M4, and I4 came within 2% of I3 at tt in the same harness.

## 2. PMOS cascode bias diode too weak

A 0.5 um by 2 um PMOS diode could not carry its 20 uA, and the ideal sink in the harness drove pcas to -0.57 V. M4c went into triode (V_SD 0.08 V).

Cause: the diode was sized for its voltage without checking its current at that voltage.

Fix: 0.5 um by 0.5 um gives V_SG of 1.03 V at 20 uA (device sweep at tt), which leaves V_SD4 near 0.25 V.

## 3. Follower gate above the supply at ss_hot

With the M5 replica resistor RLr made of rsil like RL, V(g5) reached 1.24 V at ss_hot on a 1.14 V supply (sizing harness, ideal current source).

Cause: rsil has a temperature coefficient of +3100 ppm/K and is 14% high at the wcs corner, so the replica raised V(rfout), and V(g5) with it, exactly where the supply is lowest.

Fix: RLr is rppd (+170 ppm/K), so V(rfout) stays near 0.38 V and I5 follows RL instead. V(g5) fell to 1.04 V at ss_hot and 1.09 V at ss_cold in the harness.

## 4. Aux imbalance under mismatch

With one-finger aux replicas, |I4 - I3| / I5 reached 0.67 in 20 mismatch samples at tt, with 5 samples above 0.2 (`signoff sim signoff/isocan.toml ac --corner tt`).

Cause: the replica devices (2 um by 0.13 um) mismatch their 46-finger copies by several percent of 3.3 mA, and all of that current lands in the follower.

Fix, partial: eight-finger replicas. The same run gave a worst sample of 0.33, with 1 sample of 20 above 0.2. With the final bias, the sign-off run gave 0.234, with 2 samples above 0.2. The remaining fix is a slow loop that steers M4's gate bias to hold V(rfout) at the replica's level. It is not built, and the row stays on the pending list.

## 5. Wake bench without its tie cells

The first wake run stopped in its settled .ac deck with "unknown subckt sg13g2_tielo".

Cause: a command bench receives only the cells listed in its `cell` key and what they use. The tied view and the READY load use kit cells that no listed block contains.

Fix: sg13g2_tiehi, sg13g2_tielo and sg13g2_buf_1 are listed with the bench.

## 6. Gain at ss_cold after the beta multiplier

With the beta-multiplier core, the bias current at ss_cold fell to 0.69 of its tt value, and the band gain at ss_cold fell from 10.16 dB to 8.41 dB (`signoff sim signoff/isocan.toml ac --corner ss_cold`).

Cause: a beta multiplier gives less current where mobility is high (cold) and Rs is high (wcs). The 0.13 um RF devices do not follow square law, so their gm falls with the current instead of holding.

Fix, partial: the core's unit device was made a 2 um finger at 0.13 um like the RF devices, and Rs was cut so the outputs give 60 uA at tt instead of 50 uA. The same run then gave 9.60 dB at ss_cold. The row stays on the pending list.

## 7. Reference of the wrong kind

The first bias block held one NMOS's V_GS across an rppd resistor instead of using a beta multiplier. Its outputs stayed within 6% over the corners, but it was not the reference circuit the design calls for.

Cause: the block was given a 10% accuracy target for its outputs, which no requirement sets and which a beta multiplier with rppd cannot meet (its current moved 1.72 times over the corners in the same bench).

Fix: the core was replaced by a beta multiplier. The output mirrors, start-up and power-down switches were kept. Finding 6 above is the price at ss_cold.

## 8. No output window for a cascoded NMOS aux side

In the first cut V(rfout) was 0.34 V at ss_cold, M3 ran at vds 0.137 V against vdss 0.177 V, and at tt M3c and M4 were also below vdss (design review S2).

Cause: an NMOS follower cannot lift its source above about 0.34 V at 1.14 V, while the cascoded NMOS side needs 0.48 V. No bias current or replica moves that ceiling.

Fix: option a of the headroom budget. M3 loses its cascode and its drain goes straight to rfout, so the NMOS side needs only vdss3 plus the margin. The M5 follower was cut from 72 um to 44 um, which also unloads node Y. `make op` now shows M1, M2, M3 and M5 with at least 74 mV of margin at every corner.

## 9. Replica cascode in triode

The first replica of the new stack kept a cascode M3cr on the M3 replica, with its gate on the old ncas bias. At ss_cold the replica cascode sat in triode and the replica current no longer followed I3 (schematic, `signoff sim signoff/isocan.toml ac --corner ss_cold`).

Cause: with M3c gone, the replica's drain must copy V(rfout), which no fixed cascode bias does over the corners.

Fix: the replica is reduced to M3r and M4r, which only preset M4's gate during fast-charge. The balance itself is held by the servo of finding 12, and the ncas bias and its output of the bias block were removed.

## 10. Diode bias on M4c starved M4

With M4c's gate on a PMOS diode biased from ibias_pcas, M4 fell into triode at ss_hot (`make op`).

Cause: the diode's V_SG tracks the PMOS threshold, so the cascode's source rose with it and took M4's headroom at the slow corners.

Fix: M4c's gate goes to vss and M4c was widened, so V(a4) is V_SG of M4c alone. The pcas diode now only biases the servo's tail.

## 11. Short rhigh pieces far off their nominal value

An RL made of short rhigh pieces and its replica RLr made of one long piece did not hold the intended ratio of 12, and the aux imbalance moved with it (`signoff sim signoff/isocan.toml ac --corner tt`).

Cause: a short rhigh piece carries a large head resistance at each contact, which a long piece of the same total length does not.

Fix: RL and RLr are built of one unit (rppd in series with rhigh, both 1 um wide): RL is six units in parallel and RLr two in series, so the heads ratio exactly.

## 12. Aux balance left to the replica alone

With eight-finger replicas the worst of 20 mismatch samples at tt reached an imbalance of 0.234 of I5 (limit 0.2), and the balance moved by tens of percent with the RL ratio and the follower's vds.

Cause: the replica's own mismatch and its drain voltage, unlike M4's, land in the follower in full.

Fix: a slow servo (a PMOS pair of 16/1 um, 1.3 pF dominant pole) steers M4's gate until V(rfout) equals the follower replica's V(outr). The imbalance fell to between 0.002 and 0.021 of I5 at the five corners on the schematic (`signoff sim signoff/isocan.toml ac`). A 100 uA step at rfout settles within 73 ns with at most 10% overshoot at the five corners (`signoff sim signoff/isocan.toml servo`).

## 13. Follower replica ratio

With M5 at 12 times M5r and RLr at 12 times RL, V(outr) did not match V(rfout) at I4 = I3, so the servo forced an imbalance in the follower (`signoff sim signoff/isocan.toml ac --corner tt`).

Cause: M5 runs at a vds several hundred mV above M5r's, which is a diode, so its current per finger is higher by channel-length modulation.

Fix: M5 is 11 times M5r. Its higher vds supplies the twelfth.

## 14. More current did not buy gain

Raising every bias current by 22% lowered the band gain at tt and raised C_X (`signoff sim signoff/isocan.toml ac --corner tt`).

Cause, as far as the runs show: the higher current raised the gain from X to rfout and with it the Miller part of C_X, while the Y pole did not move up with gm.

Fix: the currents were returned to 60 uA references. The gain at ss_cold stays open (finding 16).

## 15. M4 and M4c margins at the hot corners

After the servo was added, M4 sat 16 mV under vdss at ss_hot and M4c had 18 mV of margin at ff_hot (`make op`).

Cause: V(a4) is V_SG of M4c, which is high at ss, and V(rfout) rises with the bias current at ff_hot, so the two devices share a window that moves against each other.

Fix, partial: M4 from 36 to 44 fingers and M4c from 46 to 62 lower both vdss, and the RL unit takes more rhigh (rppd 0.5 um with rhigh 1.6 um), whose fall with temperature holds V(rfout) at ff_hot to 0.387 V. M4 now has 52 mV at ss_hot. M4c kept only 24 mV at ff_hot, and at its own operating point its gm was 0.915 of the value with 100 mV more vds (`make op`). The figures with the final reference are in doc/op.md. The change cost 0.14 dB of band gain at ss_cold.

## 16. Band gain at ss_cold

The band gain at ss_cold is below 10 dB in every attempt: 9.60 dB in the first cut, 9.42 dB with the servo, 9.28 dB after finding 15 (`signoff sim signoff/isocan.toml ac --corner ss_cold`, schematic).

Cause: at ss_cold the bias current is 0.57 of its tt value, and |V(Y)/V(X)| at 5.8 GHz is 3.1 against 6.0 at 100 MHz, so the Y pole near 3.5 GHz sets the upper band edge.

Attempts recorded: Lin stepped from 0.9 to 1.8 nH; wire loads moved off X; a 350-point resize of the first cut; Rf from 111 um to 135 um (0.1 dB more gain for 0.7 dB less S11 margin); M5 from 72 um to 48, 32 and 22 um (0.2 dB at ss_cold); 22% more current (finding 14). None closed the row on the schematic. The reference change of finding 21 closed it with both blocks extracted.

## 17. Magic's DRC report of a GDS cell

Magic's `drc listall why` returned nothing for a cell read from GDS until the box covered the whole cell, and `load` of a missing cell silently made an empty one, which counted zero errors.

Cause: both commands act on the edit box and on whatever cell name they are given.

Fix: the Magic DRC bench checks that the top cell exists in the GDS, selects the whole cell, and counts with `drc list count total`. A gencell NMOS with two fingers read back from GDS showed M1.b and M2.d errors (19 tiles), so every layout is checked after its GDS round trip.

## 18. Gain lost to the first drawn LNA

The first layout of isocan_lna, extracted and run in the macro, gave a band gain of 7.31 dB at ss_cold and 9.55 dB at best, S11 of -6.53 dB at ss_hot and an NF at 4.5 GHz of 3.57 dB at ss_hot (`signoff sim signoff/isocan.toml ac sp noise` at five corners, first layout, reference of rppd).

Cause: the extracted wiring at X, Y and rfout was larger than the schematic's estimated wire loads, which raised C_X and lowered the Y pole.

Fix: the second layout follows the floorplan that the script now holds: CC5, RB5 and RR under the follower row, Rf between the bus and M1, the other capacitors in one row on top, and Y, X and the gate nets kept off the bus. With the same reference the band gain rose to 8.55 dB at ss_cold and 9.63 dB at ss_hot, and S11 to -8.08 dB at ss_hot (same runs, second layout).

## 19. Power-down current through the servo

With power-down asserted, the balance servo's OTA still had a path from its tail to vss through its NMOS load while M4's gate was pulled to a rail, and the power-down current reached 141 uA at ff_hot (`signoff sim signoff/isocan.toml pd --corner ff_hot`, schematic).

Cause: the servo was added after the power-down switches were placed, and its load had no switch of its own.

Fix: an NMOS footer gated by en opens the load in power-down. The same run gave 1.03 uA on the schematic, and 0.93 uA with both blocks extracted.

## 20. Servo near its ceiling at a crossing

Fast devices on slow passives left the aux imbalance at 0.11 (`make crossings`, schematic, reference of rppd).

Cause: the servo's output sits near its ceiling (the tail less one vdss), and the M5 to M5r ratio moves with channel-length modulation from corner to corner, so the loop has less range at that crossing.

Fix: no change was aimed at it. With the final reference and both blocks extracted, the same crossing gives 0.052 (`make crossings`), recorded in doc/crossings.md.

## 21. Band gain at the hot corners with an rppd reference

With the second layout and Rs of rppd, the band gain was 8.55 dB at ss_cold, 9.63 dB at ss_hot and 9.89 dB at tt (`signoff sim signoff/isocan.toml ac sp --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, both blocks extracted).

Cause: rppd barely moves with temperature, so the beta multiplier's current follows 1/mobility. It is low at cold, and at tt and hot it is short of what the Y pole needs.

Fix, in three recorded attempts on the same runs:
- Rs of rsil (0.5 um by 320 um, one bar in the schematic): the current rises by about 40% at tt and stays flat over temperature. Band gain 10.43 dB at ss_cold and 9.95 dB at ss_hot, 10.6 mW at tt on the ac bench's supply current.
- The same with the rhigh part of the RL unit cut from 1.6 um to 1.1 um: 9.82 dB at ss_hot, worse, because V(rfout) fell and with it the follower's share. Not kept. The shorter rhigh bar also shorted the rfout and lout buses in the layout until its lower end was held in place.
- Lin at 1.3 and 1.4 nH in place of 1.2 nH: 9.92 and 9.86 dB at ss_hot, worse again. Not kept.

The design keeps Rs of six rsil bars with one rppd bar of about 1.3 kohm in the chain, so the current rises a little towards 85 C. Band gain 10.33 dB at ss_cold and 10.08 dB at ss_hot, S11 -8.23 dB at ss_hot (same runs, final design).

## 22. Head resistance of a bar chain

The first drawn reference gave 56.2 uA at tt against 59.8 uA on the schematic (`signoff sim signoff/isocan.toml bias --corner tt`).

Cause: the schematic had one rppd resistor of 43 um, while the layout drew seven bars in series, each with two contact heads (about 70 ohm each at 2 um on rppd). LVS merges series resistors and does not compare their bodies, so it passed.

Fix: the schematic lists every bar of the chain as it is drawn, heads and all.

## 23. Spacing at the reference's resistor chain

The first rsil chain failed KLayout's EXTB.c (EXTBlock to pSD 0.31 um) at the vss tap strip, and then M2.b at the top of the rppd bar (`signoff run signoff/isocan_bias.toml --only drc,lvs`).

Cause: the bottom bar sat 1.16 um pitches down from the sense track, so its EXTBlock came within 0.31 um of the tap strip's pSD. The rppd bar's upper head came within 0.21 um of a Metal2 track.

Fix: a 1.1 um bar pitch, and a 4.6 um rppd bar centred on the chain.

## 24. Aux stack margins with the higher reference

With the reference of finding 21, M4 kept 12 mV above vdss at ss_hot and M4c fell under vdss at ff_cold (-4 mV) and ff_hot (-53 mV), where its gm is 0.879 of the value with 100 mV more vds (`make op`, schematic).

Cause: at the fast corners the aux pair carries up to 6 mA, so the vdss of M4 and M4c grow, while V(a4) stays at M4c's V_SG near 0.80 V and V(rfout) rises to 0.48 to 0.50 V. To first order M4c's margin is its threshold less V(rfout), whatever its width.

Attempts, each run with `make op` on the schematic (fingers of M4 and M4c, rhigh length of the RL unit):
- 44, 62, 1.2 um: M4 27 mV at ss_hot, M4c 19 mV at ff_hot.
- 52, 62, 1.2 um: M4 46 mV at ss_hot, M4c 18 mV at ff_hot.
- 52, 72, 1.2 um: M4 66 mV at ss_hot, M4c 13 mV at ff_hot.
- 56, 62, 1.0 um: every RF device at least 54 mV above vdss at every corner. On the schematic the band gain fell by 0.15 dB at ss_hot and S11 rose to -7.38 dB at ff_hot (`signoff sim signoff/isocan.toml ac sp --schematic` at five corners), which would leave the extracted gain at ss_hot under 10 dB.
- 52, 62, 1.3 um: M4c -2 mV at ff_hot.
- M4 of 56 to 64 fingers with M4c of 84 to 96 fingers and rhigh of 1.2 to 1.6 um (four runs): M4 keeps 86 mV or more, but M4c falls from 4 mV to -71 mV at ff_hot, as the first-order margin says.
- M4c at L = 0.2, 0.25 and 0.3 um (60 fingers of M4): V(a4) rises by 40 to 130 mV, which M4 loses (down to -52 mV at ff_hot), while M4c gains at most 60 mV and stays under 50 mV at ff_cold and ff_hot.

- 56, 62, 1.0 um with the Y and g5 leads of the LNA layout shortened (Y's TopMetal2 lead dropped straight onto M1's drain band, g5's risers onto a Metal5 strap at CC5's plate, the C0 channel cut by two slots): every margin met, but the band gain at ss_hot was 9.97 dB and S11 -7.87 dB at ff_hot (`signoff sim signoff/isocan.toml ac sp noise` at five corners, extracted). The rerouting took only 0.9 fF from y and 1.7 fF from g5 (+0.02 dB), because most of their extracted capacitance lies inside M1, M2 and M5 and on CC5's plates, not in the routing.

The design keeps 44, 62 and 1.6 um and the second layout, so that the locked gain row holds, and the margin stays on the pending list with its figures.

## 25. Two start-up measurements that had drifted apart

The bias bench and the bias block's bench each carried their own copy of the start-up measurement. The copies had drifted: one took the enable instant at half the supply, the other at half of en's peak, and only one printed the reference current.

Cause: the block bench was written by copying the macro bench's control section.

Fix: both benches include one measurement, benches/bias_start.inc, which takes the enable instant at half the supply. The macro bench's figures did not move (32.6 ns and 91.07 uA at tt, `signoff sim signoff/isocan.toml bias --corner tt`). The block's worst start moved from 50.2 ns to 51.4 ns at ff_hot (`signoff run signoff/isocan_bias.toml`), with the enable instant now taken at the other level.

## 26. Candidate model faults that broke the LNA layout

The first candidates for the planted model fault were mis-sized devices typed into both the schematic and the layout's device table: M4 at 4 fingers in place of 44, CC4 at 2.2 um in place of 22 um, M1 at 14 fingers in place of 24 and M3 at 8 fingers in place of 38. Each layout built without a message, but its extraction lost the names of rfin, y and the other internal nets, or shorted en to the substrate (`signoff sim signoff/isocan.toml ac model --corner ss_hot` on a patched copy), so no row could measure the slip itself.

Cause: the layout script of isocan_lna places its routing channels and capacitor risers from the table's present sizes, and only the finger counts near the drawn ones keep every track on its device. M3 at 28 fingers extracted cleanly, but moved the band gain at ss_hot by only 0.06 dB (10.02 dB) and failed no row.

Fix: the planted fault is a wiring slip at the level that joins the two blocks (tests/faults/bias_crossed.patch), which leaves both layouts as drawn. The script's dependence on the drawn sizes was removed later (finding 33).

## 27. IIP2 under the stretch target

The model puts IIP2 at 4.5 GHz (tones at 2.0 and 2.5 GHz) at 10.7 dBm in the worst of 10 mismatch samples at tt, against the stretch target of 30 dBm. Split by path at tt (extracted, `signoff sim signoff/isocan.toml model --corner tt`), the aux pair's product alone would set IIP2 near 12 dBm, the follower's near 22.6 dBm and the input stage's near 28 dBm.

Cause: the aux pair's square terms cancel only in part (45.1 mS and 52.7 mA/V^2 as measured on the pair's DC transfer at tt), and the follower, which carries most of the gain, runs at a low overdrive (30 mA/V^2 against 9.1 mS).

Attempts, each run with the model bench at tt on the schematic (`signoff sim ... model --schematic`, base 10.38 dBm):
- M4 at 66 fingers: aux square term 39.8 mA/V^2, IIP2 11.39 dBm.
- M3 at 28 fingers: aux square term 27.7 mA/V^2, IIP2 12.02 dBm.
- M4 at 66, M3 at 28 and M5 at 11 fingers: aux 18.4 mA/V^2, follower 15.1 mA/V^2 at 4.5 mS, IIP2 9.88 dBm, because the paths' products no longer partly cancel, and the aux balance row fails at ss_hot (1.08).

Even with the aux pair's term removed, the follower's product alone holds IIP2 near 22.6 dBm, and its ratio of square term to gm does not change with its width at the same current density. The target would need a differential or a distortion-cancelling follower, which is outside this architecture, so the stretch row stays unmet with the design's own figure.

## 28. Slack of one corner from the stock flow

The flow's final metrics (6_report.json) give only the worst slack over the slow and fast corners together, and this OpenROAD's OpenSTA refuses `-corner` on report_worst_slack and report_checks (STA-0562), so the flow bench could not tell which corner set a figure.

Cause: the flow's multi-corner set-up reports through scenes, not corners.

Fix: a hook after the final report (flow/corners.tcl) writes one timing report for each scene with `report_checks -scenes`. The bench reads both, and also bounds them by the flow's own worst slack, so a path that the reader misses cannot make a row pass (slow 18.79 ns setup and 0.357 ns hold, fast 19.41 ns and 0.113 ns, `signoff sim signoff/isocan.toml flow`).

## 29. Noise cancellation at about half strength

The input devices' noise was cancelled only in part: the residual at OUT, over what the follower path alone would pass, was -4.8, -7.0 and -10.4 dB at 3.1, 4.5 and 5.8 GHz at tt, and -5.1 dB at 4.5 GHz at ss_hot (ac bench, schematic, figures cancel_3g1_db to cancel_5g8_db).

Cause: cancellation needs (gm3 + gm4)/gm5 = |1 + Rf/Zs(X)|. Splitting OUT into its two paths on the schematic gave a needed ratio of 8.3 at -26 degrees at 4.5 GHz at tt (9.1 at ss_hot), against 4.97 at -11 degrees in the circuit. Rf had been raised to 790 ohm after the ratio was set, and the ratio was not derived again.

Each lever was first worked on paper. At exact cancellation v(OUT)/v(X) is gm5 (|A1| + 1 + Rf/Zs)/Y_OUT. Halving gm5 at 790 ohm leaves the numerator at about 0.8 of its value at 5.8 GHz, where |A1| is 5.2, while Y_OUT is held by the output capacitance (418 fF with the mixer), so about 1 dB of band gain is lost. A lower Rf lowers the ratio needed but cuts |A1| by the same factor. A larger aux pair raises the numerator, but only with current the power row does not have, and it adds C_X. The runs below are `signoff sim` of the ac, op and sp benches on edited copies of the schematic, with --schematic, at tt, ss_hot and ff_hot unless said.
- M5 at 16 fingers alone: -10.2 dB at tt, but the aux balance row failed (0.4), because RL no longer matched I5.
- M5 at 11 fingers, RL of three units: -12.9 dB at tt, -9.7 dB at ss_hot, band gain 11.52 dB at tt and 10.79 dB at ss_hot (-0.5 dB).
- Rf of 98 um (700 ohm), with the M5 of the line above: -15.9 dB at tt, -9.8 dB at ss_hot, gain 10.9 dB at ss_hot.
- M3 at 44 and M4 at 68 fingers with M5 at 13: -16.9 and -10.5 dB, but S11 -6.38 dB at ff_hot.
- M1 at 18 fingers, which raises V(X) and the current density of M3, M3 at 34, M4 at 68, M4c at 70, M5 at 11 of the old density: -17.7 dB at tt and -11.0 dB at ss_hot with the band gain held at 11.3 dB at ss_hot.

The last point failed the aux balance row over mismatch (0.2235 in sample 20, finding 31). The point taken keeps M5 at 22 fingers at half its old current density (M5r of four fingers, I5 = 6 I5r), with M1 18, M3 34, M4 68, M4c 70 and M4r 14 fingers, RL of four units and RLr of 1.5 units. It gives -13.1 dB at tt and -8.2 dB at ss_hot on the schematic. The cancel row is held at every corner, and at ss_hot it stays on the pending list with its figure. There the ratio needed rises to 10.3 (Rf is at its wcs value) while the ratio built falls to 7.1, a spread of 30% across the corners that no single gm5 can cover.

## 30. NF at 4.5 GHz rose with the cancellation

With the input devices' noise cancelled to -13 dB at tt, the NF at 4.5 GHz rose from 2.26 dB to 2.40 dB (noise bench, schematic, tt), where a fall had been expected.

Cause: after cancellation the aux pair's own noise dominates. Referred to X it is 4kT gamma (gm3 + gm4) over |gm5 A1 + gm3 + gm4|^2, and the smaller gm5 lowers that denominator more than the cancellation removes. The model bench splits the noise the same way and agrees within 0.04 dB at every corner (model_nf_db against nf_4g5_db, schematic).

Fix: none within the power row. The NF rows keep their margin (2.97 dB at ss_hot against 3.5 dB for nf_4g5 at tt, 5 dB for nf).

## 31. Aux balance over mismatch with a smaller follower current

With M5 at 11 fingers on a replica of two (I5 = 0.49 mA), the aux balance row failed over mismatch: 0.2235 in sample 20 of 20 at tt, three samples over 0.2 (`signoff sim signoff/isocan.toml ac --schematic --corner tt --samples 20`).

Cause: the imbalance is measured against I5, and the follower's replica of two fingers (0.52 um^2 of gate) sets I5 with a threshold mismatch of several percent of the current, which is a larger share when I5 is halved at a higher gm/I.

Fix: M5r of four fingers and M5 of 22 fingers at half the old density, so that I5 = 6 I5r. The worst sample fell to 0.144 (same run). M5 of 16 fingers on a replica of three gave 0.2165 and of 18 gave 0.166, at higher cancellation residuals at ss_hot.

## 32. Servo overshoot with the wider M4

With M4 at 68 fingers the balance servo overshot by 0.295 at tt and 0.411 at ff_cold (servo bench, schematic), against the servo_overshoot row of 0.25.

Cause: M4's gm sets the loop gain, so the wider device moved the crossover up towards the sense filter's pole (20 kohm with 0.15 pF, 53 MHz).

Fix: the dominant-pole capacitor CSV grew from 1.3 pF to 3.7 pF, three plates of 29 um because the kit's MIM generator stops at 30 um a side, and the sense filter fell to 74 fF (110 MHz). The overshoot is at most 0.18 (ff_cold) and the settling at most 88 ns at five corners (servo bench, schematic).

## 33. Layout placements tied to the drawn sizes

The LNA layout script had a device table, but its bus, the servo's sense resistor, M4c's gate ties, the risers of CC2, CC4 and the smaller capacitors, and the X and Y landings were placed at coordinates that only fitted the drawn sizes. Two of three trial tables (M5 11, M3 46, RL 4 and M4 60, M4c 80, M1 28, M2 40) built without a message but gave 25 and 22 Magic DRC errors and failed LVS, and an M4c of 80 fingers put a gate tie on the footer's en riser.

Cause: finding 26. Each channel and riser had been placed once by hand against the present rows.

Fix: every placement follows its table. The bus follows the resistor field, the sense resistor stands right of every row it crosses, the capacitor columns and their Metal4 drops step along until clear of the risers already drawn, X and Y keep the TopMetal2 spacing, and M2's far half gets its own Metal5 bridge to Y when it reaches past M1. The build stops with a message, and writes no GDS, when a capacitor is over the kit's 30 um side or a riser leaves its gate line. The script was run at the drawn sizes, the three trial tables, 24 random tables across the resizing ranges and four extreme tables: each gave zero Magic and KLayout DRC errors, an LVS match against a schematic of the same sizes, and zero LU.b and wide-metal counts (`signoff run` of a copy of signoff/isocan_lna.toml with --only drc,lvs, and the rules bench). At the drawn sizes the extracted band gain at ss_hot did not move (10.025 dB before and after, ac bench on copies of the configuration that use the committed schematic).

## 34. M4c's window at ff_hot

With V(OUT) set by a replica of 1.5 units, every RF device keeps 50 mV above vdss at four corners, but M4c keeps 31 mV at ff_hot, where M3 keeps 59 mV and M4 117 mV (`make op`, schematic).

Cause: to first order M4c's margin is its threshold less V(OUT), and M3's is V(OUT) less its own vdss, which the narrower M1 raised with V(X). At ff_hot the two leave 90 mV between them, under the 100 mV that two margins of 50 mV take. M4's margin is the supply less V_SG4c, so anything that lifts V(a4) for M4c at ff_hot takes it from M4 at ss_hot, where the supply is 1.14 V.

Attempts, `signoff sim` of the ac, op and sp benches on edited copies of the schematic (--schematic), each after the replica change:
- M4c of 60 fingers with M4 of 74: M4c 33 mV at ff_hot.
- M4c at L = 0.16 um: M4c 50 mV at ff_hot, M4 25 mV at ss_hot.
- M4c at L = 0.16 um with M4 of 76 fingers: M4c 50 mV at ff_hot, M4 36 mV at ss_hot, S11 -7.40 dB at ff_hot.
- M4c of 64 fingers at L = 0.18 um with M4 of 76: M4c 61 mV at ff_hot, M4 4 mV at ss_hot.
- M1 back at 24 fingers lowers M3's vdss at ff_hot by about 29 mV, which would close the window, but costs 0.6 dB of band gain at tt (11.4 against 12.0 dB) that the gain row cannot give.

The drawn sizes keep M4c at L = 0.13 um, and M4c at ff_hot stays on the pending list with its figure.

## 35. IIP3 of the transistors under 0 dBm

The two-tone bench gives IIP3 of -1.0 dBm at tt and -0.27 to -2.12 dBm over the corners on the extracted core as drawn before the resizing, and -4.44 dBm at tt on the schematic of the resized core (twotone bench; tones at 4.4 and 4.5 GHz, lower of the two intercepts), against the goal of 0 dBm.

Cause: the aux pair and the input stage take the whole swing of X, and the follower's gain puts V(OUT) where the uncascoded M3 has little vds to spare. The lower V(OUT) that M4c needs (finding 34) costs M3 more of it. On the schematic before the resizing, the replica change alone moved IIP3 from -2.77 to -3.22 dBm and IIP2 from 5.95 to 16.7 dBm.

Attempts, twotone and ac benches at tt on edited copies of the resized schematic (--schematic):
- M1 at 24 fingers: -3.74 dBm, band gain 11.4 dB.
- M1 at 20 and M3 at 36 fingers: -4.09 dBm.
- M3 at 30 fingers: -4.60 dBm.
- M5 at 11 fingers on a replica of two: -4.63 dBm.
- M4 at 56, M4c at 62, M4r at 12 fingers: -4.40 dBm.
- CC4 of 30 um: -4.51 dBm.

None comes near 0 dBm, which the architecture expects only with a derivative-superposition stage. The row stays on the pending list with the sign-off run's figure.

## 36. Gain margin at ss_hot

The band gain at ss_hot must keep 0.5 dB over its row. On the schematic the resized core gives 11.3 dB there with the wire loads (ac bench, schematic), and the redrawn core 10.43 dB extracted with the 3 nH Lout (`signoff sim signoff/isocan.toml ac --corner ss_hot`), 0.07 dB short.

Cause: the band minimum is at 5.8 GHz, where the output node's capacitance (the mixer's 200 fF with the aux drains and the follower's source, 418 fF in all on the schematic) against about 14 mS sets a pole near 5.3 GHz, and the input match, built for R_in near 100 ohm, falls by 1.4 dB across the band.

Attempts, `signoff sim` of the ac and sp benches on edited copies of the schematic at tt and ss_hot (--schematic):
- M1 at 16 fingers with M3 at 30: 11.7 dB at ss_hot without the replica change, but M2 falls to 51 mV over vdss and the cancellation residual at ss_hot to -4.3 dB.
- M4c of 48 fingers: 11.2 dB at ss_hot, with M4 at 22 mV over vdss.
- Rf of 125 um (890 ohm): 11.3 dB at ss_hot.
- M3 at 44 and M4 at 68 fingers: 10.9 dB at ss_hot, with S11 of -6.4 dB at ff_hot.
- Lout of 6, 9, 12 and 15 nH in place of 3 nH: 11.4, 11.5, 11.6 and 11.7 dB at ss_hot. RL of about 790 ohm sets the output branch, so Lout peaks the band edge only a little, but it costs nothing else.

Fix: Lout of 8 nH at Q = 10 with 40 fF of winding capacitance, taken high for a spiral of that size. Extracted, the band gain at ss_hot is 10.70 dB, with S11, mu and mu' unchanged to within 0.01 (`signoff sim signoff/isocan.toml ac sp` at five corners). The drawn spiral must keep that Q and its self-resonance above about 9 GHz, which the drawing of the whole macro checks.

## 37. Servo overshoot once OUT left the follower

With the follower AC-coupled and RL returned to the reference, the balance servo overshot by 0.42 to 0.68 over the corners with the earlier tail (servo bench, schematic, probe runs on an edited copy that were not kept).

Cause: the follower's 1/gm5 had loaded OUT at DC. Without it OUT's DC impedance is RL and Lout into a stiff reference, about four times higher, so the loop gain and the crossover rose by about that factor against the same sense-filter pole.

Fix: the tail MST became 2 um by 8 um (one finger), which lowers the pair's gm. The overshoot is at most 0.168 (ff_cold), the settling at most 125 ns (ss_hot) and the step 99.5 to 99.7 uA at five corners (`signoff sim signoff/isocan.toml servo --schematic`, copy of the final schematic).

## 38. IIP3 on the new output topology

The new topology gives IIP3 of -3.03 dBm at tt on the schematic (`signoff sim signoff/isocan.toml twotone --corner tt --schematic`), against 0 dBm asked and -3.08 dBm extracted before the change.

Cause: the windows at OUT and Y are still narrower than the two-tone peak (voltage windows record, section 4). M3's room at OUT is 54 to 137 mV against a peak of 153 to 165 mV, and M2's at Y is 58 to 142 mV against 174 to 189 mV.

Attempts on the new topology, twotone bench at tt on edited copies of the schematic (--schematic):
- M4 of 56 fingers: -3.14 dBm. M4 of 80 fingers: -2.93 dBm.
- M3 of 40 fingers: -3.24 dBm, with the band gain up 0.07 dB.
- M2 of 40 fingers: -3.36 dBm.
- RL of 33 ohm (3 um by 12 um), less swing at OUT: -3.46 dBm.
- Rf of 60 um (about 430 ohm), less swing at Y: -2.19 dBm, at the cost of |A1| and R_in.

None reaches 0 dBm. The row stays on the pending list with the sign-off run's figure.

## 39. S11 at the fast corners after the flatter response

Lout of 3.5 nH with RL of 50 ohm flattened the band (tilt 1.78 dB at tt against 3.84 dB with 8 nH and 100 ohm at Rf of 92 um) and raised the band's lowest gain by about 0.6 dB, but S11 rose to -7.68 dB at ff_hot and -7.77 dB at ff_cold (sp bench, schematic, Rf 90 um), against the -8 dB the core keeps.

Cause: the gain from X to OUT at 5.8 GHz rose, and M3's Cgd from X to OUT is not cascoded, so its Miller term at X rose with it. At the fast corners rsil is lowest, so R_in is lowest and the match at 5.8 GHz was already the tightest. Lower Rf alone (84 and 80 um) left the fast corners at -7.8 dB.

Fix: Rf of 78 um (555 ohm) with Lin of 1.05 nH in place of 1.2 nH. S11 is at most -8.29 dB at every corner (ff_hot) and -8.56 dB at ss_hot, from a grid of Rf 76 and 80 um against Lin of 1.0, 1.05 and 1.1 nH (sp bench on copies of the run decks, schematic, five corners). Lin belongs to the application circuit, and the datasheet gives the new value.

## 40. M2 and M3 under the margin at 1.14 V

At ff_hot with VDDA at 1.14 V, M3 kept 48 mV and M2 49 mV above vdss (`make op`, schematic, with the new topology), while every device kept 50 mV at the corners' own supplies.

Cause: V(X) and V(Y) are set by M1 against I1, and at 1.14 V both M2's room under VDDA and M3's gate drive are the smallest.

Fix: M1 of 19 fingers lowers V(X) by 7 to 9 mV. M3 then keeps 54 mV and M2 58 mV, but M4c at ff_hot and 1.26 V fell to 49 mV, so the tap of M4c's gate moved up by 0.6 um of rppd (about 4.7 mV) with the string above it shortened by as much, which leaves vref where it was. Every RF device keeps at least 53 mV at every corner and at 1.14 V (`make op`).

Earlier attempts on the new topology, from op probe runs on edited copies that were not kept: M4c of 140 fingers took M4 at ss_hot to 22 mV; M3 of 38 and M4 of 76 fingers left M4 at ss_hot at 49 mV and raised S11.

## 41. Follower current against the cancellation

With the follower's sink on the aux replica, the residual at 4.5 GHz was -15.8 dB at tt and -11.4 dB at ss_hot with Rf of 790 ohm, and the band's lowest gain was 10.94 dB at ss_hot (ac bench, schematic).

Attempts, ac and sp benches on edited copies of the schematic at tt and ss_hot (--schematic), with Rf of 88 um:
- M6 of 16 fingers: -19.7 dB at tt and -14.6 dB at ss_hot, gain 10.75 dB at ss_hot.
- M6 of 20 fingers: -14.3 and -11.0 dB. M6 of 24 fingers: -11.4 and -9.1 dB. M6 of 32 fingers: -8.5 and -7.0 dB, for at most 0.16 dB of gain.
- M5 of 14 fingers, with Rf of 92 um: -29.5 and -17.9 dB, gain unchanged, S11 0.26 dB worse at tt.
- RL of 220 and 100 ohm, in probe runs that were not kept: 100 ohm gave 0.19 dB more gain at ss_hot.

More follower current over-weights the follower path and costs the cancellation for little gain, because the band's lowest gain is set by OUT's capacitance. M6 stays at 16 fingers (I5 = I3 / 8.5) and M5 at 22. With the final sizes the residual at 4.5 GHz is -11.4 dB at ff_cold and -13.6 dB at ss_hot on the schematic, and at most -7.9 dB at 3.1 and 5.8 GHz at every corner (ac bench, schematic, five corners). M6 of 15 fingers was tried with the extracted core and left ff_cold at -10.99 dB (finding 43).

## 42. Lout's self-resonance and the two-tone figures

Lout's 40 fF was typed, and with 8 nH put its self-resonance near 8.9 GHz, where the band's second harmonic lands.

Check: on the new core at tt, the twotone bench with 51 fF added across Lout (self-resonance at 8.9 GHz) gives IIP3 of -2.96 dBm and IIP2 of 6.05 dBm, against -3.03 and 5.79 dBm with the 3.5 nH Lout's own 13.5 GHz (`signoff sim signoff/isocan.toml twotone --corner tt --schematic` on an edited copy). The self-resonance does not set IM3. The drawn spiral's model will replace the typed capacitance.

## 43. Gain lost to the redrawn core's wiring

The first extracted run of the new topology gave a band gain of 9.88 dB at ss_hot against 11.18 dB on the schematic, under the gain row, and S11 of -7.86 dB at ss_hot (`.ci/run` on a clean clone of a2a7de8, SIGNOFF FAIL).

Cause: wiring capacitance on the nets that the new topology made sensitive. The extracted netlist held 70 fF on RFOUT (22 fF of it to M4's drain a4) and 68 fF on the follower's source s5 (23 fF to the follower's drain strap), where the follower drives 2.5 pF through about 1/gm5 of 100 to 150 ohm. Removing the wiring capacitors of one net at a time from the extracted ac deck at ss_hot gave +0.51 dB for RFOUT, +0.54 dB for s5 and +0.18 dB for Y and the follower's gate together.

Fix: the core's routing was reworked (shorter contact strips on the large devices, s5 and vdd5 apart, a shorter OUT track), which cut RFOUT to 50 fF and s5 to 31 fF besides its couplings to RFOUT and g5, and gave 10.24 dB at ss_hot extracted. The rest is drawn inside the generators and the MIM plates. Then, on the extracted decks at ss_hot and ff_cold: RL of 33 and 25 ohm gave +0.27 and +0.41 dB, Lout of 3, 4 and 2.5 nH lost gain, Lin of 1.1 to 1.3 nH moved S11 at ss_hot from -8.0 to -8.3 dB and the residual at ff_cold from -10.8 to -10.2 dB, and 11% more input-stage current gave only +0.09 dB with a worse S11. RL of 25 ohm (rsil 4 um by 12 um), Lin of 1.2 nH and M6 of 16 fingers were taken.

## 44. Wake-up gain at the slow corners

With the smaller servo tail (finding 37) and a replica of a 34th, the gain at READY was 5.5 dB off its settled value at ss_hot and 11.1 dB at ss_cold (wake bench, schematic), against 1 dB.

Cause: fast-charge presets M4's gate from the replica, but the replica without a cascode ran at about twice M4's vds and settled 27 mV above the final gate voltage at ss_cold, and the fast-charge gates, 1 um wide, barely conduct at mid-rail at 1.14 V. The servo, with its tail now at about 1.2 uA into 3.8 pF, then slews at about 0.3 V/us, while every mA of imbalance pulls OUT and vref down through the string.

Fix: M4R got a cascode, M4CR, and the fast-charge gate onto g4s became 8 um (NMOS) and 16 um (PMOS). The schematic then settled within 0.03 dB at ss_cold and ss_hot. On the extracted core ss_cold still missed (1.31 dB, `.ci/run` of a2a7de8), because the replica's 84 uA could not discharge CSV within the fast-charge window, so the replica grew to a 17th of M3 and M4 (2 and 4 fingers, M4CR 8). The extracted wake-up deck at ss_cold then had M4's gate within 2 mV of its final value at the end of fast-charge.

## 45. Model bench killed in the mismatch samples

In the same CI run, 6 of the 10 mismatch samples of the model bench at tt ended with ngspice killed (exit -9), and the stretch row iip2 was not measured.

Cause: the charge runs of the model bench make 250 small-signal plots on the extracted netlist, ngspice keeps every plot, and in the mismatch samples each run grew to about 6.5 GB, so several runs at once exhausted the memory.

Fix: each plot is destroyed once its line is written.
