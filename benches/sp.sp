ISOCAN sp bench: input match and stability
* ============================================================================
* sp.sp : two-port S-parameters of the tied macro
* ============================================================================
* Port 2 sits behind a 10 pF DC block, as the mixer's own coupling capacitor
* does, so the 0.4 V output level is not loaded.
.include spice/isocan_lout.sp
.include spice/isocan_analog.sp
.include spice/isocan.sp
.include benches/fixtures.sp

VDDA   vdda  0     {vdd}
VDDD   vddd  0     {vddd}
VP1    p1    0     dc 0 ac 1 portnum 1 z0 50
XIN    p1    rfin  input_network
XDUT   rfin  rfout vdda vddd 0 vdda vdda isocan_tied
CDC2   rfout p2    10p
VP2    p2    0     dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* A decade sweep stops at its last grid point below the stop frequency, so a
* stop at 40 GHz would end at 39.8 GHz; 45 GHz takes the grid past 40 GHz.
sp dec 20 100e6 45e9
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
