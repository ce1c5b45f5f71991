* CAUDA amplifier

.include core.spice
.include ind.spice

* Lines of 50 ohm with a cut-off near 25 GHz: 0.6 nH a section against
* about 250 fF a tap. Chokes feed each line from its terminated end, through
* the feed resistor in the core's term.
.subckt cauda rfa rfb dir iref vdd vss
.param lline=0.6n lchoke=5n
XCORE rfa rfb dir iref vdd vss oa0 oa1 oa2 oa3 ia0 ia1 ia2 x y ib2 ib1 ib0 ob3 ob2 ob1 ob0 koa kia kib kob core

* outer line A
XLOA1 oa0 oa1 ind l={lline/2}
XLOA2 oa1 oa2 ind l={lline}
XLOA3 oa2 oa3 ind l={lline/2}

* inner line A
XLIA1 ia0 ia1 ind l={lline/2}
XLIA2 ia1 ia2 ind l={lline}
XLIA3 ia2 x ind l={lline/2}

* inner line B
XLIB3 y ib2 ind l={lline/2}
XLIB2 ib2 ib1 ind l={lline}
XLIB1 ib1 ib0 ind l={lline/2}

* outer line B
XLOB3 ob3 ob2 ind l={lline/2}
XLOB2 ob2 ob1 ind l={lline}
XLOB1 ob1 ob0 ind l={lline/2}

* chokes
XKOA koa vdd ind l={lchoke}
XKIA kia vdd ind l={lchoke}
XKIB kib vdd ind l={lchoke}
XKOB kob vdd ind l={lchoke}
.ends cauda
