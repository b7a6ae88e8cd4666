ISOCAN ac bench: gain, input capacitance and aux balance
* ============================================================================
* ac.sp : small-signal gain of the tied macro
* ============================================================================
* Every figure comes from node voltages and supply currents, so the bench
* reads the same on the extracted netlists. I4 and I5 are the currents of
* their own supply pins. RL returns through the output inductor to the
* core's reference, so the RL current is the drop across the inductor
* model's series resistance, read from its instance.
.include spice/isocan_lout.sp
.include spice/isocan_analog.sp
.include spice/isocan.sp
.include benches/fixtures.sp

VDDA   vdda  0     {vdd}
VDD4   vdd4  0     {vdd}
VDD5   vdd5  0     {vdd}
VDDD   vddd  0     {vddd}
VS     emf   0     dc 0 ac 1
RS     emf   in    50
XIN    in    rfin  input_network
XDUT   rfin  rfout vdda vddd 0 vdd4 vdd5 isocan_tied
XMIX   rfout mixer_load

* test current into Y, off but for the C_Y run
IY     0     xdut.xana.xlna.y  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(emf) v(rfin) v(rfout) v(xin.s3) v(xdut.xana.lout) v(xdut.xana.vref) v(xdut.xana.xlna.y) i(vdd4) i(vdd5) i(vdda)

* aux balance
op
let i4 = -i(vdd4)
let i5 = -i(vdd5)
let i_rl = (v(xdut.xana.lout) - v(xdut.xana.vref)) / @r.xdut.xana.xlout.rout[resistance]
let i3 = i4 - i_rl
let imbalance = abs(i4 - i3) / i5
let i3_ma = i3 * 1e3
let i4_ma = i4 * 1e3
let i5_ma = i5 * 1e3
let idd_ma = (i4 + i5 - i(vdda)) * 1e3
echo "i3_ma = $&i3_ma"
echo "i4_ma = $&i4_ma"
echo "i5_ma = $&i5_ma"
echo "aux_imbalance = $&imbalance"
echo "idda_ma = $&idd_ma"
echo "vrfin_v = $&v(rfin)"
echo "vrfout_v = $&v(rfout)"

* band
ac lin 28 3.1e9 5.8e9
wrdata ac.dat v(emf) v(rfout)

* below the band
ac lin 1 2.4e9 2.4e9
wrdata ac_2g4.dat v(emf) v(rfout)

* input capacitance at 4.5 GHz, pad included
ac lin 1 4.5e9 4.5e9
let yx = (v(xin.s3) - v(rfin)) / @r.xin.rlin[resistance] / v(rfin)
let cx_ff = imag(yx) / (2 * 3.14159265 * 4.5e9) * 1e15
echo "cx_ff = $&cx_ff"

* input stage gain at Y and core gain
ac lin 1 5.8e9 5.8e9
let a1_top = mag(v(xdut.xana.xlna.y) / v(rfin))
echo "a1_5g8 = $&a1_top"
ac lin 1 100e6 100e6
let a1_low = mag(v(xdut.xana.xlna.y) / v(rfin))
let out_x_db = db(v(rfout) / v(rfin))
echo "a1_100m = $&a1_low"
echo "out_x_100m_db = $&out_x_db"

* single-pole estimate of the Y node's pole
let ratio = a1_low / ac4.a1_top
if ratio gt 1
  let y_pole_ghz = 5.8 / sqrt(ratio * ratio - 1)
  echo "y_pole_ghz = $&y_pole_ghz"
end

* C_Y at 4.5 GHz as Im(Y_Y)/w, driven at Y with the source at rest
alter @vs[acmag] = 0
alter @iy[acmag] = 1
ac lin 1 4.5e9 4.5e9
let cy_ff = imag(1 / v(xdut.xana.xlna.y)) / (2 * 3.14159265 * 4.5e9) * 1e15
echo "cy_ff = $&cy_ff"

* Cancellation residual. Everything at OUT is driven by X and Y alone, so
* v(OUT) = Hf v(Y) + Ha v(X) holds for any excitation outside that part of
* the circuit. The source run (ac1) and a test current at Y, where M1 and
* M2 put their channel noise, give two equations for the follower path Hf
* and the aux path Ha. The residual is v(OUT) of the Y run over the part
* Hf v(Y) that the follower path alone would pass.
ac lin 28 3.1e9 5.8e9
let x1 = ac1.v(rfin)
let y1 = ac1.v(xdut.xana.xlna.y)
let o1 = ac1.v(rfout)
let x2 = v(rfin)
let y2 = v(xdut.xana.xlna.y)
let o2 = v(rfout)
let hf = (o1 * x2 - o2 * x1) / (y1 * x2 - y2 * x1)
let residual = db(o2 / (hf * y2))
let cancel_3g1 = residual[0]
let cancel_4g5 = residual[14]
let cancel_5g8 = residual[27]
echo "cancel_3g1_db = $&cancel_3g1"
echo "cancel_4g5_db = $&cancel_4g5"
echo "cancel_5g8_db = $&cancel_5g8"
.endc
.end
