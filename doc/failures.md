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
