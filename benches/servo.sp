ISOCAN servo bench: step response of the aux balance loop
* ============================================================================
* servo.sp : aux balance servo, current step at rfout
* ============================================================================
* A 100 uA step pulled from rfout upsets I4 = I3 as a mismatch would. The
* servo must pull V(rfout) back to the replica level without ringing.
.include spice/isocan_lout.sp
.include spice/isocan_analog.sp
.include spice/isocan.sp
.include benches/fixtures.sp

VDDA   vdda  0     {vdd}
VDD4   vdd4  0     {vdd}
VDD5   vdd5  0     {vdd}
VDDD   vddd  0     {vddd}
RS     in    0     50
XIN    in    rfin  input_network
XDUT   rfin  rfout vdda vddd 0 vdd4 vdd5 isocan_tied
XMIX   rfout mixer_load
ISTEP  rfout 0     pulse(0 100u 100n 1n 1n 1 2)

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.2n 1.6u 0 0.5n
let i4     = -i(vdd4)
let last   = length(time) - 1
let before = vecmax(i4 * (time gt 90n) * (time lt 100n))
let after  = i4[last]
let step   = after - before
let i4_step_ua = step * 1e6
echo "i4_step_ua = $&i4_step_ua"

* settling of I4 to 10% of its step, and the overshoot past its final value
let t_out  = time * (abs(i4 - after) gt 0.1 * abs(step))
let settle = (vecmax(t_out) - 100n) * 1e9
let sense  = 2 * (step gt 0) - 1
let peak   = vecmax((i4 - after) * sense * (time gt 100n))
let overshoot = peak / abs(step)
echo "servo_settle_ns = $&settle"
echo "servo_overshoot = $&overshoot"
.endc
.end
