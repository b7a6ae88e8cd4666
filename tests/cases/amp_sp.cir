Feedback transconductor two-port for the isocan S-parameter samples
* ----------------------------------------------------------------------------
* amp_sp.cir : writes the sp reader sample
* ----------------------------------------------------------------------------

* Ports
v1  a  0  dc 0 ac 1 portnum 1 z0 50
v2  b  0  dc 0 ac 0 portnum 2 z0 50

* Two-port
cin  a  0  0.3p
rf   a  b  300
g1   b  0  a 0  30m
ro   b  0  500
co   b  0  0.1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

sp dec 10 100meg 60g
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
