* ============================================================================
* fixtures.sp : source, input network and mixer load
* ============================================================================

.param lin_h    = 1.2n
.param rlin_ohm = {2 * 3.14159265 * 4.5e9 * lin_h / 15}

* ----------------------------------------------------------------------------
* DC block, off-chip Lin (Q = 15 at 4.5 GHz), pad
* ----------------------------------------------------------------------------
* The 50 ohm source resistance or port stays in the bench.
.subckt input_network s1 rfin
CDC    s1    s2    10p
LIN    s2    s3    {lin_h}
RLIN   s3    rfin  {rlin_ohm}
CPAD   rfin  0     100f
.ends input_network

* ----------------------------------------------------------------------------
* Mixer input, AC-coupled
* ----------------------------------------------------------------------------
.subckt mixer_load rfout
CCM    rfout m1  10p
RMIX   m1    0   1k
CMIX   m1    0   200f
.ends mixer_load
