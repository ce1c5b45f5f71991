* CAUDA line inductor Q

.include ../src/ind.spice

* A 1 nH line section driven from an ideal AC current, Q = Im(Z)/Re(Z).
Iin 0 a dc 0 ac 1
XL a 0 ind l=1n
Rdc a 0 1e12

.control
ac lin 7 7g 13g
let z = v(a)
let q = imag(z)/real(z)
meas ac q_7g find q at=7g
meas ac q_10g find q at=10g
meas ac q_13g find q at=13g
.endc
