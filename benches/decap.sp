* CAUDA decap supply impedance

* feed the supply through the bond wire as every bench does
Vsup vsup 0 dc {vdd} ac 0
Lbond vsup vbond 1n
Rbond vbond vdd 0.1
X1 vdd 0 decap

* inject 1 A so that v(vdd) reads the impedance in ohm
Iprobe 0 vdd dc 0 ac 1

.control
set num_threads=1
ac dec 200 0.1g 10g
let z_ohm = mag(v(vdd))
meas ac z_peak_ohm max z_ohm
.endc

.end
