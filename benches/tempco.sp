* CAUDA S21 change across the temperature range

.include ../src/cauda.spice
.include fixture.spice

.param dirv=0
Vdir dsrc 0 {dirv*vdd}

* 50 ohm ports
V1 rfa 0 dc 0 ac 1 portnum 1 z0 50
V2 rfb 0 dc 0 ac 0 portnum 2 z0 50

.control
* run both directions at both ends of the temperature range, at the
* corner's process and supply; the reference follows temper. The
* temperature is set after each reset, which restores the corner's own.
option temp=-20
sp lin 1 10g 10g
let s21_fwd_cold_db = db(s_2_1)

alterparam dirv=1
reset
option temp=-20
sp lin 1 10g 10g
let s21_rev_cold_db = db(s_1_2)

alterparam dirv=0
reset
option temp=85
sp lin 1 10g 10g
let s21_fwd_hot_db = db(s_2_1)

alterparam dirv=1
reset
option temp=85
sp lin 1 10g 10g
let s21_rev_hot_db = db(s_1_2)

* keep the larger change of the two directions
let drift_fwd_db = abs(sp1.s21_fwd_cold_db - sp3.s21_fwd_hot_db)
let drift_rev_db = abs(sp2.s21_rev_cold_db - s21_rev_hot_db)
let s21_drift_db = drift_fwd_db
if drift_rev_db gt s21_drift_db
  let s21_drift_db = drift_rev_db
end
print sp1.s21_fwd_cold_db sp2.s21_rev_cold_db sp3.s21_fwd_hot_db s21_rev_hot_db
print drift_fwd_db drift_rev_db s21_drift_db
.endc
