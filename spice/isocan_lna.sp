* ============================================================================
* isocan_lna.sp : noise-cancelling LNA core
* ============================================================================
* Fingers are 2 um at L = 0.13 um throughout, so every mirror ratio is a
* finger count. Junction areas follow the PDK's own shared-diffusion rule.

.subckt isocan_lna vdda vss rfin rfout lout en fc d2 b5 ncas pcas

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
XM1   y     rfin  vss   vss   sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u   ; same density as M3, sets V(X)
XM2   y     g2    vdda  vdda  sg13_lv_pmos w=68u l=0.13u ng=34 as=13.5p ad=12.9p ps=85.5u pd=80.9u   ; 34 x Md2, I1 set by the bias, not the supply
XRF   rfin  y     vss   rsil w=1u l=111u b=0                                                      ; 790 ohm, large |A1| for gain, R_in above 50 ohm for the L match
XCC2  rfin  g2    cap_cmim w=18u l=18u                                                            ; 0.49 pF, ten times Cgs2
XRB2  g2    d2    vss   rppd w=0.5u l=38u b=0                                                     ; 20 kohm, keeps the mirror off the RF path
XMD2  d2    d2    vdda  vdda  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror diode, 60 uA at tt

* ----------------------------------------------------------------------------
* Auxiliary stage
* ----------------------------------------------------------------------------
* M3 shares the gate voltage of M1, so I3 follows I1 by width.
XM3   a3    rfin  vss   vss   sg13_lv_nmos w=92u l=0.13u ng=46 as=18.1p ad=17.5p ps=114u pd=110u    ; gm3 about 20 mS at tt
XM3C  rfout ncas  a3    vss   sg13_lv_nmos w=56u l=0.13u ng=28 as=11.2p ad=10.6p ps=71.2u pd=66.6u   ; cuts gds3 and the Miller term of Cgd3
XM4   a4    g4    vdda  vdda  sg13_lv_pmos w=92u l=0.13u ng=46 as=18.1p ad=17.5p ps=114u pd=110u    ; 46/8 x M4r, gm4 about 13 mS at tt
XM4C  rfout pcas  a4    vdda  sg13_lv_pmos w=56u l=0.13u ng=28 as=11.2p ad=10.6p ps=71.2u pd=66.6u   ; cuts gds4 and the Miller term of Cgd4
XCC4  rfin  g4    cap_cmim w=22u l=22u                                                            ; 0.73 pF, ten times Cgs4
XRB4  g4    b4    vss   rppd w=0.5u l=38u b=0                                                     ; 20 kohm

* Aux replica of eight fingers a device, so I4 = I3 through M4r. Its gate
* is taken at the cascode drain, so M4r sees the drain voltage of M4. One
* finger gave |I4 - I3| up to 0.67 I5 over 20 mismatch samples.
XM3R  a3r   xr    vss   vss   sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XM3CR b4    ncas  a3r   vss   sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XM4CR b4    pcas  a4r   vdda  sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XM4R  a4r   b4    vdda  vdda  sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XRR   y     xr    vss   rppd w=0.5u l=38u b=0                                                     ; 20 kohm, takes V(Y) = V(X) without the RF
XCR   xr    vss   cap_cmim w=10u l=10u                                                            ; 0.15 pF

* ----------------------------------------------------------------------------
* Follower and load
* ----------------------------------------------------------------------------
XM5   vdda  g5    rfout vss   sg13_lv_nmos w=72u l=0.13u ng=36 as=14.3p ad=13.7p ps=90.3u pd=85.7u   ; 18 x M5r, wide for a low V_GS5 at ss_cold
XCC5  y     g5    cap_cmim w=26u l=26u                                                            ; 1.0 pF, keeps the divider into Cgd5 under 1 dB
XRB5  g5    b5    vss   rppd w=0.5u l=38u b=0                                                     ; 20 kohm
XRL   rfout lout  vss   rsil w=1u l=58u b=0                                                       ; 415 ohm, V(rfout) 0.34 to 0.55 V over the corners

* M5 replica on ibias_m5. V(b5) = I x RLr + V_GS5, so rfout sits near
* 0.45 V at tt and I5 follows RL. RLr is rppd to avoid the +3100 ppm/K of rsil,
* which lifted g5 above the supply at ss_hot.
XM5R  b5    b5    outr  vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRLR  outr  vss   vss   rppd w=1u l=30u b=0                                                       ; 7.6 kohm

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
XMNC  ncas  ncas  vss   vss   sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; V_GS3c plus about 0.2 V for M3
XCNC  ncas  vss   cap_cmim w=18u l=18u                                                            ; RF ground of the NMOS cascodes
XMPC  pcas  pcas  vdda  vdda  sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; V_SG4c plus about 0.25 V for M4
XCPC  vdda  pcas  cap_cmim w=18u l=18u                                                            ; RF ground of the PMOS cascodes

* ----------------------------------------------------------------------------
* Enable and fast-charge inverters
* ----------------------------------------------------------------------------
XINVEN_N enb en  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVEN_P enb en  vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINVFC_N fcb fc  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVFC_P fcb fc  vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
* PMOS gates go to vdda, NMOS gates and Y to vss. X follows Y through Rf.
XSPD_D2  d2    en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_G2  g2    en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_B4  b4    en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_G4  g4    en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_PC  pcas  en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_Y   y     enb  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_XR  xr    enb  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_G5  g5    enb  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_B5  b5    enb  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_NC  ncas  enb  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Fast-charge gates across the bias resistors
* ----------------------------------------------------------------------------
XSFC_2N  g2    fc   d2   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSFC_2P  g2    fcb  d2   vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSFC_4N  g4    fc   b4   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSFC_4P  g4    fcb  b4   vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSFC_5N  g5    fc   b5   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSFC_5P  g5    fcb  b5   vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* The MIM bottom plate is taken as 3% of the capacitor to substrate.
XWX   rfin  vss  cparasitic c=20f
XWY   y     vss  cparasitic c=10f
XWO   rfout vss  cparasitic c=20f
XWG2  g2    vss  cparasitic c=5f
XWG4  g4    vss  cparasitic c=5f
XWG5  g5    vss  cparasitic c=5f
XBP2  g2    vss  cparasitic c=15f
XBP4  g4    vss  cparasitic c=22f
XBP5  g5    vss  cparasitic c=30f

.ends isocan_lna
