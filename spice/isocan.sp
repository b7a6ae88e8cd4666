* ============================================================================
* isocan.sp : ISOCAN hard macro and its tied small-signal view
* ============================================================================
* isocan_seq is the generated standard-cell netlist (make, build/isocan_seq.sp).

* ----------------------------------------------------------------------------
* Whole macro
* ----------------------------------------------------------------------------
.subckt isocan rfin rfout pd clk ready vdda vddd vss
XSEQ   clk pd en fc ready vddd vss isocan_seq
XANA   vdda vss rfin rfout en fc vdda vdda isocan_analog

* wire loads, sequencer to the analog blocks (as in isocan_analog)
XWEN   en  vss  cparasitic c=15f       ; 150 um
XWFC   fc  vss  cparasitic c=15f       ; 150 um
.ends isocan

* ----------------------------------------------------------------------------
* Settled state for small-signal benches
* ----------------------------------------------------------------------------
* No logic acts in .ac, .noise or .sp, and an operating point leaves the
* sequencer's latches undefined, so tie cells hold en high and fc low. The
* aux PMOS and follower supplies are pins of their own here, so a bench can
* read I4 and I5 as supply currents.
.subckt isocan_tied rfin rfout vdda vddd vss vdd4 vdd5
XTIEEN en vddd vss sg13g2_tiehi
XTIEFC fc vddd vss sg13g2_tielo
XANA   vdda vss rfin rfout en fc vdd4 vdd5 isocan_analog
.ends isocan_tied
