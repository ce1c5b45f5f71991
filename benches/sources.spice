* CAUDA bench supply, reference and direction sources

* feed the supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vdd 0.1

* draw iref from a PMOS mirror on VDD, proportional to absolute temperature
* as a constant-gm bias generator gives it: 2.0 mA at 27 C, 1.69 mA at -20 C
* and 2.38 mA at 85 C
* Rshift holds the diode side's drain 0.3 V above its gate, near the Vsd of
* the output at the iref pin, so that iref stays within 4% of 2 mA down to
* 0.15 V of headroom. The block benches lower iref_scale to read how the
* gain of a block follows its current.
.param iref_scale=1
Bset pgate 0 I=2m*iref_scale*(temper + 273.15)/300.15
Rshift pdrain pgate 150
XMREF pdrain pgate vdd vdd sg13_lv_pmos w=800u l=1u ng=80 as=155p ad=152p ps=851u pd=830.4u
XMSRC isrc pgate vdd vdd sg13_lv_pmos w=800u l=1u ng=80 as=155p ad=152p ps=851u pd=830.4u
Viref isrc iref 0

* drive dir through 1 kohm
Rdir dsrc dir 1k
