.subckt isocan_bias vdda vss en fc ibias_m2 ibias_m5 ibias_ncas ibias_pcas
Xinv_p enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmp1 fold pgate vdda vdda sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
Xmp2 pgate pgate vdda vdda sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
Xmn1 fold sense vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmn2 pgate fold sense vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
Xr1 sense rtap1 vss rppd w=1u l=43u b=0
Xr2 rtap1 vss vss rppd w=1u l=43u b=0
Xsu_up kick enb vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsu_det kick sense vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsu_pull pgate kick vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmp3 ngate pgate vdda vdda sg13_lv_pmos w=112u l=2u ng=23 as=22.01p ad=22.01p ps=125.9u pd=125.9u
Xnr_t ngate ngate nref vss sg13_lv_nmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
Xnr_b nref ngate vss vss sg13_lv_nmos w=12u l=2u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xnm2_t ibias_m2 ngate m2mid vss sg13_lv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
Xnm2_b m2mid ngate vss vss sg13_lv_nmos w=20u l=2u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
Xmp4 cgate pgate vdda vdda sg13_lv_pmos w=79u l=2u ng=16 as=16.49p ad=15.01p ps=95.56u pd=85.08u
Xcr_t cgate cgate cref vss sg13_lv_nmos w=128u l=2u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
Xcr_b cref cgate vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xnpc_t ibias_pcas cgate pcmid vss sg13_lv_nmos w=128u l=2u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
Xnpc_b pcmid cgate vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xpm5 ibias_m5 pgate vdda vdda sg13_lv_pmos w=202u l=2u ng=41 as=39.12p ad=39.12p ps=222.8u pd=222.8u
Xpnc ibias_ncas pgate vdda vdda sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
Xpd_pg pgate en vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpd_fold fold enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpd_sense sense enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpd_kick kick enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpd_ng ngate enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpd_cg cgate enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xw_pgate pgate vss cparasitic c=5f
Xw_ngate ngate vss cparasitic c=5f
Xw_cgate cgate vss cparasitic c=3f
Xw_fold fold vss cparasitic c=2f
Xw_sense sense vss cparasitic c=2f
Xw_kick kick vss cparasitic c=1f
.ends isocan_bias
