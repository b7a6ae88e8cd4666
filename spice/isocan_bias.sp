* ============================================================================
* isocan_bias.sp : beta-multiplier bias with start-up
* ============================================================================

* fc is left unconnected. The reference settles well inside the fast-charge
* window without help, so no node here needs it.

.subckt isocan_bias vdda vss en fc ibias_m2 ibias_m5 ibias_pcas

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

Xinv_p        disable  en  vdda  vdda  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; drives switch gates only
Xinv_n        disable  en  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; drives switch gates only

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------
* Beta multiplier in strong inversion. The NMOS unit is one 2 um by 4 um
* finger, which holds a fifth of the threshold mismatch of an RF finger, and
* I x Rs is 0.22 V at tt. Xcore_n2 is four units for each of Xcore_n1,
* common-centroid in the layout. The PMOS unit is four 5 um by 1 um fingers
* (16 uA at tt). A longer PMOS unit loads pbias enough to push the start past
* 100 ns at ss_hot.

Xcore_p1      ncore    pbias   vdda   vdda  sg13_lv_pmos  w=60u   l=1u     ng=12  as=12.9p   ad=11.4p   ps=75.16u  pd=64.56u   ; 3 units, 49 uA at tt
Xcore_p2      pbias    pbias   vdda   vdda  sg13_lv_pmos  w=60u   l=1u     ng=12  as=12.9p   ad=11.4p   ps=75.16u  pd=64.56u   ; mirror diode, as Xcore_p1
Xcore_n1      ncore    ncore   vss    vss   sg13_lv_nmos  w=4u    l=4u     ng=2   as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u    ; 2 units, V_GS - V_T about 0.4 V
Xcore_n2      pbias    ncore   sense  vss   sg13_lv_nmos  w=16u   l=4u     ng=8   as=3.64p   ad=3.04p   ps=23.64u  pd=19.04u   ; 8 units, K = 4

Xres_1        sense    rs_1    vss   rsil  w=0.5u  l=36.9u  b=0   ; Rs, 4.4 kohm in all, 3 kohm of rsil
Xres_2        rs_1     rs_2    vss   rsil  w=0.5u  l=36.9u  b=0
Xres_3        rs_2     rs_p    vss   rsil  w=0.5u  l=36.9u  b=0
Xres_p        rs_p     rs_3    vss   rppd  w=1u    l=4.6u   b=0   ; 1.3 kohm of rppd
Xres_4        rs_3     rs_4    vss   rsil  w=0.5u  l=36.9u  b=0
Xres_5        rs_4     rs_5    vss   rsil  w=0.5u  l=36.9u  b=0
Xres_6        rs_5     vss     vss   rsil  w=0.5u  l=36.9u  b=0

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Xstart_pull opens the PMOS mirror while the core is dead. Its strength
* trades start delay against overshoot on pbias.

Xstart_up     kick     disable  vdda  vdda  sg13_lv_pmos  w=0.5u  l=3.3u   ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   ; weak pull-up, loses to Xstart_det, wide enough for a via
Xstart_det    kick     ncore    vss   vss   sg13_lv_nmos  w=4u    l=4u     ng=2  as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u   ; copy of Xcore_n1, sinks once the core runs
Xstart_pull   pbias    kick     vss   vss   sg13_lv_nmos  w=1u    l=1u     ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; sized for delay against overshoot

* ----------------------------------------------------------------------------
* Source ibias_m5
* ----------------------------------------------------------------------------

Xm5           ibias_m5  pbias  vdda  vdda  sg13_lv_pmos  w=100u  l=1u  ng=20  as=20.5p  ad=19p  ps=118.2u  pd=107.6u  ; 5 units, 82 uA at tt

* ----------------------------------------------------------------------------
* Sinks ibias_m2 and ibias_pcas
* ----------------------------------------------------------------------------
* Self-cascode units (four 4u/1u fingers over one 4u/2u finger) keep the
* current flat down to the 0.36 V that d2 reaches at ss_hot. Both sinks
* share one reference of three units.

Xm2_feed      nbias       pbias  vdda      vdda  sg13_lv_pmos  w=55u  l=1u  ng=11  as=11.2p   ad=11.2p   ps=64.48u  pd=64.48u  ; 11 fingers, trimmed to centre ibias_m2
Xref_top      nbias       nbias  ref_mid   vss   sg13_lv_nmos  w=48u  l=1u  ng=12  as=10.32p  ad=9.12p   ps=61.16u  pd=52.56u  ; 3 units
Xref_bot      ref_mid     nbias  vss       vss   sg13_lv_nmos  w=12u  l=2u  ng=3   as=2.88p   ad=2.88p   ps=17.44u  pd=17.44u  ; 3 units
Xm2_top       ibias_m2    nbias  m2_mid    vss   sg13_lv_nmos  w=80u  l=1u  ng=20  as=16.4p   ad=15.2p   ps=96.2u   pd=87.6u   ; 5 units, 91 uA at tt
Xm2_bot       m2_mid      nbias  vss       vss   sg13_lv_nmos  w=20u  l=2u  ng=5   as=4.4p    ad=4.4p    ps=26.2u   pd=26.2u   ; 5 units
Xpcas_top     ibias_pcas  nbias  pcas_mid  vss   sg13_lv_nmos  w=32u  l=1u  ng=8   as=7.28p   ad=6.08p   ps=43.64u  pd=35.04u  ; 2 units, 37 uA at tt
Xpcas_bot     pcas_mid    nbias  vss       vss   sg13_lv_nmos  w=8u   l=2u  ng=2   as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u   ; 2 units

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------
* Minimum length, because the short lv NMOS leaks several times less per
* micron than the long one at ff_hot.

Xoff_pbias    pbias  en       vdda  vdda  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; PMOS gates to vdda
Xoff_ncore    ncore  disable  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; small node
Xoff_sense    sense  disable  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; small node
Xoff_kick     kick   disable  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; small node
Xoff_nbias    nbias  disable  vss   vss   sg13_lv_nmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; NMOS gates to vss

.ends isocan_bias
