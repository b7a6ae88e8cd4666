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
* Every node starts at 0 V (uic). Settling is taken from sampled vectors, not
* from meas, so a missing event leaves the figures unprinted. The reference
* is ibias_m2, and the band is 10% of its value at the end of each run.

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(en1) i(vidd1) i(vm2_1) i(vm5_1) i(vpcas_1) i(vm2_2)

* enable case
tran 0.1n 700n 0 0.2n uic
let half      = 0.5*vecmax(v(en1))
let t_en      = vecmin(time + (v(en1) lt half) + (time lt 100n))
let last      = length(time) - 1
let i_ref     = i(vm2_1)
let i_end1    = i_ref[last]
let t_out     = time*(abs(i_ref - i_end1) gt 0.1*abs(i_end1))
let t_set1    = vecmax(t_out)
let start1    = (t_set1 - t_en)*1e9
let found1    = (t_en lt 600n)*(t_set1 gt t_en)*(t_set1 lt 600n)*(i_end1 gt 1u)

* currents at the end of the enable case
let i_m5      = i(vm5_1)
let i_pcas    = i(vpcas_1)
let i_supply  = i(vidd1)
let i_m2_ua   = i_end1*1e6
let i_m5_ua   = i_m5[last]*1e6
let i_pcas_ua = i_pcas[last]*1e6
let window    = (time gt 185n)*(time lt 195n)
let i_off_ua  = vecmax(abs(i_supply)*window)*1e6
echo "enable case: bias supply $&i_off_ua uA in power-down (185 to 195 ns)"

* ramp case
tran 1n 11u 0 1n uic
let last      = length(time) - 1
let i_ref     = i(vm2_2)
let i_end2    = i_ref[last]
let t_out     = time*(abs(i_ref - i_end2) gt 0.1*abs(i_end2))
let t_set2    = vecmax(t_out)
let start2    = (t_set2 - 10u)*1e9
let found2    = (t_set2 lt 10.9u)*(i_end2 gt 1u)
let i_ramp_ua = i_end2*1e6
echo "ramp case: ibias_m2 $&i_ramp_ua uA, settled $&start2 ns after the ramp"

* figures
if tran1.found1 * found2
  let start_en_ns = tran1.start1
  let start_ns    = max(tran1.start1, start2)
  echo "start_en_ns = $&start_en_ns"
  echo "start_ns = $&start_ns"
  echo "ibias_m2_ua = $&tran1.i_m2_ua"
  echo "ibias_m5_ua = $&tran1.i_m5_ua"
  echo "ibias_pcas_ua = $&tran1.i_pcas_ua"
else
  echo "no start time: the reference did not settle in one of the cases"
end
.endc

.end
