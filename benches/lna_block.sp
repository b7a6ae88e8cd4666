ISOCAN LNA core bench: gain at 4.5 GHz with ideal bias currents
* ============================================================================
* lna_block.sp : LNA core alone, bias currents from the bench
* ============================================================================
* The two references are the bias block's outputs at tt, as ideal
* currents, so a shift here belongs to the core alone.
.include spice/isocan_lout.sp
.include benches/fixtures.sp

.param ibias_m2   = 91u
.param ibias_pcas = 37u

VDDA   vdda  0     {vdd}
VEN    en    0     {vdd}
VFC    fc    0     0
VS     emf   0     dc 0 ac 1
RS     emf   in    50
XIN    in    rfin  input_network
XDUT   vdda 0 rfin rfout lout en fc d2 vref pcas vdda vdda isocan_lna
XLOUT  lout  vref  isocan_lout
XMIX   rfout mixer_load

* references
IM2    d2    0     {ibias_m2}
IPCAS  pcas  0     {ibias_pcas}

.control
set num_threads=1
op
echo "vrfout_v = $&v(rfout)"
ac lin 1 4.5e9 4.5e9
let gain = db(2 * v(rfout) / v(emf))
echo "gain_4g5_db = $&gain"
.endc
.end
