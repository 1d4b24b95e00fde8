rc two-port across the band, for wrs2p format
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid 20
c1 mid 0 1p
r2 mid out 30
.control
set num_threads=1
sp lin 17 2.40e9 2.48e9
let Rbase = 50
wrs2p rc_ngspice_band.s2p
quit
.endc
.end
