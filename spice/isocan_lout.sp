* ============================================================================
* isocan_lout.sp : output inductor model
* ============================================================================
* The PDK has no inductor model, so the spiral is an L with the series
* resistance that gives Q = 10 at 4.5 GHz and its winding capacitance.

.subckt isocan_lout top bottom
LOUT   top  mid     3n
ROUT   mid  bottom  8.5     ; 2 pi 4.5 GHz 3 nH / 10
COUT   top  bottom  20f
.ends isocan_lout
