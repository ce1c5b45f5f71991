* matched 6.02 dB tee pad (16.67/66.67/16.67 ohm) between 50 ohm ports, at 27 C
* F = 4 against a source at the same temperature, 1 + 3 * 300.15 / 290 =
* 4.105 (6.1332 dB) against a 290 K source. Reference output of ngspice
* wrdata, kept as pad_noise.dat. Made with: ngspice -b pad_noise.cir   (ngspice-45)
Vsa s 0 dc 0 ac 1
Rsa s in 50
R1 in mid 16.6666667
R2 mid out 16.6666667
R3 mid 0 66.6666667
Rsb out 0 50
.control
set wr_singlescale
set wr_vecnames
noise v(out) Vsa lin 13 7g 13g 1
setplot noise1
wrdata pad_noise.dat onoise_spectrum onoise_rsa onoise_rsb
.endc
.end
