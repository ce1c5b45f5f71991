* CAUDA dcblock insertion loss

* the pad side is at ground and the line side at the supply
V1 pad 0 dc 0 ac 1 portnum 1 z0 50
V2 line 0 dc {vdd} ac 0 portnum 2 z0 50
X1 pad line dcblock

.control
set num_threads=1
let Rbase = 50
* the band's low edge, where CB's reactance is largest
sp lin 1 7g 7g
let loss_db = -db(s_2_1)
print loss_db
.endc

.end
