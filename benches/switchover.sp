* CAUDA direction switchover

.include ../src/cauda.spice
.include fixture.spice

* DIR rises at 5 ns and falls at 105 ns, with 1 ns edges. A -30 dBm tone
* drives each port, 10 GHz into rfa and 9.5 GHz into rfb, so that a 2 ns
* window holds whole periods of both.
Vdir dsrc 0 pwl(0 0 5n 0 6n {vdd} 105n {vdd} 106n 0)
Vsa srca 0 dc 0 sin(0 20m 10g)
Rsa srca rfa 50
Vsb srcb 0 dc 0 sin(0 20m 9.5g)
Rsb srcb rfb 50

* Solve with KLU: the extracted core's wiring capacitors fill in the matrix,
* and the sparse solver takes several times as long on this transient.
.options klu

* Hold the step at 8 ps, 12.5 points a period of the 10 GHz tone, by raising
* trtol: at reltol 1e-4 the truncation estimate alone cuts it to 4 ps and
* doubles the run time. Against 2 ps steps at typical, every window level
* within 3 dB of its final value moved by less than 0.03 dB.
.options trtol=100

.control
set wr_singlescale
set wr_vecnames
save v(dir) v(rfa) v(rfb) v(vdd) v(vsup) v(xdut.oa1) v(xdut.oa2) v(xdut.ia1) v(xdut.ia2) v(xdut.x) v(xdut.y) v(xdut.ib2) v(xdut.ib1) v(xdut.ob2) v(xdut.ob1)
tran 8p 205n 0 8p

* record
let vnom = v(vsup)[0]
echo "freq_fwd = 10e9" > switchover.cfg
echo "freq_rev = 9.5e9" >> switchover.cfg
echo "window = 2e-9" >> switchover.cfg
echo "vdd_nominal = $&vnom" >> switchover.cfg
echo "edges = 5.5e-9,105.5e-9" >> switchover.cfg
let dir = v(dir)
let out_b = v(rfb)
let out_a = v(rfa)
let vdd = v(vdd)
let vc_oa1 = v(xdut.oa1)
let vc_oa2 = v(xdut.oa2)
let vc_ia1 = v(xdut.ia1)
let vc_ia2 = v(xdut.ia2)
let vc_x = v(xdut.x)
let vc_y = v(xdut.y)
let vc_ib2 = v(xdut.ib2)
let vc_ib1 = v(xdut.ib1)
let vc_ob2 = v(xdut.ob2)
let vc_ob1 = v(xdut.ob1)
wrdata switchover.dat dir out_b out_a vdd vc_oa1 vc_oa2 vc_ia1 vc_ia2 vc_x vc_y vc_ib2 vc_ib1 vc_ob2 vc_ob1
.endc
