ISOCAN ac bench: gain, input capacitance and aux balance
* ============================================================================
* ac.sp : small-signal gain of the tied macro
* ============================================================================
.include spice/isocan_lout.sp
.include spice/isocan_analog.sp
.include spice/isocan.sp
.include benches/fixtures.sp

VDDA   vdda  0     {vdd}
VDDD   vddd  0     {vddd}
VS     emf   0     dc 0 ac 1
RS     emf   in    50
XIN    in    rfin  input_network
XDUT   rfin  rfout vdda vddd 0 isocan_tied
XMIX   rfout mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(emf) v(rfin) v(rfout) v(xin.s3) @n.xdut.xana.xlna.xm3.nsg13_lv_nmos[ids] @n.xdut.xana.xlna.xm4.nsg13_lv_pmos[ids] @n.xdut.xana.xlna.xm5.nsg13_lv_nmos[ids] @n.xdut.xana.xlna.xm5.nsg13_lv_nmos[gm] @n.xdut.xana.xlna.xm5.nsg13_lv_nmos[gmb] @n.xdut.xana.xlna.xm5.nsg13_lv_nmos[gds] @n.xdut.xana.xlna.xm3.nsg13_lv_nmos[gm] @n.xdut.xana.xlna.xm4.nsg13_lv_pmos[gm]

* aux balance
op
let i3 = @n.xdut.xana.xlna.xm3.nsg13_lv_nmos[ids]
let i4 = abs(@n.xdut.xana.xlna.xm4.nsg13_lv_pmos[ids])
let i5 = @n.xdut.xana.xlna.xm5.nsg13_lv_nmos[ids]
let imbalance = abs(i4 - i3) / i5
let i3_ma = i3 * 1e3
let i4_ma = i4 * 1e3
let i5_ma = i5 * 1e3
echo "i3_ma = $&i3_ma"
echo "i4_ma = $&i4_ma"
echo "i5_ma = $&i5_ma"
echo "aux_imbalance = $&imbalance"
echo "vrfin_v = $&v(rfin)"

* output conductances
let gm3_ms = @n.xdut.xana.xlna.xm3.nsg13_lv_nmos[gm] * 1e3
let gm4_ms = @n.xdut.xana.xlna.xm4.nsg13_lv_pmos[gm] * 1e3
let gm5_ms = @n.xdut.xana.xlna.xm5.nsg13_lv_nmos[gm] * 1e3
let gmb5_ms = @n.xdut.xana.xlna.xm5.nsg13_lv_nmos[gmb] * 1e3
let gds5_ms = @n.xdut.xana.xlna.xm5.nsg13_lv_nmos[gds] * 1e3
echo "gm3_ms = $&gm3_ms"
echo "gm4_ms = $&gm4_ms"
echo "gm5_ms = $&gm5_ms"
echo "gmb5_ms = $&gmb5_ms"
echo "gds5_ms = $&gds5_ms"
echo "vrfout_v = $&v(rfout)"

* band
ac lin 28 3.1e9 5.8e9
wrdata ac.dat v(emf) v(rfout)

* input capacitance at 4.5 GHz, pad included
ac lin 1 4.5e9 4.5e9
let yx = (v(xin.s3) - v(rfin)) / @r.xin.rlin[resistance] / v(rfin)
let cx_ff = imag(yx) / (2 * 3.14159265 * 4.5e9) * 1e15
echo "cx_ff = $&cx_ff"

* low-frequency core gain
ac lin 1 100e6 100e6
let out_x_db = db(v(rfout) / v(rfin))
echo "out_x_100m_db = $&out_x_db"
.endc
.end
