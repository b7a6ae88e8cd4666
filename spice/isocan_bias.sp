* ----------------------------------------------------------------------------
* isocan_bias.sp : self-biased current reference for the amplifier
* ----------------------------------------------------------------------------

* fc is left unconnected. The reference settles well inside the fast-charge
* window without help, so no node here needs it.

.subckt isocan_bias vdda vss en fc ibias_m2 ibias_m5 ibias_ncas ibias_pcas

* ============================================================================
* Enable
* ============================================================================

Xinv_p        disable  en  vdda  vdda  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; drives switch gates only
Xinv_n        disable  en  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; drives switch gates only

* ============================================================================
* Reference core
* ============================================================================
* The loop holds V_GS of Xcore_n1 across the resistor, so I = V_GS/R. Xcore_n1
* runs near its zero-temperature-coefficient point, and a slow corner raises
* V_GS as it raises R. A beta multiplier with rppd moved 1.7 times over the
* same corners, so it was not used.

Xcore_p1      drive    pbias   vdda   vdda  sg13_lv_pmos  w=120u  l=2u     ng=24  as=24.3p  ad=22.8p  ps=139.7u  pd=129.1u  ; 3 units of 40u/2u, 30 uA
Xcore_p2      pbias    pbias   vdda   vdda  sg13_lv_pmos  w=120u  l=2u     ng=24  as=24.3p  ad=22.8p  ps=139.7u  pd=129.1u  ; mirror diode, as Xcore_p1
Xcore_n1      drive    sense   vss    vss   sg13_lv_nmos  w=6u    l=2u     ng=1   as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u  ; density sets the flattest V_GS/R
Xcore_n2      pbias    drive   sense  vss   sg13_lv_nmos  w=20u   l=0.13u  ng=8   as=4.55p  ad=3.8p   ps=28.64u  pd=23.04u  ; follower, short to leak least when off

Xres_1        sense       sense_mid  vss  rppd  w=1u  l=28.1u  b=0  ; R = V_GS/30 uA, in two bars
Xres_2        sense_mid   vss        vss  rppd  w=1u  l=28.1u  b=0  ; second bar

* ============================================================================
* Start-up
* ============================================================================
* Xstart_pull opens the PMOS mirror while the core is dead. Its strength
* trades start delay against overshoot on pbias.

Xstart_up     kick     disable  vdda  vdda  sg13_lv_pmos  w=0.3u  l=2u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; weak pull-up, loses to Xstart_det
Xstart_det    kick     sense    vss   vss   sg13_lv_nmos  w=6u    l=2u  ng=1  as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u  ; copy of Xcore_n1, sinks the core current
Xstart_pull   pbias    kick     vss   vss   sg13_lv_nmos  w=1u    l=1u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; sized for delay against overshoot

* ============================================================================
* Sink ibias_m2
* ============================================================================
* Self-cascode units (16u/1u over 4u/2u) keep the current flat from 0.45 V up.

Xm2_feed      nbias_m2      pbias     vdda          vdda  sg13_lv_pmos  w=113.5u  l=2u  ng=23  as=22.31p  ad=22.31p  ps=127.5u  pd=127.5u  ; 2.84 units, trimmed to centre ibias_m2
Xm2_ref_top   nbias_m2      nbias_m2  nbias_m2_mid  vss   sg13_lv_nmos  w=48u     l=1u  ng=12  as=10.32p  ad=9.12p   ps=61.16u  pd=52.56u  ; 3 units
Xm2_ref_bot   nbias_m2_mid  nbias_m2  vss           vss   sg13_lv_nmos  w=12u     l=2u  ng=3   as=2.88p   ad=2.88p   ps=17.44u  pd=17.44u  ; 3 units
Xm2_top       ibias_m2      nbias_m2  m2_mid        vss   sg13_lv_nmos  w=80u     l=1u  ng=20  as=16.4p   ad=15.2p   ps=96.2u   pd=87.6u   ; 5 units, 50 uA
Xm2_bot       m2_mid        nbias_m2  vss           vss   sg13_lv_nmos  w=20u     l=2u  ng=5   as=4.4p    ad=4.4p    ps=26.2u   pd=26.2u   ; 5 units, 50 uA

* ============================================================================
* Sink ibias_pcas
* ============================================================================
* Its node falls to 0.14 V, so it has its own low-density units (64u/2u over
* 8u/2u) and its own reference.

Xpcas_feed    nbias_pcas      pbias       vdda            vdda  sg13_lv_pmos  w=80.6u  l=2u  ng=16  as=16.83p  ad=15.31p  ps=97.36u  pd=86.68u  ; 2.015 units, trimmed to centre ibias_pcas
Xpcas_ref_top nbias_pcas      nbias_pcas  nbias_pcas_mid  vss   sg13_lv_nmos  w=128u   l=2u  ng=32  as=25.52p  ad=24.32p  ps=148.8u  pd=140.2u  ; 2 units
Xpcas_ref_bot nbias_pcas_mid  nbias_pcas  vss             vss   sg13_lv_nmos  w=16u    l=2u  ng=4   as=4.24p   ad=3.04p   ps=26.12u  pd=17.52u  ; 2 units
Xpcas_top     ibias_pcas      nbias_pcas  pcas_mid        vss   sg13_lv_nmos  w=128u   l=2u  ng=32  as=25.52p  ad=24.32p  ps=148.8u  pd=140.2u  ; 2 units, 20 uA
Xpcas_bot     pcas_mid        nbias_pcas  vss             vss   sg13_lv_nmos  w=16u    l=2u  ng=4   as=4.24p   ad=3.04p   ps=26.12u  pd=17.52u  ; 2 units, 20 uA

* ============================================================================
* Sources ibias_m5 and ibias_ncas
* ============================================================================

Xm5           ibias_m5    pbias  vdda  vdda  sg13_lv_pmos  w=200u  l=2u  ng=40  as=39.5p   ad=38p     ps=225.8u  pd=215.2u  ; 5 units, 50 uA, 10 uA per 40u/2u holds at 0.15 V
Xncas         ibias_ncas  pbias  vdda  vdda  sg13_lv_pmos  w=79u   l=2u  ng=16  as=16.49p  ad=15.01p  ps=95.56u  pd=85.08u  ; 1.975 units, trimmed to centre ibias_ncas

* ============================================================================
* Power-down switches
* ============================================================================
* Minimum length, because the short lv NMOS leaks several times less per
* micron than the long one at ff_hot.

Xoff_pbias    pbias       en       vdda  vdda  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; PMOS gates to vdda
Xoff_drive    drive       disable  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; small node
Xoff_sense    sense       disable  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; small node
Xoff_kick     kick        disable  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; small node
Xoff_m2       nbias_m2    disable  vss   vss   sg13_lv_nmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; NMOS gates to vss
Xoff_pcas     nbias_pcas  disable  vss   vss   sg13_lv_nmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; NMOS gates to vss

* ============================================================================
* Estimated wire loads
* ============================================================================

Xwire_pbias   pbias       vss  cparasitic  c=5f
Xwire_m2      nbias_m2    vss  cparasitic  c=5f
Xwire_pcas    nbias_pcas  vss  cparasitic  c=3f
Xwire_drive   drive       vss  cparasitic  c=2f
Xwire_sense   sense       vss  cparasitic  c=2f
Xwire_kick    kick        vss  cparasitic  c=1f

.ends isocan_bias
