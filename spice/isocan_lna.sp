* ============================================================================
* isocan_lna.sp : noise-cancelling LNA core
* ============================================================================
* RF devices and their replicas use 2 um fingers at L = 0.13 um, so their
* mirror ratios are finger counts. Junction areas follow the PDK's own
* shared-diffusion rule.

.subckt isocan_lna vdda vss rfin rfout lout en fc d2 vref pcas vdd4 vdd5

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
XM1   y     rfin  vss   vss   sg13_lv_nmos w=38u l=0.13u ng=19 as=7.44p ad=7.44p ps=47.44u pd=47.44u   ; 19 fingers hold V(X) low enough for M2 and M3 at ff_hot, 1.14 V
XM2   y     g2    vdda  vdda  sg13_lv_pmos w=68u l=0.13u ng=34 as=13.5p ad=12.9p ps=85.5u pd=80.9u   ; 34 x Md2, I1 set by the bias, not the supply
XRF   rfin  y     vss   rsil w=1u l=78u b=0                                                       ; 555 ohm, R_in near 60 ohm for the C_X bound, less swing at Y
XCC2  rfin  g2    cap_cmim w=18u l=18u                                                            ; 0.49 pF, ten times Cgs2
XRB2  g2    d2    vss   rppd w=0.5u l=38u b=0                                                     ; 20 kohm, keeps the mirror off the RF path
XMD2  d2    d2    vdda  vdda  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror diode, 91 uA at tt

* ----------------------------------------------------------------------------
* Auxiliary stage
* ----------------------------------------------------------------------------
* M3 shares the gate voltage of M1, so I3 follows I1 by width. M3 has no
* cascode, because OUT sits near 0.36 V at the slow corners. M4's source is
* its own port, so the benches can read I4 as a supply current.
XM3   rfout rfin  vss   vss   sg13_lv_nmos w=68u l=0.13u ng=34 as=13.5p ad=12.9p ps=85.52u pd=80.92u   ; gm3 about 30 mS at tt
XM4   a4    g4    vdd4  vdda  sg13_lv_pmos w=136u l=0.13u ng=68 as=26.4p ad=25.8p ps=166.4u pd=161.8u   ; 17 x M4R, wide for gm4 and its vdss at ss_hot
XM4C  rfout g4c   a4    vdda  sg13_lv_pmos w=200u l=0.13u ng=100 as=38.6p ad=38p ps=242.8u pd=238.2u   ; wide for a low V_SG4c, gate on the string's tap
XCC4  rfin  g4    cap_cmim w=22u l=22u                                                            ; 0.73 pF, ten times Cgs4
XRB4  g4    g4s   vss   rppd w=0.5u l=38u b=0                                                     ; 20 kohm, from the balance servo

* Aux replica, a 17th of M3 and M4, with a cascode like M4C's. It
* presets M4's gate during fast-charge, and the balance servo trims what is
* left. Its current also sets the follower's sink, so I5 tracks I3.
XM3R  b4    xr    vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.04p ad=0.44p ps=6.08u pd=2.44u
XM4R  a4r   b4    vdda  vdda  sg13_lv_pmos w=8u l=0.13u ng=4 as=1.84p ad=1.84p ps=11.84u pd=11.84u
XM4CR b4    g4c   a4r   vdda  sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u    ; M4R sees about M4's vds, so the preset lands close
XRR   y     xr    vss   rppd w=0.5u l=38u b=0                                                     ; 20 kohm, takes V(Y) = V(X) without the RF
XCR   xr    vss   cap_cmim w=10u l=10u                                                            ; 0.15 pF

* ----------------------------------------------------------------------------
* Balance servo
* ----------------------------------------------------------------------------
* A slow OTA steers M4's gate bias until V(rfout) equals vrs. RL and Lout
* return to vref, a copy of vrs from a second string, so at balance RL
* carries only the OTA's offset over RL and I4 = I3. vrs comes from its own
* unloaded string, so that offset current does not move vref. The sense
* resistor keeps the RF off the OTA, and CSV sets the dominant pole.
XRS   rfout sen   vss   rppd w=0.5u l=38u b=0                                                     ; 20 kohm
XCS   sen   vss   cap_cmim w=7u l=7u                                                              ; 74 fF, 110 MHz, second pole above the loop's crossover
XMSA  oa    sen   tail  vdda  sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; long pair for a low offset
XMSB  g4s   vrs   tail  vdda  sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMST  tail  pb    vdda  vdda  sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; low tail current, OUT's DC impedance rose fourfold
XMSPB pcas  pcas  vdda  vdda  sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; diode on ibias_pcas
XRPB  pcas  pb    vss   rppd w=0.5u l=38u b=0                                                     ; 20 kohm, filters the tail
XMSLA oa    oa    foot  vss   sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMSLB g4s   oa    foot  vss   sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMSF  foot  en    vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    ; footer, opens the load in power-down
XCSV1 g4s   vss   cap_cmim w=29u l=29u                                                            ; three plates, 3.8 pF, dominant pole
XCSV2 g4s   vss   cap_cmim w=29u l=29u                                                            ; the kit's MIM stops at 30 um a side
XCSV3 g4s   vss   cap_cmim w=29u l=29u

