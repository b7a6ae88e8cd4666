* ============================================================================
* isocan_analog.sp : LNA core, bias and output inductor
* ============================================================================

.subckt isocan_analog vdda vss rfin rfout en fc vdd4 vdd5
XLNA   vdda vss rfin rfout lout en fc bias_m2 bias_m5 bias_pcas vdd4 vdd5 isocan_lna
XBIAS  vdda vss en fc bias_m2 bias_m5 bias_pcas isocan_bias
XLOUT  lout vss isocan_lout
.ends isocan_analog
