ISOCAN op bench: operating point of the RF devices
* ============================================================================
* op.sp : RF device operating points, schematic only
* ============================================================================
* Device probes exist on the schematic alone, so this deck is run by
* `make op` with --schematic and feeds no row.
.include spice/isocan_lout.sp
.include spice/isocan_analog.sp
.include spice/isocan.sp
.include benches/fixtures.sp

VDDA   vdda  0     {vdd}
VDDD   vddd  0     {vddd}
VS     emf   0     dc 0 ac 1
RS     emf   in    50
XIN    in    rfin  input_network
XDUT   rfin  rfout vdda vddd 0 vdda vdda isocan_tied
XMIX   rfout mixer_load

* copy of XM4C in the LNA core, for a vds sweep at its own operating point
XT4C   td    tg    ts    tb   sg13_lv_pmos w=200u l=0.13u ng=100 as=38.6p ad=38p ps=242.8u pd=238.2u
VTG    tg    0     dc 0
VTS    ts    0     dc 0.8
VTB    tb    0     {vdd}
VTD    td    0     dc 0.4

.control
set num_threads=1
op

* NMOS devices
let m1_ids = (@n.xdut.xana.xlna.xm1.nsg13_lv_nmos[ids]) * 1e6
let m1_vgs = (@n.xdut.xana.xlna.xm1.nsg13_lv_nmos[vgs])
let m1_vds = (@n.xdut.xana.xlna.xm1.nsg13_lv_nmos[vds])
let m1_vdss = (@n.xdut.xana.xlna.xm1.nsg13_lv_nmos[vdss])
let m1_gm = @n.xdut.xana.xlna.xm1.nsg13_lv_nmos[gm] * 1e3
let m1_gds = @n.xdut.xana.xlna.xm1.nsg13_lv_nmos[gds] * 1e3
echo "m1 ids_ua=$&m1_ids vgs=$&m1_vgs vds=$&m1_vds vdss=$&m1_vdss gm_ms=$&m1_gm gds_ms=$&m1_gds"
let m3_ids = (@n.xdut.xana.xlna.xm3.nsg13_lv_nmos[ids]) * 1e6
let m3_vgs = (@n.xdut.xana.xlna.xm3.nsg13_lv_nmos[vgs])
let m3_vds = (@n.xdut.xana.xlna.xm3.nsg13_lv_nmos[vds])
let m3_vdss = (@n.xdut.xana.xlna.xm3.nsg13_lv_nmos[vdss])
let m3_gm = @n.xdut.xana.xlna.xm3.nsg13_lv_nmos[gm] * 1e3
let m3_gds = @n.xdut.xana.xlna.xm3.nsg13_lv_nmos[gds] * 1e3
echo "m3 ids_ua=$&m3_ids vgs=$&m3_vgs vds=$&m3_vds vdss=$&m3_vdss gm_ms=$&m3_gm gds_ms=$&m3_gds"
let m5_ids = (@n.xdut.xana.xlna.xm5.nsg13_lv_nmos[ids]) * 1e6
let m5_vgs = (@n.xdut.xana.xlna.xm5.nsg13_lv_nmos[vgs])
let m5_vds = (@n.xdut.xana.xlna.xm5.nsg13_lv_nmos[vds])
let m5_vdss = (@n.xdut.xana.xlna.xm5.nsg13_lv_nmos[vdss])
let m5_gm = @n.xdut.xana.xlna.xm5.nsg13_lv_nmos[gm] * 1e3
let m5_gds = @n.xdut.xana.xlna.xm5.nsg13_lv_nmos[gds] * 1e3
echo "m5 ids_ua=$&m5_ids vgs=$&m5_vgs vds=$&m5_vds vdss=$&m5_vdss gm_ms=$&m5_gm gds_ms=$&m5_gds"
let m6_ids = (@n.xdut.xana.xlna.xm6.nsg13_lv_nmos[ids]) * 1e6
let m6_vgs = (@n.xdut.xana.xlna.xm6.nsg13_lv_nmos[vgs])
let m6_vds = (@n.xdut.xana.xlna.xm6.nsg13_lv_nmos[vds])
let m6_vdss = (@n.xdut.xana.xlna.xm6.nsg13_lv_nmos[vdss])
let m6_gm = @n.xdut.xana.xlna.xm6.nsg13_lv_nmos[gm] * 1e3
let m6_gds = @n.xdut.xana.xlna.xm6.nsg13_lv_nmos[gds] * 1e3
echo "m6 ids_ua=$&m6_ids vgs=$&m6_vgs vds=$&m6_vds vdss=$&m6_vdss gm_ms=$&m6_gm gds_ms=$&m6_gds"
let m3r_ids = (@n.xdut.xana.xlna.xm3r.nsg13_lv_nmos[ids]) * 1e6
let m3r_vgs = (@n.xdut.xana.xlna.xm3r.nsg13_lv_nmos[vgs])
let m3r_vds = (@n.xdut.xana.xlna.xm3r.nsg13_lv_nmos[vds])
let m3r_vdss = (@n.xdut.xana.xlna.xm3r.nsg13_lv_nmos[vdss])
let m3r_gm = @n.xdut.xana.xlna.xm3r.nsg13_lv_nmos[gm] * 1e3
let m3r_gds = @n.xdut.xana.xlna.xm3r.nsg13_lv_nmos[gds] * 1e3
echo "m3r ids_ua=$&m3r_ids vgs=$&m3r_vgs vds=$&m3r_vds vdss=$&m3r_vdss gm_ms=$&m3r_gm gds_ms=$&m3r_gds"
let m6r_ids = (@n.xdut.xana.xlna.xm6r.nsg13_lv_nmos[ids]) * 1e6
let m6r_vgs = (@n.xdut.xana.xlna.xm6r.nsg13_lv_nmos[vgs])
let m6r_vds = (@n.xdut.xana.xlna.xm6r.nsg13_lv_nmos[vds])
let m6r_vdss = (@n.xdut.xana.xlna.xm6r.nsg13_lv_nmos[vdss])
let m6r_gm = @n.xdut.xana.xlna.xm6r.nsg13_lv_nmos[gm] * 1e3
let m6r_gds = @n.xdut.xana.xlna.xm6r.nsg13_lv_nmos[gds] * 1e3
echo "m6r ids_ua=$&m6r_ids vgs=$&m6r_vgs vds=$&m6r_vds vdss=$&m6r_vdss gm_ms=$&m6r_gm gds_ms=$&m6r_gds"

