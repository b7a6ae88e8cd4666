ISOCAN noise bench: noise figure over the band
* ============================================================================
* noise.sp : input-referred noise of the tied macro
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
XDUT   rfin  rfout vdda vddd 0 vdda vdda isocan_tied
XMIX   rfout mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
noise v(rfout) VS lin 28 3.1e9 5.8e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
