* CAUDA supply current and bias, both directions

.include ../src/cauda.spice
.include fixture.spice

* DIR sits dir_margin inside the rail that selects the direction
.param dirv=0 dir_margin=0
Vdir dsrc 0 {dirv*vdd + (1 - 2*dirv)*dir_margin}
Rla rfa 0 50
Rlb rfb 0 50

.control
* forward
tran 10p 10n
meas tran idd_fwd avg i(Vidd) from=5n to=10n
meas tran iref_fwd avg i(Viref) from=5n to=10n
meas tran vref_fwd avg v(iref) from=5n to=10n
meas tran vdd_fwd avg v(vdd) from=5n to=10n

* reverse
alterparam dirv=1
reset
tran 10p 10n
meas tran idd_rev avg i(Vidd) from=5n to=10n
meas tran iref_rev avg i(Viref) from=5n to=10n
meas tran vref_rev avg v(iref) from=5n to=10n
meas tran vdd_rev avg v(vdd) from=5n to=10n

* Units carry the core current, 54 of them on in either direction. The
* supply current of the IP adds iref, which the bench draws from VDD.
let idd_fwd_ma = 1000*(tran1.idd_fwd + tran1.iref_fwd)
let idd_rev_ma = 1000*(idd_rev + iref_rev)
let iref_ma = 1000*tran1.iref_fwd
let unit_fwd_ma = 1000*tran1.idd_fwd/54
let unit_rev_ma = 1000*idd_rev/54
let mirror_error_fwd_pct = 100*(tran1.idd_fwd/54/(tran1.iref_fwd/4) - 1)
let mirror_error_rev_pct = 100*(idd_rev/54/(iref_rev/4) - 1)

* keep the worse direction
let idd_ma = idd_fwd_ma
if idd_rev_ma gt idd_ma
  let idd_ma = idd_rev_ma
end
let mirror_error_pct = abs(mirror_error_fwd_pct)
if abs(mirror_error_rev_pct) gt mirror_error_pct
  let mirror_error_pct = abs(mirror_error_rev_pct)
end
let iref_pin_v = tran1.vref_fwd
if vref_rev gt iref_pin_v
  let iref_pin_v = vref_rev
end
let iref_headroom_v = tran1.vdd_fwd - tran1.vref_fwd
if vdd_rev - vref_rev lt iref_headroom_v
  let iref_headroom_v = vdd_rev - vref_rev
end
print idd_ma idd_fwd_ma idd_rev_ma iref_ma
print unit_fwd_ma unit_rev_ma mirror_error_fwd_pct mirror_error_rev_pct mirror_error_pct
print iref_pin_v iref_headroom_v
.endc
