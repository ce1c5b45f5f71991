* CAUDA bias block bench

.include ../src/ind.spice
.include sources.spice

* reverse from 20 ns and forward again from 121 ns
Vdir dsrc 0 pulse(0 {vdd} 20n 1n 1n 100n 400n)

* the cell, with its own supply current sensed
XDUT iref dir vbf vbr vcell 0 bias
VMB vdd vcell 0

* load each line with 54 units as in the core
XA1 oa ia vbf vbr 0 bdcell
XA2 oa ia vbf vbr 0 bdcell
XBO ia ib vbf vbr 0 boost
XB2 ob ib vbr vbf 0 bdcell
XB1 ob ib vbr vbf 0 bdcell

* terminate the collector lines and feed them through their feed resistors
* and 5 nH chokes
XTOA oa foa 0 term
XTIA ia fia 0 term
XTIB ib fib 0 term
XTOB ob fob 0 term
XKOA koa foa ind l=5n
XKIA kia fia ind l=5n
XKIB kib fib ind l=5n
XKOB kob fob ind l=5n
VMOA vdd koa 0
VMIA vdd kia 0
VMIB vdd kib 0
VMOB vdd kob 0
XDC vdd 0 decap

* integrate with Gear, which keeps the kit's MOS clear of timestep-too-small stops
.options method=gear

.control
echo "bias: transient across both DIR edges"
save v(vbf) v(vbr) v(iref) v(vdd) v(oa) v(ia) v(ib) v(ob) i(viref) i(vmoa) i(vmia) i(vmib) i(vmob) i(vmb)
tran 0.1n 220n
let icore = i(vmoa) + i(vmia) + i(vmib) + i(vmob)

* read the settled bias, reverse before the second edge and forward at the end
meas tran vbr_rev find v(vbr) at=119n
meas tran vbf_rev find v(vbf) at=119n
meas tran viref_rev find v(iref) at=119n
meas tran vdd_rev find v(vdd) at=119n
meas tran iref_rev find i(viref) at=119n
meas tran icore_rev find icore at=119n
meas tran icell_rev find i(vmb) at=119n
meas tran vbf_fwd find v(vbf) at=219n
meas tran vbr_fwd find v(vbr) at=219n
meas tran viref_fwd find v(iref) at=219n
meas tran vdd_fwd find v(vdd) at=219n
meas tran iref_fwd find i(viref) at=219n
meas tran icore_fwd find icore at=219n
meas tran icell_fwd find i(vmb) at=219n

* time the ramps between 10% and 90% of the on line
let vbf_low = 0.1*vbf_fwd
let vbf_high = 0.9*vbf_fwd
let vbr_low = 0.1*vbr_rev
let vbr_high = 0.9*vbr_rev
meas tran vbr_rise trig v(vbr) val=$&vbr_low rise=1 td=20n targ v(vbr) val=$&vbr_high rise=1 td=20n
meas tran vbf_fall trig v(vbf) val=$&vbf_high fall=1 td=20n targ v(vbf) val=$&vbf_low fall=1 td=20n
meas tran vbf_rise trig v(vbf) val=$&vbf_low rise=1 td=120n targ v(vbf) val=$&vbf_high rise=1 td=120n
meas tran vbr_fall trig v(vbr) val=$&vbr_high fall=1 td=120n targ v(vbr) val=$&vbr_low fall=1 td=120n

* Find the collector peak and its rise at each edge. The feed resistor moves
* a line's settled level with its current, so the rise is taken over the
* higher of the levels before and after the edge.
let vc_peak_v = 0
let vc_rise_v = 0
foreach line oa ia ib ob
  meas tran rest_first find v($line) at=19n
  meas tran peak_first max v($line) from=20n to=120n
  meas tran rest_second find v($line) at=119n
  meas tran peak_second max v($line) from=120n to=220n
  meas tran rest_third find v($line) at=219n
  if peak_first gt vc_peak_v
    let vc_peak_v = peak_first
  end
  if peak_second gt vc_peak_v
    let vc_peak_v = peak_second
  end
  let rise_first = peak_first - max(rest_first, rest_second)
  let rise_second = peak_second - max(rest_second, rest_third)
  if rise_first gt vc_rise_v
    let vc_rise_v = rise_first
  end
  if rise_second gt vc_rise_v
    let vc_rise_v = rise_second
  end
end

* report the figures
echo "bias: figures"
let iref_ma = 1e3*iref_fwd
let icell_fwd_ma = 1e3*icell_fwd
let icell_rev_ma = 1e3*icell_rev
let unit_fwd_ma = 1e3*icore_fwd/54
let unit_rev_ma = 1e3*icore_rev/54
let mirror_error_fwd_pct = 100*(icore_fwd/54/(iref_fwd/4) - 1)
let mirror_error_rev_pct = 100*(icore_rev/54/(iref_rev/4) - 1)
let mirror_error_pct = abs(mirror_error_fwd_pct)
if abs(mirror_error_rev_pct) gt mirror_error_pct
  let mirror_error_pct = abs(mirror_error_rev_pct)
end
let iref_pin_v = viref_fwd
if viref_rev gt viref_fwd
  let iref_pin_v = viref_rev
end
let iref_headroom_v = vdd_fwd - viref_fwd
if vdd_rev - viref_rev lt iref_headroom_v
  let iref_headroom_v = vdd_rev - viref_rev
end
let von_fwd_v = vbf_fwd
let von_rev_v = vbr_rev
let voff_fwd_v = vbr_fwd
let voff_rev_v = vbf_rev
let vbr_rise_ns = 1e9*vbr_rise
let vbf_fall_ns = 1e9*vbf_fall
let vbf_rise_ns = 1e9*vbf_rise
let vbr_fall_ns = 1e9*vbr_fall
print iref_ma unit_fwd_ma unit_rev_ma mirror_error_fwd_pct mirror_error_rev_pct mirror_error_pct
print icell_fwd_ma icell_rev_ma
print iref_pin_v iref_headroom_v von_fwd_v von_rev_v voff_fwd_v voff_rev_v
print vbr_rise_ns vbf_fall_ns vbf_rise_ns vbr_fall_ns vc_peak_v vc_rise_v
.endc
.end
