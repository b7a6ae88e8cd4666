isocan_bias start-up testbench

* ----------------------------------------------------------------------------
* bias.sp : isocan_bias start-up after enable and supply ramp
* ----------------------------------------------------------------------------

* ============================================================================
* Enable case: steady supply, en from a buffer at 200 ns
* ============================================================================

vsup1     vdd1       0  pwl(0 0 20n {vdd})
ven       en_source  0  pulse(0 {vdd} 200n 1n 1n 1 2)
rsource   en_source  en_drive  50
xbuf1     en1  en_drive  vdd1  0  sg13g2_buf_1
xtie1     fc1  vdd1  0  sg13g2_tielo

* supply of the block alone
vidd1     vdd1  vdda1  0
xdut1     vdda1  0  en1  fc1  m2_1  m5_1  ncas_1  pcas_1  isocan_bias

* amplifier mirror diodes, sized for the node levels at the worst corner
vm2_1     m2_load1    m2_1        0
vm5_1     m5_1        m5_load1    0
vncas_1   ncas_1      ncas_load1  0
vpcas_1   pcas_load1  pcas_1      0
xlm2_1    m2_load1    m2_load1    vdd1       vdd1  sg13_lv_pmos  w=10u   l=0.13u  ng=2   as=1.7p    ad=0.95p   ps=13.4u   pd=10.76u
xlm5_1    m5_load1    m5_load1    0          0     sg13_lv_nmos  w=0.8u  l=1u     ng=1   as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
xlnc_1a   ncas_load1  ncas_load1  ncas_mid1  0     sg13_lv_nmos  w=6u    l=1u     ng=2   as=2.04p   ad=1.14p   ps=13.36u  pd=6.76u
xlnc_1b   ncas_mid1   ncas_mid1   0          0     sg13_lv_nmos  w=6u    l=1u     ng=2   as=2.04p   ad=1.14p   ps=13.36u  pd=6.76u
xlpc_1a   pcas_load1  pcas_load1  pcas_mid1  vdd1  sg13_lv_pmos  w=60u   l=0.5u   ng=12  as=12.9p   ad=11.4p   ps=75.16u  pd=64.56u
xlpc_1b   pcas_mid1   pcas_mid1   vdd1       vdd1  sg13_lv_pmos  w=60u   l=0.5u   ng=12  as=12.9p   ad=11.4p   ps=75.16u  pd=64.56u

* ============================================================================
* Ramp case: supply from 0 V over 10 us, en tied high
* ============================================================================

vsup2     vdd2  0  pwl(0 0 10u {vdd})
xtie2h    en2  vdd2  0  sg13g2_tiehi
xtie2l    fc2  vdd2  0  sg13g2_tielo
xdut2     vdd2  0  en2  fc2  m2_2  m5_2  ncas_2  pcas_2  isocan_bias

vm2_2     m2_load2    m2_2        0
xlm2_2    m2_load2    m2_load2    vdd2       vdd2  sg13_lv_pmos  w=10u   l=0.13u  ng=2   as=1.7p    ad=0.95p   ps=13.4u   pd=10.76u
xlm5_2    m5_2        m5_2        0          0     sg13_lv_nmos  w=0.8u  l=1u     ng=1   as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
xlnc_2a   ncas_2      ncas_2      ncas_mid2  0     sg13_lv_nmos  w=6u    l=1u     ng=2   as=2.04p   ad=1.14p   ps=13.36u  pd=6.76u
xlnc_2b   ncas_mid2   ncas_mid2   0          0     sg13_lv_nmos  w=6u    l=1u     ng=2   as=2.04p   ad=1.14p   ps=13.36u  pd=6.76u
xlpc_2a   pcas_2      pcas_2      pcas_mid2  vdd2  sg13_lv_pmos  w=60u   l=0.5u   ng=12  as=12.9p   ad=11.4p   ps=75.16u  pd=64.56u
xlpc_2b   pcas_mid2   pcas_mid2   vdd2       vdd2  sg13_lv_pmos  w=60u   l=0.5u   ng=12  as=12.9p   ad=11.4p   ps=75.16u  pd=64.56u

* ============================================================================
* Analysis
* ============================================================================
* Every node starts at 0 V (uic). Settling is taken from sampled vectors, not
* from meas, so a missing event shows as a failed check below. The reference
* is ibias_m2, and the band is 10% of its value at the end of each run.

.option method=gear reltol=1e-4

.control
set num_threads=1

* enable case
tran 0.1n 700n 0 0.2n uic
let half      = 0.5*vecmax(v(vdd1))
let t_en      = vecmin(time + (v(en1) lt half) + (time lt 100n))
let last      = length(time) - 1
let i_ref     = i(vm2_1)
let i_end1    = i_ref[last]
let t_out     = time*(abs(i_ref - i_end1) gt 0.1*abs(i_end1))
let t_set1    = vecmax(t_out)
let start1    = (t_set1 - t_en)*1e9
let found1    = (t_en lt 600n)*(t_set1 gt t_en)*(t_set1 lt 600n)*(i_end1 gt 1u)

* enable case diagnostics
let i_m5      = i(vm5_1)
let i_ncas    = i(vncas_1)
let i_pcas    = i(vpcas_1)
let i_own     = i(vidd1) - i_m5 - i_ncas
let window    = (time gt 185n)*(time lt 195n)
let i_off     = vecmax(abs(i(vidd1))*window)*1e6
let i_m2_ua   = i_end1*1e6
let i_m5_ua   = i_m5[last]*1e6
let i_ncas_ua = i_ncas[last]*1e6
let i_pcas_ua = i_pcas[last]*1e6
let i_own_ua  = i_own[last]*1e6
echo "enable case: ibias_m2 $&i_m2_ua, ibias_m5 $&i_m5_ua, ibias_ncas $&i_ncas_ua, ibias_pcas $&i_pcas_ua uA"
echo "enable case: own supply current $&i_own_ua uA active, $&i_off uA in power-down (185 to 195 ns)"
echo "enable case: ibias_m2 settled $&start1 ns after en"
foreach out vm5_1 vncas_1 vpcas_1
  let i_out  = i($out)
  let t_out  = time*(abs(i_out - i_out[last]) gt 0.1*abs(i_out[last]))
  let settle = (vecmax(t_out) - t_en)*1e9
  echo "enable case: current through $out settled $&settle ns after en"
end

* ramp case
tran 1n 11u 0 1n uic
let last      = length(time) - 1
let i_ref     = i(vm2_2)
let i_end2    = i_ref[last]
let t_out     = time*(abs(i_ref - i_end2) gt 0.1*abs(i_end2))
let t_set2    = vecmax(t_out)
let start2    = (t_set2 - 10u)*1e9
let found2    = (t_set2 lt 10.9u)*(i_end2 gt 1u)
let i_m2_ua   = i_end2*1e6
echo "ramp case: ibias_m2 $&i_m2_ua uA, settled $&start2 ns after the ramp"

* figures
* The enable case lives in plot tran1 once the ramp case has run.
if tran1.found1 * found2
  if tran1.start1 ge start2
    let start_ns = tran1.start1
    let iref_ua  = tran1.i_end1*1e6
  else
    let start_ns = start2
    let iref_ua  = i_end2*1e6
  end
  echo "start_ns = $&start_ns"
  echo "iref_ua = $&iref_ua"
else
  echo "no start time: the reference did not settle in one of the cases"
end
.endc

.end
