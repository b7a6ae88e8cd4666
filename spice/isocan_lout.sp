* ============================================================================
* isocan_lout.sp : output inductor model
* ============================================================================
* The PDK has no inductor model, so the spiral is an L with the series
* resistance that gives Q = 10 at 4.5 GHz and its winding capacitance. The
* 8 nH lifts the band edge at 5.8 GHz against the output node's capacitance,
* and the 40 fF is taken high for a spiral of that size, which keeps its
* self-resonance near 9 GHz.

.subckt isocan_lout top bottom
LOUT   top  mid     8n
ROUT   mid  bottom  22.6    ; 2 pi 4.5 GHz 8 nH / 10
COUT   top  bottom  40f
.ends isocan_lout
