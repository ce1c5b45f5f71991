* CAUDA output 1 dB compression at 10 GHz

.include ../src/cauda.spice
.include fixture.spice

* Drive steps of 1 ns, -40 dBm then -30 to -8 dBm available, as the EMF
* behind 50 ohm. The envelope ramps over the first 50 ps of each step.
.param dirv=0 drive_a=1 drive_b=0
Vdir dsrc 0 {dirv*vdd}
Venvelope envelope 0 pwl(
+ 0 0.0063246 1n 0.0063246 1.05n 0.02 2n 0.02 2.05n 0.025179 3n 0.025179
+ 3.05n 0.031698 4n 0.031698 4.05n 0.039905 5n 0.039905 5.05n 0.050238
+ 6n 0.050238 6.05n 0.056368 7n 0.056368 7.05n 0.063246 8n 0.063246
+ 8.05n 0.070963 9n 0.070963 9.05n 0.079621 10n 0.079621 10.05n 0.089337
+ 11n 0.089337 11.05n 0.10024 12n 0.10024 12.05n 0.11247 13n 0.11247
+ 13.05n 0.12619 14n 0.12619 14.05n 0.14159 15n 0.14159 15.05n 0.15887
+ 16n 0.15887 16.05n 0.17825 17n 0.17825 17.05n 0.2 18n 0.2 18.05n 0.2244
+ 19n 0.2244 19.05n 0.25179)
Bsa srca 0 v = {drive_a}*v(envelope)*sin(2*pi*10g*time)
Rsa srca rfa 50
Bsb srcb 0 v = {drive_b}*v(envelope)*sin(2*pi*10g*time)
Rsb srcb rfb 50

* Solve with KLU: the extracted core's wiring capacitors fill in the matrix,
* and the sparse solver takes several times as long on this transient.
* Every node has 1 nS to ground (rshunt), so that no gmin step of the
* operating point drives an HBT's self-heating node to NaN.
.options klu rshunt=1e9

.control
set wr_singlescale
set wr_vecnames
echo "freq = 10e9" > compress.cfg
echo "step = 1e-9" >> compress.cfg
echo "levels = 0.0063246,0.02,0.025179,0.031698,0.039905,0.050238,0.056368,0.063246,0.070963,0.079621,0.089337,0.10024,0.11247,0.12619,0.14159,0.15887,0.17825,0.2,0.2244,0.25179" >> compress.cfg

* forward
tran 1p 20n 0 2p
let src = v(srca)
let out = v(rfb)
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
wrdata compress_fwd.dat src out vc_oa1 vc_oa2 vc_ia1 vc_ia2 vc_x vc_y vc_ib2 vc_ib1 vc_ob2 vc_ob1

* reverse
alterparam dirv=1
alterparam drive_a=0
alterparam drive_b=1
reset
tran 1p 20n 0 2p
let src = v(srcb)
let out = v(rfa)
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
wrdata compress_rev.dat src out vc_oa1 vc_oa2 vc_ia1 vc_ia2 vc_x vc_y vc_ib2 vc_ib1 vc_ob2 vc_ob1
.endc
