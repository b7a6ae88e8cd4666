* ----------------------------------------------------------------------------
* bias_start.inc : start-up measurement shared by the bias benches
* ----------------------------------------------------------------------------
* Included inside .control by a deck that holds both cases: supply vdd1,
* en1, the supply ammeter vidd1 and the reference lines vm2_1 and vpcas_1
* of the enable case, and the line vm2_2 of the ramp case.
* Every node starts at 0 V (uic). Settling is taken from sampled vectors, not
* from meas, so a missing event leaves the figures unprinted. The reference
* is ibias_m2, and the band is 10% of its value at the end of each run.

set num_threads=1
save v(vdd1) v(en1) v(pcas_1) i(vidd1) i(vm2_1) i(vpcas_1) i(vm2_2)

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

* currents at the end of the enable case
let i_m2_ua   = i_end1*1e6
let i_pcas    = i(vpcas_1)
let v_pcas    = v(pcas_1)
let i_supply  = i(vidd1)
let i_pcas_ua = i_pcas[last]*1e6
let v_pcas_v  = v_pcas[last]
let window    = (time gt 185n)*(time lt 195n)
let i_off_ua  = vecmax(abs(i_supply)*window)*1e6
let i_on_ua   = i_supply[last]*1e6
echo "enable case: supply through vidd1 $&i_on_ua uA active, $&i_off_ua uA in power-down (185 to 195 ns)"
echo "enable case: ibias_pcas node at $&v_pcas_v V"
foreach line vpcas_1
  let i_line = i($line)
  let t_out  = time*(abs(i_line - i_line[last]) gt 0.1*abs(i_line[last]))
  let settle = (vecmax(t_out) - t_en)*1e9
  echo "enable case: current through $line settled $&settle ns after en"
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
let i_ramp_ua = i_end2*1e6
echo "ramp case: ibias_m2 $&i_ramp_ua uA, settled $&start2 ns after the ramp"

* figures
* The enable case lives in plot tran1 once the ramp case has run.
if tran1.found1 * found2
  let start_en_ns = tran1.start1
  if tran1.start1 ge start2
    let start_ns = tran1.start1
    let iref_ua  = tran1.i_end1*1e6
  else
    let start_ns = start2
    let iref_ua  = i_end2*1e6
  end
  echo "start_en_ns = $&start_en_ns"
  echo "start_ns = $&start_ns"
  echo "iref_ua = $&iref_ua"
  echo "ibias_m2_ua = $&tran1.i_m2_ua"
  echo "ibias_pcas_ua = $&tran1.i_pcas_ua"
else
  echo "no start time: the reference did not settle in one of the cases"
end
