ISOCAN bias bench: reference start-up with the LNA core as load
* ============================================================================
* bias.sp : isocan_bias start-up after enable and supply ramp
* ============================================================================
.include spice/isocan_lout.sp
.include benches/fixtures.sp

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
XLNA1     vdda1  0  rfin1  rfout1  lout1  en1  fc1  d2_1  vref1  pcasl_1  vdda1  vdda1  isocan_lna
XLOUT1    lout1  vref1  isocan_lout
XMIX1     rfout1  mixer_load

* reference lines
VM2_1     d2_1     m2_1     0
VPCAS_1   pcasl_1  pcas_1   0

* ----------------------------------------------------------------------------
* Ramp case: supply from 0 V over 10 us, en tied high
* ----------------------------------------------------------------------------
VSUP2     vdd2  0  pwl(0 0 10u {vdd})
XTIE2H    en2  vdd2  0  sg13g2_tiehi
XTIE2L    fc2  vdd2  0  sg13g2_tielo

XBIAS2    vdd2  0  en2  fc2  m2_2  m5_2  pcas_2  isocan_bias
XLNA2     vdd2  0  rfin2  rfout2  lout2  en2  fc2  d2_2  vref2  pcasl_2  vdd2  vdd2  isocan_lna
XLOUT2    lout2  vref2  isocan_lout
XMIX2     rfout2  mixer_load

* reference lines
VM2_2     d2_2     m2_2     0
VPCAS_2   pcasl_2  pcas_2   0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

.control
.include benches/bias_start.inc
.endc

.end
