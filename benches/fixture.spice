* CAUDA bench fixture

* supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vdd 0.1

* reference current from a PMOS mirror on VDD
Iset pdiode 0 2m
XMREF pdiode pdiode vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
XMSRC iref pdiode vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8

* direction pin through 1 kohm
Rdir dsrc dir 1k

* amplifier
XDUT rfa rfb dir iref vdd 0 cauda
