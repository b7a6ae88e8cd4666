* ============================================================================
* isocan_lout.sp : output inductor model
* ============================================================================
* The PDK has no inductor model, so the spiral is an L with the series
* resistance that gives Q = 10 at 4.5 GHz and its winding capacitance. With
* RL, the 3.5 nH peaks the output node at 5.8 GHz and rolls the gain off
* below 3.1 GHz. The 40 fF was taken for a spiral of 8 nH, high for this
* one, and still leaves the self-resonance at 13.5 GHz.

.subckt isocan_lout top bottom
LOUT   top  mid     3.5n
ROUT   mid  bottom  9.9     ; 2 pi 4.5 GHz 3.5 nH / 10
COUT   top  bottom  40f
.ends isocan_lout
