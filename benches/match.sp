* CAUDA forward and reverse S21 at 10 GHz

.include ../src/cauda.spice
.include fixture.spice

* DIR sits dir_margin inside the rail that selects the direction
.param dirv=0 dir_margin=0
Vdir dsrc 0 {dirv*vdd + (1 - 2*dirv)*dir_margin}

* 50 ohm ports
V1 rfa 0 dc 0 ac 1 portnum 1 z0 50
V2 rfb 0 dc 0 ac 0 portnum 2 z0 50

.control
let Rbase = 50

* forward
sp lin 1 10g 10g
wrs2p match_fwd.s2p

* reverse, written with rfb as port 1
alterparam dirv=1
reset
sp lin 1 10g 10g
let t11 = s_1_1
let t21 = s_2_1
let s_1_1 = s_2_2
let s_2_2 = t11
let s_2_1 = s_1_2
let s_1_2 = t21
wrs2p match_rev.s2p
.endc
