* CAUDA noise figure at 10 GHz, both directions

.include ../src/cauda.spice
.include fixture.spice

* KLU gives wrong .noise results, so the sparse solver is kept.
.options sparse
.param dirv=0
Vdir dsrc 0 {dirv*vdd}
Vsa srca 0 dc 0 ac 1
Rsa srca rfa 50
Vsb srcb 0 dc 0 ac 1
Rsb srcb rfb 50

* circuit temperature in kelvin, for referring the figure to a 290 K source
Btemp tempk 0 V=temper + 273.15
Rtemp tempk 0 1meg

.control
op
print v(tempk) > noise_temp.txt
destroy all

* forward, output noise at the rfb load
noise v(rfb) Vsa lin 1 10g 10g 1
setplot noise1
print all > noise_fwd.txt

* reverse
destroy all
alterparam dirv=1
reset
noise v(rfa) Vsb lin 1 10g 10g 1
setplot noise1
print all > noise_rev.txt
.endc