* PMOS devices
let m2_ids = abs(@n.xdut.xana.xlna.xm2.nsg13_lv_pmos[ids]) * 1e6
let m2_vgs = abs(@n.xdut.xana.xlna.xm2.nsg13_lv_pmos[vgs])
let m2_vds = abs(@n.xdut.xana.xlna.xm2.nsg13_lv_pmos[vds])
let m2_vdss = abs(@n.xdut.xana.xlna.xm2.nsg13_lv_pmos[vdss])
let m2_gm = @n.xdut.xana.xlna.xm2.nsg13_lv_pmos[gm] * 1e3
let m2_gds = @n.xdut.xana.xlna.xm2.nsg13_lv_pmos[gds] * 1e3
echo "m2 ids_ua=$&m2_ids vgs=$&m2_vgs vds=$&m2_vds vdss=$&m2_vdss gm_ms=$&m2_gm gds_ms=$&m2_gds"
let m4_ids = abs(@n.xdut.xana.xlna.xm4.nsg13_lv_pmos[ids]) * 1e6
let m4_vgs = abs(@n.xdut.xana.xlna.xm4.nsg13_lv_pmos[vgs])
let m4_vds = abs(@n.xdut.xana.xlna.xm4.nsg13_lv_pmos[vds])
let m4_vdss = abs(@n.xdut.xana.xlna.xm4.nsg13_lv_pmos[vdss])
let m4_gm = @n.xdut.xana.xlna.xm4.nsg13_lv_pmos[gm] * 1e3
let m4_gds = @n.xdut.xana.xlna.xm4.nsg13_lv_pmos[gds] * 1e3
echo "m4 ids_ua=$&m4_ids vgs=$&m4_vgs vds=$&m4_vds vdss=$&m4_vdss gm_ms=$&m4_gm gds_ms=$&m4_gds"
let m4c_ids = abs(@n.xdut.xana.xlna.xm4c.nsg13_lv_pmos[ids]) * 1e6
let m4c_vgs = abs(@n.xdut.xana.xlna.xm4c.nsg13_lv_pmos[vgs])
let m4c_vds = abs(@n.xdut.xana.xlna.xm4c.nsg13_lv_pmos[vds])
let m4c_vdss = abs(@n.xdut.xana.xlna.xm4c.nsg13_lv_pmos[vdss])
let m4c_gm = @n.xdut.xana.xlna.xm4c.nsg13_lv_pmos[gm] * 1e3
let m4c_gds = @n.xdut.xana.xlna.xm4c.nsg13_lv_pmos[gds] * 1e3
echo "m4c ids_ua=$&m4c_ids vgs=$&m4c_vgs vds=$&m4c_vds vdss=$&m4c_vdss gm_ms=$&m4c_gm gds_ms=$&m4c_gds"
let m4r_ids = abs(@n.xdut.xana.xlna.xm4r.nsg13_lv_pmos[ids]) * 1e6
let m4r_vgs = abs(@n.xdut.xana.xlna.xm4r.nsg13_lv_pmos[vgs])
let m4r_vds = abs(@n.xdut.xana.xlna.xm4r.nsg13_lv_pmos[vds])
let m4r_vdss = abs(@n.xdut.xana.xlna.xm4r.nsg13_lv_pmos[vdss])
let m4r_gm = @n.xdut.xana.xlna.xm4r.nsg13_lv_pmos[gm] * 1e3
let m4r_gds = @n.xdut.xana.xlna.xm4r.nsg13_lv_pmos[gds] * 1e3
echo "m4r ids_ua=$&m4r_ids vgs=$&m4r_vgs vds=$&m4r_vds vdss=$&m4r_vdss gm_ms=$&m4r_gm gds_ms=$&m4r_gds"
let mp5_ids = abs(@n.xdut.xana.xlna.xmp5.nsg13_lv_pmos[ids]) * 1e6
let mp5_vgs = abs(@n.xdut.xana.xlna.xmp5.nsg13_lv_pmos[vgs])
let mp5_vds = abs(@n.xdut.xana.xlna.xmp5.nsg13_lv_pmos[vds])
let mp5_vdss = abs(@n.xdut.xana.xlna.xmp5.nsg13_lv_pmos[vdss])
let mp5_gm = @n.xdut.xana.xlna.xmp5.nsg13_lv_pmos[gm] * 1e3
let mp5_gds = @n.xdut.xana.xlna.xmp5.nsg13_lv_pmos[gds] * 1e3
echo "mp5 ids_ua=$&mp5_ids vgs=$&mp5_vgs vds=$&mp5_vds vdss=$&mp5_vdss gm_ms=$&mp5_gm gds_ms=$&mp5_gds"
let md2_ids = abs(@n.xdut.xana.xlna.xmd2.nsg13_lv_pmos[ids]) * 1e6
let md2_vgs = abs(@n.xdut.xana.xlna.xmd2.nsg13_lv_pmos[vgs])
let md2_vds = abs(@n.xdut.xana.xlna.xmd2.nsg13_lv_pmos[vds])
let md2_vdss = abs(@n.xdut.xana.xlna.xmd2.nsg13_lv_pmos[vdss])
let md2_gm = @n.xdut.xana.xlna.xmd2.nsg13_lv_pmos[gm] * 1e3
let md2_gds = @n.xdut.xana.xlna.xmd2.nsg13_lv_pmos[gds] * 1e3
echo "md2 ids_ua=$&md2_ids vgs=$&md2_vgs vds=$&md2_vds vdss=$&md2_vdss gm_ms=$&md2_gm gds_ms=$&md2_gds"