* ----------------------------------------------------------------------------
* Follower and load
* ----------------------------------------------------------------------------
* The follower reaches OUT through CC6 and sinks into its own M6, so OUT's
* DC level is the servo's and not the follower's. M6 mirrors MP5, a copy of
* the aux replica's PMOS, so I5 follows I3 over the corners. CC6's bottom
* plate sits on s5, the low-impedance side.
XM5   vdd5  g5    s5    vss   sg13_lv_nmos w=44u l=0.13u ng=22 as=8.92p ad=8.32p ps=56.7u pd=52.1u
XCC5  y     g5    cap_cmim w=22u l=22u                                                            ; 0.73 pF
XRB5  g5    vdda  vss   rppd w=0.5u l=38u b=0                                                     ; 20 kohm, gate at vdda
XCC6A rfout s5    cap_cmim w=29u l=29u                                                            ; two plates, 2.5 pF
XCC6B rfout s5    cap_cmim w=29u l=29u
XM6   s5    n6    vss   vss   sg13_lv_nmos w=32u l=0.5u ng=16 as=6.64p ad=6.04p ps=43.64u pd=39.04u   ; 8 x M6R, long for the mirror's accuracy
XM6R  n6    n6    vss   vss   sg13_lv_nmos w=4u l=0.5u ng=2 as=1.04p ad=0.44p ps=6.08u pd=2.44u
XMP5  n6    b4    vdda  vdda  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; a quarter of M4R

* RL of 25 ohm with Lout of 3.5 nH peaks OUT's capacitance at the top of the
* band and takes the gain down below it.
XRL   rfout lout  vss   rsil w=4u l=12u b=0

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------
* String B holds vref, where Lout returns, at 0.31 VDDA, which puts OUT in
* the middle of its window at every corner. Its lower tap biases M4C's gate
* about 50 mV above vss. String A is a scaled copy that only the servo's
* gate loads. Both open in power-down.
XRA   vdda  vref  vss   rppd w=5u l=108u b=0
XRB   vref  g4c   vss   rppd w=5u l=41.4u b=0
XRC   g4c   rfoot vss   rppd w=5u l=5.2u b=0
XMRF  rfoot en    vss   vss   sg13_lv_nmos w=8u l=0.13u ng=4 as=1.84p ad=1.84p ps=11.84u pd=11.84u
XRSA  vdda  vrs   vss   rppd w=0.5u l=108u b=0
XRSB  vrs   rsm   vss   rppd w=0.5u l=41.4u b=0
XRSC  rsm   rsf   vss   rppd w=0.5u l=5.2u b=0
XMRS  rsf   en    vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRS  vrs   vss   cap_cmim w=10u l=10u
XCRA  vref  vss   cap_cmim w=29u l=29u                                                            ; 2.5 pF, Lout's AC return
XCRB  vref  vss   cap_cmim w=29u l=29u
XCG4C g4c   vss   cap_cmim w=22u l=22u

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
* The servo's load has a footer instead of a clamp on oa: with g4s at vdda
* and oa at vss, the pair would conduct backwards from one clamp to the other.
XSPD_D2  d2    en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_G2  g2    en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_B4  b4    en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_G4  g4    en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_G4S g4s   en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_PB  pcas  en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_PBF pb    en   vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_Y   y     enb  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_XR  xr    enb  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPD_N6  n6    enb  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Fast-charge gates across the bias resistors
* ----------------------------------------------------------------------------
* The gate onto g4s passes a mid-rail level, where both halves are barely on
* at 1.14 V, so it is wide enough to charge CSV's 3.8 pF in one fast-charge
* window.
XSFC_2N  g2    fc   d2   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSFC_2P  g2    fcb  d2   vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSFC_4N  g4    fc   b4   vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSFC_4P  g4    fcb  b4   vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=1.04p ad=0.44p ps=6.08u pd=2.44u
XSFC_SN  g4s   fc   b4   vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.84p ad=1.84p ps=11.84u pd=11.84u
XSFC_SP  g4s   fcb  b4   vdda sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XSFC_5N  g5    fc   vdda vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSFC_5P  g5    fcb  vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends isocan_lna
