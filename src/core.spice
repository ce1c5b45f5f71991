* CAUDA active core

* Every transistor, resistor and capacitor of the amplifier. The line
* inductors and chokes sit outside, on the inductor nodes:
*   outer line A  oa0 (port end) oa1 oa2 oa3 (terminated end)
*   inner line A  ia0 (terminated end) ia1 ia2 x
*   inner line B  y ib2 ib1 ib0 (terminated end)
*   outer line B  ob3 (terminated end) ob2 ob1 ob0 (port end)
* and each line's choke on koa, kia, kib, kob, behind the feed resistor of its term.
.subckt core rfa rfb dir iref vdd vss oa0 oa1 oa2 oa3 ia0 ia1 ia2 x y ib2 ib1 ib0 ob3 ob2 ob1 ob0 koa kia kib kob

* ports
XDA rfa oa0 dcblock
XDB rfb ob0 dcblock

* stage A, inward devices on vbf
XA1 oa1 ia1 vbf vbr vss bdcell
XA2 oa2 ia2 vbf vbr vss bdcell

* gain boost
XBO x y vbf vbr vss boost

* stage B, the mirror image of stage A
XB2 ob2 ib2 vbr vbf vss bdcell
XB1 ob1 ib1 vbr vbf vss bdcell

* line terminations and feeds
XTOA oa3 koa vss term
XTIA ia0 kia vss term
XTIB ib0 kib vss term
XTOB ob3 kob vss term

* bias and supply
XBI iref dir vbf vbr vdd vss bias
XDC vdd vss decap
.ends core
