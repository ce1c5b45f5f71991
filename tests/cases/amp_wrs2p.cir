* non-reciprocal two-port: S11 = S22 = 1/15, S21 = -8/3, S12 = -2/75, K = mu = 7
* (50 ohm shunt at each port, forward transconductance 0.1 S, reverse 1 mS)
* Reference output of ngspice wrs2p, kept as amp_wrs2p.s2p, that fixes
* the column order S11 S21 S12 S22. Made with: ngspice -b amp_wrs2p.cir   (ngspice-45)
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in 0 50
R2 out 0 50
G1 out 0 in 0 0.1
G2 in 0 out 0 0.001
.control
sp lin 81 0.1e9 40e9
let Rbase = 50
wrs2p amp_wrs2p.s2p
.endc
.end
