* CAUDA collector peaks past compression at 10 GHz

.include ../src/cauda.spice
.include fixture.spice

* Drive steps of 1 ns, -40, -30, -26, -23 and -21 dBm, then -20 to -4 dBm
* available in 1 dB steps, as the EMF behind 50 ohm. The envelope ramps
* over the first 50 ps of each step.
.param dirv=0 drive_a=1 drive_b=0
Vdir dsrc 0 {dirv*vdd}
Venvelope envelope 0 pwl(
+ 0 0.0063246 1n 0.0063246 1.05n 0.02 2n 0.02 2.05n 0.031698 3n 0.031698
+ 3.05n 0.044774 4n 0.044774 4.05n 0.056368 5n 0.056368 5.05n 0.063246
+ 6n 0.063246 6.05n 0.070963 7n 0.070963 7.05n 0.079621 8n 0.079621
+ 8.05n 0.089337 9n 0.089337 9.05n 0.10024 10n 0.10024 10.05n 0.11247
+ 11n 0.11247 11.05n 0.12619 12n 0.12619 12.05n 0.14159 13n 0.14159
+ 13.05n 0.15887 14n 0.15887 14.05n 0.17825 15n 0.17825 15.05n 0.2 16n 0.2
+ 16.05n 0.2244 17n 0.2244 17.05n 0.25179 18n 0.25179 18.05n 0.28251
+ 19n 0.28251 19.05n 0.31698 20n 0.31698 20.05n 0.35566 21n 0.35566
+ 21.05n 0.39905 22n 0.39905)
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

* Write the drive in the compression bench's settings format, so that its
* own reader checks the steps.
echo "freq = 10e9" > compress.cfg
echo "step = 1e-9" >> compress.cfg
echo "levels = 0.0063246,0.02,0.031698,0.044774,0.056368,0.063246,0.070963,0.079621,0.089337,0.10024,0.11247,0.12619,0.14159,0.15887,0.17825,0.2,0.2244,0.25179,0.28251,0.31698,0.35566,0.39905" >> compress.cfg

* Cap the step at 4 ps, twice the compression bench's. This halves the run
* time and moved the figures by less than 0.1 dB at tt and fast_cold.

* forward
tran 1p 22n 0 4p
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
wrdata overdrive_fwd.dat src out vc_oa1 vc_oa2 vc_ia1 vc_ia2 vc_x vc_y vc_ib2 vc_ib1 vc_ob2 vc_ob1

* reverse
alterparam dirv=1
alterparam drive_a=0
alterparam drive_b=1
reset
tran 1p 22n 0 4p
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
wrdata overdrive_rev.dat src out vc_oa1 vc_oa2 vc_ia1 vc_ia2 vc_x vc_y vc_ib2 vc_ib1 vc_ob2 vc_ob1
.endc
