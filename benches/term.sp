* CAUDA term return loss

* the line sits at the supply, as it does through its choke
V1 line 0 dc {vdd} ac 1 portnum 1 z0 50
X1 line feed 0 term

* The feed pin stays open: the choke that it carries in the amplifier is
* in series with it and is modelled apart, with the line inductors.

* ngspice's .sp needs two ports, so port 2 drives nothing
V2 spare 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
let Rbase = 50
sp lin 1 10g 10g
let s11_db = db(s_1_1)
print s11_db

* impedance at 10 GHz for the behavioural model
let z = 50*(1 + s_1_1)/(1 - s_1_1)
let z_re_ohm = real(z)
let z_im_ohm = imag(z)
print z_re_ohm z_im_ohm
.endc

.end
