ISOCAN bias block bench: start-up with light loads
* ============================================================================
* bias_block.sp : isocan_bias alone, start after enable and supply ramp
* ============================================================================
* The loads are single diodes of the LNA's mirror sizes, so a shift here
* belongs to the bias block alone.

* ----------------------------------------------------------------------------
* Enable case: steady supply, en from a buffer at 200 ns
* ----------------------------------------------------------------------------
VSUP1     vdd1       0  pwl(0 0 20n {vdd})
VEN       en_source  0  pulse(0 {vdd} 200n 1n 1n 1 2)
REN       en_source  en_drive  50
XBUF1     en1  en_drive  vdd1  0  sg13g2_buf_1
XTIE1     fc1  vdd1  0  sg13g2_tielo

VIDD1     vdd1  vdda1  0
XBIAS1    vdda1  0  en1  fc1  m2_1  m5_1  pcas_1  isocan_bias

* loads
VM2_1     d2_1     m2_1    0
VM5_1     m5_1     b5_1    0
VPCAS_1   pcasl_1  pcas_1  0
XLM2_1    d2_1     d2_1     vdd1  vdd1  sg13_lv_pmos  w=2u   l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XLM5_1    b5_1     b5_1     0     0     sg13_lv_nmos  w=4u   l=0.13u  ng=2  as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u
XLPC_1    pcasl_1  pcasl_1  vdd1  vdd1  sg13_lv_pmos  w=16u  l=2u     ng=8  as=3.64p  ad=3.04p  ps=23.64u  pd=19.04u

* ----------------------------------------------------------------------------
* Ramp case: supply from 0 V over 10 us, en tied high
* ----------------------------------------------------------------------------
VSUP2     vdd2  0  pwl(0 0 10u {vdd})
XTIE2H    en2  vdd2  0  sg13g2_tiehi
XTIE2L    fc2  vdd2  0  sg13g2_tielo
XBIAS2    vdd2  0  en2  fc2  m2_2  m5_2  pcas_2  isocan_bias

* loads
VM2_2     d2_2     m2_2    0
XLM2_2    d2_2     d2_2     vdd2  vdd2  sg13_lv_pmos  w=2u   l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XLM5_2    m5_2     m5_2     0     0     sg13_lv_nmos  w=4u   l=0.13u  ng=2  as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u
XLPC_2    pcas_2   pcas_2   vdd2  vdd2  sg13_lv_pmos  w=16u  l=2u     ng=8  as=3.64p  ad=3.04p  ps=23.64u  pd=19.04u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

.control
.include benches/bias_start.inc
.endc

.end
