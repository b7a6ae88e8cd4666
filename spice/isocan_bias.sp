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
* Beta multiplier in strong inversion. Units are 2 um by 4 um, so each
* holds a fifth of the threshold mismatch of an RF finger, and I x Rs is
* 0.21 V at tt, twice the earlier 0.1 V. Xcore_n2 is four units for each of
* Xcore_n1, common-centroid in the layout.

Xcore_p1      ncore    pbias   vdda   vdda  sg13_lv_pmos  w=120u  l=2u     ng=24  as=24.3p  ad=22.8p  ps=139.7u  pd=129.1u  ; 3 units of 40u/2u, 36 uA at tt
Xcore_p2      pbias    pbias   vdda   vdda  sg13_lv_pmos  w=120u  l=2u     ng=24  as=24.3p  ad=22.8p  ps=139.7u  pd=129.1u  ; mirror diode, as Xcore_p1
Xcore_n1      ncore    ncore   vss    vss   sg13_lv_nmos  w=4u    l=4u     ng=2   as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u   ; 2 units, V_GS - V_T about 0.4 V
Xcore_n2      pbias    ncore   sense  vss   sg13_lv_nmos  w=16u   l=4u     ng=8   as=3.64p  ad=3.04p  ps=23.64u  pd=19.04u  ; 8 units, K = 4

Xres_1        sense       vss  vss  rppd  w=2u  l=43u  b=0  ; Rs, about 5.8 kohm

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Xstart_pull opens the PMOS mirror while the core is dead. Its strength
* trades start delay against overshoot on pbias.

Xstart_up     kick     disable  vdda  vdda  sg13_lv_pmos  w=0.3u  l=2u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; weak pull-up, loses to Xstart_det
Xstart_det    kick     ncore    vss   vss   sg13_lv_nmos  w=4u    l=4u     ng=2  as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u   ; copy of Xcore_n1, sinks once the core runs
Xstart_pull   pbias    kick     vss   vss   sg13_lv_nmos  w=1u    l=1u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; sized for delay against overshoot

* ----------------------------------------------------------------------------
* Sink ibias_m2
* ----------------------------------------------------------------------------
* Self-cascode units (16u/1u over 4u/2u) keep the current flat from 0.45 V up.

Xm2_feed      nbias_m2      pbias     vdda          vdda  sg13_lv_pmos  w=113.5u  l=2u  ng=23  as=22.31p  ad=22.31p  ps=127.5u  pd=127.5u  ; 2.84 units, trimmed to centre ibias_m2
Xm2_ref_top   nbias_m2      nbias_m2  nbias_m2_mid  vss   sg13_lv_nmos  w=96u     l=2u  ng=24  as=10.32p  ad=9.12p   ps=61.16u  pd=52.56u  ; 3 units
Xm2_ref_bot   nbias_m2_mid  nbias_m2  vss           vss   sg13_lv_nmos  w=24u     l=4u  ng=6   as=2.88p   ad=2.88p   ps=17.44u  pd=17.44u  ; 3 units
Xm2_top       ibias_m2      nbias_m2  m2_mid        vss   sg13_lv_nmos  w=160u    l=2u  ng=40  as=16.4p   ad=15.2p   ps=96.2u   pd=87.6u   ; 5 units, 60 uA at tt
Xm2_bot       m2_mid        nbias_m2  vss           vss   sg13_lv_nmos  w=40u     l=4u  ng=10  as=4.4p    ad=4.4p    ps=26.2u   pd=26.2u   ; 5 units, 60 uA at tt

* ----------------------------------------------------------------------------
* Sink ibias_pcas
* ----------------------------------------------------------------------------
* Its node falls to 0.14 V, so it has its own low-density units (64u/2u over
* 8u/2u) and its own reference.

Xpcas_feed    nbias_pcas      pbias       vdda            vdda  sg13_lv_pmos  w=80.6u  l=2u  ng=16  as=16.83p  ad=15.31p  ps=97.36u  pd=86.68u  ; 2.015 units, trimmed to centre ibias_pcas
Xpcas_ref_top nbias_pcas      nbias_pcas  nbias_pcas_mid  vss   sg13_lv_nmos  w=128u   l=2u  ng=32  as=25.52p  ad=24.32p  ps=148.8u  pd=140.2u  ; 2 units
Xpcas_ref_bot nbias_pcas_mid  nbias_pcas  vss             vss   sg13_lv_nmos  w=16u    l=2u  ng=4   as=4.24p   ad=3.04p   ps=26.12u  pd=17.52u  ; 2 units
Xpcas_top     ibias_pcas      nbias_pcas  pcas_mid        vss   sg13_lv_nmos  w=128u   l=2u  ng=32  as=25.52p  ad=24.32p  ps=148.8u  pd=140.2u  ; 2 units, 24 uA at tt
Xpcas_bot     pcas_mid        nbias_pcas  vss             vss   sg13_lv_nmos  w=16u    l=2u  ng=4   as=4.24p   ad=3.04p   ps=26.12u  pd=17.52u  ; 2 units, 24 uA at tt

* ----------------------------------------------------------------------------
* Source ibias_m5
* ----------------------------------------------------------------------------

Xm5           ibias_m5    pbias  vdda  vdda  sg13_lv_pmos  w=200u  l=2u  ng=40  as=39.5p   ad=38p     ps=225.8u  pd=215.2u  ; 5 units, 60 uA at tt, wide for a low V_DSsat

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------
* Minimum length, because the short lv NMOS leaks several times less per
* micron than the long one at ff_hot.

Xoff_pbias    pbias       en       vdda  vdda  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; PMOS gates to vdda
Xoff_ncore    ncore       disable  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; small node
Xoff_sense    sense       disable  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; small node
Xoff_kick     kick        disable  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; small node
Xoff_m2       nbias_m2    disable  vss   vss   sg13_lv_nmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; NMOS gates to vss
Xoff_pcas     nbias_pcas  disable  vss   vss   sg13_lv_nmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; NMOS gates to vss

.ends isocan_bias
