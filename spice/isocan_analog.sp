* ============================================================================
* isocan_analog.sp : LNA core, bias and output inductor
* ============================================================================
* The nets between the drawn blocks carry estimated wire loads, the kit's
* cparasitic, until the macro is drawn. The planned floorplan has the core's
* input and output edges on the macro's RFIN and RFOUT pins, Lout beside the
* output edge and the bias block under the core. Each load is its length at
* 0.1 fF/um, the figure for a Metal3 to Metal5 line of 0.3 to 2 um over the
* substrate with its neighbours, rounded up.

.subckt isocan_analog vdda vss rfin rfout en fc vdd4 vdd5
XLNA   vdda vss rfin rfout lout en fc bias_m2 vref bias_pcas vdd4 vdd5 isocan_lna
XBIAS  vdda vss en fc bias_m2 bias_m5 bias_pcas isocan_bias
XLOUT  lout vref isocan_lout

* wire loads
XWRF   rfout     vss  cparasitic c=6f      ; 60 um, core edge to the RFOUT pin
XWLO   lout      vss  cparasitic c=6f      ; 60 um, core to Lout
XWB2   bias_m2   vss  cparasitic c=8f      ; 80 um, bias block to core
XWBC   bias_pcas vss  cparasitic c=8f      ; 80 um
.ends isocan_analog