* nodes
let v_rfin = v(rfin)
echo "node rfin = $&v_rfin"
let v_rfout = v(rfout)
echo "node rfout = $&v_rfout"
let v_y = v(xdut.xana.xlna.y)
echo "node y = $&v_y"
let v_g5 = v(xdut.xana.xlna.g5)
echo "node g5 = $&v_g5"
let v_s5 = v(xdut.xana.xlna.s5)
echo "node s5 = $&v_s5"
let v_n6 = v(xdut.xana.xlna.n6)
echo "node n6 = $&v_n6"
let v_vref = v(xdut.xana.vref)
echo "node vref = $&v_vref"
let v_vrs = v(xdut.xana.xlna.vrs)
echo "node vrs = $&v_vrs"
let v_g4c = v(xdut.xana.xlna.g4c)
echo "node g4c = $&v_g4c"
let v_g2 = v(xdut.xana.xlna.g2)
echo "node g2 = $&v_g2"
let v_g4 = v(xdut.xana.xlna.g4)
echo "node g4 = $&v_g4"
let v_a4 = v(xdut.xana.xlna.a4)
echo "node a4 = $&v_a4"
let v_b4 = v(xdut.xana.xlna.b4)
echo "node b4 = $&v_b4"

* gm of the M4C copy at its operating point and with 100 mV more vds
let v_a4_keep = v_a4
let v_g4c_keep = v_g4c
let v_out_keep = v_rfout
let v_lower = v_rfout - 0.1
alter vts dc = $&v_a4_keep
alter vtg dc = $&v_g4c_keep
alter vtd dc = $&v_out_keep
op
let gm_here = @n.xt4c.nsg13_lv_pmos[gm]
alter vtd dc = $&op1.v_lower
op
let gm_more = @n.xt4c.nsg13_lv_pmos[gm]
let ratio = op2.gm_here / gm_more
echo "sweep m4c gm_ratio = $&ratio"
.endc
.end
