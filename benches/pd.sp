ISOCAN pd bench: power-down current
* ============================================================================
* pd.sp : supply current with PD high and the clock stopped
* ============================================================================
* The current is taken from a transient after every node has settled, never
* from an operating point, which can leave the sequencer's latches undefined.
.include spice/isocan_lout.sp
.include spice/isocan_analog.sp
.include spice/isocan.sp
.include benches/fixtures.sp

VDDA   vdda   0   pwl(0 0 1n 0 21n {vdd})
VDDD   vddd   0   pwl(0 0 1n 0 21n {vddd})
VPD    pdsrc  0   pwl(0 0 1n 0 21n {vddd})
RPD    pdsrc  pd  50
VCLK   clksrc 0   0
RCLK   clksrc clk 50

VS     emf    0   0
RS     emf    in  50
XIN    in     rfin  input_network
XDUT   rfin   rfout pd clk ready vdda vddd 0 isocan
XMIX   rfout  mixer_load
XRDY   ready_load ready vddd 0 sg13g2_buf_1

.control
set num_threads=1
save i(vdda) i(vddd) v(ready)
tran 1n 2u 0 10n
meas tran idda avg i(vdda) from=1.5u to=2u
meas tran iddd avg i(vddd) from=1.5u to=2u
meas tran ready_max max v(ready) from=1.5u to=2u
let idd_ua = -idda * 1e6
let seq_ua = -iddd * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_seq_ua = $&seq_ua"
echo "ready_pd_v = $&ready_max"
.endc
.end
