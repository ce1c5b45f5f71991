* CAUDA behavioural model against the transistors at 10 GHz

.include ../src/cauda.spice
.include fixture.spice

* DIR of both amplifiers
.param dirv=0
Vdir dsrc 0 {dirv*vdd}

* transistor amplifier on ports 1 and 2
V1 rfa 0 dc 0 ac 1 portnum 1 z0 50
V2 rfb 0 dc 0 ac 0 portnum 2 z0 50

* model on ports 3 and 4, fed by its own copy of the bench sources
.subckt model_sources vdd iref dir dsrc
.include sources.spice
.ends model_sources
XMS mvdd miref mdir mdsrc model_sources
Vmdir mdsrc 0 {dirv*vdd}
Vmidd mvdd mvddcore 0
NMODEL mrfa mrfb mdir miref mvddcore 0 cauda_fit
V3 mrfa 0 dc 0 ac 0 portnum 3 z0 50
V4 mrfb 0 dc 0 ac 0 portnum 4 z0 50

* parameters fitted at this corner
.include model_card.spice

.control
let Rbase = 50

* supply current, iref included, forward
op
let idd_ma = (i(vidd) + i(viref))*1e3
let model_idd_ma = (i(vmidd) + i(v.xms.viref))*1e3
print idd_ma model_idd_ma

* forward
sp lin 1 10g 10g
let s21_fwd_db = db(s_2_1)
let model_s21_fwd_db = db(s_4_3)
let model_s11_fwd_db = db(s_3_3)
let model_s22_fwd_db = db(s_4_4)
print s21_fwd_db model_s21_fwd_db model_s11_fwd_db model_s22_fwd_db

* reverse
alterparam dirv=1
reset
sp lin 1 10g 10g
let s21_rev_db = db(s_1_2)
let model_s21_rev_db = db(s_3_4)
print s21_rev_db model_s21_rev_db
.endc

.end
