* CAUDA noise figure, 7 to 13 GHz, both directions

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
set wr_singlescale
set wr_vecnames
op
print v(tempk) > noise_temp.txt
destroy all

* forward, output noise at the rfb load. Every device is printed at 10 GHz
* alone, since print all turns a longer sweep into a wide table, and the band
* sweep writes only the total and both ports.
noise v(rfb) Vsa lin 1 10g 10g 1
setplot noise1
print all > noise_fwd.txt
destroy all
noise v(rfb) Vsa lin 13 7g 13g 1
setplot noise1
wrdata noise_band_fwd.dat onoise_spectrum onoise_rsa onoise_rsb

* reverse
destroy all
alterparam dirv=1
reset
noise v(rfa) Vsb lin 1 10g 10g 1
setplot noise1
print all > noise_rev.txt
destroy all
noise v(rfa) Vsb lin 13 7g 13g 1
setplot noise1
wrdata noise_band_rev.dat onoise_spectrum onoise_rsa onoise_rsb
.endc
