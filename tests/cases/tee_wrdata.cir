* resistive tee 25/100/25 ohm between 50 ohm ports, 10 GHz tone of 1 V EMF
* out / (src / 2) = 16/33, -6.288 dB. Reference output of ngspice wrdata,
* kept as tee_wrdata.dat. Made with: ngspice -b tee_wrdata.cir   (ngspice-45)
Vs s 0 dc 0 sin(0 1 10e9)
Rs s in 50
R1 in mid 25
R2 mid out 25
R3 mid 0 100
RL out 0 50
.control
set wr_singlescale
set wr_vecnames
tran 2p 1.5n 0 2p
let src = v(s)
let out = v(out)
wrdata tee_wrdata.dat src out
.endc
.end
