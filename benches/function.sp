* CAUDA transient gain at 10 GHz, both directions

.include ../src/cauda.spice
.include fixture.spice

* A -40 dBm tone has an EMF of 6.32 mV behind 50 ohm.
.param dirv=0 amplitude_a=6.32m amplitude_b=0
Vdir dsrc 0 {dirv*vdd}
Vsa srca 0 dc 0 sin(0 {amplitude_a} 10g)
Rsa srca rfa 50
Vsb srcb 0 dc 0 sin(0 {amplitude_b} 10g)
Rsb srcb rfb 50

* Solve with KLU: the extracted core's wiring capacitors fill in the matrix,
* and the sparse solver takes several times as long on this transient.
.options klu

.control
set wr_singlescale
set wr_vecnames
echo "freq = 10e9" > function.cfg
echo "settle = 1.5e-9" >> function.cfg

* forward, rfa driven
tran 1p 3n 0 2p
let src = v(srca)
let out = v(rfb)
wrdata function_fwd.dat src out

* forward selected, rfb driven
alterparam amplitude_a=0
alterparam amplitude_b=6.32m
reset
tran 1p 3n 0 2p
let src = v(srcb)
let out = v(rfa)
wrdata function_fwd_leak.dat src out

* reverse, rfb driven
alterparam dirv=1
reset
tran 1p 3n 0 2p
let src = v(srcb)
let out = v(rfa)
wrdata function_rev.dat src out

* reverse selected, rfa driven
alterparam amplitude_a=6.32m
alterparam amplitude_b=0
reset
tran 1p 3n 0 2p
let src = v(srca)
let out = v(rfb)
wrdata function_rev_leak.dat src out
.endc
