RC samples of ngspice wrdata output for the isocan reader
* ----------------------------------------------------------------------------
* rc.cir : writes the ac, noise and tran reader samples
* ----------------------------------------------------------------------------

* Source and load
vsrc  emf   0  dc 0 ac 1 sin(0 0.1 4.5g 3n)
rs    emf   rfout  50
rl    rfout 0      50
cl    rfout 0      1p

* Control pins
vpd    pd    0  pwl(0 0 1n 1.2 2n 1.2 2.1n 0)
rpd    pd    0  10k
vready ready 0  pwl(0 0 6n 0 6.1n 1.2)
rready ready 0  10k

* The noise run is taken at 290 K, so the source noise equals the reference.
.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 50 1g 10g
wrdata ac.dat v(emf) v(rfout)
ac lin 1 2.4g 2.4g
wrdata ac_2g4.dat v(emf) v(rfout)

noise v(rfout) vsrc dec 10 1g 10g
setplot noise1
wrdata noise.dat inoise_spectrum

tran 2p 20n 0 20p
wrdata tran.dat v(emf) v(rfout) v(pd) v(ready)
.endc

.end
