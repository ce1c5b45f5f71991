* resistive tee 25/100/25 ohm: S11 = S22 = 5/33, S21 = S12 = 16/33
* Reference output of ngspice wrs2p, kept as tee_wrs2p.s2p.
* Made with: ngspice -b tee_wrs2p.cir   (ngspice-45)
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in mid 25
R2 mid out 25
R3 mid 0 100
.control
sp lin 81 0.1e9 40e9
let Rbase = 50
wrs2p tee_wrs2p.s2p
.endc
.end
