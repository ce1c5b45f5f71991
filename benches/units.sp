* CAUDA unit collector currents, both directions

.include ../src/cauda.spice
.include fixture.spice

.param dirv=0
Vdir dsrc 0 {dirv*vdd}
Rla rfa 0 50
Rlb rfb 0 50

.control
echo "gain_units = 54" > units.cfg
echo "reference_units = 4" >> units.cfg

* settle each direction, then list every HBT
tran 10p 10n
meas tran iref_fwd avg i(Viref) from=5n to=10n
echo "iref_fwd = $&iref_fwd" >> units.cfg
show q : ic vbc > units_fwd.txt

alterparam dirv=1
reset
tran 10p 10n
meas tran iref_rev avg i(Viref) from=5n to=10n
echo "iref_rev = $&iref_rev" >> units.cfg
show q : ic vbc > units_rev.txt
.endc
